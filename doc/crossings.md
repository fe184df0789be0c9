# Crossings

The seven crossed corners of crossings/crossings.toml (the macro's configuration and seven more
corners where process, temperature, supplies and passives are crossed). Every bench that holds
the squarer simulates its drawn core extracted; the other analog blocks are their schematics,
the sequencer the OpenROAD flow's routed netlist at transistor level (the first run: the
Yosys-only netlist of that time).

| corner | process | VDDA / VDDD | temperature | passives |
|---|---|---|---|---|
| ss_1v98_m20c | ss | 1.98 / 1.98 V | -20 C | high |
| ff_1v62_85c | ff | 1.62 / 1.62 V | 85 C | low |
| ss_1v62_m20c_rclow | ss | 1.62 / 1.62 V | -20 C | low |
| ff_1v98_85c_rchigh | ff | 1.98 / 1.98 V | 85 C | high |
| tt_a1v98_d1v62_27c | tt | 1.98 / 1.62 V | 27 C | typical |
| tt_a1v62_d1v98_27c | tt | 1.62 / 1.98 V | 27 C | typical |
| ss_1v62_85c (slow-hot) | ss | 1.62 / 1.62 V | 85 C | high |

## rqm_bias's start sinks at L = 1: biaswake and powerup2 at the six crossed corners (2026-12-25)

vbp's start sinks went to L = 1 (4fb71b6), so that IBIAS charges the reference line quickly
after a power-up. `signoff sim crossings/crossings.toml biaswake powerup2 --corner
ss_1v98_m20c,ff_1v62_85c,ss_1v62_m20c_rclow,ff_1v98_85c_rchigh,tt_a1v98_d1v62_27c,tt_a1v62_d1v98_27c
--samples 0 -j 8` ran on 3f45a2d: rqm_bias's shortest bench and the power-up case at the
contract's edge (IBIAS live 0.25 us before PD falls, IX at -10 uA), the squarer extracted, the
sequencer at transistor level. Every row met. The slow-hot corner ran apart with the macro's
configuration (`--corner ss_1v62_m20c --at temp=85`, the wake, power-up, biaswake, loops and pd
benches, on 4fb71b6: every row met; doc/datasheet.md). The other blocks' benches and the wake
benches were not rerun at these corners; the sections below are from before this change.
scripts/crossings_table.py wrote this table from what the run printed:

| row | limit | ss_1v98_m20c | ff_1v62_85c | ss_1v62_m20c_rclow | ff_1v98_85c_rchigh | tt_a1v98_d1v62_27c | tt_a1v62_d1v98_27c |
|---|---|---|---|---|---|---|---|
| wakeup_powerup2 | <= 2 us | 1.041 | 0.9688 | 1.051 | 1.066 | 1.051 | 0.9993 |
| ready_time_powerup2 | <= 2 us | 1.792 | 1.792 | 1.793 | 1.792 | 1.793 | 1.792 |
| ready_not_early_powerup2 | >= 0 us | 0.7515 | 0.8237 | 0.7417 | 0.7267 | 0.7414 | 0.7931 |
| input_pin_in_rails_powerup2 | >= -0.1 V | -0.003896 | -0.005856 | -0.004722 | -0.004814 | -0.004217 | -0.005164 |
| input_pin_during_ramp (stretch) | reported V | -0.4508 | -0.4096 | -0.5026 | -0.358 | -0.4124 | -0.4406 |
| bias_wake (stretch) | reported us | 1.171 | 1.445 | 1.615 | 1.157 | 1.195 | 1.494 |

0 binding misses or missing figures.

## Slow-hot: every block's benches at ss 1.62 V 85 C (2026-12-25)

Slow-hot joined the crossings with the project's slow-hot rows (signoff/romquadmult.toml:
dcgrid, ac, thd and headroom at the ss corner at 85 C, which CI runs). `make crossings
CROSS_CORNERS=ss_1v62_85c` ran on 6e18aab (the estimated wire loads, the output's on-switches
at W = 8, the redrawn squarer, the input's returns at three times their area with vbp's diode
at seven units): every block's short benches, loops, and the wake, pd and func benches, the
squarer extracted. Every row met. A first run on df402a2 (before the returns and vbp changed)
met every row too (wake 1.21 / 0.97 / 1.24 us, bandwidth 10.32 MHz, product error 2.14 %FS); it
stopped on one line, the power-down current (0.00085 uA) read as a figure missing its prefix,
and the pd bench now says that iddq_ua is printed in uA (as_printed).

| row | limit | ss_1v62_85c |
|---|---|---|
| product_error | <= 3 %FS | 1.917 |
| bandwidth | >= 10 MHz | 10.31 |
| thd | <= 1.5 % | 1.287 |
| wakeup | <= 2 us | 1.393 |
| ready_time | <= 2 us | 1.793 |
| ready_not_early | >= 0 us | 0.3994 |
| powerdown_current | <= 1 uA | 0.001229 |
| active_current | <= 400 uA | 369.9 |
| saturation_margin | >= 50 mV | 64.3 |
| bandwidth_stretch (stretch) | >= 25 MHz | 10.31 |
| thd_stretch (stretch) | <= 0.5 % | 1.287 |
| sequencer_current (stretch) | reported uA | 7.184 |
| function_typical | <= 3 %FS | 1.427 |
| function | <= 3 %FS | 1.427 |
| wakeup_case2 | <= 2 us | 1.143 |
| ready_time_case2 | <= 2 us | 1.793 |
| ready_not_early_case2 | >= 0 us | 0.6503 |
| wakeup_case3 | <= 2 us | 1.432 |
| ready_time_case3 | <= 2 us | 1.805 |
| ready_not_early_case3 | >= 0 us | 0.3736 |
| squarer_k (stretch) | reported 1 | 1.035 |
| chain_gain (stretch) | reported 1 | 0.9831 |
| bias_wake (stretch) | reported us | 1.528 |
| saturation_margin_tt_ff | >= 50 mV | 64.3 |
| product_error_slowhot | <= 3 %FS | 1.917 |
| bandwidth_slowhot | >= 10 MHz | 10.31 |
| thd_slowhot | <= 1.5 % | 1.287 |
| saturation_margin_slowhot | >= 50 mV | 64.3 |
| input_pin_in_rails | >= -0.1 V | -0.007202 |
| input_pin_in_rails_case1 | >= -0.1 V | 0.004207 |
| input_pin_in_rails_case3 | >= -0.1 V | 0.004207 |
| loop_peaking_receivers | <= 0.5 dB | 0.004493 |
| loop_peaking_reference | <= 0.5 dB | 0 |
| loop_peaking_vbni | <= 0.5 dB | 0 |
| loop_peaking_feed | <= 0.5 dB | 0 |
| loop_peaking_e1 | <= 0.5 dB | 0 |

0 binding misses or missing figures.

Against the design targets: the bandwidth keeps 0.31 MHz over the 10 MHz row and misses the 11
MHz target (signoff/pending), THD keeps 0.21 % under its row and misses the 1 % target; the
least margin, 64.3 mV, is an input cascode's; the output's common gate MC1 keeps 73.7 mV and
its static sources 74.0 mV (a scratch op on 9b477cb, rqm_output). The wake at slow-hot settles
in 1.39 / 1.14 / 1.43 us (cases 1..3), READY 0.37 us after the slowest.

## After the second run: the clock-gated sequencer at two crossings

With the sequencer's clock gated after READY (the kit's integrated clock gate, no port buffers,
a clkbuf_2 tree) and its benches at trtol = 1 with a 2 ns maximum step, `signoff sim
crossings/crossings.toml` ran once on 16c1bb2 (the design of 638fe16 but for the input's fold
bottoms, then at 0.605 x 3.6 um): wake at tt_a1v62_d1v98_27c, the split supplies where the
sequencer first mis-counted: settling 1.113 us, READY 1.792 us, 0.679 us apart; wake3 at
ff_1v62_85c: settling 1.162 us, READY 1.805 us after the short power-down, 0.643 us apart. The
sequencer counted every clock in both. The other benches were not rerun at the crossings after
vbni's change but for those named in the second run's note below.

## Second run: the design after the output's repair (commit 960b973)

After the first run's misses, vbc's diode went to L = 2 (c 0.1 V higher, for the output's
common gate MC2) and Ib' 1.4 % under IBIAS (doc/failures.md, the output's common gate). On
2026-12-24, `signoff sim crossings/crossings.toml` ran the short benches squarer, biaswake,
stages, headroom, ac, thd, dcgrid, idd and pd at the six corners (commit 960b973, 2 cores, one
ngspice thread a run; the same command as `make crossings` with fewer benches and -j 2).
scripts/crossings_table.py wrote this table from what it printed:

| row | limit | ss_1v98_m20c | ff_1v62_85c | ss_1v62_m20c_rclow | ff_1v98_85c_rchigh | tt_a1v98_d1v62_27c | tt_a1v62_d1v98_27c |
|---|---|---|---|---|---|---|---|
| product_error | <= 3 %FS | 0.5452 | 1.152 | 1.387 | 1.745 | 0.8905 | 0.4044 |
| bandwidth | >= 10 MHz | 12.96 | 13.06 | 13.7 | 12.2 | 13.55 | 13.03 |
| thd | <= 1.5 % | 0.6029 | 0.8341 | 0.659 | 0.7931 | 0.6977 | 0.7331 |
| powerdown_current | <= 1 uA | 0.0002722 | 0.001283 | 0.0001612 | 0.001536 | 0.0003274 | 0.0001889 |
| active_current | <= 400 uA | 369.3 | 364.8 | 357 | 370.8 | 371.8 | 358.8 |
| saturation_margin | >= 50 mV | 61.84 | 46.2 miss | 51.02 | -10.19 miss | 74.05 | 72.5 |
| bandwidth_stretch (stretch) | >= 25 MHz | 12.96 | 13.06 | 13.7 | 12.2 | 13.55 | 13.03 |
| thd_stretch (stretch) | <= 0.5 % | 0.6029 | 0.8341 | 0.659 | 0.7931 | 0.6977 | 0.7331 |
| sequencer_current (stretch) | reported uA | 12.73 | 9.161 | 8.215 | 12.07 | 8.366 | 10.79 |
| squarer_k (stretch) | reported 1 | 1.078 | 1.055 | 1.078 | 1.055 | 1.063 | 1.063 |
| chain_gain (stretch) | reported 1 | 1.003 | 0.9928 | 1.013 | 0.9864 | 0.9939 | 1.002 |
| bias_wake (stretch) | reported us | 0.9693 | 1.292 | 1.358 | 1.03 | 0.9939 | 1.306 |
| saturation_margin_tt_ff | >= 50 mV | 61.84 | 46.2 miss | 51.02 | -10.19 miss | 74.05 | 72.5 |

4 binding misses or missing figures.

The wake benches at trtol = 1 ran separately (`signoff sim crossings/crossings.toml wake
--corner C`, commit 6520f43, the same design; then one deck held cases 1 and 3): at
ff_1v62_85c settling 1.136 us, READY 1.805 us, READY after settling 0.669 us, and the third
case woke again (READY 1.805 us after its short power-down); at tt_a1v62_d1v98_27c 1.108 /
1.805 / 0.697 us, the sequencer counting every clock at the split supplies. The wake3 bench alone (commit
720be08, trtol = 1) at ff_1v62_85c: settling 1.136 us, READY 1.805 us, 0.669 us apart. func and
the model benches were not rerun at the crossings.

What the second run shows:

- **The output's common gate is mended**: at every crossing the output's least margin is at
  least 61.8 mV (the static sources S, ss 1.98 V -20 C), 72.5 mV at tt VDDA 1.62 V; MC2 57.7 mV
  at ff 1.62 V 85 C (headroom bench, per device, before the feed's change).
- **saturation_margin, ff_1v98_85c_rchigh: -10.2 mV, an input cascode (xin.xcya1c)**, as in the
  first run, and **ff_1v62_85c: 46.2 mV, the input bottoms (xin.xcya1b)**, which MC2's miss hid
  in the first run. Both are vbni's: at ff the input's window for vbni is about 0.974..1.094 V,
  and vbni spans 0.970 V (1.62 V: XPI's current falls with VDDA, 25 mV) to 1.103 V (high
  passives: XRNI's absolute value, 108 mV), while ss 1.62 V with low passives leaves the bottoms
  51.0 mV. A level that follows neither the resistor's absolute value nor VDDA (a V/R current
  of a like resistor) is owed: open in signoff/pending (crossings-vbni). The function holds
  there (product_error 1.75 / 1.15 %FS, bandwidth 12.20 / 13.06 MHz, thd 0.79 / 0.83 %).
  Since this run: a sweep of vbni forced (headroom bench's five points) puts the ff window at
  0.979..1.029 V (0.975..1.027 V at 1.62 V), narrower than the estimate above; rqm_bias now
  sets vbni from a triode MOS under the replica cascode, fed from g (doc/failures.md, "Input:
  vbni at the crossed corners"): vbni 1.001..1.002 V at the three ff corners, headroom at
  least 56.9 mV at all nine corners, and the pending row is closed. Rerun at these two
  crossings (signoff sim, one bench at a time): product_error 1.52 / 1.00 %FS, bandwidth
  12.03 / 13.25 MHz (rchigh / 1.62 V; the bandwidth falls with vbni, 0.17 MHz here), bias
  wake 1.02 / 1.28 us; ac and biaswake also at ss 1.62 V -20 C low passives (14.00 MHz,
  1.34 us). thd, func and the wake benches were not rerun.
- Every other binding row holds at every crossing: product_error at most 1.75 %FS, bandwidth
  at least 12.20 MHz, thd at most 0.83 %, active current at most 371.8 uA, power-down current
  at most 1.5 nA. The sequencer's power-down current (reported) is 8.2..12.7 uA with the routed
  netlist.

## First run: the design of f532139

`make crossings` ran once, on 2026-12-24 at commit ef9ff21 (the design of f532139): `signoff
sim` of the benches squarer, biaswake, stages, headroom, ac, thd, dcgrid, idd, pd, wake and func
at each corner, 4 cores, one ngspice thread a run.

The table below is generated: scripts/crossings_table.py wrote it from what `make crossings`
printed (build/crossings/sim.txt). "miss" marks a binding row outside its limit; "no figure" a
row whose bench gave no value there.

| row | limit | ss_1v98_m20c | ff_1v62_85c | ss_1v62_m20c_rclow | ff_1v98_85c_rchigh | tt_a1v98_d1v62_27c | tt_a1v62_d1v98_27c |
|---|---|---|---|---|---|---|---|
| product_error | <= 3 %FS | 0.9744 | 1.588 | 1.916 | 1.855 | 0.7075 | 0.5243 |
| bandwidth | >= 10 MHz | 13.22 | 12.95 | 14.03 | 12.34 | 13.78 | 13.21 |
| thd | <= 1.5 % | 0.6079 | 0.889 | 0.6672 | 0.8011 | 0.7043 | 0.7534 |
| wakeup | <= 2 us | 0.9715 | no figure | 1.032 | 1.092 | 1.009 | 0.6597 |
| ready_time | <= 2 us | 1.804 | no figure | 1.805 | 1.805 | 1.805 | 1.367 |
| ready_not_early | >= 0 us | 0.8328 | no figure | 0.7733 | 0.7123 | 0.7956 | 0.6946 |
| powerdown_current | <= 1 uA | 0.0002622 | 0.001278 | 0.0001911 | 0.001529 | 0.0003237 | 0.0001827 |
| active_current | <= 400 uA | 369.9 | 365.3 | 357.7 | 371.3 | 372.4 | 359.4 |
| saturation_margin | >= 50 mV | 107.8 | -59.15 miss | 51.03 | -8.944 miss | 97.67 | 18.89 miss |
| bandwidth_stretch (stretch) | >= 25 MHz | 13.22 | 12.95 | 14.03 | 12.34 | 13.78 | 13.21 |
| thd_stretch (stretch) | <= 0.5 % | 0.6079 | 0.889 | 0.6672 | 0.8011 | 0.7043 | 0.7534 |
| sequencer_current (stretch) | reported uA | 4.993 | 4.102 | 3.944 | 5.093 | 4.185 | 4.819 |
| function_typical | <= 3 %FS | 0.9742 | 0.9162 | 1.916 | 1.13 | 0.3198 | 19.4 miss |
| function | <= 3 %FS | 0.9742 | 0.9162 | 1.916 | 1.13 | 0.3198 | 19.4 miss |
| squarer_k (stretch) | reported 1 | 1.078 | 1.055 | 1.078 | 1.055 | 1.063 | 1.063 |
| chain_gain (stretch) | reported 1 | 1.008 | 0.9894 | 1.018 | 0.9852 | 0.9956 | 1.003 |
| bias_wake (stretch) | reported us | 0.9563 | 1.282 | 1.34 | 1.023 | 0.9839 | 1.291 |
| saturation_margin_tt_ff | >= 50 mV | 107.8 | -59.15 miss | 51.03 | -8.944 miss | 97.67 | 18.89 miss |
| input_pin_in_rails | >= -0.1 V | -0.000665 | no figure | -0.0007828 | -0.001522 | -0.001132 | -0.001327 |

12 binding misses or missing figures.

### What the misses were

Each was then taken apart; the second run above shows what stands.

- **saturation_margin, ff_1v62_85c: -59.1 mV, the output's common gate MC2** (and 18.9 mV at
  tt_a1v62_d1v98_27c, the same device). c = vbc + VSG(common gate) and vbc = VDDA - VSG(vbc
  diode): at 1.62 V, fast and hot, c falls to 1.07 V (stages vc1_v; 1.17 V at ss 1.62 V), and
  MC2's drain sits at IOUT (~0.9 V) behind its steering switch. The window for c at 1.62 V is
  about 1.07..1.27 V (MC2 below, the static sources' Vdsat above); vbc would have to follow
  VDDA less the static source's Vdsat instead of a diode's VSG. The function holds there
  (product_error 1.59 %FS, bandwidth 12.95 MHz, thd 0.89 %).
- **saturation_margin, ff_1v98_85c_rchigh: -8.9 mV, an input cascode (xin.xcya1c).** vbni is a
  cascode replica over a res_high_po (XRNI) fed from the wide line: with high-resistance
  passives V(li) and vbni rise (vbni 1.103 V against 0.995 V at ff typical passives, biaswake),
  the bottoms' level rises and the cascodes under the lowest loop node lose their margin. A
  level that does not follow the resistor's absolute value (current = V/R of a like resistor)
  is owed. The function holds there (1.86 %FS, 12.34 MHz, 0.80 %).
- **function 19.4 %FS and READY 1.367 us, tt_a1v62_d1v98_27c.** The product comes out 19 %
  high in the benches with the sequencer (func, wake: 5.97 uA settled) but not with tie-cell
  enables (dcgrid 0.52 %FS, stages chain 1.003 at the same corner). The sequencer's counter
  skipped counts in this run: a rerun of the wake deck's first 2.4 us at this corner (scratch,
  the same 0.5 ns maximum step) shows count bit 0 missing a toggle at 0.667 us and en_out at
  1.073 us instead of ~1.28 us; the same deck at a 0.1 ns maximum step counts every clock
  (first 1.2 us). So the transistor-level sequencer mis-resolves at the benches' 0.5 ns step at
  this corner (doc/failures.md has the same failure at a 1 ns step); that en_fast never fell,
  leaving the start legs on, would explain the 19 % and is not confirmed. With `.option
  trtol=1` in func (rerun, signoff sim func at this corner): 0.52 %FS, READY in its window.
  The wake bench at trtol = 1 did not finish within signoff's 30 minutes on a loaded machine
  (this corner and ff_1v62_85c), so wake still runs at the default trtol: open.
- **wake, ff_1v62_85c: no figure.** After the third case's 50 ns power-down the sequencer did
  not raise READY again, and the output stayed at zero to the end of the record (13.1 us);
  the first two cases woke normally (READY 2.04 us absolute). Not yet taken apart: whether it
  is the same time-step artefact as above or the sequencer's clear at VDDD 1.62 V, fast and
  hot, is open.

The other rows hold at every crossing: product_error at most 1.92 %FS, bandwidth at least
12.34 MHz, thd at most 0.89 %, active current at most 372.4 uA, power-down current at most
1.5 nA, wake-up at most 1.09 us.
