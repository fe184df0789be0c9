* rqm_squarer: twin MOS square-law translinear squarers on one shared bias stack.
* Hand-written. Ports: d (stack top, fed Ib = 10 uA by rqm_bias), a1 b1 a2 b2 (loop nodes,
* each drawn +-s by rqm_input), c1 c2 (upper drains, held by rqm_output), VSSA.
*
* Design equation (square law, equal K): TN1 over TN2 carry Ib, so V(d) = VGS1 + VGS2.
* Each loop is an upper device (gate d, source at the loop node, drain at c) over a lower
* diode. A current e drawn out of the loop node gives Iu - Il = e and sqrt(Iu) + sqrt(Il) =
* 2 sqrt(Ib), so Iu = (4Ib + e)^2 / 16Ib. Loops a1 (+s1) and b1 (-s1) share c1:
* Ic1 = 2Ib + s1^2/8Ib with s1 = Ix + Iy; a2 and b2 give Ic2 with s2 = Ix - Iy;
* Ic1 - Ic2 = Ix*Iy / 2Ib.
*
* Real devices: Ic = 2Ib' + k*s^2/8Ib, k = 2 dln(gm)/dln(I) at the loop's point (moderate
* inversion), Ib' the loop current at zero signal. The scale is set by a fixed unit ratio in
* this block: the stack has 14 fingers and every loop device 15 of the same finger, so
* Ib' = Ib * 15/14 and the gain falls by K_s/K_l = 14/15 (loop law:
* sqrt(Iu) + sqrt(Il) = 2 sqrt(Ib K_l/K_s)). It is one ratio for both squarers ("equal on both
* sides") and purely geometric. Chosen from the squarer block bench (benches/squarer.sp: ideal
* Ib = 10 uA, c held at 1.2 V, s = -20..20 uA, k fitted with Ib = 10 uA, so k = 1 is the
* macro's ideal gain) together with the input's copy ratio, for a whole-chain gain of 1 at tt:
*     signoff sim, core extracted tt_1v80_27c   ss_1v62_m20c   ff_1v98_85c
*     k (14 : 15)                 1.064         1.078          1.055
*     curvature after best gain   0.05 % FS     0.15 % FS      0.06 % FS
* (squarer bench of signoff/rqm_squarer.toml, the drawn core extracted.) Without the ratio
* (15 : 15) k would be about 1.13..1.14 at tt. k moves +-1.1 % over the corners here; in the
* macro (stages bench, drawn core extracted, tt / ss / ff) k is 1.054 / 1.073 / 1.041 and the
* whole chain 0.999 / 1.015 / 0.987, with Ib' 1.4 % under IBIAS (rqm_bias's feed) for the
* output's loss (0.980 / 0.976 / 0.983); the input (0.978) hardly moves, so the chain's
* spread, +1.6 / -1.2 %, is mostly the squarer's own and over the plan's +-1 %. The replica
* gain servo was tried and left out (doc/failures.md; signoff/pending).
*
* Sizes. Every stack and loop device is built of one finger, nfet_01v8_lvt W = 0.9 um,
* L = 4 um (nf fingers in one instance, one mismatch draw per device):
* - Loop devices 15 fingers (W = 13.5 um, W/L = 3.4, 54 um2), stack devices 14 (12.6 um):
*   Vov near 0.15 V at 10.7 uA (inversion coefficient about 8): V(d) = 1.41 V at ss 1.62 V
*   -20 C (squarer bench), 1.32 V at tt; smaller W/L leaves the PMOS feed no room.
* - 54 um2 a loop device: lvt sigma(Vt) = 5.46/sqrt(54) = 0.74 mV; with gm/I near 9.5 /V each
*   loop current moves 0.35 % per device, about 0.1 uA of offset over the eight loop devices.
* - L = 4 um keeps the upper devices' output conductance low, since c1 and c2 move apart by
*   tens of mV with the signal.
* - nfet_01v8_lvt has no model bin at L = 4 um for total W of 4.5 to 6.3 um: keep every
*   device at 8 fingers or more.
* Bodies are the substrate (VSSA): the upper sources at the loop nodes see the same body
* effect as TN1 at zero signal (m and the loop nodes sit at one VGS).
* Junctions as drawn (layout/rqm_squarer.py): every finger on its own diffusion, source and
* drain each 0.29 um x 0.9 um (0.261 um2, 2.38 um of perimeter), so ad = as = nf x 0.261 and
* pd = ps = nf x 2.38. The configuration simulates the extracted core (one device a finger);
* this schematic is what LVS matches it to, and what `signoff sim --schematic` runs.
* Layout: the drawn core (93.9 x 52.9 um) places the fingers of all ten devices in common
* centroid in ten rows (a loop device's fifteenth finger paired through the centre with its
* loop partner's), with a dummy finger at each row end and two spare ones at the centre
* (22 in all); LVS drops shorted dummies on both sides, so the four below stand for them.

.subckt rqm_squarer d a1 b1 a2 b2 c1 c2 VSSA
* shared stack: TN1 (diode at d, source m) over TN2 (diode at m); 14 fingers each
XTN1 d d m VSSA sky130_fd_pr__nfet_01v8_lvt w=12.6 l=4 nf=14 ad=3.654 as=3.654 pd=33.32 ps=33.32
XTN2 m m VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12.6 l=4 nf=14 ad=3.654 as=3.654 pd=33.32 ps=33.32
* squarer 1, loop a1 (+s1 drawn): TN3 upper (drain c1, gate d, source a1), TN4 lower diode
XTN3 c1 d a1 VSSA sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
XTN4 a1 a1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
* squarer 1, loop b1 (-s1 drawn): TN5 upper, TN6 lower diode
XTN5 c1 d b1 VSSA sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
XTN6 b1 b1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
* squarer 2, loop a2 (+s2 drawn): TN7 upper, TN8 lower diode
XTN7 c2 d a2 VSSA sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
XTN8 a2 a2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
* squarer 2, loop b2 (-s2 drawn): TN9 upper, TN10 lower diode
XTN9 c2 d b2 VSSA sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
XTN10 b2 b2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=13.5 l=4 nf=15 ad=3.915 as=3.915 pd=35.7 ps=35.7
* dummy fingers (all terminals on VSSA); the layout has 22, at every row end
XDUM1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XDUM2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XDUM3 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XDUM4 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
.ends rqm_squarer
