* rqm_input: input receivers, NMOS folds and loop-node returns of romquadmult.
* Hand-written. Ports: IX IY (current inputs, +-10 uA into the pin), a1 b1 a2 b2 (loop nodes
* of rqm_squarer), vbp (gate line of the 5 uA PMOS static unit), en_in (VDDD level, 1 = inputs
* live), VDDA, VSSA.
*
* Each loop node is drawn s out of itself by two NMOS copies and one identical static return:
*   a1: (P+x) + (P+y) - 2P = +(x+y)      b1: (P-x) + (P-y) - 2P = -(x+y)
*   a2: (P+x) + (P-y) - 2P = +(x-y)      b2: (P-x) + (P+y) - 2P = -(x-y)
* Receiver: static pedestal P = 15 uA into the pin, NMOS diode carrying P + x (5..25 uA).
* Sign: NMOS fold, static 2P into a second diode that a copy of P + x leaves at P - x.
* Every signal copy is nfet_01v8 (NMOS only); every PMOS is a static source whose gate is vbp.
* Four returns, all the same 6-unit static source on one line, so the zero-input pedestals of
* the two squarers cancel through like devices; no replica channel (its 4P returns do not fit
* the supply budget), the returns and folds share the pedestals' bias line instead.
* Offset: the receiver diode's own Vt error reaches a and b of one squarer with opposite
* signs and cancels, and so does the fold's; what is left is each of the eight copies' own
* Vt and each return's, weighted 1/2 (budget in README.md, "Offset").
* Supply: pedestals 2 x 15, folds 2 x 30, returns 4 x 30 = 210 uA, constant with signal.
*
* Sizes:
* - PMOS static unit, pfet_01v8 W = 8 um L = 8 um at 5 uA (Vov ~0.33 V, Vdsat 0.30..0.36 V):
*   long L for output resistance, 64 um2 a unit; a 30 uA return is six units (384 um2,
*   sigma(I)/I ~0.15 %). The same unit and line as every static source of the macro.
* - Receiver and fold diodes and copies, nfet_01v8 W = 4 um L = 3 um (12 um2) at 5..25 uA:
*   Vdsat 0.26 V at 15 uA, sigma(Vt) 0.97 mV, ~0.09 uA a copy; gm 94 uS at 15 uA.
*   L = 3 um keeps the copies' drain (at the loop node, 0.53..0.73 V) from moving their current.
* - Clamps: nfet_01v8 W = 2 um L = 0.15 um; hold IX, IY at VSSA while en_in is low
*   (power-down and the first counts of wake), so a live +-10 uA input leaves VDDA alone and a
*   negative one cannot pull the pin below VSSA. en_in is re-buffered on VDDA by an inverter
*   (inb drives the clamps), at L = 0.5 um for low leakage at ff 85 C.
* - Receiver and fold cascodes, nfet_01v8 W = 8 um L = 0.5 um: low VGS, so vbni (which puts the
*   bottoms' drains at the loop nodes' level) keeps room under VDDA at ss 1.62 V.
* Junctions: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um), each finger.

.subckt rqm_input IX IY a1 b1 a2 b2 vbp vbni en_in VDDA VSSA
* ---- enable, re-buffered on VDDA: inb = not en_in ----
XEI1P inb en_in VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEI1N inb en_in VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- input clamps (switches: off while inputs are live) ----
XKX IX inb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKY IY inb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- x receiver: pedestal P (3 units), diode, three copies ----
XPX1 IX vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPX2 IX vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPX3 IX vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRXC IX vbni rx VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRX rx IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCXA1 a1 IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCXA2 a2 IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCXF fx IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- x fold: static 2P (6 units) into fx, diode carries P - x, two copies ----
XFX1 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX2 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX3 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX4 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX5 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFX6 fx vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDFXC fx vbni rfx VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDFX rfx fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCFXB1 b1 fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCFXB2 b2 fx VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- y receiver ----
XPY1 IY vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPY2 IY vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPY3 IY vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRYC IY vbni ry VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRY ry IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCYA1 a1 IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCYB2 b2 IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCYF fy IY VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- y fold ----
XFY1 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY2 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY3 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY4 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY5 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFY6 fy vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDFYC fy vbni rfy VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDFY rfy fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCFYB1 b1 fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCFYA2 a2 fy VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
