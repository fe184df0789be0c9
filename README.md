# romquadmult

romquadmult is a four-quadrant current-mode multiplier hard macro on SKY130: the synchronous
demodulator of a sensor readout channel. Two current inputs Ix, Iy of +-10 uA give
Iout = Ix*Iy / (2 Ib), Ib = 10 uA from a bench reference, so full scale is +-5 uA into a 1 pF,
5 kOhm termination. It is built on the MOS square-law translinear squarer: a loop of saturated
nfet_01v8_lvt devices over a bias stack shared by two squarers computes (Ix+Iy)^2/8Ib and
(Ix-Iy)^2/8Ib, and their difference is the product. A power-down leaves only leakage, and a
synthesised sequencer wakes the macro from a 32 MHz clock and raises READY after a fixed count.

This release: every analog block as hand-written transistors, the squarer core drawn
(layout/rqm_squarer.py) and simulated extracted in every bench that holds it, the sequencer at
transistor level, a bench for every transistor row of the specification, signed off in CI. The
Verilog-A model, the lock-in record, the sequencer's own sign-off rows and flow and the
datasheet come next (signoff/pending).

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
| rqm_input | ip/rqm_input.sp | @@INPUT |
| rqm_squarer | ip/rqm_squarer.sp, layout/rqm_squarer.py | shared stack (14 fingers) and four loops (15 fingers each) of nfet_01v8_lvt W = 0.9 um L = 4 um, drawn in common centroid with dummies and a p+ guard ring (92.5 x 52.9 um) |
| rqm_output | ip/rqm_output.sp | 35 uA static sources into c1, c2; pfet_01v8_lvt common gates hold c; squarer 2's excess goes straight to IOUT, squarer 1's through one cascoded NMOS mirror that sinks it; like steering switches give zero output until en_out |
| rqm_seq | rtl/rqm_seq.sv | SystemVerilog, synthesised to sky130_fd_sc_hd (`make seq`), simulated at transistor level |

![the drawn squarer core](doc/rqm_squarer_layout.png)

## Results

@@RESULTS

## Commands

On a fresh machine with the tools below, two commands do all the set-up:

```
make        # the sequencer netlist, the drawn core, then every bench at the typical corner
make test   # CI: measurement tests, sequencer bench, `signoff run` on signoff/*.toml, pending list
```

`make` leaves the typical table in build/typical/table.txt. `.ci/run` installs what is missing
and calls `make test`. `make layout` draws the squarer core (build/layout/rqm_squarer.gds, never
committed) and its picture doc/rqm_squarer_layout.png. `make crossings` runs the block benches at
six crossing corners, once, outside CI (crossings/crossings.toml; results in doc/crossings.md).

Tools the project needs, on PATH: **`signoff`**, the project's sign-off command (`signoff help`):
its last line is the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every
failure is on the pending list); ngspice, Yosys, Icarus Verilog (iverilog, vvp), KLayout (and a
Python with its klayout module), Magic and netgen (for signoff's DRC, LVS and extraction),
python3 with venv; the SKY130 kit under $PDK_ROOT (sky130A).

## Design notes

@@NOTES

Design failures met on the way are in doc/failures.md; every review finding, with where it
stands, is in doc/design_review.rst; the crossings are in doc/crossings.md.

## Layout of the repository

`ip/` one subcircuit a file (rqm_core and rqm_top are the levels above); `layout/` the
klayout.db script of the squarer core; `rtl/` the sequencer; `scripts/` the sequencer's
synthesis and SPICE writer, the headroom device list, the crossings' table; `benches/` plain
ngspice decks; `measure/` measurement code (numpy) with its tests in `tests/`; `tests/faults/`
the planted faults (patches); `signoff/` the configurations, the locked limits' copy and the
pending list; `crossings/` the crossings' configuration; `mk/` the Makefile's parts; `doc/`.
