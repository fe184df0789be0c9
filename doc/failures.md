# Design failures met, with cause and fix

Each entry: what failed, in which run, why, and what was changed.

## Squarer: gain from the stack-to-loop ratio went the wrong way
- Seen: squarer block bench and dcgrid at tt (schematic). Loops of 15 fingers over a stack of
  12 gave k = 0.89 and a product gain of 0.85, where 13 : 15 had given 0.98 / 0.93.
- Cause: with stack devices of K_s and loop devices of K_l the loop law is
  sqrt(Iu) + sqrt(Il) = 2 sqrt(Ib K_l / K_s), so the gain goes as K_s / K_l; fewer stack
  fingers lower it.
- Fix: 14 stack fingers to 15 loop fingers (K_s / K_l = 0.933), product gain 1.007 at tt.

## Squarer: k measured with single-finger devices did not hold with fingers
- Seen: first sizing runs used one W = 13.5 um device; the same total width as 15 fingers of
  0.9 um (nf = 15) gave a different k (narrow-finger model bins), and ngspice's HSPICE mode
  (ngbehavior=hsa, as the sign-off tool runs it) moved V(d) by 40 mV.
- Fix: every design run now uses the drawn finger width and the sign-off tool's .spiceinit.

## Input copies: channel-length modulation set the product's gain and feedthrough
- Seen: scratch core at tt with plain diode receivers: injected s 5 % low at full scale,
  gain 0.89; the copies (drain at the loop node, ~0.6 V) carried 1.7 % less than the receiver
  diode (drain at its gate, ~0.9 V). Each node's error is that 1.7 % of 2P, not of s, so it
  also left a (x + y) feedthrough of ~4 % FS.
- Fix: receivers and fold diodes are low-voltage cascode diodes, their bottoms' drains held
  by vbni at the loop nodes' level (a replica in rqm_bias), so copies and diodes see one Vds.

## Bench: a scratch deck's sed template renamed VDDA
- Seen: first scratch core run gave static sources at 3.9 uA of 5 uA.
- Cause: a sed that replaced VDD by the supply value also rewrote the first VDDA of some
  lines, leaving the bias diode's n-well on a stray node.
- Fix: template fields are written @VDD@; scratch decks only.

## Bench: the sequencer mis-counted in ngspice at a coarse time step
- Seen: wake bench at tt, the short power-down case: READY one clock early (56.7 T after PD
  falls); the sequencer alone, rerun: READY 31 ns early at a 1 ns maximum step, and 1 us early
  with ngspice's default step, where the RTL and a 0.5 ns step agree to the picosecond.
- Cause: the transient's maximum step (default tstop/50) let the flops resolve wrongly.
- Fix: every bench with the sequencer runs at a 0.5 ns maximum step (wake, func, pd).

## Bench: the sequencer mis-counted again at the split supplies
- Seen: crossings, VDDA 1.62 V / VDDD 1.98 V, tt: READY 14 clocks early and the product 19 %
  high in func and wake (not in dcgrid, whose enables are tie cells). A rerun of the wake deck's
  first 2.4 us: count bit 0 missed a toggle at 0.667 us, en_out came at 1.073 us.
- Cause: at the 0.5 ns maximum step and ngspice's default trtol (7) the flops still resolved
  wrongly at this corner; the same deck at a 0.1 ns step, or at 0.5 ns with trtol = 1, counts
  every clock (en_out 1.292 us, READY 2.292 us absolute: 1.792 us after PD falls).
- Fix: func and pd run with .option trtol=1 (3 min 38 s against 3 min 02 s for the 2.4 us
  rerun). The wake bench at trtol = 1 overran signoff's 30 minutes in CI (a loaded machine),
  and again with its records cut from 26.3 to 19.7 us (cases 1 and 3 in one run).
- Tried for the wake bench, on the routed sequencer: trtol = 3, and method = gear at the default
  trtol. Both counted every clock in the first 2.6 us of case 1 at VDDA 1.62 / VDDD 1.98 V
  (where the default gave READY 1.667 us after PD falls) and at tt. A whole signoff run at trtol
  = 3 then mis-counted at ff 1.98 V 85 C in all three cases: READY 0.98 us after PD falls, the
  output settled 0.5 us after it, and IY at -0.44 V in case 2 (in a rerun of case 1, en_in rose
  0.385 us after PD falls instead of 0.594..0.625 us, before the bias lines settle). With gear,
  READY never rose in 2.6 us there. The saved flop outputs show the count bit 0 toggling on the
  clock's falling edge as well as its rising one (the flop passing data on both edges) until
  0.82 us (0.32 us after PD falls). A hold margin of 1 ns in the flow (47 delay cells more) did not change it at
  trtol = 3.
- Fix: the wake benches run at trtol = 1 too, which counted every clock at every corner and
  crossing where it ran. Case 2 runs in a bench of its own (wake2), beside cases 1 and 3, and
  both may take 45 minutes.

## Bench: a wrdata vector shadowed a node
- Seen: dcgrid printed the input currents as the pin voltages.
- Cause: `let ix = i(vsx)` replaced the node-voltage vector ix before `v(ix)` was read.
- Fix: the pin voltages are read first (benches/dcgrid.sp says why).

## Sequencer: a runt PD could clear some flops and leave others
- Seen: in review (R21) of the first RTL, PD drove every flop's asynchronous clear; a pulse
  shorter than the clear's minimum width may clear some flops and not others, leaving a state
  the count never meant (an enable high with its predecessor low).
- Fix: PD reaches one flop, pdq; pdq clears the rest at once and, with run, synchronously until
  E1, and READY is ANDed with en_bias, en_in and en_out (rtl/rqm_seq.sv). The seq bench drives
  runt PD pulses between edges and checks every output against its model of the timeline.

The next three notes are from the first synthesis script (Yosys alone, since replaced by the
stock OpenROAD flow, flow/; the flow's own synthesis picks the cells now).

## Sequencer synthesis: false "no driver" errors
- Seen: `check -assert` in Yosys reported the five outputs undriven.
- Cause: Yosys did not know the kit cells' pin directions.
- Fix: the script read the typical Liberty as black boxes first.

## Sequencer synthesis: power-domain cells chosen
- Seen: abc mapped eleven lpflow_isobufsrc isolation cells.
- Fix: lpflow_* and probe* cells are excluded from mapping.

## Sequencer synthesis: one reset inverter per flop
- Seen: 52 cells, eleven identical nor2b gates on the reset.
- Fix: `opt -purge` between flop mapping and abc: one gate, 41 cells.

## Measurement tests: B-sources in microamp units below ngspice's tolerance
- Seen: the generated grid test case showed a step one point late.
- Cause: node voltages of a few microvolts (1 V per A) sit under vntol, so Newton accepted a
  stale value.
- Fix: the generating deck works at 1 V per uA.

## Bias: plain feed mirror 3..5 % low at ss
- Seen: rqm_bias scratch runs into the real stack at ss 1.62 V -20 C.
- Cause: the feed's PMOS diode sat at 1.28 V of Vsd against the feed's 0.26 V, and the NMOS
  sink's drain at 0.34 V against the reference's 0.79 V.
- Fix: a cascode holds the diode's drain near V(d); the sink copies the reference's cascode
  pair. Ib within 0.25 % of 10 uA at the three corners.

## Bias: mirror ratios off 0.5..1 %
- Cause: legs of different W at one L; the kit's Vt term depends on W.
- Fix: every leg that copies the reference is the same unit instance.

## Bias: reference pin at 0.59 V at ff (0.31 % of Ib through the bench's 10 MOhm)
- Cause: the low density that vbp's sinks need for headroom at ss.
- Fix: a kit poly resistor (20 kOhm) lifts the pin to 0.74..0.84 V. It was first a
  res_xhigh_po, which ngspice runs without its temperature coefficient; it is a res_high_po.

## Bias: vbni's source in triode at ss; a 7-finger lvt replica would not simulate
- Fix: a wide PMOS line (Vdsat 0.045 V) feeds the replica, whose cascode copy runs 20 % below
  the input cascode's density; the lvt replica has 8 fingers (no model bin at 5..7 fingers of
  0.9 um, L = 4 um).

## Bias: start legs slow, then overshooting vbp to 0.06 V at ss
- Cause: the start sinks shared the reference line, which the main legs' gate charge pulled
  down at release; once separate, the floating start line jumped 40..65 mV as the sinks left
  triode.
- Fix: start sinks on their own line, connected to the reference only in power-down; a dummy
  MOS capacitor takes back the sinks' charge; the start switches are driven at ~0.65 V.

## Bias: leakage at ff 85 C
- Cause: PMOS switches at L = 0.15 um leak ~50 nA/um: 150 nA in power-down.
- Fix: clamps, switches on the lines and enable inverters at L = 0.5 um (also in rqm_input and
  rqm_output).

## Output: en_out dumped charge onto vbp
- Seen: biaswake at ss, vbp 12.6 % out 0.8 us after release, settling at 1.37 us.
- Cause: U's gate was switched between vbp and VDDA by en_out.
- Fix: U's gate stays on vbp; its current is steered into IOUT or VSSA. vbp then settles in
  0.83 us at tt (bias wake bench).

## Output: U's steering switch put U into triode
- Seen: dcgrid 6.4 %FS at tt and 34 %FS at ss, offset -0.27 / -1.56 uA; headroom -15 mV.
- Cause: a pfet_01v8 switch (|Vt| ~1 V) passing 0.9 V held its source near 1.38 V, leaving U
  without Vds.
- Fix: pfet_01v8_lvt switches: U's node at 0.95 V, offset -0.08 uA at tt.

## Output: mirror bottoms at their Vdsat
- Seen: headroom at tt, xout.xmo2 at -15 mV.
- Cause: cascodes of W = 4 um L = 1 um had too high a VGS under vbnc.
- Fix: cascodes W = 8 um L = 0.5 um.

## Layout: guard-ring contacts too close at the ring's corners
- Seen: Magic and KLayout DRC on the first drawn core (mcon spacing, 0.19 um).
- Cause: each side of the ring placed its own contacts up to the corner.
- Fix: one contact list for the whole ring, skipping any cut within 0.4 um of one placed.

## Layout: metal 2 short of enclosing via1 at track ends
- Seen: DRC, via1 enclosure on two adjacent sides (0.085 um).
- Cause: tracks 0.28 um wide ending 0.065 um past the via.
- Fix: tracks 0.32 um wide, ending at least 0.125 um past every via.

## Layout: diffusion more than 15 um from a substrate tap
- Seen: Magic's full DRC (latch-up rule) across the centre of the array: the guard ring alone
  taps a core about 70 um wide.
- Fix: two p+ strips across the array, placed symmetrically, the implants drawn per row pair
  so that the strips' p+ fits between.

## Layout: first cut large and heavily wired
- Seen: one wiring channel a row: 6493 um2 and 1233 fF of wiring (signoff pex).
- Fix: rows in pairs, one flipped, sharing a channel of nine metal-2 tracks, with the two
  squarers' tracks swapped on odd channels so that twin nets see the same neighbours:
  4889 um2 and 803 fF, twin nets within 3 % of each other.

## Bench: scratch decks disagreed with the sign-off tool
- Seen: a copied deck gave squarer k = 1.094 at ss against signoff's 1.078.
- Cause: the sign-off tool's .spiceinit (ngbehavior=hsa and others) was not beside the copy.
- Fix: scratch decks run with that .spiceinit copied next to them.

## Squarer: one nf instance is not its fingers
- Seen: extracted core (one device a finger) against the schematic (nf = 14, 15 instances):
  k 1.0782 against 1.0780 at ss and 1.0546 against 1.0548 at ff, V(d) 5.6 mV higher at ss.
- Cause: not wiring or junctions; the schematic split into nf = 1 fingers gives the extracted
  figures exactly: the corner models treat one nf instance and separate fingers differently.
- Fix: none needed at this size; the configuration simulates the extracted core.

## Input: a copy ratio alone scaled the pedestal too
- Seen: input copies of 31 fingers against 32-finger diodes, returns at 2P (headroom, dcgrid):
  each loop node was 0.94 uA short, each squarer's idle current fell by about 1.9 uA, and the
  output's margins dropped by 12 mV at tt and 68 mV at ff (one bottom at -61 mV).
- Cause: a copy at r scales P + x, so the pedestal it delivers is r x 2P against a 2P return.
- Fix: one-finger trims of the opposite sign on the same node keep the pedestal at exactly 2P
  while the signal is scaled by 31/32.

## Input: the trims' own drain level
- Seen: a trim under a cascode of its own had 8..32 mV over Vdsat at ff (one finger at 0.2 uA
  has too little VGS under the loop node); a trim with no cascode had its drain ~0.23 V above
  the diodes' level and carried 14..17 % more than 1/32 at ff.
- Fix: each trim sits under the cascode of the copy on its loop node, at the diodes' level.

## Input: vbni from one strong-inversion diode
- Seen: the level was flat over the corners but moved 0.5 V an e-fold of its feed current, and
  ff landed on the edge of the input's window (48.6 mV on the cascodes).
- Fix: a replica of the input cascodes over a res_high_po holds the bottoms' level at
  0.31..0.32 V at every corner.

## Input: offset against the pin pole at the lowest receiver current
- Seen: ac at Ix = -10 uA (the x receiver at P + x = 5 uA): the pin's pole ~11 MHz at tt and
  ss with the cascoded 32-finger units (0.5 pF bench pin and four gates against ~85 uS);
  bottoms at L = 2 gave 10.2 / 9.6 MHz (tt / ss, old output) but mc 35 of 40 at ss.
- Cause: at fixed copy offset the gate area goes as gm^2, and the pole as gm over area.

## Input: a half-size fold against whole-size instances
- Seen: a 16-finger fold copy and diode against 32-finger instances, with one-finger scale
  trims: the fold's pedestal +0.10 / -0.16 uA off at ss / ff, an x and y feedthrough of
  -0.51 / +0.79 % FS (dcgrid 3.89 % FS at ff), and the trims moved r_x by +0.3 / -0.3 %.
- Cause: the kit's ss and ff models move a finger's current with its instance's total width
  (at equal Vgs and Vds, against a 32-finger instance: 16 fingers -0.3 / +0.3 %, one finger
  -10 / +10 % at ss / ff; equal at tt).
- Fix: every bottom built of 16-finger instances (a 32-finger device is two, a 31-finger one
  16 + 15), the trims dropped and the scale set by the y copy's 31 fingers alone.

## Input: offset sigma over the target
- Seen: mc at ss, 40 seeds: sigma 0.282 uA with bottoms W x L = 0.42 x 2.5 um (14.25 MHz at
  ss), 0.259 uA at 0.504 x 3 (12.74 MHz); the design target was 0.2 uA. At 0.253 uA (after c
  was raised, rqm_output) a row of 40 other seeds passes (38 or more within 0.5 uA) with
  probability about 0.70 (zero-mean normal offset, binomial; 0.99 at 0.2 uA).
- Budget at ss (a scratch op on the mc deck without mismatch: 1 mV in series with each gate,
  the change of IOUT at zero input times the kit's sigma(Vt) for that instance, the drawn
  core's fingers one by one; summed in squares; nA):

  | device pair (four of each unless named) | each | before | attempt 2 | attempt 3 |
  |---|---|---|---|---|
  | input loop copies on the pins (XCXA1, XCXA2, XCYA1, XCYB2) | 52.7 (two halves, 0.69 mV, 54 nA/mV) | 104.6 | 104.6 | 74.0 |
  | input fold copies (XCFXB1, XCFXB2, XCFYB1, XCFYA2) | 52.6; 43.8 at L = 3.6 | 104.4 | 86.7 | 86.9 |
  | input returns (8 units a node) | 28.3 (unit 0.73 mV) | 56.6 | 56.6 | 56.6 |
  | squarer lower diodes (15 lvt fingers each) | 48.5 (finger 2.88 mV, 4.4 nA/mV) | 97.1 | 97.1 | 97.1 |
  | squarer upper devices | 42.8 | 85.6 | 85.6 | 85.6 |
  | output mirror XME1 / XMO1 | 46.5 (0.64 mV, 73 nA/mV) | 65.9 | 65.9 | 65.9 |
  | output static sources S1 / S2 (7 units) | 34.4 | 48.6 | 48.6 | 48.6 |
  | output common gates MC1 / MC2 | 10.3 | 14.5 | 14.5 | 14.5 |
  | receivers, folds, cascodes, bias | | 4.4 | 4.1 | 3.6 |
  | all | | 220.8 | 212.9 | 199.8 |
  | mc sigma, 40 seeds (uA) | | 0.253 | 0.244 | 0.231 |

  The receivers' and the folds' own devices cancel across a and b (4 nA in all). On these 40
  seeds mc runs 1.15 times the sum (a 40-sample sigma has about 11 % of spread of its own).
- Attempt 1 (before): the input bottoms' W x L, 0.42 x 2.5 -> 0.504 x 3 um, 0.282 -> 0.253 uA,
  held by the pin pole (0.5 pF and 112 fingers of gate, 0.92 pF at ss).
- Attempt 2: area where the poles had margin, outside the pin. (a) The output mirror XME1 /
  XMO1 at W 5.6 L 7 um (from 4.8 x 6): mc 0.253 uA, unchanged (budget 65.9 -> 56.6 nA); THD
  0.97 / 0.88 / 1.08 % (tt / ss / ff; H2 0.94 / 0.85 / 1.06 %), over 1 % at ff: H2 is the
  common x^2 term of Ic1 and Ic2 times the extra delay of path 1 at e1. Dropped. (b) The fold
  diodes and fold copies (fx, fy; not on the pin) at one W/L with the receivers: 0.554 x 3.3
  um gave 0.248 uA (39 of 40) and 12.29 MHz at ss; 0.605 x 3.6 um gave 0.244 uA (39 of 40, one
  at 0.572 uA), ac worst 12.71 / 12.04 / 12.90 MHz (the Ix = -10 uA case: half of its signal
  goes through fx into b2), THD 0.84 / 0.79 / 0.93 %, headroom 72.8 / 62.4 / 63.7 mV, dcgrid
  0.35 / 1.65 / 1.60 % FS, idd at tt 366.35 uA, stages chain 0.9991 / 1.0152 / 0.9873. Kept:
  the longest fold that keeps 12 MHz at ss. A row of 40 other seeds: about 0.78.
- Attempt 3: a follower that shields the pin from the gate line. A native nfet_03v3_nvt (W 20
  L 0.6 um, about 10 uA into a res_high_po of 0.35 x 75 um, drain through a pfet_01v8 switch
  on inb since a native conducts at Vgs = 0) from each pin drives the bottoms' gates (gx, gy);
  the receivers, loop copies and pin fold copies at twice the area (0.713 x 4.24 um), the fold
  at 0.605 x 3.6. The gate line makes a two-pole loop, pin current to gx as 1 / (1 + s Cp/gm_d
  + s^2 Cp Cg / (gm_d gm_f)), Q = sqrt(Cg gm_d / (Cp gm_f)): with the pin's own 0.5 pF Q came
  to 1.5..3 (scratch ac: 1.5..10 dB of peaking), so a 22 x 22 um MIM on each pin set it (peak
  0.26 / 0.09 / 0.45 dB at Ix = -10 uA, scratch ac). Figures (signoff sim): mc 0.231 uA, 38 of
  40 (0.516 and 0.567 uA out; gain sigma 1.38 %); ac worst 15.23 / 13.97 / 15.88 MHz; THD 0.68
  / 0.59 / 0.78 %; headroom 72.8 / 62.4 / 65.3 mV (the follower not yet in the bench's list; a
  scratch op left the receiver cascode 147 mV and the pedestals 354 mV over Vdsat at their
  worst); idd 385.8 uA; dcgrid
  0.30 / 2.41 / 2.06 % FS, over the 2 % FS design target at ss and ff (worst at -10, -10).
  Cause: the pin now sits at gx plus the native's Vgs (+0.14 / +0.05 / -0.05 V, ss / tt / ff),
  off fx's level, so the pin pedestal's units (their output conductance) and the bench's
  10 MOhm pin term leave the receiver's P 60 nA from the fold's at ss: a and b pedestals
  differ by 120 nA and y feeds through. A follower on fx and fy too would put the folds at the
  pins' level, but at the same current density it needs 20 uA more (idd 406 uA, over 400) and a
  cap of its own at fx for Q, which slows the fold path; cascoded pedestals need a new bias
  line in rqm_bias. Reverted: a row of 40 other seeds would pass with about 0.88 at 0.231 uA.
- Why 0.2 uA is out of reach here: at the seeds' 1.15 it needs about 175 nA in the budget; the
  squarer's drawn core gives 130 nA, which leaves about 117 nA for input and output, against
  147 and 83 nA now (169 nA in squares). The pin copies are held by the pin pole (attempt 3: level and supply), the
  fold copies by the fx pole and H2 (0.93 % at ff), the output mirror by H2 (attempt 2a), the
  returns and S (57 and 49 nA) by vbp's load and wake time (at twice their area the sum would
  fall only from 213 to 206 nA). Listed in signoff/pending, attempt 3 of 3.
- Attempt 2 reverted: with vbni from the triode replica (rqm_bias) the fold bottoms at 0.605 x
  3.6 um left the worst-Ix bandwidth at ss 11.89 MHz (signoff run of 2026-12-24 on 16c1bb2),
  under the 12 MHz design target, and the 40 seeds gave sigma 0.260 uA, 38 of 40 (the vbni
  change moved the devices' order in the netlist, so the same seeds drew other mismatch).
  At 0.554 x 3.3 um the ss bandwidth was 12.15 MHz. The folds are back at 0.504 x 3 um, where
  the vbni change's own runs (ac, headroom at nine corners) were made.

## Gain servo (design review R1), first attempt: the references set the gain
- Built on a branch and measured, not in the macro: a replica loop pair drawn +-10 uA and a
  pedestal pair at zero draw (8 single-finger instances a device, 8/15 of the core's loop
  current, drains held as rqm_output holds c), their excess against a reference T at an
  integrating node (75 fF) that steers a 2.5 uA trim leg into d. Phase margin 96 / 92 / 101
  degrees at 1.8 / 2.4 / 1.2 MHz (tt / ss / ff; loop broken at the trim leg).
- Seen (stages with the servo on d, squarer extracted): chain 0.992 / 1.030 / 0.965 against
  0.969 / 0.989 / 0.953 without it, a spread of +-3.2 % against +-1.85 %; dcgrid 1.18 / 3.21 /
  3.90 %FS; mc at ss 36 of 40 (gain sigma 3.15 %); idd 392 uA at tt; IOUT settled 1.6..1.7 us.
  With ideal references the same replica held the chain at 1.005 / 1.008 / 1.001.
- Causes: (1) the servo holds Ib in proportion to T / s_ref^2, and the only references the
  bias ports offer are the vbp unit, 5.12 / 4.94 / 5.24 uA against the reference's 5.00 (its
  sinks sit at Vds = vbp, 0.145 V at ss), and vbnc, whose copies at the loop nodes' level are
  out of saturation; the feed's own line g (10.014 / 9.997 / 10.027 uA) is not a port.
  (2) The excess is a small difference of large replica currents: 3.7 % of spread over 24
  samples at ss; 1.5 % needs about 50 fingers a device, ~150 uA, over the supply limit.
  (3) Integrator DC gain 14..19 dB; a preset released onto a moving node; Ib following vbp's
  slow tail.
- First attempt of the servo; it is left out. A second would need g as a bias port, cascoded
  copies at the integrating node and a replica inside the supply: not reached in this issue.
- Also seen on the way: a replica written as one nf = 8 instance binned against the core's
  corner trend (k 1.036 / 1.019 / 1.054 against 1.056 / 1.080 / 1.042): one instance a finger;
  replica drains 65..72 mV apart gave k 2..5 % low: sources and common gates scaled from
  rqm_output.


## Gain spread over the corners: the servo left out, the scale centred
- Seen: the chain's gain (stages bench, squarer extracted, signoff sim of 2026-12-24, with the
  input's fold bottoms at 0.605 x 3.6 um and vbni from the triode replica) 0.9985 / 1.0146 /
  0.9876 at tt / ss / ff: +1.46 / -1.24 % from 1, its centre 0.1 % high, so ss sat at the edge of
  the +-1.5 % beyond which the design calls for the gain servo (design review R1).
- Cause: the squarer's own k moves +1.8 / -1.1 % over the corners (1.0545 / 1.0734 / 1.0428),
  and the input and output hardly move (0.977 and 0.976..0.983); the scale had been set to 1 at
  tt, not to the middle of the spread.
- Fix (attempt 2 of the gain): the feed's second half XPF2 W 19.44 -> 19.48 um, Ib' 0.1 % up
  (9.889 / 9.877 / 9.901 uA): chain 0.9974 / 1.0136 / 0.9865, +1.36 / -1.35 %, inside +-1.5 %,
  so the servo is not built; its first attempt (above) showed the replica's references and
  mismatch would widen the spread, not narrow it.
## Output: mirror bottoms out of saturation at ff
- Seen: headroom at ff, the new output's mirror bottoms at -16 mV (50 mV at ss).
- Cause: vbnc at 1.10 V held the bottoms at Vds 0.39 V, while their Vdsat reached 0.40 V at
  14.9 uA at ff.
- Fix: vbnc's diode L 12 -> 16 um: vbnc 1.19 V, least margin 80 mV.

## Output: a cap at c2 to match the two paths' delay broke the bandwidth row
- Seen: a 14 x 14 um MIM at c2 took H2 at tt from 0.31 % to 0.06 %, but the ac bench's
  Ix = -10 uA case (all the signal through squarer 2) fell to 9.64 MHz at ss.
- Cause: that case is the slowest already, from the input (squarer 2's current lags squarer
  1's by 2.5 degrees at 1 MHz, tt), so any delay added to path 2 lands on the worst point.
- Fix: no cap; H2 stays 0.24..0.43 % (THD <= 0.51 % at every corner).

## Output: a longer mirror for offset raised H2
- Seen: mirror bottoms at L = 8 um: H2 0.87 % at tt.
- Cause: the mirror node delays path 1 by 4 degrees at 1 MHz, and H2 grows steeply with the
  gap between the paths.
- Fix: W 4.8 L 6 um (offset sigma of the mirror 0.071 uA at ss).

## Output: gain 0.986..0.990 from the static sources' output conductance
- Cause: c swung 37 mV with E, and S sat close to its knee.
- Fix: common gates W 14 -> 28 um, c 50 mV lower and a 31 mV swing: 0.992..0.994.

## Bench: two signoff sim runs in one checkout collide
- Seen: a second run aborted on the output folder's lock.
- Fix: each concurrent run gets its own --out folder.

## Model: one output pole could not follow the chain's phase
- Seen: model bench at tt (squarer extracted), first cut: the pin pole and one output pole,
  fitted to the macro's own output current up to 60 MHz, missed it by 9.2 dB and gave the
  model 8.1 MHz of bandwidth against the transistors' 13.5 MHz.
- Cause: the chain's response holds 17.8 ns of group delay (Ix = -10 uA; 23 ns at +10 uA)
  while its magnitude is down only 1.2 dB at 10 MHz: four or more poles near 35 MHz, not one.
  The pins' own pole is out of sight in the output (the fit drove cx to zero).
- Fix: the pins' capacitance from their own admittance (0.86..0.89 pF beside the bench's
  0.5 pF), and the chain as a pole pair (fo, qo) with a first-order all-pass (ta), fitted up
  to 30 MHz: within 1.2..1.4 dB and 30..33 degrees over the six runs; model bandwidth 12.5 /
  11.9 / 12.9 MHz against 13.5 / 12.7 / 13.9 (tt / ss / ff). The rest is the two paths'
  unequal delay (E1 through the mirror), which one linear output cannot hold.

## Model: the row on the fitted gain g sat at its edge at ss
- Seen: model bench at ss, fitted g = 1.0266 against the row's 1.03, where dcgrid's gain
  is 1.0225.
- Cause: over the grid the curvature term Ix*Iy*(Ix^2 + Iy^2) is nearly the product's own
  shape, so the fit trades g against ecu (-0.23 % here); g alone is not the gain the product
  error sees.
- Fix: the row holds the full-scale gain g + 2 ecu, the part of the output odd in both inputs
  at the four full-scale corners, which the product_error row's 3 %FS bounds exactly (1.022
  at ss). The limit, 0.97..1.03, is unchanged.

## Lock-in record: two million points
- Seen: the first lock-in record (noise a new value every 1 us) wrote 1.98 M rows, 109 MB.
- Cause: every trrandom value is a step, and the model's 5 ns poles make ngspice cut its
  step round each one.
- Fix: a new noise value every 5 us (0.48 M rows, 4.6 s of simulation); the raw record is
  measured and then deleted, and the bench keeps lockin.csv (one row a period) and three
  periods of the output.

## Output: the common gate out of saturation at 1.62 V, fast and hot
- Seen: make crossings, ff 1.62 V 85 C: saturation margin -59.1 mV on MC2 (18.9 mV at tt with
  VDDA 1.62 V). c sat at 1.07 V, 0.17 V over IOUT's 0.9 V.
- Cause: c = VDDA less the overdrive difference of vbc's diode (lvt W = 1 L = 3) and the common
  gate (W = 28 L = 1), 0.55 V at ff 85 C; the window for c at 1.62 V is about 0.1 V wide, with
  the static sources S (Vdsat 0.29 V at ss -20 C) above and MC2 over IOUT below.
- Attempt 1, diode L = 1.8: MC2 91 mV at ff 1.62 V 85 C, but S 36.8 mV at ss (the locked row).
- Fix (attempt 2), L = 2.0: c 1.40 / 1.26 / 1.53 V (tt / ss / ff), 1.18 V at ff 1.62 V 85 C;
  S 63.6 mV at ss, MC2 57.7 mV at ff 1.62 V 85 C, the macro's least 74.2 mV at tt (headroom
  bench at the three corners and the six crossed corners). The output then lost 1.4 % of gain
  (S nearer its knee) and product error at ff rose to 3.20 %FS, over the limit: the feed's
  second half at W = 19.44 sets Ib' 1.4 % low for it (0.39 / 1.66 / 1.65 %FS; the signoff run
  of 2026-12-24 gives 72.8 / 62.4 / 63.7 mV of margin).

## Input: vbni at the crossed corners
- Seen: make crossings (second run, doc/crossings.md): saturation margin -10.2 mV on an input
  cascode (xin.xcya1c) at ff 1.98 V 85 C with high-resistance passives, vbni 1.103 V, and
  46.2 mV on the input bottoms at ff 1.62 V 85 C, vbni 0.970 V.
- Cause: vbni was a replica cascode over a res_high_po fed ~6 uA from a wide PMOS line (gw,
  L = 0.5). V(li) = I R followed the sheet resistance (0.308 to 0.401 V at ff, typical to high
  passives) and the L = 0.5 feed lost current as VDDA fell (vbni 0.995 to 0.970 V at ff). At ff
  the input's window for vbni is 52 mV wide: 0.979..1.029 V at 1.98 V, 0.975..1.027 V at
  1.62 V (vbni forced and swept, headroom bench's five points, scratch run; 0.997..1.154 V at
  tt, 1.017 V up at ss).
- Attempt 1 (the fix): no resistor. The replica cascode (XNIC, four of the input cascodes'
  0.75 um fingers) stands on XNIB, one finger of the bottoms' width (0.504 um) with its gate on
  vbni, in triode, fed by a feed unit on g (XPI, W = 20 L = 4, 5 uA). V(li) is the feed over
  XNIB's channel conductance: no sheet resistance in it, and the long copy of g holds as VDDA
  moves. L sets the level (scratch ops: two L = 3 fingers put V(li) at 0.17 V, bottoms in
  triode; one finger at L = 2.5 put vbni 69 mV over the ff window's centre, L = 2 11 mV);
  L = 1.9 centres it. vbni 1.031 / 1.066 / 1.001 V (tt / ss / ff), 1.001..1.002 V at the
  crossed ff corners; headroom bench at least 56.9 mV at all nine corners (the output's MC2
  at ff 1.62 V 85 C), the input at least 69.1 mV. gw and its start leg went (vbni's share of
  supply 11 to 5 uA, idd at tt 366.4 to 360.0 uA). XNIB left the headroom bench's list, as
  the resistor it replaces was never in it: it is meant to run in triode.

## CI: the transistor-level sequencer made CI take 42.5 minutes
- Seen: CI 42.5 minutes against its 30 minute aim; the wake, wake2, wake3 and func benches at
  trtol = 1 took 13..19 minutes a run, twelve runs in two rounds on the eight cores.
- Cause, taken apart on the wake deck's first 2.6 to 4.95 us at ff 1.98 V 85 C (ngspice's
  rusage): the time goes to device evaluation (the matrix load, 70 % of the analysis), 784 of
  the deck's 1150 transistors are the sequencer's, and every clock edge costs 20 to 30 time
  points. With the clock stopped after READY the rest of a record cost about 18 s a 2.6 us
  against 120 s with it running.
- Attempt 1 (cheaper numerics, doc above): trtol = 3, method = gear and a larger hold margin
  mis-count at ff 1.98 V 85 C; so does trtol = 3 with the clock-gated sequencer below (READY two
  clocks early in the first 2.6 us).
- Attempt 2 (kept): the sequencer gates its own clock once READY's flop is set and nothing
  clears (rtl/rqm_seq.sv), through the kit's integrated clock gate on CLK (OPENROAD_CLKGATE,
  sky130_fd_sc_hd__dlclkp_1); no port buffers and a clock tree of clkbuf_2 (63 cells, 688
  transistors); a 2 ns maximum step in place of 0.5 ns (the first 2.6 us at ff: 246 s against
  277 s, the output the same to 0.3 nA, READY to 0.04 ns). Written first as a latch and an AND
  in the RTL, the gate made things worse: clock tree synthesis balanced the latch with a branch
  of its own (three delay buffers and three clkbuf_8 that toggle every edge), 15.7 against
  10.1 thousand time points for 4.95 us.
- Attempt 3 (dropped): ngspice's bypass = 1 (a device whose terminals moved less than the
  tolerances is not evaluated again) cut the analysis of the first 2.6 us at ff by a third
  (157 against 233 s, a scratch deck run without signoff's ngspice settings), but left
  +-0.1 uA (+-2 %) of numerical noise on the output (bypass's tolerance is reltol, 0.1 % of
  each device's current, on differences of 30 uA currents), so every wake case's settling ran
  to the end of its record.
- Result: `.ci/run` on a clean clone of a789ce6 (empty HOME, nothing else running) took 25 min
  24 s, the macro's spec checks 1118 s and its faults 319 s, against 42.5 minutes before.

## Bench: compose mis-read the figures of idd and the wake benches
- Seen (a datasheet pass reading the printed points): idd printed idd_ua = 360.043 uA, the
  zero-input point, where the largest of its five points was 360.162 uA; the wake benches
  printed vpin_min_v = -0.0019 V where IY's own minimum was -0.0047 V (wake2, ff).
- Cause: ngspice's `compose NAME values ...` reads its list as one expression, so
  "2.8e-3 -4.7e-3" became their difference; and in idd the vector was named `all`, which
  maximum() did not take as that vector.
- Fix: the points go into a vector(N) element by element and vecmax / vecmin read it (a test
  deck with known values: -0.0047 V and 360.162 uA). Both rows had passed with the wrong
  figure and pass with the right one (active_current 360.16 of 400 uA, input pins -0.005 V
  against -0.1 V). ac's compose holds three positive bandwidths and reads right.

## Layout: the squarers' odd fingers and twin tracks off the common centroid
- Seen (design review, then tests/test_placement.py on the old GDS): every loop device's
  fifteenth finger sat in the middle rows, squarer 1's four in row 4 and squarer 2's in row 5,
  so each squarer's loops centred 0.26 um off the array's centre in y (0.51 um apart) and each
  loop (upper and lower device) 0.52..0.58 um off; and the twin nets met unequal neighbours
  (extracted: a1-m 34.6 against a2-m 22.1 fF, a1-VSSA 49.1 against a2-VSSA 60.6 fF).
- Cause: the odd fingers were mirrored on their twins (TN3 on TN7), not on their loop
  partners; and the track swap on odd channels cannot balance five channels (three one way,
  two the other), so a1 ran beside m three channels and a2 two.
- Fix: a pattern with two symmetries (through the centre the same device, a fifteenth finger
  its loop partner's; left to right the twin) and the twin tracks exchanged at the middle of
  every channel. Each loop and each squarer's loops now centre exactly; twin couplings agree
  within 0.66 % of the pair's total (row twin_coupling). tests/test_placement.py holds it.

## Layout: three twin crossings in neighbouring gaps
- Seen (while drawing): the three pairs' crossings in the three gaps between risers at the
  centre (1.075 um apart) need metal-3 hops that come 0.17 um from each other, under metal 3's
  0.3 um spacing: the tracks are nested (a outside b outside c) and 0.5 um apart, so one pair's
  hop always runs beside the next pair's via.
- Fix: pair a crosses at the centre line, b and c in the gaps 3.825 um either side, alike
  about a, so that between the crossings each twin meets the other squarer's nets for the same
  length (b1-c2 7.1 fF against b2-c1 6.2 fF; 1.8 fF before); one net of a pair jumps on metal
  1 inside its gap, the other hops over it on metal 3, the roles alternating by channel.

## Bench: the twin-capacitance command rejected at three corners
- Seen: signoff refused twincap's rows ("the command never read $SIGNOFF_HEADER and printed
  the same at every corner").
- Cause: the bench reads only the extracted netlist's capacitors, which no corner moves.
- Fix: the bench says so in no_corners; its rows are read once.

## Wire loads: bandwidth and THD fell with the estimated loads
- Seen: with about 150 fF put on IX, IY, fx, fy, the loop nodes' input runs (rqm_input) and
  e1 (rqm_output), standing in for the runs that drawing those blocks adds (IX and IY had
  10 fF), the ac bench's worst case fell from 13.20 / 12.35 / 13.70 MHz (tt / ss / ff) to
  12.19 / 11.62 / 12.42 MHz, and at slow-hot (ss 1.62 V 85 C, passives high) from 11.16 to
  10.34 MHz; THD at 1 MHz rose from 0.72 / 0.66 / 0.80 % to 1.07 / 0.99 / 1.19 %, and to
  1.25 % at slow-hot (signoff sim on 3f12d59).
- Cause: the pin pole at Ix = -10 uA (the receiver at 10 uA: 12.6 MHz at slow-hot) and the
  fold node at Ix = +10 uA (the fold diode at 5 uA: 11.9 MHz) take the extra charge; e1 (the
  output mirror's node, 13.4 MHz at Ix = +10 uA) slows path 1 against path 2, and H2 is the
  squarers' common x^2 term times that delay (node poles from a scratch ac at slow-hot, the
  transfer of each node's voltage from the node that drives it).
- Not mended: the loads are the stand-in that the drawn input and output will replace. The
  bandwidth at slow-hot keeps 0.3 MHz over the 10 MHz limit and misses the 11 MHz design
  target (signoff/pending); THD keeps 0.2 % under its 1.5 % limit and misses the 1 % target.

## Output: the on-switch's drop took node c's window at slow-hot
- Seen: headroom at slow-hot, 49.5 mV on the common gate MC1 at zero input (MC2 58.7 mV, the
  static sources S 72.5 mV), under the 50 mV bar.
- Cause, taken apart at six corners (a scratch op at the headroom bench's five points printing
  c, g, e1, IOUT and each device's Vds - Vdsat): the window for c at 1.62 V is S's Vdsat
  under VDDA above and the common gate's Vdsat over its drain below, 122 mV wide in all at
  slow-hot; the steering switch between each common gate and its load (XSE1, XSE2, pfet_01v8_lvt
  W = 4 L = 0.35, on with its gate at VSSA) dropped 44..56 mV of it at 13 uA (g1 - e1 49 mV,
  g2 - IOUT 54 mV at slow-hot). vbc's diode holds S's side at 63..86 mV at every corner; the
  common gate's side takes what the window leaves, 49.5 mV at slow-hot, 173 mV at ss cold.
- Fix: the on-switches at W = 8 (the dump switches XSD1, XSD2, which carry E only while
  en_out is low, stay at W = 4): MC1 73.7 mV at slow-hot, S 74.0 mV; at the other corners at
  least 75.2 mV on the common gates and 63.3 mV on S (ss cold). W = 12 gave 81.5 mV but THD at
  slow-hot 1.33 % against 1.29 % (the switch's capacitance at e1 slows path 1); W = 12 on both
  switch pairs 1.34 %.
- Not built: vbc from a replica of the output branch. It would hold the common gate's side
  and leave S the rest; with the switch mended both sides keep over 60 mV at slow-hot and ss
  cold, S's side is the tighter one at ss cold, and a replica costs a fourth bias line (about
  10 uA and its wake).

## Offset: the static sources at four times their area (attempt 4)
- Seen: the offset budget bench (scripts/offset_budget.py, ss 1.62 V -20 C) gives the input
  returns 56.7 nA and the output's static sources S 48.8 nA of 217.8 nA; their gates are the
  bias line vbp, so their area costs vbp's wake time and no signal pole.
- Attempt: each return unit and each S unit as two pairs of itself in series (a 2 x 2 stack of
  the unit: the same current at four times the area, half the sigma). Budget: returns 31.0 nA,
  S 26.3 nA, all 211.4 nA (-2.9 %). The stacks' drain halves sit above their source halves
  (body effect), so the returns came 2.7 % short and the loop nodes' common draw moved from
  -0.09 to +1.06 uA (stages).
- Failed: vbp carries three times its gate area; biaswake at ss: vbp still 0.213 V at 2.7 us
  after release and 0.192 V at 5.9 us against a settled 0.145 V, and the power-down clamp left
  it 0.41 V under VDDA after 100 ns. The four vbp diodes (20 uA, about 100 uS) would need three
  times their current for the same tail (+40 uA of supply). Reverted. At twice the area (W =
  L = 11.3 units) the budget would fall only to about 214 nA (by the shares above).

## Bench: the offset budget's figures interleaved with ngspice's notes
- Seen: the first offset budget run failed with "no sensitivity for rqm_squarer X52".
- Cause: ngspice wrote "Note: Starting dynamic gmin stepping" on standard error into the same
  log, in the middle of an echo line.
- Fix: the bench logs standard output and standard error apart and reads errors in both; it
  runs its deck through the model bench's ngspice runner (scripts/model_bench.py), which now
  does the same for every command bench.

## Bench: a copy's current read from its cascode's source
- Seen (the loops bench's first draft, tt): the transfer from IX's current to the x loop
  copy's cascode source voltage sxa1 fell 2.5 dB less at 20 MHz than the pin's own voltage,
  where the copy's current can only follow the pin.
- Cause: the cascodes' gate line vbni is not quiet at the signal's frequencies: the input
  cascodes' gate-source capacitance drives it past its own pole (about 4.8 MHz, 21 uS into
  0.70 pF), and sxa1 follows vbni as a source follower (39..54 % of sxa1's swing at 20..50
  MHz). The source voltage alone reads vbni's motion as current.
- Fix: the bench takes each copy's drain current as its channel's small-signal current,
  gm (v_g - v_s) - gmbs v_s + gds (v_d - v_s), with gm, gmbs and gds from the operating point
  and the terminal voltages from the ac run (ngspice's device currents in an ac run are the
  operating point's, not the small-signal ones).

## Model: agreement judged on the points it was fitted on (design review R26)
- Seen: the model bench fitted the model to the transistors' 21 x 21 grid and judged it on the
  same 441 points: the agreement (0.0802 %FS at tt) was the fit's own residual (0.0785 %FS),
  so the row could not move with the circuit; the ideal equation alone scores 0.557 %FS.
- Cause: one DC run served both the fit and the row.
- Fix: the fit's DC points are a 6 x 6 grid at +-1.9, +-5.7, +-9.5 uA (benches/model_tr.sp;
  measure.fit refuses a fit point on the 21 x 21 grid), the transistors run the 21 x 21 grid
  apart (benches/model_trgrid.sp), and the row reads that. Model bench on 547dfd9: 0.0588 /
  0.0578 / 0.0664 %FS out of sample (tt / ss / ff), the fit's in-sample residual 0.0224 /
  0.0215 / 0.0266 %FS printed apart; model_gain 0.9988 / 1.0150 / 0.9879; the planted stack
  fault still takes it to 1.078 at tt.

## Model: the pin law turned over beyond full scale (design review R28)
- Seen: review run, IX fed from 0.9 V through 1 kOhm: no DC solution.
- Cause: each pin was a fitted quadratic, V = vx0 + rx1 I + rx2 I^2 with rx2 < 0: its slope
  falls to zero at about 37 uA. Its derivative was also off inside the range (6.48 against
  the transistors' 7.29 kOhm at Ix = -10 uA, tt), as the receiver is a square-law diode.
- Fix: the receiver's square law, V = v0 + 2 r p (sqrt(1 + I/p) - 1), continued on its tangent
  below 1 + I/p = 0.1 (model/rqm.va, measure.fit): slope 7.16 / 4.99 / 4.06 kOhm at Ix = -10 /
  0 / +10 uA at tt against 7.29 / 4.97 / 4.13 from the transistors' pin impedance, 0.11 mV
  worst error on the fit grid. The model bench runs +-40 uA on both pins and the 1 kOhm driver
  (row model_pin_beyond_fs: least slope 2.74 / 2.79 / 2.68 kOhm; the driver's pin at 33.5 uA,
  0.866 V at tt).

## Model: the delay moved with Ix the wrong way (design review R27)
- Seen: review runs, delay at 1 MHz: transistors 18.5 / 19.0 / 24.0 ns at Ix = -10 / 0 /
  +10 uA, the model 23.1 / 21.2 / 19.3; with the wire loads of 3f12d59 20.8 / 22.4 / 29.3
  against 27.2 / 25.1 / 23.0 ns. Its H2 in the thd case was at 87 degrees against the
  transistors' 267, and the datasheet said it had no distortion that grows with frequency.
- Cause: the model formed the product and then one output filter, so only the pin's pole,
  faster at higher receiver current, moved with Ix. In the macro the small signal takes the
  path of the squarer that carries it, and squarer 1's (through the output's NMOS mirror) is
  slower than squarer 2's; the two squarers' Ix^2 terms then stop cancelling as the frequency
  rises.
- Fix: the product split into the two squarers' excess currents, each through its own
  all-pass (ta1, ta2) before the shared pole pair, fitted on the six ac runs with each run's
  paths weighed at its operating point. Model bench on 547dfd9 at tt: 22.8 / 24.7 / 28.4 ns
  (transistors 20.8 / 22.4 / 29.3); the ac fit's worst error up to 30 MHz from 1.88 dB and
  37 degrees to 0.97 dB and 8 degrees; the thd case THD 0.776 % with H2 0.772 % at 272.1
  degrees against the transistors' 1.073 %, 1.047 % at 267.0 degrees.
- Left: the model's delay rises by 5.6 ns from Ix = -10 to +10 uA against the transistors'
  8.5 ns, so its H2 is about three quarters of theirs (datasheet, Verilog-A model).

## Lock-in record: its interferers cancelled exactly and its error was one noise draw (design review R29)
- Seen: review of the lockin bench: the 50 Hz and 23.3 kHz interferers complete whole cycles in
  the 100 ms window against every harmonic of the reference, so an ideal multiplier rejects
  them exactly; the figure was one draw of the noise (about +-1 % one sigma).
- Fix: two more interferers off the window's bins, 0.3 uA at 10.2537 kHz (near the reference)
  and 4 uA at 25.0373 kHz (IX to 9.4 uA, 94 % of full scale), and the record run for eight
  fixed noise seeds; the bench prints the error's mean (row lockin_error) and spread, an ideal
  multiplier's reading of the same pin currents and the macro's share (the difference). At tt
  on 547dfd9: -0.449 +- 0.703 %, the ideal +0.298 %, the macro's share -0.747 +- 0.001 %,
  most of it exx turning the large interferer's mean square into a constant.
- Met on the way: ngspice's trrandom cannot take a new seed within one run (setseed and
  `option seed` before a reset only shift its one stream; a second `.option seed` after the
  header's is not taken), and a pwl of the 20 thousand noise values ran the record in 17 s
  against trrandom's 6 s; the values are drawn by numpy (measure.lockin.noise_points)
  and played by an XSPICE filesource, 7 s a record.

## Bench: the nested DC sweeps take fifteen times longer under the sign-off tool's settings
- Seen: the 21 x 21 DC grid of the model bench took 148 s in its command bench against 11 s in
  a scratch ngspice run of the same deck.
- Cause: the sign-off tool's .spiceinit sets ngbehavior=hsa; under it every point of the DC
  sweep falls back to dynamic gmin stepping (441 of 441 points, 474 iterations a point). Not
  set by the project, and the same for dcgrid.
- Fix: none in the project. The lockin bench no longer runs the 21 x 21 grid (it needs only
  the fit's 36 points), which takes it from 202 to 124..157 s a corner.

## Offset: the static sources at twice their area, and vbp's wake (attempt 5)
- Seen: after the squarer was redrawn (its extracted fingers renumbered, so CI's 40 seeds drew
  other mismatch), mc at ss passed 37 of 40 (0.925, under the row's 0.95; sigma 0.271 uA on
  those seeds); 200 seeds gave sigma 0.233 uA and 96.5 % passing, so a set of 40 fails about
  one time in six.
- Attempt: the returns at W = L = 11.3 um and S at W = L = 16 um (twice their area) on vbp as
  it was: 38 of 40, but vbp settled to 1 % in 2.53 us at ss and the wake bench's output in
  2.28 us, after READY. The start legs at 1.65 times (33 diodes and sinks, the tf dummy with
  them) brought vbp to 2.14 us. Then the doubled S alone took the ac bench at slow-hot from
  10.31 to 10.12 MHz (its drains sit on node c), while the returns, whose drains sit on the
  loop nodes, moved it by nothing.
- Fix (kept): the returns at three times the unit's area (W = L = 13.86 um, the eighth at
  L = 14.03 um for the loop nodes' common draw), S as it was; vbp's diode at seven units (35
  uA against 20: idd at tt 360.2 -> 375.5 uA, under the 380 uA target) with the start legs and
  the clamp XKB scaled: vbp within 1 % in 1.28 / 1.55 / 1.21 us (tt / ss / ff), the wake
  benches at ss 1.35 / 1.10 / 1.38 us with READY 0.43 us after. The added diode units moved
  every later device's draw, so CI's seeds now draw afresh: 39 of 40 (sigma 0.228 uA).
- Also tried, for the loop nodes (the budget's 4 x 64.4 nA): the squarer's ten devices at
  L = 5 um with W scaled (1.56 times the area) in the schematic squarer: the ac bench at
  slow-hot fell from 10.67 to 10.10 MHz, about 9.8 MHz with the drawn core's wiring, under the
  row. Not drawn.

## Bias: the wake after a power-up missed 2 us, READY before the output
- Seen: the powerup benches (rqm_top from zero supplies, uic; VDDA and VDDD ramped in 100 ns;
  IBIAS and the inputs live from the start), signoff sim on d516471: with PD falling 0.58 us
  after the ramp starts the output settled within 1 % 2.67 / 2.80 us after PD fell at tt / ss,
  READY at 1.81 us; with IX at -10 uA and PD at 0.25 us, 2.78 us at ss and IX pulled to
  -0.61 V, lower than during the ramp itself (-0.51 V), as its pedestal came up late. Every
  wake bench before started from an operating point with PD high, where the reference had
  settled.
- Cause: in power-down rqm_bias joins the reference line t to tf, the gate line of the start
  sinks (33 L = 4 units on vbp, 4224 um2) and of their charge dummy XNDM (1144 um2): 5858 um2
  of gate in all, with IBIAS's 10 uA through the lift its only charge. t stood at 0.42 V of
  its 0.59 V when PD fell (tt), so every line copied from it came up late behind the fixed
  count; a scratch run of rqm_core with t and tf started at their settled level woke as from a
  settled power-down.
- Fix: the vbp start sinks are the g start sinks' finger (W = 17.6 L = 1, 0.98..1.09 times the
  L = 4 unit's current) and XNDM W = 122 L = 1, swept in scratch runs until tf stayed within
  2 mV of t through the start phase. t carries 1192 um2 and is within 0.1 % 0.41..0.42 us after
  the ramp starts. Signoff sim on 4fb71b6: powerup 1.331 / 1.455 / 1.351 us, powerup2 1.013 /
  1.076 / 1.057 us, READY at least 0.35 us later. The contract asks IBIAS to be live 0.25 us
  before PD falls: at 0.1 us the wake at ss settled at 1.90 us, after READY (scratch run).
- Not kept: the sinks 10 % wider (W = 19.36) woke faster at every corner (1.23 / 1.37 / 1.23 us
  from a settled power-down) but left the start legs' level 1 and 6 mV under the line's at tt
  and ff; at W = 17.6 they head 15..32 mV above it, and the wake from a settled power-down at
  ss is 1.44 us against 1.35 with the L = 4 sinks (the L = 1 finger carries 0.98 of the unit's
  current there).
- Also seen: during the ramp itself, before VDDA can drive the pin clamps, IX's -10 uA takes
  the pin to its junction with the substrate (-0.47 V at 61 ns at ss, scratch run). No circuit
  of the macro can hold a pin without a supply; the pin rows read from the end of the ramp and
  the ramp's figure is reported (input_pin_during_ramp).
