* rqm_input: input receivers, NMOS folds and loop-node drives of romquadmult.
* Hand-written. Ports: IX IY (current inputs, +-10 uA into the pin), a1 b1 a2 b2 (loop nodes
* of rqm_squarer), vbp (gate line of the 5 uA PMOS static unit), vbni (gate line of the
* input cascodes, from rqm_bias), en_in (VDDD level, 1 = inputs live), VDDA, VSSA.
*
* Each loop node is drawn s out of itself by NMOS copies and one identical static return 2P:
*   a1: +r(x+y)    b1: -r(x+y)    a2: +r(x-y)    b2: -r(x-y),    r = 31/32
* Receiver: static pedestal P = 15 uA into the pin, cascoded NMOS diode carrying P + x
* (5..25 uA). Sign: NMOS fold, static 2P into a second cascoded diode that a 1:1 copy of P + x
* leaves at P - x. Every signal copy is nfet_01v8 (NMOS only); every PMOS is a static source
* whose gate is vbp; the four returns are the same 6-unit source, so the pedestals of the two
* squarers cancel through like devices.
*
* Scale. Every diode is 32 unit fingers; a loop node takes a 32-finger copy of one input, a
* 31-finger copy of the other and one finger of the first input's opposite sign, e.g.
*   a1 = [32 (P+x) + 31 (P+y) + 1 (P-x)] / 32 = 2P + (31/32)(x+y),
* so the signal is scaled by r = 31/32 while the pedestal stays 2P against the 2P return (a
* pedestal error would move both squarers' idle currents and the output's operating point).
* r^2 = 0.938 = 1/k at tt for the squarer's k = 1.064 (its block bench). The fold copies
* (XCXF, XCYF) are 1:1, so P - x has the scale of P + x. Gain at c, (Ic1 - Ic2) against
* Ix*Iy/2Ib (op, four full-scale points): 0.975 / 1.003 / 0.958 at tt / ss / ff, of which the
* input's loop drive moves +-0.12 %; at IOUT, with rqm_output's 0.983, 0.959 / 0.986 / 0.943
* (dcgrid 5.61 / 2.82 / 7.55 %FS). With r = 1 (y copies of 32 fingers, no trims) the grid
* gives 3.41 / 5.84 / 2.17 %FS (gain 1.022 / 1.049 / 1.006).
* Drain levels. Every bottom (diode, copy, fold copy) sits under a cascode on vbni at the
* same density as its diode's cascode, so all bottoms of one input carry their diode's Vds at
* every signal and corner (the design review, R17 and R18), while the loop nodes move 0.49..0.73
* V. At (10, 10) uA the bottoms' drains are at 0.310 / 0.312 / 0.302 V (tt / ss / ff) against
* a Vdsat of 0.196 / 0.177 / 0.218 V, and a copy carries 25.679 uA against its diode's 25.703
* (ff: the cascodes' DIBL, Vds 0.18 against 0.41 V). The four one-finger trims (XTA1, XTA2,
* XTB1, XTB2) share the cascode of the 32-finger x copy on their loop node, so they too sit
* at the diodes' level. Tried first: a cascode of their own (one finger at 0.2 uA sits too low
* in VGS: 8..32 mV over Vdsat under a1 at ff), then none (drain on the loop node, ~0.23 V
* above the diodes' level: 14..17 % above 1/32 of their diode at ff).
* Least margin over Vdsat in this block (the headroom bench's five points, input devices
* only, schematic): 114 / 135 / 73 mV at tt / ss / ff, the loop copies and their cascodes.
* Offset (mc at ss counts it): the receiver diode's and the fold's own errors reach a and b of
* one squarer with opposite signs and cancel; what is left is each of the eight loop copies'
* own Vt (33.6 um2: sigma(Vt) 0.58 mV, gm 173 uS at 14.7 uA, ss: 0.10 uA a copy), each
* return's (0.045 uA) and each trim's (0.02 uA), all weighted 1/2: the input's share is about
* 0.15 uA (its budget is 0.11, not met: see the input pole). mc, ss, 40 samples: sigma 0.275
* uA, 39 of 40 pass (one at 0.499 uA); at L = 2 (trims then uncascoded) sigma 0.303, 35 of 40.
* Input pole. The pin carries the bench's 0.5 pF; at Ix = -10 uA the x diode's gm is ~85 uS
* at 5 uA, and IX (0.5 pF and four 32-finger gates, ~1.2 pF in all) has its pole at 11.6 /
* 11.1 MHz (tt / ss; an ac run of benches/ac.sp's set-up reading V(IX), schematic); it sets
* the ac bench's worst point, 9.03 / 8.57 / 9.01 MHz at Ix = -10 uA (tt / ss / ff). At
* L = 2 the pole is 13.7 MHz (tt) and the bench gives 10.24 / 9.62 MHz (tt / ss).
* Systematic (dcgrid, fitted, schematic, tt / ss / ff): x and y feedthrough +0.18 / +0.15 /
* +0.23 % FS, the bench's 10 MOhm pin terms (V(IX) 0.63..0.76 V at tt); x^2, y^2 +0.19 / +0.16
* / +0.26 % FS; zero-input Ic1 - Ic2 below 1 nA (op), so the grid's offset is the output's.
* Loop drive (op, a1 at +-(10, 10) uA): 0.997 / 0.998 / 0.995 of r (x + y); the fold side is
* 0.3 % smaller (the fold's static source moves with fx).
* Supply: pedestals 2 x 15, folds 2 x 30, returns 4 x 30 = 210 uA, constant with signal.
*
* Sizes:
* - PMOS static unit, pfet_01v8 W = 8 um L = 8 um at 5 uA (Vov ~0.33 V, Vdsat 0.30..0.36 V):
*   long L for output resistance, 64 um2 a unit; a 30 uA return is six units (384 um2,
*   sigma(I)/I ~0.15 %). The same unit and line as every static source of the macro.
* - Bottoms (diodes, copies, trims): nfet_01v8 fingers of W = 0.42 um (the kit's least), L =
*   2.5 um; 32 fingers W = 13.44 um, 31 fingers 13.02 um. Vdsat 0.218 V at 25.7 uA (ff), so
*   their drains at ~0.30 V keep 83 mV over it; L = 2.5 is the offset-pole trade above.
* - Cascodes: nfet_01v8 fingers of W = 0.5 um L = 0.5 um, as many as their bottom's: Vdsat
*   0.111 V at 25.7 uA (ff), so under the lowest loop node (0.486 V at ff, full scale) they
*   keep 73 mV over it with the bottoms' drains at 0.30 V. Short and wide for a low VGS.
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
* ---- x receiver: pedestal P (3 units), cascoded diode, three cascoded 1:1 copies (32
*      fingers; x's 31/32 comes from the one-finger trims below) ----
XPX1 IX vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPX2 IX vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPX3 IX vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRXC IX vbni rx VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XRX rx IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.44 l=2.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
XCXA1C a1 vbni sxa1 VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XCXA1 sxa1 IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.44 l=2.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
XCXA2C a2 vbni sxa2 VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XCXA2 sxa2 IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.44 l=2.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
XCXFC fx vbni sxf VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XCXF sxf IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.44 l=2.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
* ---- x fold: static 2P (6 units) into fx, cascoded diode carries P - x, two cascoded
*      copies ----
XFX1 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX2 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX3 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX4 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX5 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX6 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDFXC fx vbni rfx VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XDFX rfx fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.44 l=2.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
XCFXB1C b1 vbni sfxb1 VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XCFXB1 sfxb1 fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.44 l=2.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
XCFXB2C b2 vbni sfxb2 VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XCFXB2 sfxb2 fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.44 l=2.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
* ---- pedestal trims: one finger of P - x into a1, a2 and one of P + x into b1, b2 (under the
*      x copies' cascodes), so every loop node's pedestal is 64/32 P against the 2P return ----
XTA1 sxa1 fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTA2 sxa2 fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB1 sfxb1 IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB2 sfxb2 IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- y receiver: pedestal P (3 units), cascoded diode, loop copies of 31 fingers (r = 31/32),
*      a 1:1 fold copy ----
XPY1 IY vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPY2 IY vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPY3 IY vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRYC IY vbni ry VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XRY ry IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.44 l=2.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
XCYA1C a1 vbni sya1 VSSA sky130_fd_pr__nfet_01v8 w=15.5 l=0.5 nf=31 ad=2.32 as=2.32 pd=25.28 ps=25.28
XCYA1 sya1 IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.02 l=2.5 nf=31 ad=1.949 as=1.949 pd=22.72 ps=22.72
XCYB2C b2 vbni syb2 VSSA sky130_fd_pr__nfet_01v8 w=15.5 l=0.5 nf=31 ad=2.32 as=2.32 pd=25.28 ps=25.28
XCYB2 syb2 IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.02 l=2.5 nf=31 ad=1.949 as=1.949 pd=22.72 ps=22.72
XCYFC fy vbni syf VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XCYF syf IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.44 l=2.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
* ---- y fold: static 2P (6 units) into fy, cascoded diode carries P - y, two cascoded
*      copies ----
XFY1 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY2 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY3 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY4 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY5 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY6 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDFYC fy vbni rfy VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=32 ad=2.32 as=2.465 pd=25.28 ps=26.86
XDFY rfy fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.44 l=2.5 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14
XCFYB1C b1 vbni sfyb1 VSSA sky130_fd_pr__nfet_01v8 w=15.5 l=0.5 nf=31 ad=2.32 as=2.32 pd=25.28 ps=25.28
XCFYB1 sfyb1 fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.02 l=2.5 nf=31 ad=1.949 as=1.949 pd=22.72 ps=22.72
XCFYA2C a2 vbni sfya2 VSSA sky130_fd_pr__nfet_01v8 w=15.5 l=0.5 nf=31 ad=2.32 as=2.32 pd=25.28 ps=25.28
XCFYA2 sfya2 fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=13.02 l=2.5 nf=31 ad=1.949 as=1.949 pd=22.72 ps=22.72
* ---- loop-node returns, 2P = 30 uA each (6 units) ----
XRA1_1 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA1_2 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA1_3 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA1_4 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA1_5 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA1_6 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1_1 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1_2 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1_3 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1_4 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1_5 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1_6 b1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA2_1 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA2_2 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA2_3 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA2_4 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA2_5 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA2_6 a2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB2_1 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB2_2 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB2_3 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB2_4 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB2_5 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB2_6 b2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends rqm_input
