# romquadmult

romquadmult is a four-quadrant current-mode multiplier hard macro on SKY130: the synchronous
demodulator of a sensor readout channel. Two current inputs Ix, Iy of +-10 uA give
Iout = Ix*Iy / (2 Ib), Ib = 10 uA from a bench reference, so full scale is +-5 uA into a 1 pF,
5 kOhm termination. It is built on the MOS square-law translinear squarer: a loop of saturated
nfet_01v8_lvt devices over a bias stack shared by two squarers computes (Ix+Iy)^2/8Ib and
(Ix-Iy)^2/8Ib, and their difference is the product. A power-down leaves only leakage on VDDA,
and a sequencer, synthesised, placed and routed by the kit's stock OpenROAD flow, wakes the
macro from a 32 MHz clock and raises READY after a fixed count.

This release: every analog block as hand-written transistors, the squarer core drawn
(layout/rqm_squarer.py) and simulated extracted in every bench that holds it, the sequencer's
routed netlist at transistor level, a bench for every row of the specification, signed off in
CI at its three corners and, for the short benches, at slow-hot (ss, 1.62 V, 85 C); the
wire loads that drawing the input and output will add, as estimates in their block files; an
offset budget per node and a 200-seed Monte Carlo record (`make offset-budget`, `make
mc-yield`); a Verilog-A model fitted to block runs at each corner (model/rqm.va) and judged on
the DC grid it was not fitted to, with a long lock-in record on it; the datasheet,
doc/datasheet.md.

## Block diagram

```
 IBIAS ──►[rqm_bias]── d (Ib), vbp, vbc, vbnc, vbni ─────┬──────────────────┐
              ▲ en_bias, en_fast                          │                  │
 IX ──►[rqm_input]──a1,b1,a2,b2──►[rqm_squarer]──c1,c2──►[rqm_output]──► IOUT
 IY ──►  cascoded NMOS receivers,  stack TN1/TN2 +        two lvt common gates:
         folds, returns            four lvt loops         E2 straight out, E1
              ▲ en_in              (drawn core)           by one mirror ▲ en_out
 CLK, PD ──►[rqm_seq]── en_bias, en_fast, en_in, en_out ──────────────┘ ──► READY
 rqm_core = bias + input + squarer + output      rqm_top = rqm_core + rqm_seq
```

| block | file | what it does |
|---|---|---|
| rqm_bias | ip/rqm_bias.sp | cascoded reference on IBIAS (biased in power-down too); 10 uA PMOS feed into the stack with its diode's drain held at V(d); bias lines, vbni from a replica cascode over a MOS in triode; vbp's diode at seven units (35 uA) for the line's gate area; start legs on en_fast, their sinks L = 1 fingers so that IBIAS charges the reference line in 0.42 us after a power-up; clamps |
| rqm_input | ip/rqm_input.sp | receivers: a 20 uA static pedestal into each pin and a cascoded NMOS diode; half-size NMOS folds for the sign; cascoded copies (x 1:1, y 31/32) into the four loop nodes, every bottom at its diode's Vds; one static return a node (units at three times the static unit's area, for offset); pin clamps until en_in; estimated wire loads (about 150 fF) on the pins, fold nodes and loop-node runs until the block is drawn |
| rqm_squarer | ip/rqm_squarer.sp, layout/rqm_squarer.py | shared stack (14 fingers) and four loops (15 fingers each) of nfet_01v8_lvt W = 0.9 um L = 4 um, drawn in common centroid (every device's fingers paired through the centre, the loops' fifteenth fingers with their loop partners'; the twin tracks swapped at the middle; a dummy at every row end) with a p+ guard ring: 93.9 x 52.9 um, 827 fF of wiring, twin nets' couplings alike within 0.66 % (`signoff run signoff/rqm_squarer.toml` on 0f51147, extracted core, SIGNOFF PASS) |
| rqm_output | ip/rqm_output.sp | 35 uA static sources into c1, c2; pfet_01v8_lvt common gates hold c; squarer 2's excess goes straight to IOUT, squarer 1's through one cascoded NMOS mirror that sinks it; like steering switches give zero output until en_out (the on-switches at W = 8 um, for node c's margin at slow-hot); an estimated 150 fF on e1 |
| rqm_seq | rtl/rqm_seq.sv, flow/ | SystemVerilog; its clock gated after READY by the kit's integrated clock gate; the stock OpenROAD flow on sky130_fd_sc_hd at 32 MHz, slow and fast corners (`make seq`); its routed netlist simulated at transistor level |
| model | model/rqm.va | Verilog-A model of the signal path (OpenVAF, `make model`): the receivers' square law at the pins (monotonic beyond full scale), gain, offset, feedthrough and quadratic error terms, each squarer's current through a delay of its own before the output filter; fitted at each corner from the transistors' 6 x 6 grid off the 21 x 21 points and their ac runs (measure/fit.py), judged on the whole 21 x 21 grid |

![the drawn squarer core](doc/rqm_squarer_layout.png)

## Results

Figures of this release's design from CI's whole run, `.ci/run` on a clean clone of commit
0482e8f on 2026-12-25 (empty HOME, 23 min 3 s): `signoff run signoff/romquadmult.toml` ended
SIGNOFF PASS (spec 39 of 39 in 960 s, faults 3 of 3 in 322 s; the MC with its 40 fixed seeds)
and `signoff run signoff/rqm_squarer.toml` SIGNOFF PASS (DRC, LVS, extraction, its rows and
its planted fault); 157 measurement tests passed. The rows marked "sim on 4fb71b6" moved when
vbp's start sinks went to L = 1 (below) and are from `signoff sim` runs of those benches at the
three corners on 4fb71b6 (the pin rows of the power-up benches on 0f49bdd; extr. core, as CI
runs them). `.ci/run` on a clean clone of e400838 (empty HOME) then ended SIGNOFF PASS for both
configurations (spec 47 of 47 in 2439 s, faults 3 of 3 in 451 s; 157 tests) and printed every
figure of this table as those runs and the run on 0482e8f did, to the digits shown, but the
lock-in record's: lockin_error -0.44 / +0.97 / -1.79 %, spread 0.71 / 0.73 / 0.70 % (the
fitted cards' gain and the macro's share are as before to the digits shown; the per-seed
readings moved by up to about 0.03 %, which was not looked into). It took 50 min 28 s in all; a
second clean-clone run of the same benches on 2ff1d81 (README and datasheet changes only) gave
the same figures in 30 min 47 s (spec 1378 s against 2439 s); why the first run took longer
was not looked into. The power-up benches add six transistor-level runs of 10..13 min each
beside the wake benches' twelve, and CI now stands at about the 30 minutes it aims at.
Netlist: every bench that holds the squarer simulates its **drawn core extracted**
(capacitance only) with the other analog blocks as their
**schematics** with estimated wire loads, and the sequencer as the OpenROAD flow's routed
netlist at transistor level ("extr. core"); "model" is the Verilog-A model fitted at that
corner. Slow-hot is the ss corner at 85 C (ss, 1.62 V, passives high), inside the
specification's range; its rows are the project's, with the locked rows' limits.

| row | limit | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | slow-hot | netlist, bench |
|---|---|---|---|---|---|---|
| product_error (%FS) | <= 3 | 0.54 | 1.63 | 1.85 | 1.92 | extr. core, dcgrid |
| function (%FS) | <= 3 | 0.26 | 1.63 | 1.16 | | extr. core, func (READY, five products) |
| bandwidth (MHz, worst of Ix = -10, 0, +10 uA) | >= 10 | 12.16 | 11.60 | 12.39 | 10.31 | extr. core, ac |
| thd at 1 MHz (%) | <= 1.5 | 1.11 | 1.01 | 1.24 | 1.29 | extr. core, thd |
| mismatch_yield (share of 40 seeds) | >= 0.95 | | 0.975 (sigma 0.228 uA) | | | extr. core, mc |
| saturation_margin (mV) | >= 50 | 73.2 | 62.5 | 69.1 | 64.3 | extr. core, headroom (locked at ss; own rows tt, ff, slow-hot) |
| wakeup (us, worst of three cases) | <= 2 | 1.334 | 1.454 | 1.350 | | extr. core, wake (case 1: 1.318 / 1.442 / 1.337), wake2, wake3; sim on 4fb71b6 |
| ready_time (us) | <= 2 | 1.805 | 1.806 | 1.805 | | extr. core, wake (1.792..1.793), wake2, wake3; sim on 4fb71b6 |
| ready_not_early (us) | >= 0 | 0.472 | 0.351 | 0.455 | | extr. core, wake, wake2, wake3; sim on 4fb71b6 |
| input_pin_in_rails (V, own) | >= -0.1 | -0.0046 | -0.0046 | -0.0052 | | extr. core, wake2 (IY at -10 uA); sim on 4fb71b6 |
| wakeup_powerup, _powerup2 (us, own: after a power-up, worst of two) | <= 2 | 1.331 | 1.455 | 1.351 | | extr. core, powerup (PD 0.58 us after a 100 ns ramp), powerup2 (IX at -10 uA, PD at 0.25 us); sim on 4fb71b6 |
| ready_time_powerup, _powerup2 (us, own) | <= 2 | 1.806 | 1.807 | 1.806 | | the same |
| ready_not_early_powerup, _powerup2 (us, own) | >= 0 | 0.475 | 0.352 | 0.455 | | the same |
| input_pin_in_rails_powerup2 (V, own: from the end of the ramp) | >= -0.1 | -0.0046 | -0.0047 | -0.0048 | | extr. core, powerup2 (IX at -10 uA); sim on 0f49bdd |
| input_pin_during_ramp (V, reported: the ramp, 0..100 ns) | | -0.443 | -0.505 | -0.358 | | the same |
| active_current (uA) | <= 400 | 375.53 | | | | extr. core, idd |
| powerdown_current (uA) | <= 1 | | | 0.0017 | | extr. core, pd; sim on 4fb71b6 |
| sequencer_current (uA, reported) | | | | 9.42 | | pd (VDDD, power-down, clock running; lower bound: kit cell netlists without parasitic capacitance) |
| loop peaking (dB, own; receivers / reference / vbni / feed / e1) | <= 0.5 | 0.007 / 0 / 0 / 0 / 0 | 0.010 / 0 / 0 / 0 / 0 | 0.004 / 0 / 0 / 0 / 0 | | extr. core, loops (inputs at -10 and +10 uA) |
| model_agreement (%FS, on the full 21 x 21 grid, not fitted there) | <= 0.5 | 0.059 | 0.058 | 0.066 | | model against extr. core, model |
| model_fit_residual (%FS, reported) | | 0.022 | 0.021 | 0.026 | | model on its 6 x 6 fit grid, model |
| model_gain (own) | 0.97..1.03 | 0.999 | 1.016 | 0.987 | | model fitted to extr. core, model |
| model_pin_beyond_fs (kOhm, own: least pin slope, +-4 x full scale and a 1 kOhm driver) | >= 1 | 2.74 | 2.79 | 2.68 | | model, model |
| model_thd / transistors (%, reported) | | 0.81 / 1.11 | 0.77 / 1.01 | 0.90 / 1.24 | | model and extr. core, model (the thd case) |
| model_h2_phase / transistors (deg, reported) | | 272.0 / 267.1 | 272.0 / 267.6 | 271.9 / 266.9 | | the same |
| lockin_error (%, mean of eight noise seeds, reported) | | -0.44 | +0.98 | -1.80 | | model, lockin |
| lockin_error_spread (%, reported) | | 0.71 | 0.73 | 0.71 | | model, lockin |
| sequencer_bench (failures) | 0 | 0 | | | | RTL and routed netlist, Icarus, seq |
| sequencer_reset (unknown outputs) | 0 | 0 | | | | RTL and routed netlist, Icarus, seq |
| sequencer_setup_slack (ns) | >= 0 | 22.33 | | | | OpenROAD flow, slow and fast corners, 5 % derate, flow |
| sequencer_hold_slack (ns) | >= 0 | 0.090 | | | | the same, flow |
| sequencer_route (violations) | 0 | 0 | | | | the same, flow |
| squarer_curvature (%FS, rqm_squarer) | <= 1 | 0.050 | 0.145 | 0.055 | | extracted core, squarer |
| twin_coupling (%, rqm_squarer, own) | <= 3 | 0.66 | | | | extracted core, twincap (no corner) |
| squarer_k (stretch) | | 1.064 | 1.078 | 1.055 | | extracted core, squarer |
| chain_gain (stretch) | | 0.997 | 1.015 | 0.985 | | extr. core, stages |
| thd_100k (%, stretch) | | 0.115 | 0.116 | 0.128 | | extr. core, thd100k |
| bias_wake (us, stretch) | | 1.26 | 1.62 | 1.15 | | extr. core, biaswake; sim on 4fb71b6 |
| bandwidth_stretch (MHz) | >= 25 | 12.16 | 11.60 | 12.39 | | missed, stretch |
| thd_stretch (%) | <= 0.5 | 1.11 | 1.01 | 1.24 | | missed, stretch |

Beside CI: `make mc-yield` (200 fixed seeds, on 9190767, the same analog netlist) gives an
offset sigma of 0.228 uA at ss cold with 97 % of samples passing, so a fresh set of 40 seeds
meets mismatch_yield with probability 0.88, and 0.188 uA (99 %) at slow-hot; `make crossings`
ran every block's benches once at slow-hot on 6e18aab (doc/crossings.md: every row met), and
the wake, power-up, bias wake, loops and pd benches ran again at slow-hot on 4fb71b6 (wake
1.380 / 0.963 / 1.393 us, power-up 1.395 / 0.985 us, every row met; doc/datasheet.md).

Planted faults, caught in that run: the output copy's cascode gate on the wrong line (row
saturation_margin), the stack drawn with 15 fingers (row model_gain), READY one count early
(row sequencer_bench); in rqm_squarer.toml, a loop finger wired to the other squarer (LVS).
tests/test_placement.py (in `make test`) reads the drawn core's placement and rejects its
planted case, a finger moved.

What changed against the release of 638fe16 (doc/design_review.rst, R24..R36): estimated
wire loads of about 150 fF on IX, IY, fx, fy, the loop nodes' input runs and e1 (bandwidth
13.20 / 12.35 / 13.70 -> 12.16 / 11.60 / 12.39 MHz, THD 0.72 / 0.66 / 0.80 -> 1.11 / 1.01 /
1.24 %); the output's on-switches at W = 8 um (node c's window at slow-hot: the common gate
49.5 -> 73.7 mV over Vdsat); the input's returns at three times their area with vbp's diode at
seven units (offset budget 217.8 -> 212.7 nA, active current 360.2 -> 375.5 uA, wake 1.12 ->
1.42 us at worst); the squarer redrawn with every loop on the array's centre and twin tracks
swapped at the middle; the model fitted off the 21 x 21 grid with a monotonic pin law and a
delay per squarer; the lock-in record with off-bin interferers over eight noise seeds; the
local loops' peaking rows; the slow-hot rows. Since (R37, R38): vbp's start sinks and the tf
dummy at L = 1, so that IBIAS alone charges the reference line in 0.42 us after a power-up
(t's power-down load 5858 -> 1192 um2 of gate): the macro now wakes within 2 us after a
power-up from zero supplies (benches powerup, powerup2, new), with IBIAS live at least 0.25 us
before PD falls; from a settled power-down the wake moved 1.42 -> 1.45 us at worst (ss); the
sequencer's power-down current is reported as a lower bound.

Open (signoff/pending, printed by CI): the offset sigma, 0.228 uA at ss cold against the
0.2 uA design target, out of reach within the bandwidth after five recorded attempts (the
budget per node in doc/design_review.rst); the 11 MHz bandwidth target at slow-hot (10.31 MHz
with the estimated wire loads; the row's 10 MHz is met); the 1 % THD target (1.11 / 1.01 /
1.24 %, 1.29 % at slow-hot; the row's 1.5 % is met); the modes (trimmed offset, high-gain
range), not built yet. The release bars (`signoff run ... --release`) were not run on this
design.

## Commands

On a fresh machine with the tools below, two commands do all the set-up:

```
make        # the sequencer's flow and netlist, the drawn core, the model, then every bench at tt
make test   # CI: measurement tests, then `signoff run` on signoff/*.toml, then the pending list
```

`make` leaves the typical table in build/typical/table.txt. `.ci/run` installs what is missing
and calls `make test`. Other targets, run by hand:

- `make seq`: rqm_seq through the stock OpenROAD flow (flow/rqm_seq_flow.sh, in build/flow) and
  the SPICE view of its final netlist (build/seq/rqm_seq.sp); `make seq-test` runs its
  self-checking bench in Icarus on the RTL and the routed netlist.
- `make model`: model/rqm.va compiled by OpenVAF to build/model/rqm.osdi (ngspice loads it with
  pre_osdi).
- `make layout`: the squarer core, build/layout/rqm_squarer.gds (never committed), and its
  picture doc/rqm_squarer_layout.png.
- `make sheet`: the datasheet's design benches at tt (and mc at ss) and its plots, doc/*.png.
- `make offset-budget`: the offset bench at ss cold and slow-hot, each device group's share
  of the offset sigma (build/offset/budget); `make mc-yield`: the mc bench on 200 fixed seeds
  at both, with the offset sigma, the share passing and the odds of the 40-seed row
  (build/offset/mc_yield.txt).
- `make crossings`: the block benches at seven crossed corners (slow-hot among them), once, outside CI
  (crossings/crossings.toml; results in doc/crossings.md).

Tools the project needs, on PATH: **`signoff`**, the project's sign-off command (`signoff help`):
its last line is the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every
failure is on the pending list); ngspice; OpenROAD (openroad) with the OpenROAD flow scripts in
$FLOW_HOME, and Yosys, which that flow calls; OpenVAF (openvaf); Icarus Verilog (iverilog, vvp);
KLayout (and a Python with its klayout module); Magic and netgen (for signoff's DRC, LVS and
extraction); flock; python3 with venv; the SKY130 kit under $PDK_ROOT (sky130A).

## Design notes

- Scale. The square-law loop in moderate inversion gives k = 1.13..1.14 at tt; a 14 : 15
  stack-to-loop finger ratio, y copies at 31/32 and Ib' 1.1 % under IBIAS (for the output's
  loss, centred between the corners) bring the chain to 0.997 at tt. The squarer's own k moves
  +1.8 / -1.1 % over the corners in the macro; the input (0.977) hardly moves and the output
  (0.977..0.984) a little: chain 0.997 / 1.015 / 0.985 (tt / ss / ff), +1.5 / -1.5 % about 1.
- Drain levels. Every copy sits at its diode's Vds at every signal and corner: the input's
  bottoms under cascodes on vbni (a replica of the cascodes over a MOS in triode that stands
  for the bottoms' level, fed from the feed's line, so the level follows neither the
  resistors' sheet value nor VDDA), the output mirror's two bottoms under one cascode line vbnc.
- Bandwidth. The worst point is Ix = -10 uA, where the x receiver carries 10 uA and the pin
  (0.5 pF of bench capacitance, about 150 fF of estimated wire and the copies' gates) sets the
  pole, 12.6 MHz at slow-hot; at +10 uA the fold node (its diode at 5 uA) does. The copies'
  area is the trade between those poles and the offset (rqm_input's header).
- Offset. The budget per node (doc/design_review.rst): at ss cold 212.7 nA, 92 % of its
  variance on nodes that the signal charges (the pins, the fold nodes, the loop nodes, the
  output mirror's e1), whose poles hold the slow-hot bandwidth row; the static sources took
  what vbp's wake and node c allow (the returns at three times the unit's area, vbp's diode at
  35 uA to wake as before).
- Headroom. The output's node c sits between its static sources above and the common gate
  over IOUT below, a window about 0.12 V wide at slow-hot; vbc's diode holds the sources' side
  (rqm_bias), and the on-switches between the common gates and their loads, at W = 8 um, drop
  24..27 mV of it there (44..56 mV at W = 4: the common gate had 49.5 mV at slow-hot; now
  73.7). The tightest devices: the static sources at ss 1.62 V -20 C (62.5 mV), an input
  bottom at ff (69.1 mV), an input cascode at slow-hot (64.3 mV).
- Local loops. Each diode whose gate is the top of its cascode (receivers, folds, the feed,
  the output mirror), the lifted reference diode and the vbni replica is a local loop; all are
  overdamped (Q 0.05..0.30 by hand at tt), and the loops bench reads each one's peaking with
  both inputs at -10 and +10 uA: at most 0.010 dB (CI, ss), the vbp line's doublet near 1 MHz
  (own rows loop_peaking_*, 0.5 dB; the datasheet's "Local loops").
- Sequencer. Once READY's flop is set its clock is gated (the kit's integrated clock gate on
  CLK): the state is a fixed point there, so only the gate's latch sees the clock; PD reopens
  it at once. Beside the clock power this cuts the transistor-level benches' time, which the
  sequencer's edges set (doc/failures.md, CI's time).
- Crossings (doc/crossings.md, `make crossings`, once, outside CI): the seven crossed corners
  and what they showed.

Design failures met on the way are in doc/failures.md; every review finding, with where it
stands, is in doc/design_review.rst; the crossings are in doc/crossings.md.

## Layout of the repository

`ip/` one subcircuit a file (rqm_core and rqm_top are the levels above); `layout/` the
klayout.db script of the squarer core; `rtl/` the sequencer, `flow/` its OpenROAD flow script
and configuration; `model/` the Verilog-A model; `scripts/` the sequencer's SPICE writer and
bench scripts, the model's and the offset budget's command benches, the placement reader and
the twin-capacitance bench of the drawn core, the headroom device list, the crossings' table,
the datasheet's plots; `benches/` plain ngspice decks; `measure/` measurement code (numpy) with
its tests in `tests/`; `tests/seq/` the sequencer's self-checking bench; `tests/faults/` the
planted faults (patches); `signoff/` the configurations, the locked limits' copy and the
pending list; `crossings/` the crossings' configuration; `mk/` the Makefile's parts; `doc/`.
