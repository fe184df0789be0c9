# romquadmult

romquadmult is a four-quadrant current-mode multiplier hard macro on SKY130: the synchronous
demodulator of a sensor readout channel. Two current inputs Ix, Iy of +-10 uA give
Iout = Ix*Iy / (2 Ib), Ib = 10 uA from a bench reference, so full scale is +-5 uA into a 1 pF,
5 kOhm termination. It is built on the MOS square-law translinear squarer: a loop of saturated
nfet_01v8_lvt devices over a bias stack shared by two squarers computes (Ix+Iy)^2/8Ib and
(Ix-Iy)^2/8Ib, and their difference is the product. A power-down leaves only leakage, and a
sequencer, synthesised, placed and routed by the kit's stock OpenROAD flow, wakes the macro from
a 32 MHz clock and raises READY after a fixed count.

This release: every analog block as hand-written transistors, the squarer core drawn
(layout/rqm_squarer.py) and simulated extracted in every bench that holds it, the sequencer's
routed netlist at transistor level, a bench for every row of the specification, signed off in
CI; a Verilog-A model fitted to the transistors at each corner (model/rqm.va) with a long
lock-in record on it; the datasheet, doc/datasheet.md.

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
| rqm_bias | ip/rqm_bias.sp | cascoded reference on IBIAS (biased in power-down too); 10 uA PMOS feed into the stack with its diode's drain held at V(d); bias lines, vbni from a replica cascode over a MOS in triode; start legs on en_fast; clamps |
| rqm_input | ip/rqm_input.sp | receivers: a 20 uA static pedestal into each pin and a cascoded NMOS diode; half-size NMOS folds for the sign; cascoded copies (x 1:1, y 31/32) into the four loop nodes, every bottom at its diode's Vds; one static return a node; pin clamps until en_in |
| rqm_squarer | ip/rqm_squarer.sp, layout/rqm_squarer.py | shared stack (14 fingers) and four loops (15 fingers each) of nfet_01v8_lvt W = 0.9 um L = 4 um, drawn in common centroid (every device's fingers paired through the centre, the loops' fifteenth fingers with their loop partners'; the twin tracks swapped at the middle; a dummy at every row end) with a p+ guard ring: 93.9 x 52.9 um, 827 fF of wiring, twin nets' couplings alike within 0.66 % (`signoff run signoff/rqm_squarer.toml` on 0f51147, extracted core, SIGNOFF PASS) |
| rqm_output | ip/rqm_output.sp | 35 uA static sources into c1, c2; pfet_01v8_lvt common gates hold c; squarer 2's excess goes straight to IOUT, squarer 1's through one cascoded NMOS mirror that sinks it; like steering switches give zero output until en_out |
| rqm_seq | rtl/rqm_seq.sv, flow/ | SystemVerilog; its clock gated after READY by the kit's integrated clock gate; the stock OpenROAD flow on sky130_fd_sc_hd at 32 MHz, slow and fast corners (`make seq`); its routed netlist simulated at transistor level |
| model | model/rqm.va | Verilog-A model of the signal path (OpenVAF, `make model`): gain, offset, feedthrough and quadratic error terms behind the input and output poles, fitted at each corner from the transistors (measure/fit.py) |

![the drawn squarer core](doc/rqm_squarer_layout.png)

## Results

Figures of this release's design from one whole `signoff run signoff/romquadmult.toml` of
2026-12-24 on commit 638fe16 (SIGNOFF PASS: spec 29 of 29, faults 3 of 3; 23 min 19 s beside a
two-core sheet run; the MC with 40 fixed seeds). Two rows are corrected from that run's printed
points: its idd and wake benches printed the wrong extreme (ngspice's compose; doc/failures.md),
fixed in feeab9e, so active_current is the largest of idd's five printed points and the pin
voltages are the least of the printed vx1, vy1. Netlist: every bench that holds the squarer
simulates its **drawn core extracted** (capacitance only) with the other analog blocks as their
**schematics** and the sequencer as the OpenROAD flow's routed netlist at transistor level
("extr. core"); "model" is the Verilog-A model fitted at that corner; the squarer's rows come
from `signoff run signoff/rqm_squarer.toml` (SIGNOFF PASS: DRC, LVS, extraction, its row and its
planted fault). CI's `signoff run` runs all of them again; its verdict is its last line.

| row | limit | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | netlist, bench |
|---|---|---|---|---|---|
| product_error (%FS) | <= 3 | 0.56 | 1.48 | 1.74 | extr. core, dcgrid |
| function (%FS) | <= 3 | 0.27 | 1.48 | 1.05 | extr. core, func (READY, five products) |
| bandwidth (MHz, worst of Ix = -10, 0, +10 uA) | >= 10 | 13.20 | 12.35 | 13.70 | extr. core, ac |
| thd at 1 MHz (%) | <= 1.5 | 0.72 | 0.66 | 0.80 | extr. core, thd |
| mismatch_yield (share of 40 seeds) | >= 0.95 | | 0.95 (sigma 0.274 uA) | | extr. core, mc |
| saturation_margin (mV) | >= 50 | 72.9 | 62.4 | 69.1 | extr. core, headroom (locked at ss; own row tt, ff) |
| wakeup (us, worst of three cases) | <= 2 | 1.065 | 1.117 | 1.116 | extr. core, wake (case 1: 1.037 / 1.093 / 1.084), wake2, wake3 |
| ready_time (us) | <= 2 | 1.805 | 1.805 | 1.805 | extr. core, wake (1.792..1.793), wake2, wake3 |
| ready_not_early (us) | >= 0 | 0.740 | 0.688 | 0.689 | extr. core, wake, wake2, wake3 |
| input_pin_in_rails (V, own) | >= -0.1 | -0.0045 | -0.0047 | -0.0047 | extr. core, wake2 (IY at -10 uA), least of printed vx1, vy1 |
| active_current (uA) | <= 400 | 360.16 | | | extr. core, idd (largest of five printed points) |
| powerdown_current (uA) | <= 1 | | | 0.0013 | extr. core, pd |
| sequencer_current (uA, reported) | | | | 9.40 | pd (VDDD, power-down, clock running) |
| model_agreement (%FS) | <= 0.5 | 0.080 | 0.079 | 0.090 | model against extr. core, model |
| model_gain (own) | 0.97..1.03 | 0.999 | 1.015 | 0.988 | model fitted to extr. core, model |
| lockin_error (%, reported) | | -0.75 | +0.25 | -1.76 | model, lockin |
| sequencer_bench (failures) | 0 | 0 | | | RTL and routed netlist, Icarus, seq |
| sequencer_reset (unknown outputs) | 0 | 0 | | | RTL and routed netlist, Icarus, seq |
| sequencer_setup_slack (ns) | >= 0 | 22.33 | | | OpenROAD flow, slow and fast corners, 5 % derate, flow |
| sequencer_hold_slack (ns) | >= 0 | 0.090 | | | the same, flow |
| sequencer_route (violations) | 0 | 0 | | | the same, flow |
| squarer_curvature (%FS, rqm_squarer) | <= 1 | 0.050 | 0.145 | 0.055 | extracted core, squarer |
| squarer_k (stretch) | | 1.064 | 1.078 | 1.055 | extracted core, squarer |
| chain_gain (stretch) | | 0.997 | 1.013 | 0.986 | extr. core, stages |
| thd_100k (%, stretch) | | 0.076 | 0.085 | 0.085 | extr. core, thd100k |
| bias_wake (us, stretch) | | 1.10 | 1.35 | 1.01 | extr. core, biaswake |
| bandwidth_stretch (MHz) | >= 25 | 13.20 | 12.35 | 13.70 | missed, stretch |
| thd_stretch (%) | <= 0.5 | 0.72 | 0.66 | 0.80 | missed, stretch |

Planted faults, caught in that run: the output copy's cascode gate on the wrong line (row
saturation_margin), the stack drawn with 15 fingers (row model_gain), READY one count early
(row sequencer_bench); in rqm_squarer.toml, a loop finger wired to the other squarer (LVS).

Open (signoff/pending, printed by CI): the offset sigma, 0.274 uA at ss against a 0.2 uA
design target; the Monte Carlo row passes its 40 fixed seeds at its limit (38 of 40) and
would pass another 40 seeds with probability about 0.44; three attempts are recorded in
doc/failures.md. Closed since the previous release run (46124fb): the gain spread (the scale centred, chain
+1.4 / -1.4 %), vbni at the crossed corners (a triode replica; headroom at least 56.9 mV at
nine corners, doc/crossings.md), and CI's time (the sequencer's clock gated after READY and a
2 ns step: `.ci/run` on clean clones took 25 min 24 s on a789ce6 and 28 min 4 s on 5626c7e,
against 42.5 minutes).

Release bars: `signoff run signoff/romquadmult.toml --release` ran once on this design, on
2026-12-24 on the clean clone of commit 5626c7e after its CI run: its last line was SIGNOFF
PASS (spec 29 of 29, faults 3 of 3; 22 minutes with rqm_squarer's). `signoff run
signoff/rqm_squarer.toml --release` in the same clone also ended SIGNOFF PASS. The item above
stays open in signoff/pending: a design target, not a locked row.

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
- `make crossings`: the block benches at six crossed corners, once, outside CI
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
  (0.976..0.983) a little: chain 0.997 / 1.013 / 0.986 (tt / ss / ff), +1.4 / -1.4 %.
- Drain levels. Every copy sits at its diode's Vds at every signal and corner: the input's
  bottoms under cascodes on vbni (a replica of the cascodes over a MOS in triode that stands
  for the bottoms' level, fed from the feed's line, so the level follows neither the
  resistors' sheet value nor VDDA), the output mirror's two bottoms under one cascode line vbnc.
- Bandwidth. The worst point is Ix = -10 uA, where the x receiver carries 10 uA and the pin
  (0.5 pF of bench capacitance and the copies' gates) sets the pole; the copies' area is the
  trade between that pole and the offset (rqm_input's header).
- Headroom. The output's node c sits between its static sources above and the common gate
  over IOUT below, a window about 0.1 V wide at 1.62 V; vbc's diode sets it (rqm_bias). The
  tightest devices: the static sources at ss 1.62 V -20 C (62.4 mV), an input bottom at ff
  (69.1 mV).
- Local loops. Each diode whose gate is the top of its cascode (receivers, folds, the feed,
  the output mirror), the lifted reference diode and the vbni replica is a local loop; all are
  overdamped (Q 0.05..0.30 by hand at tt), and the loops bench reads each one's peaking with
  both inputs at -10 and +10 uA: at most 0.024 dB at ss, the vbp line's doublet near 1 MHz
  (own rows loop_peaking_*, 0.5 dB; the datasheet's "Local loops").
- Sequencer. Once READY's flop is set its clock is gated (the kit's integrated clock gate on
  CLK): the state is a fixed point there, so only the gate's latch sees the clock; PD reopens
  it at once. Beside the clock power this cuts the transistor-level benches' time, which the
  sequencer's edges set (doc/failures.md, CI's time).
- Crossings (doc/crossings.md, `make crossings`, once, outside CI): the six crossed corners
  and what they showed.

Design failures met on the way are in doc/failures.md; every review finding, with where it
stands, is in doc/design_review.rst; the crossings are in doc/crossings.md.

## Layout of the repository

`ip/` one subcircuit a file (rqm_core and rqm_top are the levels above); `layout/` the
klayout.db script of the squarer core; `rtl/` the sequencer, `flow/` its OpenROAD flow script
and configuration; `model/` the Verilog-A model; `scripts/` the sequencer's SPICE writer and
bench scripts, the model's command bench, the headroom device list, the crossings' table, the
datasheet's plots; `benches/` plain ngspice decks; `measure/` measurement code (numpy) with its
tests in `tests/`; `tests/seq/` the sequencer's self-checking bench; `tests/faults/`
the planted faults (patches); `signoff/` the configurations, the locked limits' copy and the
pending list; `crossings/` the crossings' configuration; `mk/` the Makefile's parts; `doc/`.
