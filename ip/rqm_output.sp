* rqm_output: holds c1 and c2 and returns Ic1 - Ic2 to IOUT; two common gates, one NMOS mirror.
* Hand-written. Ports: c1 c2 (upper drains of rqm_squarer), IOUT (current out, +-5 uA into
* the termination), vbp (PMOS static unit line), vbc (common-gate line), vbnc (NMOS cascode
* gate), en_out (VDDD level, 1 = output on), VDDA, VSSA.
*
* Readout (a) of the plan, each squarer's excess on a common gate of its own:
*   a static source S (seven units) feeds each c; the upper devices take Ic; the excess
*   E = S - Ic leaves c through a pfet_01v8_lvt common gate (source at c, gate on the bias
*   line vbc: no PMOS gate at c), which holds c1 and c2 at one voltage: 1.40 V tt, 1.26 V ss,
*   1.53 V ff at zero input (1.18 V at ff 1.62 V 85 C), 30 mV lower on the side that carries
*   the larger Ic (rqm_bias, vbc, says how the level is set between S above and MC2 below).
*   E2 leaves its common gate straight into IOUT. E1 goes into one low-voltage-cascode NMOS
*   diode (XME1C over XME1); the 1:1 cascoded copy (XMO1C over XMO1) sinks E1 from IOUT.
*   IOUT = E2 - E1 = (S2 - Ic2) - (S1 - Ic1) = Ic1 - Ic2 + (S2 - S1). No fold, no third source.
*   Both mirror cascodes sit on vbnc, so the copy's bottom and the diode's bottom see one Vds
*   at every signal and corner although the copy's drain is IOUT (0.87..0.93 V) and the
*   diode's is e1 (0.83..0.92 V): the copy's error is under 1 nA at every point (probe,
*   three corners).
*   E over zero input and the four full-scale corners (an op of the joined macro, squarer
*   extracted): 8.6..13.7 uA tt, 7.4..12.6 uA ss, 9.3..14.3 uA ff; no branch carries less
*   than 7 uA at any signal.
* Zero output until en_out: like steering switches on both common gates' drains (g1, g2): on,
*   g1 -> e1 and g2 -> IOUT; off, both -> VSSA, so the diode and its copy carry nothing and
*   IOUT carries zero; both paths pass one like switch. No gate line is switched (vbp, vbc,
*   vbnc take no enable charge); en_out is re-buffered on VDDA.
* Supply: S, 2 x 7 units, 70.0 uA at tt, constant with signal (idd bench: macro 360.0 uA).
*
* Gain. IOUT / (Ic1 - Ic2) (stages bench, gout): 0.980 tt, 0.976 ss, 0.983 ff. The loss is
*   S's output conductance: c moves 30 mV with E, and S with it. With c at 1.40 / 1.26 /
*   1.53 V, S sits 63..90 mV over its knee, where its conductance is larger: the loss was
*   0.6 % with c 0.1 V lower (vbc's diode at L = 3), but that left MC2 in triode at 1.62 V,
*   fast and hot (rqm_bias, vbc). rqm_bias's feed sets Ib' 1.4 % low for it, so the chain
*   keeps a scale of 1 at tt. With common gates of W = 14 um (c higher still, 37 mV of
*   swing) the loss was larger again.
* Delay of the two paths (ac probe at tt, Ix = 0, Iy = 10 uA, c-node current to IOUT):
*   path 1 (c1, common gate, mirror node e1) lags path 2 (c2, common gate) by 2.2 deg at 1 MHz
*   (6 ns). With W = 14 um common gates and the schematic squarer, a MIM cap of 14 x 14 um at
*   c2 evened them enough to take H2 at tt from 0.31 % to 0.06 %, but cost the ac bench's
*   Ix = -10 uA case (all of the signal through squarer 2) 10.56 -> 9.64 MHz at ss, under
*   the 10 MHz limit: squarer 2's own current Ic2 already lags Ic1 by 2.5 deg at 1 MHz
*   (7 ns, tt; 3.6 deg with the schematic squarer) upstream of this block. So no cap while
*   that stands.
*
* Sizes:
* - Static sources S1, S2: seven units each, pfet_01v8 W = 11.3 um L = 11.3 um on vbp (the
*   5 uA unit's W/L at twice its area: 5.00 uA a unit at tt, 4.81 ss, 5.11 ff). S1 - S2 goes
*   straight into IOUT: sigma(Vt) 5.86 / 11.3 = 0.52 mV a unit, 0.20 mV for seven, times
*   gm/I ~5 /V and 33.6 uA at ss: sigma(S1 - S2) ~0.047 uA; two sets of 40 seeds at ss gave
*   0.048 and 0.056 uA (the W = 8 L = 8 unit: 0.068 uA). S exceeds Ic's largest (26.5 uA,
*   tt and ss) by E >= 7 uA.
*   The area loads vbp: 1792 um2 of gate against 896 (and the old T, U's 384 gone), so vbp
*   reaches 1 % in 1.20 us at ss (biaswake bench; 0.86 us with W = L = 8 units, 1.01 us with
*   W = L = 9.8). S1 and S2 ride vbp together, so IOUT does not wait for it: the wake bench
*   settles to 1 % in 1.093 us at ss, 1.037 tt, 1.084 ff (case 1, wake bench, signoff run on
*   638fe16).
* - Common gates MC1, MC2: pfet_01v8_lvt W = 28 um L = 1 um. Wide for a low VSG and a small
*   VSG swing with E (c lower and steadier, see Gain); their capacitance loads both paths
*   alike. Their mismatch moves c by a few millivolts, i.e. S by nanoamperes.
*   Least margin 320 / 198 / 428 mV (tt / ss / ff), 73.7 mV at slow-hot (ss 1.62 V 85 C),
*   75.2 mV at ff 1.62 V 85 C (a scratch op at the headroom bench's five points, per device,
*   2026-12-25). S's least: 73.6 / 63.3 / 89.4 mV, 74.0 mV at slow-hot. c's window at
*   1.62 V is S's Vdsat under VDDA and MC's over its drain: 122 mV wide at slow-hot with the
*   switches at W = 4, of which they dropped 44..56 mV (doc/failures.md).
* - Mirror bottoms XME1, XMO1: nfet_01v8 W = 4.8 um L = 6 um (29 um2). Offset against the
*   pole at e1: at a fixed W/L (0.8) the copy's error goes as 1/L and the pole as 1/L^2.
*   40 seeds at ss: sigma(mirror) 0.071 and 0.072 uA in two sets (L = 5: 0.086 uA); with S,
*   the output's share of the offset sigma is 0.09 uA (0.095 and 0.090 uA in the two sets).
*   L = 8 (W = 6.4) gave 0.053 uA but H2 0.87 % at tt. Least margin 81 mV ff, 103 mV tt
*   (Vds 0.473 / 0.429 V at zero input, the largest E).
* - Mirror cascodes XME1C, XMO1C: nfet_01v8 W = 8 um L = 0.5 um on vbnc (1.19 V at tt, ss
*   and ff): bottoms' Vds 0.39..0.49 V; wide and short for a low VGS.
* - Steering switches, pfet_01v8_lvt L = 0.35 um (a 1 V-Vt PMOS would pass 0.9 V only with
*   the common gate in triode): the on-switches XSE1, XSE2 at W = 8 um carry E (their drop,
*   18..41 mV at 13 uA over the corners, 24..27 mV at slow-hot, comes out of the common
*   gates' margin; at W = 4 it was 44..56 mV and left MC1 49.5 mV at slow-hot; W = 12
*   bought 8 mV more but loaded e1, THD at slow-hot 1.33 against 1.29 %); the dump
*   switches XSD1, XSD2 at W = 4 um carry E only while en_out is low. Enable inverters nfet_01v8 / pfet_01v8 at L = 0.5 um (at L = 0.15 um a PMOS leaks
*   ~50 nA/um at ff 85 C).
* Figures of the macro (signoff sim of 2026-12-25 on 9b477cb, squarer extracted, wire loads
*   estimated; tt / ss / ff, then slow-hot): stages gout 0.9799 / 0.9766 / 0.9835, 0.9792;
*   ac bw_mhz 12.15 / 11.59 / 12.38, 10.32 (the Ix = -10 uA case; Ix = +10 uA 13.26 / 12.96 /
*   13.61, 11.19); thd 1.11 / 1.01 / 1.23 %, 1.29 % at 1 MHz (H2 1.08 / 0.98 / 1.21 %, 1.26 %:
*   the two paths' delay, e1's 150 fF of estimated wire among it; 0.72 / 0.66 / 0.80 % before
*   the wire loads); headroom (the macro) 73.2 / 63.0 / 69.1 mV, 63.5 mV.
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).

.subckt rqm_output c1 c2 IOUT vbp vbc vbnc en_out VDDA VSSA
* ---- enable, re-buffered on VDDA: ob = not en_out, on = en_out ----
XEO1P ob en_out VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEO1N ob en_out VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEO2P on ob VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEO2N on ob VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- static source S1 into c1 ----
XS1_1 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS1_2 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS1_3 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS1_4 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS1_5 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS1_6 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS1_7 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
* ---- static source S2 into c2 ----
XS2_1 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS2_2 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS2_3 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS2_4 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS2_5 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS2_6 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
XS2_7 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18
* ---- common gates: c -> g ----
XMC1 g1 vbc c1 VDDA sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMC2 g2 vbc c2 VDDA sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* ---- steering switches: g1 -> e1, g2 -> IOUT while on; both -> VSSA while off. The on-switches
*      at W = 8: their drop is taken from the common gates' margin (24..27 mV at slow-hot) ----
XSE1 e1 ob g1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD1 VSSA on g1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSE2 IOUT ob g2 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD2 VSSA on g2 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- E1 diode (low-voltage cascode) and its copy, sinking E1 from IOUT ----
*      Local loop: e1 (0.51 pF) and s1 (21 fF), XME1's gate atop XME1C: Q 0.1 (tt, hand
*      estimate). Peaking 0 dB at tt, ss, ff and ss 85 C, inputs at -10 and +10 uA (loops bench)
XME1C e1 vbnc s1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XME1 s1 e1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4.8 l=6 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMO1C IOUT vbnc so1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO1 so1 e1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4.8 l=6 ad=1.392 as=1.392 pd=10.18 ps=10.18
* ---- estimated wire load (not a device), to go when rqm_output is drawn: the mirror node e1
*      with its run to the copy, about 150 fF as the drawn squarer's extracted nets (R36) ----
Cw_e1 e1 VSSA 150f
.ends rqm_output
