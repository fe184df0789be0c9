# romquadmult

romquadmult is a four-quadrant current-mode multiplier hard macro on SKY130: the synchronous
demodulator of a sensor readout channel. Two current inputs Ix, Iy of +-10 uA give
Iout = Ix*Iy / (2 Ib), Ib = 10 uA from a bench reference, so full scale is +-5 uA into a 1 pF,
5 kOhm termination. It is built on the MOS square-law translinear squarer: a loop of saturated
nfet_01v8_lvt devices over a bias stack shared by two squarers computes (Ix+Iy)^2/8Ib and
(Ix-Iy)^2/8Ib, and their difference is the product. A power-down leaves only leakage, and a
synthesised sequencer wakes the macro from a 32 MHz clock and raises READY after a fixed count.

This is the first cut: every block as hand-written transistors, the sequencer at transistor
level, a bench for every transistor row of the specification, signed off in CI. Corners,
mismatch, the drawn core, the model and the logic's own flow come next (signoff/pending).

## Block diagram

```
 IBIAS ──►[rqm_bias]── d (Ib), vbp, vbc, vbnc, vbni ─────┬──────────────────┐
              ▲ en_bias, en_fast                          │                  │
 IX ──►[rqm_input]──a1,b1,a2,b2──►[rqm_squarer]──c1,c2──►[rqm_output]──► IOUT
 IY ──►  NMOS receivers,           stack TN1/TN2 +          folded PMOS common
         folds, returns            four lvt loops           gate, cascoded
              ▲ en_in                                       mirrors ▲ en_out
 CLK, PD ──►[rqm_seq]── en_bias, en_fast, en_in, en_out ──────────────┘ ──► READY
 rqm_core = bias + input + squarer + output      rqm_top = rqm_core + rqm_seq
```

| block | file | what it does |
|---|---|---|
| rqm_bias | ip/rqm_bias.sp | cascoded reference on IBIAS (biased in power-down too); 10 uA PMOS feed into the stack with its diode's drain held at V(d); bias lines; start legs on en_fast; clamps |
| rqm_input | ip/rqm_input.sp | per input: static pedestal P = 15 uA, low-voltage cascode NMOS receiver, three NMOS copies, an NMOS fold for the sign; identical 30 uA static returns at the four loop nodes; pin clamps until en_in |
| rqm_squarer | ip/rqm_squarer.sp | shared stack (14 fingers) and four loops (15 fingers each) of nfet_01v8_lvt W = 0.9 um L = 4 um |
| rqm_output | ip/rqm_output.sp | 35 uA static sources into c1, c2; a pfet_01v8_lvt common gate holds c; low-voltage cascode mirrors subtract Ic1 - Ic2 into IOUT; zero output until en_out |
| rqm_seq | rtl/rqm_seq.sv | SystemVerilog, synthesised to sky130_fd_sc_hd (`make seq`), simulated at transistor level |

## Results

Figures from `signoff run signoff/romquadmult.toml` on 2026-12-24, all **schematic**: every
analog block as its hand-written netlist with junction areas and estimated wire loads, the
sequencer as its synthesised netlist at transistor level; nothing is extracted yet. The same
figures came from `.ci/run` on a clean clone that day (13.1 minutes on 8 cores), whose verdict
is SIGNOFF OPEN: every failure is on signoff/pending.

| row | limit | tt_1v80_27c | ss_1v62_m20c | ff_1v98_85c | status |
|---|---|---|---|---|---|
| product_error (dcgrid) | <= 3 %FS | 2.62 | 4.37 | 7.52 | met at tt only (margin 0.38 %FS); pending |
| mismatch_yield (mc, 40 samples) | >= 0.95 | - | 0.95 (38/40) | - | met, no margin |
| bandwidth (ac) | >= 10 MHz | 11.40 | 11.74 | 10.54 | met (margin 14 % at tt, 5 % at ff) |
| thd (Ix 1 MHz 8 uA) | <= 1.5 % | 0.94 | 0.94 | 0.90 | met |
| wakeup (wake, worst of 3 cases) | <= 2 us | 0.85 | 0.89 | 0.85 | met |
| ready_time | <= 2 us | 1.804 | 1.805 | 1.804 | met |
| ready_not_early | >= 0 us | 0.95 | 0.91 | 0.94 | met |
| powerdown_current (pd) | <= 1 uA | - | - | 0.0015 | met |
| active_current (idd) | <= 400 uA | 369.4 | - | - | met (margin 31 uA) |
| saturation_margin (headroom) | >= 50 mV | - | 15.7 | - | unmet; pending |
| function_typical (func) | <= 3 %FS | 2.27 | - | - | met |
| function (func) | <= 3 %FS | 2.27 | 3.29 | 4.07 | unmet at ss, ff; pending |
| model_agreement, sequencer_*, lockin_error | | | | | not built; pending |
| stretch: bandwidth 25 MHz, THD 0.5 % | | 11.40 / 0.94 | 11.74 / 0.94 | 10.54 / 0.90 | missed (printed only) |
| reported: sequencer_current (pd) | | - | - | 5.42 uA | clock running in power-down |
| own row: input_pin_in_rails (wake) | >= -0.1 V | -0.0005 | -0.0005 | -0.0009 | met |

Design benches (unlocked), same date, `signoff sim`, schematic: squarer k = 1.064 / 1.078 /
1.055 (tt / ss / ff); rqm_bias wake into its real loads, last line settled 0.83 us after
en_bias at tt.

## Commands

On a fresh machine with the tools below, two commands do all the set-up:

```
make        # build the sequencer netlist and run every bench at the typical corner
make test   # CI: measurement tests, sequencer bench, `signoff run` on signoff/*.toml, pending list
```

`make` leaves the typical table in build/typical/table.txt. `.ci/run` installs what is missing
and calls `make test`.

Tools the project needs, on PATH: **`signoff`**, the project's sign-off command (`signoff help`):
its last line is the verdict, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means every
failure is on the pending list); ngspice, Yosys, Icarus Verilog (iverilog, vvp), python3 with
venv; the SKY130 kit under $PDK_ROOT (sky130A).

## Design notes

**Scale (design review R1).** In moderate inversion the squarer gives Ic = 2Ib' + k s^2/8Ib with
k above 1. The scale is a fixed geometric ratio inside the squarer: 14 stack fingers to 15 loop
fingers of one unit, one ratio for both squarers. Squarer block bench (benches/squarer.sp,
schematic, signoff sim): k = 1.064 at tt_1v80_27c, 1.078 at ss_1v62_m20c, 1.055 at ff_1v98_85c,
curvature after the best gain 0.05 / 0.15 / 0.06 % FS. The whole chain's gain is 1.002 at tt
but 1.035 at ss and 0.963 at ff (dcgrid): k moves +-1.1 %, the chain +-3.6 %, the rest from
the input and output mirrors (not yet taken apart). The plan's replica gain servo, or a
tracking scale, is owed (pending).

**Supply (tt, idd bench, schematic).** Pedestals 2 x 15, folds 2 x 30, returns 4 x 30 uA
(input 210 uA); output static sources 2 x 35 + 2 x 15 uA (100 uA); bias 54.5 uA with the
10 uA feed into the stack: 369 uA against the 400 uA limit, flat over the five input points.

**Offset.** The receiver's and the fold's own Vt errors reach both loop nodes of a squarer
with opposite signs and cancel; each of the eight copies (nfet_01v8, 12 um2) and each of the
four returns (six 64 um2 units) enters with weight 1/2; the loop devices (54 um2 lvt) and the
output's static sources enter directly. mc at ss_1v62_m20c: offset sigma 0.28 uA, 38 of 40
samples pass (0.95, the limit).

**Power-down.** Every VDDA path crosses an off device: vbp and the feed's line at VDDA, the
legs' gate line at VSSA, IX and IY clamped to VSSA, the reference diode kept on IBIAS.

Design failures met on the way are in docs/failures.md; the review table is docs/review.md;
the second review's cases are in doc/design_review.rst.

## Layout of the repository

`ip/` one subcircuit a file (rqm_core and rqm_top are the levels above); `rtl/` the sequencer;
`scripts/` the sequencer's synthesis and SPICE writer, the headroom device list; `benches/`
plain ngspice decks; `measure/` measurement code (numpy) with its tests in `tests/`;
`signoff/` the configuration, the locked limits' copy and the pending list; `docs/`, `doc/`.
