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
| rqm_bias | ip/rqm_bias.sp | cascoded reference on IBIAS (biased in power-down too); 10 uA PMOS feed into the stack with its diode's drain held at V(d); bias lines; start legs on en_fast; clamps |
| rqm_input | ip/rqm_input.sp | receivers: a 20 uA static pedestal into each pin and a cascoded NMOS diode; half-size NMOS folds for the sign; cascoded copies (x 1:1, y 31/32) into the four loop nodes, every bottom at its diode's Vds; one static return a node; pin clamps until en_in |
| rqm_squarer | ip/rqm_squarer.sp, layout/rqm_squarer.py | shared stack (14 fingers) and four loops (15 fingers each) of nfet_01v8_lvt W = 0.9 um L = 4 um, drawn in common centroid with dummies and a p+ guard ring (92.5 x 52.9 um) |
| rqm_output | ip/rqm_output.sp | 35 uA static sources into c1, c2; pfet_01v8_lvt common gates hold c; squarer 2's excess goes straight to IOUT, squarer 1's through one cascoded NMOS mirror that sinks it; like steering switches give zero output until en_out |
| rqm_seq | rtl/rqm_seq.sv, flow/ | SystemVerilog; the stock OpenROAD flow on sky130_fd_sc_hd at 32 MHz, slow and fast corners (`make seq`); its routed netlist simulated at transistor level |
| model | model/rqm.va | Verilog-A model of the signal path (OpenVAF, `make model`): gain, offset, feedthrough and quadratic error terms behind the input and output poles, fitted at each corner from the transistors (measure/fit.py) |

![the drawn squarer core](doc/rqm_squarer_layout.png)

## Results

Figures of this release's design from one whole `signoff run signoff/romquadmult.toml` of
2026-12-24 on commit a3e345a (the MC with 40 fixed seeds), but the wake rows: those come from
`signoff sim` runs of the three wake benches at trtol = 1 (wake and wake3 on commit 720be08,
wake2 on 6520f43, the same circuit and deck), one run a bench and corner. Netlist: every bench that holds the squarer
simulates its **drawn core extracted** (capacitance only) with the other analog blocks as their
**schematics** and the sequencer as the OpenROAD flow's routed netlist at transistor level
("extr. core"); "model" is the Verilog-A model fitted at that corner; the squarer's rows come
from `signoff run signoff/rqm_squarer.toml` (SIGNOFF PASS: DRC, LVS, extraction, its row and its
planted fault). CI's `signoff run` runs all of them again; its verdict is its last line.

| row | limit | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | netlist, bench |
|---|---|---|---|---|---|
| product_error (%FS) | <= 3 | 0.39 | 1.66 | 1.65 | extr. core, dcgrid |
| function (%FS) | <= 3 | 0.21 | 1.66 | 0.97 | extr. core, func (READY, five products) |
| bandwidth (MHz, worst of Ix = -10, 0, +10 uA) | >= 10 | 13.33 | 12.47 | 13.69 | extr. core, ac |
| thd at 1 MHz (%) | <= 1.5 | 0.71 | 0.65 | 0.80 | extr. core, thd |
| mismatch_yield (share of 40 seeds) | >= 0.95 | | 0.975 (sigma 0.253 uA) | | extr. core, mc |
| saturation_margin (mV) | >= 50 | 72.8 | 62.4 | 63.7 | extr. core, headroom (locked at ss; own row tt, ff) |
| wakeup (us, worst of three cases) | <= 2 | 1.071 | 1.133 | 1.129 | extr. core, wake (case 1: 1.042 / 1.108 / 1.096), wake2, wake3 |
| ready_time (us) | <= 2 | 1.805 | 1.806 | 1.805 | extr. core, wake (1.793 at each corner), wake2, wake3 |
| ready_not_early (us) | >= 0 | 0.734 | 0.673 | 0.676 | extr. core, wake, wake2, wake3 |
| input_pin_in_rails (V, own) | >= -0.1 | -0.001 | -0.001 | -0.002 | extr. core, wake2 (IY at -10 uA) |
| active_current (uA) | <= 400 | 366.4 | | | extr. core, idd |
| powerdown_current (uA) | <= 1 | | | 0.0015 | extr. core, pd |
| sequencer_current (uA, reported) | | | | 12.07 | pd (VDDD, power-down, clock running) |
| model_agreement (%FS) | <= 0.5 | 0.080 | 0.079 | 0.090 | model against extr. core, model |
| model_gain (own) | 0.97..1.03 | 1.001 | 1.017 | 0.989 | model fitted to extr. core, model |
| lockin_error (%, reported) | | -0.53 | +0.48 | -1.60 | model, lockin |
| sequencer_bench (failures) | 0 | 0 | | | RTL and routed netlist, Icarus, seq |
| sequencer_reset (unknown outputs) | 0 | 0 | | | RTL and routed netlist, Icarus, seq |
| sequencer_setup_slack (ns) | >= 0 | 22.45 | | | OpenROAD flow, slow and fast corners, 5 % derate, flow |
| sequencer_hold_slack (ns) | >= 0 | 0.125 | | | the same, flow |
| sequencer_route (violations) | 0 | 0 | | | the same, flow |
| squarer_curvature (%FS, rqm_squarer) | <= 1 | 0.050 | 0.145 | 0.055 | extracted core, squarer |
| squarer_k (stretch) | | 1.064 | 1.078 | 1.055 | extracted core, squarer |
| chain_gain (stretch) | | 0.999 | 1.015 | 0.987 | extr. core, stages |
| thd_100k (%, stretch) | | 0.075 | 0.083 | 0.085 | extr. core, thd100k |
| bias_wake (us, stretch) | | 1.10 | 1.37 | 1.03 | extr. core, biaswake |
| bandwidth_stretch (MHz) | >= 25 | 13.33 | 12.47 | 13.69 | missed, stretch |
| thd_stretch (%) | <= 0.5 | 0.71 | 0.65 | 0.80 | missed, stretch |

Planted faults, caught in that run: the output copy's cascode gate on the wrong line (row
saturation_margin), the stack drawn with 15 fingers (row model_gain), READY one count early
(row sequencer_bench); in rqm_squarer.toml, a loop finger wired to the other squarer (LVS).

Open (signoff/pending, printed by CI): the replica gain servo (attempt 1 left out; the chain's
gain spreads +1.6 / -1.2 %, product error within 1.66 %FS); the offset sigma, 0.253 uA at ss
against a 0.2 uA design target (the Monte Carlo row passes another 40 seeds with probability
about 0.70); the input cascode level vbni at two crossed corners (-10.2 mV at ff 1.98 V with
high-resistance passives, 46.2 mV at ff 1.62 V 85 C; doc/crossings.md); CI's time, over the
30 minute aim with the sequencer at trtol = 1.

Release bars: `signoff run signoff/romquadmult.toml --release` ran once, on 2026-12-24 on a
clean clone of commit 46124fb after its CI run: its last line was SIGNOFF PASS (spec 29 of 29,
faults 3 of 3; 45 minutes). `signoff run signoff/rqm_squarer.toml --release` (commit 67bc747)
also ended SIGNOFF PASS. The items above stay open in signoff/pending: they are design
targets, a crossed corner and CI's time, none of them a locked row.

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
  stack-to-loop finger ratio, y copies at 31/32 and Ib' 1.4 % under IBIAS (for the output's
  loss) bring the chain to 0.999 at tt. The squarer's own k moves +1.8 / -1.2 % over the corners
  in the macro; the input (0.978) hardly moves and the output (0.976..0.983) a little: chain
  0.999 / 1.015 / 0.987 (tt / ss / ff).
- Drain levels. Every copy sits at its diode's Vds at every signal and corner: the input's
  bottoms under cascodes on vbni (a replica of the cascodes over a resistor that stands for
  the bottoms' level), the output mirror's two bottoms under one cascode line vbnc.
- Bandwidth. The worst point is Ix = -10 uA, where the x receiver carries 10 uA and the pin
  (0.5 pF of bench capacitance and the copies' gates) sets the pole; the copies' area is the
  trade between that pole and the offset (rqm_input's header).
- Headroom. The output's node c sits between its static sources above and the common gate
  over IOUT below, a window about 0.1 V wide at 1.62 V; vbc's diode sets it (rqm_bias). The
  tightest devices: the static sources at ss 1.62 V -20 C (62.4 mV), an input bottom at ff
  (63.7 mV).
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
