* rqm_output: holds c1 and c2 and returns Ic1 - Ic2 to IOUT; cascoded subtracting output mirror.
* Hand-written. Ports: c1 c2 (upper drains of rqm_squarer), IOUT (current out, +-5 uA into
* the termination), vbp (PMOS static unit line), vbc (folded-cascode gate), vbnc (NMOS
* cascode gate), en_out (VDDD level, 1 = output on), VDDA, VSSA.
*
* Readout (a) of the plan, with the diode pair replaced by a folded PMOS cascode:
*   a static source S = 35 uA feeds each c; the upper devices take Ic (22.9..27.9 uA);
*   the excess E = S - Ic (7..12 uA) leaves c through a pfet_01v8_lvt common gate (source at
*   c, gate on the bias line vbc: no PMOS gate at c) into an NMOS low-voltage cascode diode.
*   The common gate holds c1 and c2 at one voltage, VDDA - VSG(vbc diode) + VSG(cascode),
*   ~1.2 V at ss 1.62 V, 1.3..1.4 V at tt and ff: above the upper devices' need
*   (V(a) + Vdsat + 60 mV <= 0.95 V) and below VDDA - (Vdsat of S + 50 mV).
*   Output: IOUT <- U - E1 - (T - E2) = E2 - E1 = Ic1 - Ic2, with U = T = 15 uA; E2 is
*   folded through a second static source T into a third cascode diode (NMOS copies only).
* Zero output until en_out: the output cascodes' gate (vbnco) is switched from vbnc to VSSA,
* and U's current is steered from IOUT into VSSA (U's gate stays on vbp: switching a gate on
* the 20 pF line would dump charge onto it and delay its settling); en_out is re-buffered on
* VDDA.
* Supply: S 2 x 35, T 15, U 15 = 100 uA, constant with signal.
*
* Sizes:
* - Static sources: the 5 uA PMOS unit, pfet_01v8 W = 8 um L = 8 um (see rqm_input).
*   S is seven units (S must exceed Ic's 27.9 uA at full scale with margin).
* - Folded cascodes MC1, MC2: pfet_01v8_lvt W = 14 um L = 1 um, gm ~100 uS at 9.5 uA with
*   little capacitance: the pole at c stays far above 100 MHz.
* - Mirror bottoms (ME, MO, MFB, MOF): nfet_01v8 W = 4 um L = 4 um (16 um2, Vov ~0.3 V at
*   10 uA; sigma(Vt) 0.84 mV, ~0.06 uA a copy at 10 uA). Node e ~0.85..0.95 V.
* - Mirror cascodes: nfet_01v8 W = 8 um L = 0.5 um, on vbnc, so every bottom device sees the
*   same drain voltage (low-voltage cascode): the copies match the diodes at IOUT's 0.9 V.
*   Wide and short for a low VGS: at W = 4 um L = 1 um the bottoms sat at their Vdsat (tt).
* - Switches and enable inverters: nfet_01v8 / pfet_01v8 at L = 0.5 um (at L = 0.15 um a
*   PMOS leaks ~50 nA/um at ff 85 C, most of the macro's power-down current).
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).

.subckt rqm_output c1 c2 IOUT vbp vbc vbnc en_out VDDA VSSA
* ---- enable, re-buffered on VDDA: ob = not en_out, on = en_out ----
XEO1P ob en_out VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEO1N ob en_out VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEO2P on ob VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEO2N on ob VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- output cascodes' gate line: transmission gate and off clamp (switches) ----
XSWNN vbnc on vbnco VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWNP vbnc ob vbnco VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWNK vbnco ob VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- U steering (switches, pfet_01v8_lvt: a 1 V-Vt switch would pass 0.9 V only with U in
*      triode): to IOUT while on, into VSSA while off ----
XSUO IOUT ob un VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSUD VSSA on un VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- static sources S into c1, c2 (7 units each) ----
XS1_1 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1_2 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1_3 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1_4 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1_5 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1_6 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1_7 c1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2_1 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2_2 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2_3 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2_4 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2_5 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2_6 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2_7 c2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- folded cascodes: c -> e ----
XMC1 e1 vbc c1 VDDA sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMC2 e2 vbc c2 VDDA sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* ---- E1 diode (low-voltage cascode) and its copy into IOUT ----
XME1C e1 vbnc s1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XME1 s1 e1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1C IOUT vbnco so1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO1 so1 e1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- E2 diode and its copy into the fold node f ----
XME2C e2 vbnc s2 VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XME2 s2 e2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2C f vbnc so2 VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2 so2 e2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- fold: T (3 units) into f, diode carries T - E2, copy into IOUT ----
XT1 f vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2 f vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT3 f vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFC f vbnc sf VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB sf f VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOFC IOUT vbnco sof VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOF sof f VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- U (3 units) into un, steered by the switches above ----
XU1 un vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU2 un vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XU3 un vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends rqm_output
