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

Figures of this release's design, from `signoff sim BENCH --corner C` runs of 2026-12-24 on
commit f532139 (one run a bench and corner; the MC with 40 fixed seeds). Netlist: every bench
that holds the squarer simulates its **drawn core extracted** (capacitance only) with the
other analog blocks as their **schematics**, and the sequencer as its synthesised netlist
("extr. core"); the squarer's rows come from `signoff run signoff/rqm_squarer.toml`
(SIGNOFF PASS: DRC, LVS, extraction, its row and its planted fault). CI's `signoff run` runs
all of them again; its verdict is its last line.

| row | limit | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | netlist, bench |
|---|---|---|---|---|---|
| product_error (%FS) | <= 3 | 0.39 | 2.19 | 1.77 | extr. core, dcgrid |
| function (%FS) | <= 3 | 0.36 | 2.19 | 1.08 | extr. core, func (READY, five products) |
| bandwidth (MHz, worst of Ix = -10, 0, +10 uA) | >= 10 | 13.55 | 12.74 | 13.87 | extr. core, ac |
| thd at 1 MHz (%) | <= 1.5 | 0.72 | 0.66 | 0.81 | extr. core, thd |
| mismatch_yield (share of 40 seeds) | >= 0.95 | | 0.975 (sigma 0.259 uA) | | extr. core, mc |
| saturation_margin (mV) | >= 50 | 98.8 | 63.1 | 63.7 | extr. core, headroom (locked at ss; own row tt, ff) |
| wakeup (us) | <= 2 | 0.99 | 1.05 | 1.10 | extr. core, wake (worst of three cases) |
| ready_time (us) | <= 2 | 1.74 | 1.81 | 1.84 | extr. core, wake |
| ready_not_early (us) | >= 0 | 0.75 | 0.75 | 0.74 | extr. core, wake |
| input_pin_in_rails (V, own) | >= -0.1 | -0.001 | -0.001 | -0.002 | extr. core, wake |
| active_current (uA) | <= 400 | 366.9 | 353.5 | 376.0 | extr. core, idd |
| powerdown_current (uA) | <= 1 | | | 0.0015 | extr. core, pd |
| sequencer_current (uA, reported) | | | | 5.09 | pd |
| squarer_curvature (%FS, rqm_squarer) | <= 1 | 0.050 | 0.145 | 0.055 | extracted core, squarer |
| squarer_k (stretch) | | 1.064 | 1.078 | 1.055 | extracted core, squarer |
| chain_gain (stretch) | | 1.001 | 1.020 | 0.986 | extr. core, stages |
| thd_100k (%, stretch) | | 0.075 | 0.086 | 0.084 | extr. core, thd100k |
| bias_wake (us, stretch) | | 1.09 | 1.35 | 1.02 | extr. core, biaswake |
| bandwidth_stretch (MHz) | >= 25 | 13.55 | 12.74 | 13.87 | missed, stretch |
| thd_stretch (%) | <= 0.5 | 0.72 | 0.66 | 0.81 | missed, stretch |

Open (signoff/pending, printed by CI): the Verilog-A model and its row model_agreement, the
lock-in record, the sequencer's signoff rows and OpenROAD flow, the datasheet, and the faults
that come with them; the replica gain servo (attempt 1 left out: the chain's gain spreads +2.0
/ -1.4 %, product error 2.19 % FS at ss against a 2 % design target); the offset sigma, 0.259
uA at ss against a 0.2 uA design target. Planted faults caught: the output copy's cascode gate
on the wrong line (row saturation_margin) and a loop finger wired to the other squarer (LVS).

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
  stack-to-loop finger ratio and y copies at 31/32 bring the chain to 1.001 at tt. The
  squarer's own k moves +-1.6 % over the corners in the macro, and nothing downstream moves
  (input 0.978, output 0.993 at every corner): that is the whole of the gain spread.
- Drain levels. Every copy sits at its diode's Vds at every signal and corner: the input's
  bottoms under cascodes on vbni (a replica of the cascodes over a resistor that stands for
  the bottoms' level), the output mirror's two bottoms under one cascode line vbnc.
- Bandwidth. The worst point is Ix = -10 uA, where the x receiver carries 10 uA and the pin
  (0.5 pF of bench capacitance and the copies' gates) sets the pole; the copies' area is the
  trade between that pole and the offset (rqm_input's header).
- Headroom. At 1.62 V and -20 C the PMOS feed into the stack is the tightest device (63 mV).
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
