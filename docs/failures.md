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

## Bench: a wrdata vector shadowed a node
- Seen: dcgrid printed the input currents as the pin voltages.
- Cause: `let ix = i(vsx)` replaced the node-voltage vector ix before `v(ix)` was read.
- Fix: the pin voltages are read first (benches/dcgrid.sp says why).

## Sequencer synthesis: false "no driver" errors
- Seen: `check -assert` in Yosys reported the five outputs undriven.
- Cause: Yosys did not know the kit cells' pin directions.
- Fix: scripts/seq_synth.tcl reads the typical Liberty as black boxes first.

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
