* rqm_bias: bias generator of romquadmult; every current is mirrored from IBIAS.
* Hand-written. Ports: IBIAS (10 uA reference in), en_bias (1 = bias on), en_fast (1 = start
* legs on, counts 4..12 of the sequencer), both at VDDD level; d (Ib = 10 uA into the
* squarer's stack), vbp (gate line of the 5 uA PMOS static unit), vbc (folded-cascode gate),
* vbnc (NMOS cascode gate), vbni (input low-voltage cascode gate), VDDA, VSSA.
*
* Reference. IBIAS flows through a 20 kOhm lift into a low-voltage cascode diode: XNR (gate t)
* under XNRC (gate at the pin). The lift keeps the pin at 0.74..0.88 V although XNR runs at a
* low density (W/L = 8 at 5 uA, Vdsat 0.07 V at ss) and, as the cascodes' gate bias, holds
* XNR's drain at y = 0.16 V. Power-down leaves this path on IBIAS alone.
* Mirror legs. The static legs' gates (vns) are switched to t when awake and to VSSA in
* power-down. The feed's sink has its bottom on t and is switched by its cascode gate vcs.
* Feed (d). XPR over the cascode XPC is the feed's diode; XPC (body at its source, gate at
* VSSA) holds XPR's drain one VSG above its gate, xp = 1.352 / 1.412 / 1.277 V against
* V(d) = 1.322 / 1.413 / 1.224 V at tt / ss / ff, so XPF sees XPR's Vds where the feed has
* least room (ss: 0.21 V of Vsd, 0.02 % of Ib a mV). Its sink is a copy of the reference
* cascode pair: ys = y. The feed is 1.974 units (XPF2 at W = 19.48): Ib' into the stack is
* 1.1 % under IBIAS, which sets the product's scale back to 1 after rqm_output's 1.4 % loss
* (its static sources nearer their knee since c was raised, see vbc), centred between the
* corners: Ib' = 9.889 / 9.877 / 9.901 uA and the chain 0.9974 / 1.0136 / 0.9865, +1.36 /
* -1.35 % (stages bench, tt / ss / ff, drawn squarer extracted, signoff sim of 2026-12-24; at
* W = 19.44, 9.879 / 9.867 / 9.891 uA and the chain 0.9985 / 1.0146 / 0.9876, +1.46 / -1.24 %;
* 10.014 / 9.997 / 10.027 uA at two whole units; at XPC W = 8 it was 10.005 / 9.925 / 10.021,
* xp 44 mV under d at ss).
* vbp: seven static units as diode on seven sink units (35 uA; four at 20 uA before the input's
* returns took three times their area, see Sizes). The sinks' drain is vbp itself, 0.14 V at
* ss: low density keeps 75 mV over Vdsat there.
* vbc: the gate line of rqm_output's common gates, a pfet_01v8_lvt W = 1 L = 2 diode on one
* sink unit (5.1 uA): the common gates' sources, c1 and c2, sit one VSG(W = 28 L = 1 at
* 7..14 uA) above it, so c = VDDA less the two lvt devices' overdrive difference: 1.40 / 1.26 /
* 1.53 V at zero input (tt / ss / ff), 1.18 V at ff 1.62 V 85 C (headroom bench's op). L sets
* c inside a narrow window at 1.62 V: the static sources S above (Vdsat 0.29 V at ss -20 C) and
* the common gate MC2 over IOUT's 0.9 V below (worst at ff 85 C). L = 3 left MC2 59 mV short at
* ff 1.62 V 85 C; L = 1.8 left S 13 mV short at ss; L = 2.0: S 63.6 mV at ss, MC2 57.7 mV at ff
* 1.62 V 85 C, 74 mV tt (headroom bench, and make crossings' corners; doc/failures.md).
* vbnc: nfet_01v8 W = 1 L = 16 diode at 2.5 uA from g: 1.19 V at every corner, which puts the
* output mirror's bottoms at Vds 0.39..0.49 V, >= 79 mV over Vdsat (headroom bench, three
* corners; at L = 12, 1.10 V, the earlier W = 4 L = 5 bottoms had 50 mV at ss, -16 mV at ff).
* vbni: the input's low-voltage cascode gate. XPI, a feed unit on g (5 uA, L = 4: vbni moves
* 1.6 mV from VDDA 1.98 to 1.62 V at tt, 0.9 mV at ff), into a replica of the input cascodes
* (XNIC, nfet_01v8 L = 0.5, four 0.75 um fingers as theirs, 1.67 uA/um; the input's cascodes
* run 0.83 uA/um at zero input and 1.29 uA/um at full scale, 31 uA on 32 fingers) over XNIB,
* one finger of the bottoms' width (0.504 um) with its gate on vbni, in triode. vbni =
* V(li) + VGS(cascode), V(li) = the feed (a copy of IBIAS) over XNIB's channel conductance,
* which moves with the nfet's mobility as the bottoms' Vdsat does; no sheet resistance and no
* supply in it. V(li) = 0.285 / 0.273 / 0.301 V (tt / ss / ff): it rises at ff hot with the
* bottoms' Vdsat (~0.24 V at ff, 31 uA), and the receiver diodes' drains sit at 0.296 / 0.287 /
* 0.311 V at full scale (headroom bench's op), under the lowest loop node less the cascodes'
* Vdsat (0.481 - ~0.10 V at ff).
* The input's window for vbni (50 mV on every input device; vbni forced, 0.90..1.20 V in
* 20 mV steps, headroom bench's five points, scratch run) is 0.997..1.154 / 1.017..(above
* 1.20) / 0.979..1.029 V (tt / ss / ff), at ff 1.62 V 85 C 0.975..1.027 V; vbni is 1.031 /
* 1.066 / 1.001 V, and 1.001..1.002 V at the crossed ff corners (1.62 V; high passives).
* Before, a res_high_po stood for XNIB, fed from a wide PMOS line gw: vbni followed the sheet
* resistance (1.103 V at ff, high passives) and the line's current fell with VDDA (0.970 V at
* ff 1.62 V) (doc/failures.md, "Input: vbni at the crossed corners").
* Wake. en_fast (gated with en_bias) connects start legs on vbp and g: extra diodes at
* the line's current density, widened a little so that they head above the line's final
* value, on sinks that copy the reference (one L = 1 finger on both lines, see Sizes). Their
* gate line tf is the reference's level held on its own capacitance: it floats only while ef
* is high (the start phase), so the main legs' gate charge (drawn from IBIAS at release) does
* not reach it, and is joined to t at all other times, in power-down and awake (the design
* review, R22: left floating while awake, an operating point awake put it at 0.90 / 0.81 /
* 0.86 V against t's 0.59 / 0.64 / 0.54 V at tt / ss / ff, its leaked end point; held,
* biaswake at ss settles in 1.03 us against 1.09 us floating). The start sinks leave triode
* when their drain switches close and lift tf; the dummy XNDM takes the same charge back (its
* channel forms as dm falls): tf stays within 0.3 / 1.8 / 1.8 mV of t's settled value through
* the start phase (scratch runs of rqm_core at tt / ss / ff; XNDM at W = 60 or 181 left it
* +19..+28 or -20..-27 mV off).
* Power-up. In power-down t, joined to tf, carries the reference diodes, the feed's sink, the
* start sinks and XNDM: 1192 um2 of gate, and IBIAS's 10 uA through the lift is its only
* charge. From zero supplies (IBIAS live as they ramp), t is within 0.1 % of its settled
* value 0.41 / 0.42 / 0.41 us after the ramp starts (tt / ss / ff, scratch runs of rqm_core),
* which is about when en_bias rises if IBIAS has been live for 0.25 us before PD falls, the
* least that the datasheet's contract asks (powerup2 bench; powerup gives it 0.58 us).
* vsc (a diode, 1.04 / 0.95 / 1.12 V at tt / ss / ff while ef is high) drives the start
* switches, so the sinks' drains swing by 0.3 / 0.2 / 0.45 V only (scratch runs of rqm_core). Power-down clamps: vbp, vbc, g to VDDA; vbnc, vbni, vns, vcs to VSSA;
* each line is at its off level 100 ns after en_bias falls.
* Supply (tt): feed 9.9 + XPR 5 + vbp 35 + vbc 5.1 + vbnc 2.5 + vbni 5.0 = 62.5 uA (macro
* 375.5 uA, idd bench); during en_fast the start legs' 197 uA more (their sinks' currents in
* a scratch op at tt, drains at 0.3 V).
* Power-down (ff 1.98 V 85 C): the macro 1.68 nA of VDDA (pd bench, signoff sim on 4fb71b6).
* Operating points (an op of the joined macro, squarer extracted, zero input; the unit is
* one of rqm_input's pedestal units on vbp; vbc from the headroom bench's op with L = 2, Ib'
* from the stages bench with the feed at 1.974 units, vbni from the headroom bench's op and
* biaswake with XNIB; the rest at two units and L = 3):
*              pin      d       vbp     vbc     vbnc    vbni    Ib         unit (vbp)
*   tt 1.80 V  0.814    1.322   0.371   0.729   1.191   1.031    9.889 uA  5.10 uA
*   ss 1.62 V  0.876    1.413   0.145   0.444   1.191   1.066    9.877 uA  4.89 uA
*   ff 1.98 V  0.745    1.224   0.612   1.022   1.198   1.001    9.901 uA  5.23 uA
* (Ib includes the bench reference's 10 MOhm term, +0.16 % at ff.) Least margin over Vdsat of
* a saturated device (headroom bench's five points, each device printed): 63 mV at ss (the
* feed XPF1, XPF2, d at 1.413 V), 99 mV at tt and 70 mV at ff (XNR1); XPI keeps 410 mV (ss
* 1.62 V), XNIC a diode. XNIB runs in triode by design and is not in the bench's list.
* Wake (biaswake bench, tt / ss / ff, enables in the sequencer's order; signoff sim of
* 2026-12-25 on 4fb71b6): d within 0.1 % 0.64 / 0.70 / 0.64 us after en_bias rises, vbni 0.66 /
* 0.98 / 0.69 us, vbc 0.71 / 1.36 / 0.69 us, vbnc 0.70 / 0.97 / 0.72 us; vbp, the last line,
* within 1 % by 1.26 / 1.62 / 1.15 us. At ss t returns to its level from below after the start
* legs let go (0.8 mV low 0.15 us after en_fast falls, 0.1 mV at 0.75 us, with vbp's tail), and
* vbc, an lvt diode at low density over a copy of t, carries it as a few mV: its 0.1 % band is
* reached last. rqm_output switches no gate line, so en_out puts no charge on vbp.
*
* Sizes:
* - NMOS unit, nfet_01v8 W = 32 L = 4 at 5 uA (W/L = 8): Vdsat 0.07 V at ss for the vbp sinks;
*   L = 4 for output resistance (a unit moves 1.5 %/V) and 128 um2 for matching (Ib's
*   mirror: sigma(Vt) 0.45 mV). Every leg that mirrors the reference is this unit.
* - Cascodes, nfet_01v8 W = 16 L = 1 at 5 uA: a wide cascode, 60..80 mV over Vdsat at ss.
* - Lift XRL: res_high_po 0.35 um x 21.3 um, ~20 kOhm; 0.2 V at 10 uA (res_xhigh_po loses its
*   temperature coefficient in ngspice and can give false operating points).
* - Feed unit, pfet_01v8 W = 20 L = 4 at 5 uA (the feed is two: W = 40 L = 4 at 10 uA): Vdsat
*   0.14 V, 63 mV over it at ss with d at 1.413 V. XPC W = 5.6 L = 4 sets XPR's drain.
* - Static unit, pfet_01v8 W = 8 L = 8 at 5 uA (rqm_input's unit). vbp's load is about 9400
*   um2 of gate (pedestals and folds 1024, the input's returns at W = L = 13.86 6150, rqm_output's
*   S 1790, the diodes 450; it was 5630 with the returns at W = L = 8): about 1.7 times the
*   22.6 pF of before. Seven diode units at 35 uA give 1.75 times the old diodes' gm, so the
*   tail when the start legs let go stays about 0.22 us.
* - Start: vbp 33 diodes pfet_01v8 W = 1.7 L = 2 (one finger a 5 uA unit), 33 sinks (20 for
*   the line before the returns grew: the legs scale with its gate area); g 6 diodes W = 3.6
*   L = 1. Every start sink is a finger W = 17.6 L = 1, 5.06 / 4.76 / 5.36 uA at tt / ss / ff
*   (drain at 0.3 V, a scratch op) against the L = 4 unit's 4.89 / 4.86 / 4.91 uA: accurate
*   enough for legs that let go after 8 clocks, and 17.6 um2 of gate against the unit's 128,
*   which t must carry in power-down (Power-up, above). With the legs on for 5 us, vbp
*   settles 16 / 32 / 15 mV above its final value (scratch runs): the legs head above the
*   line at every corner. Start switches at L = 0.15; clamps and gates on the lines at
*   L = 0.5 (a PMOS at L = 0.15 leaks 50 nA/um at ff 85 C).
* - Enable inverters at L = 0.5, re-buffered on VDDA; en_fast is gated with en_bias.
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um), W the device's total width.

.subckt rqm_bias IBIAS en_bias en_fast d vbp vbc vbnc vbni VDDA VSSA
* ---- enables on VDDA: enb = en_bias, enbn = not en_bias, ef = en_fast and en_bias ----
XEB1P enbn en_bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEB1N enbn en_bias VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEB2P enb enbn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEB2N enb enbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEF1P efn en_fast VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEF1Q efn enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEF1N efn en_fast efm VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEF1M efm enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEF2P ef efn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEF2N ef efn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- reference: lift, cascode diode (two units, 10 uA) ----
*      Local loop: IBIAS (0.23 pF) through XRL into t (11.4 pF, the cgg of every gate on t
*      with tf and vns joined, tt op): Q 0.26 (tt, hand estimate), under 0.45 for any pin or
*      line capacitance. Peaking 0 dB at tt, ss, ff, inputs at -10 and +10 uA (loops bench)
XRL IBIAS t VSSA sky130_fd_pr__res_high_po w=0.35 l=21.3
XNRC1 t IBIAS y VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNRC2 t IBIAS y VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNR1 y t VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNR2 y t VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---- gate lines: vns (static legs), vcs (feed cascode), tf (start sinks; joined to t but
*      while ef is high) ----
XTVN t enb vns VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTVP t enbn vns VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKVN vns enbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTCN IBIAS enb vcs VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTCP IBIAS enbn vcs VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCS vcs enbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTFN t efn tf VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTFP t ef tf VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- feed: sink (unit + cascode, 5 uA), cascoded diode XPR, feed XPF1..2 (9.86 uA) ----
XNS ys t VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNSC g vcs ys VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
*      Local loop: g (1.8 pF of feed gates) and xp (92 fF), XPR's gate atop XPC: Q 0.3 (tt,
*      hand estimate). Peaking 0 dB at tt, ss, ff and ss 85 C (loops bench)
XPC g VSSA xp xp sky130_fd_pr__pfet_01v8 w=5.6 l=4 ad=1.624 as=1.624 pd=11.78 ps=11.78
XPR xp g VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPF1 d g VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* XPF2 at 0.974 of a unit: Ib' 1.1 % under IBIAS, which centres the chain gain between the corners
XPF2 d g VDDA VDDA sky130_fd_pr__pfet_01v8 w=19.48 l=4 ad=5.649 as=5.649 pd=39.54 ps=39.54
XKG g enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vbp: seven static units as diode, seven sink units (35 uA): the line's 9400 um2 of gate
*      wakes as its 5630 did on four; XKB at W = 33 clamps it to VDDA within 100 ns ----
XPB1 vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2 vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB3 vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB4 vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB5 vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB6 vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB7 vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB1 vbp vns VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNB2 vbp vns VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNB3 vbp vns VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNB4 vbp vns VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNB5 vbp vns VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNB6 vbp vns VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNB7 vbp vns VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XKB vbp enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=33 l=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58

* ---- vbc: lvt diode on one sink unit ----
XPBC vbc vbc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC vbc vns VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XKC vbc enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vbnc: half a feed unit from g (2.5 uA) into the diode ----
XPN vbnc g VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNN vbnc vbnc VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN vbnc enbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- vbni: XPI, a feed unit on g (5 uA; L = 4 holds it as VDDA moves, 410 mV over Vdsat at
*      ss 1.62 V); XNIC, four of the input cascodes' fingers (0.75 um, L = 0.5), 1.67 uA/um;
*      XNIB, the bottoms' finger width, gate on vbni, in triode: L sets V(li), and 1.9 centres
*      vbni in ff's window (headroom, ff 1.98 V: cascodes 73 mV, bottoms 69 mV; L = 2 put vbni
*      11 mV higher, cascodes 64 mV; L = 2.5 69 mV higher, cascodes 16 mV) ----
*      Local loop: vbni (0.70 pF of the input cascodes' gates) and li (8 fF): Q 0.05 (tt, hand
*      estimate), under 0.25 for any load. Peaking 0 dB at tt, ss, ff and ss 85 C, inputs at
*      -10 and +10 uA (loops bench)
XPI vbni g VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNIC vbni vbni li VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=4 ad=0.435 as=0.6525 pd=4.16 ps=6.24
XNIB li vbni VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.504 l=1.9 ad=0.146 as=0.146 pd=1.59 ps=1.59
XKI vbni enbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start: switch gate vsc (0.95..1.12 V while ef is high), tf charge dummy ----
XPSC vsc efn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNSD vsc vsc VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKSC vsc efn VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDM dm tf dm VSSA sky130_fd_pr__nfet_01v8 w=122 l=1 nf=11 ad=35.4 as=35.4 pd=245 ps=245
XDMP dm ef VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMN dm ef VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* g start: 6 diodes at the feed unit's density, 6 sinks (30 uA)
XPGS gs gs VDDA VDDA sky130_fd_pr__pfet_01v8 w=21.6 l=1 nf=6 ad=6.264 as=6.264 pd=43.78 ps=43.78
XNGS kg tf VSSA VSSA sky130_fd_pr__nfet_01v8 w=105.6 l=1 nf=6 ad=30.62 as=30.62 pd=211.8 ps=211.8
XSGS gs vsc kg VSSA sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTGN gs ef g VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTGP gs efn g VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKGS gs ef VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbp start: 33 diodes at the static unit's density on 33 sinks, each a g start sink's finger
*   (W = 17.6 L = 1, 5.1 / 4.8 / 5.4 uA at tt / ss / ff, 167 uA in all at tt): L = 1 keeps the
*   gate that tf adds to t in power-down at 581 um2 (4224 at the L = 4 unit); the tf dummy
*   XNDM sized to cancel the sinks' charge at L = 1 (tf within 0.3 / 1.8 / 1.8 mV of t through
*   the start phase, scratch run)
XPBS vs vs VDDA VDDA sky130_fd_pr__pfet_01v8 w=56.1 l=2 nf=33 ad=16.27 as=16.27 pd=112.8 ps=112.8
XNBS ks tf VSSA VSSA sky130_fd_pr__nfet_01v8 w=580.8 l=1 nf=33 ad=168.4 as=168.4 pd=1162 ps=1162
XSBS vs vsc ks VSSA sky130_fd_pr__nfet_01v8 w=66 l=0.15 ad=19.14 as=19.14 pd=132.6 ps=132.6
XTBN vs ef vbp VSSA sky130_fd_pr__nfet_01v8 w=16.5 l=0.5 ad=4.785 as=4.785 pd=33.58 ps=33.58
XTBP vs efn vbp VDDA sky130_fd_pr__pfet_01v8 w=33 l=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XKBS vs ef VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rqm_bias
