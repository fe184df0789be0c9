* rqm_input: input receivers, NMOS folds and loop-node drives of romquadmult.
* Hand-written. Ports: IX IY (current inputs, +-10 uA into the pin), a1 b1 a2 b2 (loop nodes
* of rqm_squarer), vbp (gate line of the 5 uA PMOS static unit), vbni (gate line of the
* input cascodes, from rqm_bias), en_in (VDDD level, 1 = inputs live), VDDA, VSSA.
*
* Each loop node is drawn s out of itself by NMOS copies against one static return:
*   a1: +(x + r y)   b1: -(x + r y)   a2: +(x - r y)   b2: -(x - r y),   r = 31/32
* Receiver: static pedestal P = 20 uA into the pin, cascoded NMOS diode carrying P + x
* (10..30 uA). Sign: a half-size NMOS fold. A 16-finger copy of the 32-finger receiver diode
* takes (P + x)/2 out of a static P; the 16-finger fold diode keeps (P - x)/2, and its
* 32-finger loop copies deliver P - x. Every signal copy is nfet_01v8 (NMOS only); every PMOS
* is a static source whose gate is vbp.
* Why half size: the fold's own errors (its static source, its copy of P + x, its diode) reach
* b1 and b2 alike and cancel in Ic1 - Ic2, as the receiver's errors (pedestal, diode) do across
* a and b of one squarer; so the fold may be small. Against a 1:1 fold at P = 20 uA it saves
* 2 x 20 uA of supply and 16 fingers of gate on each pin.
*
* Scale. rqm_squarer's k moves 3 % over the corners and the input does not follow it; the
* chain is centred between ss and ff by rqm_bias's Ib' (+1.5 / -1.5 % about 1). x is copied 1:1
* (32-finger copies), y by 31 fingers against its 32-finger diode, so r_x r_y = 31/32, and
* every loop node's pedestal is (1 + 31/32) P = 39.375 uA, which each return meets with seven
* units and a smaller eighth, at three times the static unit's area (below). stages (signoff
* sim of 2026-12-25 on 9190767, squarer extracted; tt / ss / ff): chain 0.9974 / 1.0149 /
* 0.9851 (with rqm_bias's Ib' 1.1 % low and rqm_output's gout 0.980 / 0.977 / 0.984), e0 (the
* loop nodes' common-mode draw at zero input) -89 / -188 / +16 nA.
* Unit instances. Every bottom is built of 16-finger instances (a 32-finger device is two, a
* 31-finger one 16 + 15), so the half-size fold's copy ratios hold at the corners: this kit's
* ss and ff models move a finger's current with the instance's total width (an op at equal
* Vgs and Vds, W = 0.42 L = 2.5 fingers, against a 32-finger instance: nf = 16 -0.3 / +0.3 %,
* nf = 1 -10 / +10 % at ss / ff; equal at tt). Tried first: 32-finger instances with a 16-finger fold and
* the first pass's one-finger scale trims; the fold's pedestal was +0.10 / -0.16 uA off at ss
* / ff, an x and y feedthrough of -0.51 / +0.79 % FS in dcgrid (3.89 % FS at ff), and the trims
* moved r_x by +0.3 / -0.3 % at ss / ff.
* Drain levels. Every bottom (diode, copy, fold copy) sits under a cascode on vbni at the
* same density as its diode's cascode, so all bottoms of one input carry their diode's Vds at
* every signal and corner (the design review, R17 and R18), while the loop nodes move 0.48..0.73
* V. At (10, 10) uA the receiver diode's drain is at 0.296 / 0.287 / 0.311 V (tt / ss / ff,
* headroom bench's op, vbni from rqm_bias's triode replica). The cascodes are 0.75 um fingers
* (at 0.5 um the 30 uA bottoms kept 52 mV over Vdsat at ff). Least margin over Vdsat in this
* block (the headroom bench's five points, scratch runs with vbni from the triode replica):
* bottoms 79 / 92 / 69 mV, cascodes 153 / 220 / 73 mV, at full scale; at the crossed corners
* (crossings/crossings.toml) at least 69 mV. The macro's least margin, signoff run on 638fe16:
* 72.9 / 62.4 / 69.1 mV, the input's own at ff (xcya1b).
*
* Input pole. The pin carries the bench's 0.5 pF, about 150 fF of estimated wire (below) and
* 112 fingers of gate; at Ix = -10 uA the x diode carries 10 uA (P - 10) and IX's pole (12.6 MHz
* at slow-hot, ss 1.62 V 85 C) sets the ac bench's worst case; at +10 uA the fold diode carries
* 5 uA and fx's pole (11.9 MHz at slow-hot) sets that case (a scratch ac, each node's voltage
* over its driver's). ac, worst of Ix = -10 / 0 / +10 uA (signoff sim of 2026-12-25 on
* 9190767, squarer extracted; tt / ss / ff, slow-hot): 12.16 / 11.60 / 12.39, 10.31 MHz (13.20
* / 12.35 / 13.70, 11.16 MHz before the wire loads). Bottoms longer than 0.504 x 3 um would
* trade these poles for offset: 0.42 x 2.5 um gave 14.25 MHz at ss and sigma 0.282 uA, the
* folds at 0.605 x 3.6 um 11.89 MHz at ss (doc/failures.md, offset sigma).
* THD (thd bench, 1 MHz, 8 uA peak, the same runs): 1.11 / 1.01 / 1.23 %, 1.29 % at slow-hot
* (0.72 / 0.66 / 0.80 % before the wire loads), nearly all H2: the squarers' common x^2 term
* times the delay between the two output paths (rqm_output: path 1 passes the mirror node e1)
* and the fold path's delay moving with x against the pin's; 2 w tau x^2 / 16 Ib' gives 0.7 %
* at 1 MHz, 8 uA peak and 6 ns. H2 scales with frequency (the thd100k bench).
* Offset (mc at ss counts it; make offset-budget, the budget per node in doc/design_review.rst):
* the receivers' and the folds' own errors cancel across a and b; what is left is the eight
* loop copies' and the returns' Vt. Shares at ss cold (nA; offset bench of 2026-12-25 on
* 9190767): pin IX 72.7 and IY 71.5 (each pin's two 32-finger loop copies), fold nodes fx 72.6
* and fy 71.5, the returns 33.2 (56.7 at the unit's area); with the squarer's loop nodes (64.4
* each) and rqm_output (e1 64.8, S 48.8) 212.7 nA in all. mc: sigma 0.228 uA on 200 seeds
* (make mc-yield, 97 % pass), 39 of 40 on CI's seeds; 0.188 uA at slow-hot. The copies are
* held by two walls: their Vov by the loop nodes' headroom at ff, their area by the poles
* above (at a fixed W/L the offset goes as 1/L and the gate area as L^2).
* Systematic (dcgrid, signoff sim on 9190767): 0.54 / 1.63 / 1.85 % FS, 1.92 % FS at slow-hot;
* offset under 1.5 nA at the three corners (8 nA at slow-hot).
* Supply: pedestals 2 x 20, folds 2 x 20, returns 4 x 39.4 = 237.5 uA, constant with signal;
* idd at tt 375.53 uA (the macro, largest of the idd bench's five points, signoff sim of
* 2026-12-25 on 9190767; vbp's diode at 35 uA).
*
* Sizes:
* - PMOS static unit, pfet_01v8 W = 8 um L = 8 um at 5 uA (Vov ~0.33 V, Vdsat 0.30..0.36 V):
*   long L for output resistance, 64 um2 a unit. The same unit and line as every static source
*   of the macro. The returns' units are its W/L at three times its area, W = L = 13.86 um (the
*   offset budget's static share: the returns 56.7 -> 32.7 nA at ss; their drains sit on the
*   loop nodes, whose poles did not move: ac at slow-hot 10.31 MHz either way); the eighth at
*   L = 14.03 um meets the pedestal's 7/8 (it sets e0 at tt back to -89 nA; the larger unit
*   carries about 2 % less than the W = L = 8 um diode at the same vbp).
* - Bottoms (diodes, copies): nfet_01v8 fingers of W = 0.504 um, L = 3 um (W/L as the first
*   pass's 0.42 / 2.5), 16-finger instances of W = 8.064 um. Vdsat ~0.24 V at 31 uA (ff), so
*   their drains at ~0.31 V keep 69 mV over it; L = 3 is the offset-pole trade above.
* - Cascodes: nfet_01v8 fingers of W = 0.75 um L = 0.5 um, as many as their bottom's: Vdsat
*   ~0.10 V at 31 uA (ff), so under the lowest loop node (0.481 V at ff, full scale) they
*   keep 73 mV over it. Short and wide for a low VGS.
* - Clamps: nfet_01v8 W = 2 um L = 0.15 um; hold IX, IY at VSSA while en_in is low
*   (power-down and the first counts of wake), so a live +-10 uA input leaves VDDA alone and a
*   negative one cannot pull the pin below VSSA. en_in is re-buffered on VDDA by an inverter
*   (inb drives the clamps), at L = 0.5 um for low leakage at ff 85 C.
* Junctions: single devices ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um); fingered
* devices the same a diffusion stripe (shared stripes counted once).

.subckt rqm_input IX IY a1 b1 a2 b2 vbp vbni en_in VDDA VSSA
* ---- enable, re-buffered on VDDA: inb = not en_in ----
XEI1P inb en_in VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEI1N inb en_in VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- input clamps (switches: off while inputs are live) ----
XKX IX inb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKY IY inb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- x receiver: pedestal P (4 units), cascoded diode (32 fingers), two cascoded 1:1
*      loop copies (r_x = 1) and a cascoded half-size fold copy (16 fingers: (P + x)/2) ----
XPX1 IX vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPX2 IX vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPX3 IX vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPX4 IX vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
*      Local loop: IX (1.6 pF) and rx (49..69 fF), the diode's gate atop its cascode: poles
*      gm_b/C_IX and gm_c/C_rx apart, Q 0.13 / 0.13 at Ix -10 / +10 uA (tt, hand estimate).
*      Peaking 0 / 0.006, 0 / 0.009, 0 / 0.004, 0 / 0.004 dB (tt, ss, ff, ss 85 C; loops bench)
XRXC IX vbni rx VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=32 ad=3.48 as=3.697 pd=33.28 ps=35.36
XRXA rx IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XRXB rx IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCXA1C a1 vbni sxa1 VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=32 ad=3.48 as=3.697 pd=33.28 ps=35.36
XCXA1A sxa1 IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCXA1B sxa1 IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCXA2C a2 vbni sxa2 VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=32 ad=3.48 as=3.697 pd=33.28 ps=35.36
XCXA2A sxa2 IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCXA2B sxa2 IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCXFC fx vbni sxf VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=16 ad=1.74 as=1.957 pd=16.64 ps=18.72
XCXF sxf IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
* ---- x fold: static P (4 units) into fx; the cascoded half-size diode (16 fingers)
*      carries (P - x)/2; two cascoded 32-finger loop copies deliver P - x ----
XFX1 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX2 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX3 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX4 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
*      Local loop: fx (0.8..0.9 pF) and rfx (25..35 fF): Q 0.12 / 0.13 at Ix -10 / +10 uA (tt,
*      hand estimate). Peaking 0.017 / 0, 0.024 / 0, 0.011 / 0, 0.012 / 0 dB (tt, ss, ff, ss
*      85 C; loops bench): vbp's doublet near 1 MHz, not the loop's
XDFXC fx vbni rfx VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=16 ad=1.74 as=1.957 pd=16.64 ps=18.72
XDFX rfx fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCFXB1C b1 vbni sfxb1 VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=32 ad=3.48 as=3.697 pd=33.28 ps=35.36
XCFXB1A sfxb1 fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCFXB1B sfxb1 fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCFXB2C b2 vbni sfxb2 VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=32 ad=3.48 as=3.697 pd=33.28 ps=35.36
XCFXB2A sfxb2 fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCFXB2B sfxb2 fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
* ---- y receiver: pedestal P (4 units), cascoded diode (32 fingers), two cascoded
*      31-finger loop copies (r_y = 31/32) and a cascoded half-size fold copy ----
XPY1 IY vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPY2 IY vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPY3 IY vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPY4 IY vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
*      Local loop as x's. Peaking 0 / 0.006, 0 / 0.008, 0 / 0.003, 0 / 0.004 dB (tt, ss, ff,
*      ss 85 C; loops bench)
XRYC IY vbni ry VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=32 ad=3.48 as=3.697 pd=33.28 ps=35.36
XRYA ry IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XRYB ry IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCYA1C a1 vbni sya1 VSSA sky130_fd_pr__nfet_01v8 w=23.25 l=0.5 nf=31 ad=3.48 as=3.48 pd=33.28 ps=33.28
XCYA1A sya1 IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCYA1B sya1 IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=7.56 l=3 nf=15 ad=1.169 as=1.169 pd=12.7 ps=12.7
XCYB2C b2 vbni syb2 VSSA sky130_fd_pr__nfet_01v8 w=23.25 l=0.5 nf=31 ad=3.48 as=3.48 pd=33.28 ps=33.28
XCYB2A syb2 IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCYB2B syb2 IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=7.56 l=3 nf=15 ad=1.169 as=1.169 pd=12.7 ps=12.7
XCYFC fy vbni syf VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=16 ad=1.74 as=1.957 pd=16.64 ps=18.72
XCYF syf IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
* ---- y fold: static P (4 units) into fy; the cascoded half-size diode (16 fingers)
*      carries (P - y)/2; two cascoded 31-finger loop copies deliver (31/32)(P - y) ----
XFY1 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY2 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY3 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY4 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
*      Local loop as x's. Peaking 0.016 / 0, 0.022 / 0, 0.010 / 0, 0.011 / 0 dB (tt, ss, ff,
*      ss 85 C; loops bench)
XDFYC fy vbni rfy VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=16 ad=1.74 as=1.957 pd=16.64 ps=18.72
XDFY rfy fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCFYB1C b1 vbni sfyb1 VSSA sky130_fd_pr__nfet_01v8 w=23.25 l=0.5 nf=31 ad=3.48 as=3.48 pd=33.28 ps=33.28
XCFYB1A sfyb1 fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCFYB1B sfyb1 fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=7.56 l=3 nf=15 ad=1.169 as=1.169 pd=12.7 ps=12.7
XCFYA2C a2 vbni sfya2 VSSA sky130_fd_pr__nfet_01v8 w=23.25 l=0.5 nf=31 ad=3.48 as=3.48 pd=33.28 ps=33.28
XCFYA2A sfya2 fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=8.064 l=3 nf=16 ad=1.169 as=1.315 pd=12.7 ps=14.29
XCFYA2B sfya2 fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=7.56 l=3 nf=15 ad=1.169 as=1.169 pd=12.7 ps=12.7
* ---- loop-node returns, (63/32) P each: seven units and a smaller eighth (L = 14.03 um), at
*      three times the static unit's area (W = L = 13.86 um) for offset ----
XRA1_1 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA1_2 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA1_3 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA1_4 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA1_5 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA1_6 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA1_7 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA1_8 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=14.03 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB1_1 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB1_2 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB1_3 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB1_4 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB1_5 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB1_6 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB1_7 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB1_8 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=14.03 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA2_1 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA2_2 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA2_3 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA2_4 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA2_5 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA2_6 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA2_7 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRA2_8 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=14.03 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB2_1 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB2_2 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB2_3 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB2_4 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB2_5 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB2_6 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB2_7 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=13.86 ad=4.019 as=4.019 pd=28.3 ps=28.3
XRB2_8 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=13.86 l=14.03 ad=4.019 as=4.019 pd=28.3 ps=28.3
* ---- estimated wire loads (not devices), to go when rqm_input is drawn: about 150 fF a
*      net, the drawn squarer's extracted nets (125..240 fF a net) standing in for the runs
*      that drawing this block adds (the design review, R36): the pins with their diodes'
*      arrays, the fold nodes, each loop node's run from the copies to the squarer ----
Cw_ix IX VSSA 150f
Cw_iy IY VSSA 150f
Cw_fx fx VSSA 150f
Cw_fy fy VSSA 150f
Cw_a1 a1 VSSA 150f
Cw_b1 b1 VSSA 150f
Cw_a2 a2 VSSA 150f
Cw_b2 b2 VSSA 150f
.ends rqm_input
