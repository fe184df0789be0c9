# romquadmult datasheet

Four-quadrant current-mode multiplier hard macro on SKY130, built on the MOS square-law
translinear squarer: the synchronous demodulator of a sensor readout channel.

```
Iout = Ix * Iy / (2 Ib)      Ix, Iy in -10..+10 uA, Ib = 10 uA, full scale +-5 uA
```

- Two current inputs, one current output into a 1 pF, 5 kOhm termination returned to 0.9 V.
- Every analog device is a kit transistor, resistor or capacitor; no amplifier and no feedback
  but the local loops of its diodes, each overdamped ([local loops](#local-loops)).
- VDDA 375.5 uA awake (tt, full-scale inputs); power-down leaves only leakage on VDDA, 1.68 nA
  at ff 1.98 V 85 C with the clock running and the inputs live. A sequencer on a 32 MHz clock
  (synthesised, placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd: 63 logic
  cells, 654 um2) wakes the macro, raises READY after a fixed count (57..58 clocks, at most
  1.807 us after PD falls; the output within 1 % by 1.455 us at the latest, from a settled
  power-down or from a power-up with IBIAS live 0.25 us before PD falls) and then gates its own
  clock off.
- DC product error at most 1.85 % FS, bandwidth at least 11.60 MHz and THD at most 1.24 % at
  1 MHz over the three corners (10.31 MHz, 1.29 % at slow-hot); untrimmed offset sigma 0.228 uA
  at ss 1.62 V -20 C.
- The squarer core is drawn (layout/rqm_squarer.py, 93.89 x 52.86 um, 4963 um2) and simulated
  as its extracted netlist in every bench that holds it; the other analog blocks are not drawn
  yet and carry estimated wire loads.
- A Verilog-A model of the signal path (model/rqm.va, OpenVAF), fitted to the transistors at
  each corner, for system simulation.

Figures of the list above: the CI run of 2026-12-25 on 0482e8f and, for the wake-up, READY
and power-down current, the signoff sim run on 4fb71b6 (extr. core; the slow-hot ones
are its slow-hot rows, the sequencer's cells and area its flow's, the offset sigma its 40 seeds',
0.228 uA on 200 seeds as well in the mc-yield run on 9190767; the core's size as
layout/rqm_squarer.py printed it in that run).

How to read the figures. Every figure names the run that made it and its netlist.

Netlists: **extr. core** = the squarer as its drawn core extracted (capacitance only), the other
analog blocks as their hand-written schematics with estimated wire loads, and, in the benches
that hold the sequencer (func, wake, wake2, wake3, powerup, powerup2, pd, wakerec), the
sequencer at transistor level as the SPICE view of the OpenROAD flow's routed netlist (`make
seq`); **schematic** =
every block as its schematic; **model** = the Verilog-A model (model/rqm.va) with its parameters
fitted, in the same run, to the transistors (extr. core, sequencer replaced by tie cells) at
that corner; **flow netlist** = the sequencer's routed netlist from the stock OpenROAD flow
(flow/), in logic simulation. signoff's values.csv labels the figures of romquadmult's benches
"schematic" and those of the squarer's own configuration "layout"; its notes name the blocks it
simulated from their SPICE netlists (rqm_bias, rqm_input, rqm_output, the sequencer's netlist
and the kit cells), and the squarer is not among them: every bench that holds it ran its
extracted core.

Slow-hot: the ss transistor corner at 1.62 V and 85 C with high passives (`--corner
ss_1v62_m20c --at temp=85`), inside the specification's range of supply and temperature but not
one of its three corners; the project's slow-hot rows hold the locked rows' limits there.

Runs behind the figures (the date is the run's, all in 2026):

| run | command | commit | date | netlist | what it gave |
|---|---|---|---|---|---|
| **CI run of 2026-12-25 on 0482e8f** | `.ci/run` on a clean clone (`make test`: the measurement tests, then `signoff run signoff/romquadmult.toml` and `signoff run signoff/rqm_squarer.toml`, then signoff/pending); every bench at tt, ss and ff, the slow-hot rows, mc with its 40 fixed seeds at ss, the command benches (model, lockin, seq, flow), the planted faults | 0482e8f | 12-25 | extr. core; model; flow netlist; rqm_squarer's drawn core extracted | every row of [electrical characteristics](#electrical-characteristics), the top of this sheet, the design equation's stage gains, the power-down and wake-up figures, the loops' peaking at three corners, the model's and the lock-in's tables, the twin nets; SIGNOFF PASS for both configurations (romquadmult: spec 39 of 39 in 960 s, faults 3 of 3 in 322 s; rqm_squarer: 7 checks), 23 min 3 s in all |
| **CI run of 2026-12-25 on e400838** | `.ci/run` on a clean clone, empty HOME, as the run on 0482e8f; 50 min 28 s | e400838 | 12-25 | as the run on 0482e8f | SIGNOFF PASS for both configurations (romquadmult: spec 47 of 47 in 2439 s, faults 3 of 3 in 451 s); every row's figure as the runs on 0482e8f and 4fb71b6 to the digits this sheet shows, but the lock-in record's ([lock-in](#lock-in-record-from-the-model)) |
| **signoff sim run on 4fb71b6** | `signoff sim signoff/romquadmult.toml powerup powerup2 wake wake2 wake3 func biaswake loops pd -j 8` at tt, ss and ff (pd at ff) | 4fb71b6 (vbp's start sinks at L = 1) | 12-25 | extr. core | the wake-up, power-up, READY, bias wake, power-down current and loops figures, the function row (the same as CI's on 0482e8f), rqm_bias's header |
| **slow-hot run on 4fb71b6** | `signoff sim signoff/romquadmult.toml powerup powerup2 --corner ss_1v62_m20c --at temp=85` and the same for wake, wake2, wake3, biaswake, loops and pd | 4fb71b6 | 12-25 | extr. core | the slow-hot wake-up, power-up and bias wake figures |
| **power-up runs on 0f49bdd** | `signoff sim signoff/romquadmult.toml powerup powerup2 -j 6` at tt, ss and ff, the decks reading the pins from the end of the ramp and during it | 0f49bdd | 12-25 | extr. core | the input pin after a power-up and during the ramp (the settling and READY figures as the signoff sim run on 4fb71b6's) |
| **wakerec run on 4fb71b6** | `signoff sim signoff/romquadmult.toml wakerec --corner tt_1v80_27c --samples 0 -j 1`, copied to build/sheet/wake, then `scripts/plots.py build/sheet doc --only wake`; the same for noise (no plot) | 4fb71b6 | 12-25 | extr. core, the sequencer at transistor level | wake.png and its caption; the noise figures, as the sheet run's |
| **sheet run on 6e18aab** | `make sheet` (mk/sheet.mk): dcgrid, squarer, sqinv, acsweep, noise at tt; thdamp and thdamp100k at tt over five amplitudes; mc at ss, 40 seeds; wakerec and lockin at tt | 6e18aab (the analog netlist of 0482e8f) | 12-25 | extr. core (wakerec: with the sequencer at transistor level; lockin: model fitted to extr. core) | every curve (doc/*.png but the layout's) and its caption, the noise figures; [How this sheet is made](#how-this-sheet-is-made) |
| **mc-yield run on 9190767** | `make mc-yield`: the mc bench on 200 fixed seeds at ss 1.62 V -20 C and at slow-hot | 9190767 (the analog netlist of 0482e8f) | 12-25 | extr. core | offset sigma and pass share over 200 seeds |
| **offset-budget run on 9190767** | `make offset-budget` (scripts/offset_budget.py) at ss 1.62 V -20 C and at slow-hot | 9190767 | 12-25 | extr. core | each node's share of the offset sigma ([offset budget](#offset-budget)) |
| **crossings run on 3f45a2d** | `signoff sim crossings/crossings.toml biaswake powerup2` at the six crossed corners but slow-hot (doc/crossings.md) | 3f45a2d | 12-25 | extr. core | rqm_bias's wake and the power-up at the contract's edge there: every row met |
| **slow-hot crossings run on 6e18aab** | `make crossings CROSS_CORNERS=ss_1v62_85c` (doc/crossings.md, "Slow-hot") | 6e18aab | 12-25 | extr. core | the stages, squarer, wake, wake2, wake3, pd, idd, func, biaswake and loops benches at slow-hot |
| **model bench runs on 547dfd9** | `signoff sim signoff/romquadmult.toml model --corner CORNER --samples 0 -j 1` and the same for lockin, at tt, ss and ff and at slow-hot (`--corner ss_1v62_m20c --at temp=85`) | 547dfd9 (the analog netlists of 3f12d59, the previous squarer layout) | 12-25 | model fitted to extr. core | the model's and the lock-in record's slow-hot figures; the transistors' chain delays read from its tt ac record; the previous fit's lock-in shares, quoted as "before" |
| **loops runs on 3f12d59** | `signoff sim signoff/romquadmult.toml loops` at the three corners and slow-hot, and scratch runs of the same circuit | 3f12d59 | 12-25 | extr. core (the previous squarer layout) | the hand Q estimates' operating point and the what-if loads of [local loops](#local-loops) |
| **rqm_squarer run on 0f51147** | `signoff run signoff/rqm_squarer.toml` (branch helper/layout) and tests/test_placement.py | 0f51147 | not recorded (the commit is of 12-25) | drawn core extracted | the placement table and the twin nets' couplings to m of [layout](#layout) |
| **signoff run of 2026-12-24 on 638fe16** | `signoff run signoff/romquadmult.toml`, whole | 638fe16 | 12-24 | extr. core (the previous squarer layout) | the previous release's figures, quoted only as "before" ([what changed](#what-changed-against-the-release-of-638fe16), the design notes) |
| **sheet run on 638fe16** | `make sheet` | 638fe16 | 12-24 | extr. core (the previous squarer layout) | the previous release's curves, quoted only as "before" beside two of the curves |

Contents: [pins](#pins) - [block diagram](#block-diagram) - [design equation](#design-equation)
- [design notes](#design-notes) - [electrical characteristics](#electrical-characteristics) -
[curves](#curves) - [power-down and wake-up](#power-down-and-wake-up) -
[local loops](#local-loops) - [noise](#noise-an-estimate) - [Verilog-A model](#verilog-a-model) -
[layout](#layout) - [open items](#open-items) - [how this sheet is made](#how-this-sheet-is-made)

## Pins

The macro is `rqm_top` (ip/rqm_top.sp): the analog core `rqm_core` (ip/rqm_core.sp) and the
sequencer `rqm_seq` (rtl/rqm_seq.sv; synthesised, placed and routed on sky130_fd_sc_hd by the
stock OpenROAD flow, flow/, `make seq`).

| pin | dir | domain | what it is |
|---|---|---|---|
| IX | in | VDDA | current input x, -10..+10 uA into the pin (the pin sits at 0.68..0.78 V awake over that range, dcgrid at tt in the CI run of 2026-12-25 on 0482e8f; clamped to VSSA in power-down and until en_in) |
| IY | in | VDDA | current input y (the demodulator's reference), -10..+10 uA; its copies are scaled 31/32 inside (see Design equation) |
| IBIAS | in | VDDA | bias reference, 10 uA into the pin (0.81 V at tt, the same run); the reference diode stays biased by IBIAS in power-down; live at least 0.25 us before PD falls ([contract](#power-down-and-wake-up)) |
| IOUT | out | VDDA | product current, +-5 uA full scale, into a 1 pF, 5 kOhm termination returned to 0.9 V |
| CLK | in | VDDD | 32 MHz clock of the sequencer (T = 31.25 ns) |
| PD | in | VDDD | 1 = power-down, asynchronous, active high. **Must be high while the supplies ramp** (there is no power-on reset) |
| READY | out | VDDD | 1 = the output is valid; rises 57..58 clocks after PD falls |
| VDDA, VSSA | supply | | analog supply, 1.62..1.98 V |
| VDDD, VSSD | supply | | sequencer supply, 1.62..1.98 V, independent of VDDA |

Inside, between the sequencer and the core (rqm_core's ports besides the pins above; a static
bench drives them from kit tie cells): en_bias (bias on), en_fast (bias start legs, counts
4..12), en_in (input clamps released), en_out (output unclamped), all at VDDD level and
re-buffered on VDDA in each analog block.

Operating conditions (the specification's range, the three sign-off corners at its ends):
VDDA and VDDD 1.62..1.98 V, -20..85 C. Corners: tt 1.80 V 27 C; ss 1.62 V -20 C with passives
high; ff 1.98 V 85 C with passives low. Bench conditions behind every figure: IX, IY and IBIAS
are Norton sources (ideal source in parallel with 10 MOhm, and 0.5 pF on IX and IY, returned to
0.9 V); IOUT drives a kit MIM capacitor of 1 pF to VSSA and a kit res_high_po of 5 kOhm to 0.9 V,
and the product is the current in the resistor's branch; CLK and PD come through kit buffer
cells; READY is loaded by a kit buffer.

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

| block | file | function |
|---|---|---|
| rqm_bias | ip/rqm_bias.sp | cascoded mirrors from IBIAS; PMOS feed into the stack (d), 1.974 units, 1.1 % under IBIAS (9.889 uA at tt, stages bench, CI run of 2026-12-25 on 0482e8f); bias lines, vbp from seven static units as its diode (35 uA); vbni from a replica of the input cascodes (XNIC, four 0.75 um fingers, L 0.5) over XNIB (nfet_01v8 W 0.504 L 1.9, in triode, gate on vbni) fed one feed unit (5 uA) from g; start legs on en_fast, their sinks fingers of W 17.6 L 1 so that the reference line, joined to their gates in power-down, carries 1192 um2 of gate for IBIAS to charge; power-down switches and gate-discharge clamps |
| rqm_input | ip/rqm_input.sp | per input a 20 uA pedestal and a cascoded NMOS receiver diode; a half-size NMOS fold for the sign; cascoded NMOS copies draw +-(x + r y) and +-(x - r y) out of the four loop nodes, r = 31/32; one static return a node (seven units and a smaller eighth, each at three times the static unit's area, for offset); receivers, pin copies, fold diodes and fold copies all nfet_01v8 fingers of W 0.504 L 3 um (offset against the pins' and folds' poles); pin clamps until en_in |
| rqm_squarer | ip/rqm_squarer.sp | the shared stack TN1 over TN2 (14 fingers each) and four loops TN3..TN10 (15 fingers each), nfet_01v8_lvt W 0.9 um L 4 um a finger; drawn in common centroid |
| rqm_output | ip/rqm_output.sp | 35 uA static sources into c1, c2; pfet_01v8_lvt common gates hold c; squarer 2's excess straight to IOUT, squarer 1's through one cascoded NMOS mirror; zero output until en_out, through steering switches (the on-switches at W = 8 um for node c's window, [design notes](#headroom-at-node-c)) |
| rqm_seq | rtl/rqm_seq.sv | a PD flop and a release synchroniser, a 6-bit counter that holds at 56, a flop for each enable and for READY; READY ANDed with en_bias, en_in and en_out; every flop clocked through the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), closed once READY's flop is set and nothing clears; 63 logic cells, 654 um2 on a 60 x 60 um die (the flow of the CI run of 2026-12-25 on 0482e8f) |

## Design equation

### The loop law

The stack TN1 over TN2, both diodes, carries Ib, so V(d) = VGS1 + VGS2. Each loop is an upper
device (gate d, source at the loop node a, drain at c) over a lower diode (gate and drain at a),
and Kirchhoff's voltage law around d, a, ground, m, d gives the translinear loop

```
VGS_upper(Iu) + VGS_lower(Il) = VGS1(Ib) + VGS2(Ib)           (1)
```

A current e drawn out of the loop node takes e from the lower diode: Iu - Il = e. With square-law
devices, I = (K/2)(VGS - Vt)^2, equal Vt, stack devices of K_s and loop devices of K_l, (1) reads

```
sqrt(Iu) + sqrt(Il) = 2 sqrt(Ib K_l / K_s) = 2 sqrt(Ib')       Ib' = Ib K_l / K_s
```

and with Iu - Il = e,

```
Iu = (4 Ib' + e)^2 / (16 Ib')        for |e| < 4 Ib'            (2)
```

Two loops on one drain node c, one drawn +s and one -s, add:

```
Ic = Iu(+s) + Iu(-s) = 2 Ib' + s^2 / (8 Ib')                       (3)
```

Squarer 1 (loops a1, b1 on c1) takes s1 = Ix + Iy, squarer 2 (a2, b2 on c2) s2 = Ix - Iy, and
the output stage returns the difference:

```
Ic1 - Ic2 = ((Ix + Iy)^2 - (Ix - Iy)^2) / (8 Ib') = Ix Iy / (2 Ib')    (4)
```

The 2 Ib' pedestals, the Ix^2 and Iy^2 terms and Ib' itself cancel between the squarers; only
their product is left. With Ib = 10 uA and full-scale inputs (|s| up to 20 uA = 1.87 Ib') the
loop currents span about 0.28..2.1 Ib' and Ic 2..2.44 Ib'.

### Real devices: the gain k and the 14 : 15 ratio

For any device law, (1) expanded to second order in e gives (3) with a gain k:

```
Ic = 2 Ib' + k s^2 / (8 Ib'),       k = 2 dln(gm) / dln(I)   at the loop's zero-signal current
```

(Iu = Ib' + e/2 + x with x = (e^2 / 8 Ib') dln(gm)/dln(I), from VGS'' = -gm'/gm^2; the two
loops' x add.) k is 1 in strong inversion (gm grows as sqrt(I)), 2 in weak inversion (gm grows
as I: the loop becomes Iu Il = Ib'^2) and between the two in moderate inversion, where the
headroom at 1.62 V puts the loop: Vov near 0.15 V, k about 1.13..1.14 at tt before the ratio
below. Written against the stack's current Ib (k = 1 is the ideal gain Ix Iy / 2 Ib), the scale
is set by two fixed unit ratios, equal on both squarers, and by the stack's current against the
pin's:

- the stack has 14 fingers and every loop device 15, so K_l / K_s = 15 / 14, Ib' = (15/14) Ib,
  and the product's gain falls by 14/15 (ip/rqm_squarer.sp);
- the input copies y at 31/32 of its receiver (x at 1:1), r_x r_y = 31/32 (ip/rqm_input.sp);
- the stack's current is not IBIAS but rqm_bias's feed into d, 1.974 units (XPF2 at W = 19.48):
  1.1 % under IBIAS, Ib = 9.889 / 9.877 / 9.901 uA at tt / ss / ff (stages bench, CI run
  of 2026-12-25 on 0482e8f; rqm_bias's header calls this current Ib'). Against the pin's
  IBIAS = 10 uA the product's gain is therefore IBIAS / Ib = 1.011 / 1.012 / 1.010 times its
  gain against the stack's current: the feed is set low for the output's loss, gout 0.980 /
  0.977 / 0.984 (0.993 in the earlier stages runs, with vbc's diode at L = 3 and c about 0.1 V
  lower; rqm_output's header, Gain), and placed so that the chain's spread over the corners is
  centred on 1 (doc/failures.md, "Gain spread over the corners": XPF2 went from W = 19.44 to
  19.48, Ib 0.1 % up).

The whole chain is then Iout = chain x Ix Iy / (2 IBIAS), chain = k gin^2 gout (IBIAS / Ib),
with k the squarer's gain in the macro against the stack's current (stages bench, whose chain is
the product part of IOUT over its ideal 5 uA):

| corner | squarer k (squarer bench) | k in the macro | input gin | output gout | IBIAS / Ib | chain | source |
|---|---|---|---|---|---|---|---|
| tt | 1.064 | 1.054 | 0.977 | 0.980 | 1.011 | 0.997 | CI run of 2026-12-25 on 0482e8f, extr. core |
| ss | 1.078 | 1.074 | 0.977 | 0.977 | 1.012 | 1.015 | CI run of 2026-12-25 on 0482e8f, extr. core |
| ff | 1.055 | 1.039 | 0.977 | 0.984 | 1.010 | 0.985 | CI run of 2026-12-25 on 0482e8f, extr. core |
| slow-hot | 1.035 | 1.037 | 0.977 | 0.979 | 1.016 | 0.983 | slow-hot crossings run on 6e18aab, extr. core |

The chain is 0.9974 / 1.0149 / 0.9851 (tt / ss / ff): about centred on 1, +1.49 / -1.49 % at ss
/ ff (+1.34 / -1.38 % in the previous release's run on 638fe16). About tt, k in the macro moves
+2.0 / -1.4 % and the output's gout -0.3 / +0.4 %, the other way; gin and IBIAS / Ib hardly
move. The spread is just inside the +-1.5 % beyond which the design calls for the replica gain
servo, which is not built (doc/failures.md, "Gain servo (design review R1), first attempt" and
"Gain spread over the corners"). At slow-hot the chain is 0.983 (-1.7 %), outside the three
corners' spread; the product error row there holds (1.92 % FS, [electrical
characteristics](#electrical-characteristics)).

### Where it bends: inversion level, body effect, mobility degradation, Vds

![k against inversion level](k_inversion.png)

*k against the loop's inversion level. Sheet run on 6e18aab, sqinv, tt 27 C (no supply: the
bench feeds the squarer from ideal sources). The squarer copies are the drawn core extracted;
the what-if copy (bodies on sources) is a schematic copy in the bench and is no real device. IC
is read from one finger's gm/Id (see below).*

The design bench benches/sqinv.sp sweeps the stack current Ib from 0.25 to 160 uA (the loop's
inversion level) with the squarer bench's ideal sources, s over +-2 Ib at each point, and fits k
with that Ib. Three readings of the squarer, and the device law alone:

1. **Moderate inversion.** The black line is 2 dln(gm)/dln(I) x 14/15 of one grounded-source
   finger (nfet_01v8_lvt W 0.9 L 4, diode, VGS swept 0.1..1.3 V in 1 mV steps in the same run): the device law with
   no body effect and no Vds difference. The grey line is the EKV interpolation of the same,
   k_EKV = 2 (1 - 2 IC / (sqrt(1+4 IC) (1 + sqrt(1+4 IC)))) x 14/15, with the inversion
   coefficient IC = I / I_spec read from the finger (n from its weak-inversion gm/Id,
   I_spec where gm/Id has fallen to 2/(1+sqrt 5) of that, IC = 1): n = 1.26 and I_spec =
   130 nA a finger at tt. At the design point (Ib = 10 uA, 0.71 uA a finger) IC = 5.5, in
   moderate inversion; the law gives k = 1.061 (1.137 before the 14/15) and the squarer, c at
   V(d), 1.059. At the weak end the squarer's fitted k (1.51 at Ib = 0.25 uA, IC 0.14) falls
   short of the law's 1.74: there the loops follow Iu Il = Ib'^2, whose sum sqrt(4 Ib'^2 + s^2)
   is no parabola over s = +-2 Ib, and the fit's residual is 3.4..3.9 % FS. From Ib = 10 uA up
   the fitted k and the small-signal law agree within 1.6 % (0.2 % at the design point).
2. **Mobility degradation** is where the device law leaves the EKV line: EKV tends to 1 (square
   law) in strong inversion, but a real device's gm grows slower than sqrt(I) as the vertical
   field cuts the mobility (with velocity saturation, small at L = 4 um), so k falls under 1
   (x 14/15: under 0.93). In strong inversion (IC > 10) no square law gives k under 14/15, so
   the gap there is mobility degradation: law against EKV 0.953 / 1.072 at Ib = 20 uA (IC 11),
   0.867 / 0.983 at 160 uA (IC 88). At the design point the gap, 1.061 against 1.128, holds
   both mobility degradation and the EKV interpolation's own error in moderate inversion, so
   0.067 is an upper bound of mobility degradation's share there.
3. **Body effect.** Every body is the substrate (VSSA). TN1's source sits at m and each upper
   device's source at its loop node; at zero signal these are one VGS above ground, so the
   upper devices and TN1 share a threshold and the loop law holds as in (1). With signal the
   loop node moves with the lower diode's VGS, and the upper device's threshold with it
   (eta = dVt/dVsb, about n - 1 at Vsb = 0 and less at the loop node's level). The loop becomes sqrt(Iu) + (1 + eta) sqrt(Il) = (2 + eta)
   sqrt(Ib') for square-law devices, and the same expansion gives
   k = 4 (1 + eta) / (2 + eta)^2 = 1 - eta^2/4 + ...; in weak inversion Iu Il^n = const and
   k = 8 n / (1 + n)^2 in place of 2. Either way it enters at second order only: about -1 % for
   eta = 0.2. The run shows it between the circles (body on VSSA) and the squares (what-if, every
   body on its own source, c at V(d) in both): k_VSSA - k_what-if is -0.005 at Ib = 0.25 uA,
   +0.002 at 10 uA, -0.006 at 40 uA, -0.011 at 80 uA and -0.014 at 160 uA: under 0.6 % of k
   from 0.25 to 40 uA, 1.2..1.6 % above. At the design point the two differ by +0.2 %, the
   other sign, so there body effect is below what this comparison resolves (the what-if also
   moves V(d) and TN1's own threshold).
4. **Vds.** In the macro rqm_output holds c at 1.26..1.53 V over the three corners (1.40 V at tt,
   zero input; 1.18 V at ff 1.62 V 85 C; rqm_output's header; the stages bench's c1 1.399 /
   1.263 / 1.528 V in the CI run of 2026-12-25 on 0482e8f, 1.188 V at slow-hot in the slow-hot
   crossings run on 6e18aab), so the upper devices
   run at a Vds that is not TN1's (TN1's Vds is its own VGS); channel-length modulation then
   moves the upper current against the loop law. The triangles hold c at 1.2 V, the circles at
   V(d) (every upper device at TN1's Vds): k_1.2V - k_V(d) is +0.005 (+0.4 %) at Ib = 10 uA,
   +0.008 at 20 uA, and -0.039 at 0.25 uA, where V(d) is 0.88 V and c at 1.2 V gives the upper
   devices a much larger Vds than TN1's. L = 4 um keeps it small at the design point. The triangles
   stop at Ib = 20 uA, where V(d) reaches 1.48 V and c at 1.2 V would take the upper devices out
   of saturation. The bench's 1.2 V is the level c had before vbc's diode went to L = 2;
   the macro's own k at its c, 1.40 V at tt, is the stages bench's 1.054 (the table above,
   the input's common-mode draw included).

The curvature left after the best gain, largest residual of the fit over s = +-2 Ib, is 0.05 %
FS at the design point (sqinv, c at 1.2 V, and the squarer bench, tt) against 3.4 % FS at
Ib = 0.25 uA, 0.9 % FS at 5 uA and 0.24..0.44 % FS at 20..160 uA (c at V(d)): the design point
sits near the least curvature of the range. Over the corners (squarer bench, c at 1.2 V, extr. core;
CI run of 2026-12-25 on 0482e8f) the curvature is 0.050 / 0.145 / 0.055 % FS and k 1.064 /
1.078 / 1.055 (tt / ss / ff), the same to the third digit as on the previous layout; at
slow-hot 0.191 % FS and k 1.035 (slow-hot crossings run on 6e18aab). Every figure of this
section is the sheet run's on 6e18aab; they are those of the sheet run on 638fe16, on the
previous layout, to the third digit.

## Design notes

What this release moved: node c's window at slow-hot, the input pole under the estimated wire
loads, the reference line's charge after a power-up, and the offset budget. The power-down and wake-up figures that moved are in
[power-down and wake-up](#power-down-and-wake-up).

### Headroom at node c

rqm_output holds each squarer's drain node c between two devices: its static source S above
(seven units of pfet_01v8 W = L = 11.3 um on vbp, Vdsat about 0.29 V at ss -20 C, under VDDA)
and its common gate MC below (pfet_01v8_lvt W = 28 L = 1 um, source at c, gate on vbc), whose
drain g passes one steering switch into its load: e1, the mirror's diode, for squarer 1, IOUT at
0.9 V for squarer 2. vbc's diode (pfet_01v8_lvt W = 1 L = 2 um on one sink unit) puts c one
common-gate VSG above vbc: 1.40 / 1.26 / 1.53 V at zero input (tt / ss / ff), 1.18 V at ff
1.62 V 85 C (rqm_bias's and rqm_output's headers). At VDDA = 1.62 V the window for c, S's Vdsat
under VDDA above and MC's Vdsat over g below, is 122 mV wide in all at slow-hot.

The on-switch's drop. The switch between each common gate and its load (XSE1, XSE2,
pfet_01v8_lvt L = 0.35 um, on with its gate at VSSA) carries E (7..14 uA), and its drop comes out
of the common gate's side of the window. At W = 4 um, as in the release of 638fe16, it dropped
44..56 mV at 13 uA (g1 - e1 49 mV, g2 - IOUT 54 mV at slow-hot) and left MC1 49.5 mV over its
Vdsat at slow-hot, under the 50 mV bar; slow-hot had not been simulated before this release
(design review R24). At W = 8 um it drops 18..41 mV over the corners, 24..27 mV at slow-hot:
MC1 keeps 73.7 mV and S 74.0 mV there, and at every corner the common gates keep at least
73.7 mV and S at least 63.3 mV (ss cold) (a scratch op at the headroom bench's five points, each
device printed, on 9b477cb; rqm_output's header). W = 12 um bought 8 mV more but loaded e1: THD
at slow-hot 1.33 % against 1.29 %. The dump switches XSD1, XSD2, which carry E only while
en_out is low, stay at W = 4 um. vbc from a replica of the output branch, which would hold the
common gate's side and leave S the rest, was not built: with the switch mended both sides keep
over 60 mV at ss cold and at slow-hot, and a replica costs a fourth bias line, about 10 uA and
its wake (doc/failures.md, "Output: the on-switch's drop took node c's window at slow-hot").

The headroom bench (least Vds - Vdsat of every saturated device over zero and the four
full-scale inputs; CI run of 2026-12-25 on 0482e8f, extr. core) reads 73.2 / 62.5 / 69.1 mV
(tt / ss / ff) and 64.3 mV at slow-hot. The least device is the static source S2 (xout.xs2_1)
at tt and ss, an input bottom (xin.xcya1b) at ff and an input cascode (xin.xcxa1c) at
slow-hot: with the switches at W = 8 um node c's devices are no longer the tightest there.

### The input pole and the wire loads

Each input pin carries the bench's 0.5 pF, about 150 fF of estimated wire and the gates of up to
112 fingers (its receiver diode, two loop copies and a fold copy, nfet_01v8 W 0.504 L 3 um a
finger). The receiver diode carries P + x = 10..30 uA, so the pin's pole moves with the input:
at Ix = -10 uA the x receiver carries 10 uA and IX's pole, 12.6 MHz at slow-hot, sets the ac
bench's worst case; at Ix = +10 uA the fold diode carries 5 uA and the fold node fx's pole,
11.9 MHz at slow-hot, sets that case; the output mirror's node e1 (13.4 MHz at Ix = +10 uA) delays
squarer 1's path against squarer 2's (node poles from a scratch ac at slow-hot, each node's
voltage over that of the node that drives it; rqm_input's header).

The analog blocks other than the squarer are not drawn yet, so the block files carry estimated
wire loads in their place: about 150 fF on IX, IY, fx, fy, each loop node's input run and e1,
the size of the drawn squarer's extracted nets (125..240 fF; design review R36). Their cost:

| figure | previous release (signoff run of 2026-12-24 on 638fe16, no loads) | this release (CI run of 2026-12-25 on 0482e8f) |
|---|---|---|
| ac, worst of Ix = -10, 0, +10 uA (MHz), tt / ss / ff | 13.20 / 12.35 / 13.70 | 12.16 / 11.60 / 12.39 |
| the same at slow-hot (MHz) | 11.16 (not a run of that release: design review R24, R36) | 10.31 |
| THD at 1 MHz, 8 uA peak (%), tt / ss / ff | 0.716 / 0.656 / 0.799 | 1.112 / 1.012 / 1.239 |
| the same at slow-hot (%) | | 1.287 |
| THD at 100 kHz (%), tt / ss / ff | 0.0759 / 0.0845 / 0.0846 | 0.1148 / 0.1160 / 0.1282 |

The two runs differ by the release's other changes too (the on-switches, the returns' area);
the loads' own step, in signoff sim runs on 3f12d59, took the ac bench to 12.19 / 11.62 /
12.42 MHz and 10.34 MHz at slow-hot, and THD to 1.07 / 0.99 / 1.19 % and 1.25 % at slow-hot
(doc/failures.md, "Wire loads: bandwidth and THD fell with the estimated loads"). THD is
nearly all H2 (1.086 of 1.112 % at tt): the squarers' common x^2 term times the delay between
the two output paths (path 1 passes e1) and the fold path's delay moving with x against the
pin's; 2 w tau x^2 / 16 Ib' gives 0.7 % at 1 MHz, 8 uA peak and 6 ns (rqm_input's header).
The bandwidth at slow-hot keeps 0.31 MHz over the 10 MHz row and misses the 11 MHz design
target (signoff/pending, bandwidth-slowhot-target); THD keeps 0.21 % under its 1.5 % row and
misses the 1 % design target. What would move the poles: shorter bottoms trade them for offset
(0.42 x 2.5 um gave 14.25 MHz at ss and an offset sigma of 0.282 uA; the folds at 0.605 x
3.6 um 11.89 MHz at ss); a follower-driven gate line on each pin is a local loop of its own,
whose Q <= 0.7 at today's copy area needs about 19 uA a pin (idd about 398 uA), so it buys
bandwidth, not offset, inside 400 uA, and was not built (design review R33). The loads go when
rqm_input and rqm_output are drawn and extracted.

### The reference line after a power-up

In power-down rqm_bias joins the reference line t to tf, the gate line of the start sinks, so
that tf holds the reference's level when the start phase begins. IBIAS, through the 20 kOhm
lift, is then the only charge for every gate on t: the reference diodes XNR1, XNR2 (256 um2),
the feed's sink XNS (128), the start sinks XNGS (106) and XNBS (581) and the dummy XNDM (122),
1192 um2 in all. By the cgg of a scratch op at tt (11.4 pF for these and vns's 1024 um2
awake), that is about 6 pF, and 10 uA takes it to t's 0.59 V in about 0.36 us; the diodes then
close the last part with C / g_b = 31 ns (g_b 194 uS). Scratch runs of rqm_core from zero
supplies put t within 0.1 % 0.41 / 0.42 / 0.41 us after the ramp starts (tt / ss / ff). With
the start sinks at the L = 4 unit (33 x 128 um2 and a dummy of 1144 um2) t would carry 5858
um2, five times the charge, about 2 us of it. The
sinks need no more than the start's accuracy (they let go after 8 clocks), so a finger of
W = 17.6 L = 1 serves, 0.98..1.09 times the unit's current over the corners; their gate area,
not their matching, was what t paid for. The sequencer raises en_bias 0.16..0.19 us after PD
falls, so with IBIAS live 0.25 us before PD falls t is within 0.1 % when the bias starts: the
contract ([power-down and wake-up](#power-down-and-wake-up)).

### Offset budget

The untrimmed zero-input offset is mismatch. `make offset-budget` (scripts/offset_budget.py;
offset-budget run on 9190767) takes each device's sensitivity of the zero-input output to 1 mV
in series with its gate, times the kit's sigma(Vt) for the device's area, and sums the shares in
squares by the node on the device's gate. The design review (doc/design_review.rst, "Offset
budget per node") gives the whole table with each node's pole at slow-hot and the area it can
take; in short (sigma shares, nA):

| node (devices) | ss 1.62 V -20 C | slow-hot | signal | what holds its area |
|---|---|---|---|---|
| pins IX, IY (receiver, two loop copies, fold copy) | 72.7, 71.5 | 61.0, 60.0 | yes | the pin pole, which sets the ac bench's worst case |
| fold nodes fx, fy (fold diode, two fold copies) | 72.6, 71.5 | 60.9, 59.9 | yes | fx's pole, which sets the Ix = +10 uA case |
| loop nodes a1, b1, a2, b2 (drawn core), each | 64.3..64.4 | 51.8..52.0 | yes | at 1.56 times the area the slow-hot ac fell to 10.10 MHz (schematic squarer) |
| mirror node e1 (XME1, XMO1) | 64.8 | 50.1 | yes | path 1's delay, and so H2 |
| output static sources S (14 units, gate vbp) | 48.8 | 41.4 | no (drains on c) | at twice the area the slow-hot ac fell from 10.31 to 10.12 MHz |
| input returns (32 units, gate vbp) | 33.2 (56.7 at the unit's area) | 27.9 | no | taken: three times the unit's area, paid for by vbp's diode current |
| common gates MC1, MC2 (gate vbc) | 14.4 | 10.3 | source at c | not needed |
| the rest (cascodes, bias, stack, switches, pedestals, fold sources) | under 4.0 each | under 3.1 each | | not needed |
| all, summed in squares | 212.7 | 174.7 | | |

92 % of the variance sits on signal nodes, whose poles set the ac bench's cases at slow-hot;
with every static share gone the sum would still be 204.3 nA. The mc bench (the zero-input
offset of each sample with the kit's mismatch drawn; extr. core) runs about 1.07 times the sum
at ss cold and 1.08 at slow-hot:

| mc, untrimmed zero-input offset | ss 1.62 V -20 C | slow-hot |
|---|---|---|
| 40 fixed seeds, CI run of 2026-12-25 on 0482e8f (the same 40 offsets in the sheet run on 6e18aab) | sigma 0.228 uA, mean -0.012 uA; 39 of 40 pass (out: -0.649 uA) | not run |
| 200 fixed seeds, mc-yield run on 9190767 | sigma 0.228 uA, mean +0.021 uA; 97 % pass; largest 0.687 uA | sigma 0.188 uA, mean +0.025 uA; 99 % pass; largest 0.573 uA |
| a fresh set of 40 seeds meets mismatch_yield (38 or more pass), from the 200-seed share | 0.88 | 0.99 |

A sample passes with its offset within 0.5 uA and its gain error within 8 %. The 0.2 uA design
target is met at slow-hot and missed at ss cold, where it needs about 187 nA in the budget, 23 %
less variance, which only the signal nodes hold; signoff/pending (offset-sigma) keeps it out
of reach after five recorded attempts (doc/failures.md, "Input: offset sigma over the target",
"Offset: the static sources at four times their area (attempt 4)", "Offset: the static sources
at twice their area, and vbp's wake (attempt 5)").

## Electrical characteristics

Limits are the specification's (signoff/romquadmult.limits.toml) or, where the row is the
project's own, signoff/romquadmult.toml's and signoff/rqm_squarer.toml's; "stretch" and
"reported" rows gate nothing. Every figure is from the **CI run of 2026-12-25 on 0482e8f**
(signoff's spec/values.csv of that run and each bench's printout beside it; **extr. core**, the
sequencer at transistor level as the flow's routed netlist where the bench holds it; **model**
rows from the fitted Verilog-A model) unless its row names another run. The slow-hot column
holds that run's slow-hot rows (ss, 1.62 V, 85 C, passives high); an empty cell is a figure
that run did not make. The bench named is the deck in benches/, or for a command bench its
script (scripts/); the row names are signoff's.

| parameter | conditions | limit | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | slow-hot ss 1.62 V 85 C | bench (rows), netlist |
|---|---|---|---|---|---|---|---|
| DC product error (%FS) | 21 x 21 grid, Ix, Iy -10..10 uA, of 5 uA | <= 3 | 0.541 | 1.630 | 1.850 | 1.917 | dcgrid (product_error, product_error_slowhot), extr. core |
| function (%FS) | whole macro with its sequencer: wakes, then five held products | <= 3 | 0.263 | 1.629 | 1.158 | | func (function, function_typical), extr. core |
| chain gain | product part of IOUT over Ix Iy / 2 IBIAS (stretch) | | 0.9974 | 1.0149 | 0.9851 | | stages (chain_gain), extr. core |
| -3 dB bandwidth (MHz) | Ix to IOUT, Iy = 10 uA, worst of Ix = -10, 0, +10 uA | >= 10 (stretch 25) | 12.16 | 11.60 | 12.39 | 10.31 | ac (bandwidth, bandwidth_slowhot, bandwidth_stretch), extr. core |
| THD at 1 MHz (%) | Ix 8 uA peak, Iy = 10 uA, harmonics 2..9 | <= 1.5 (stretch 0.5) | 1.112 | 1.012 | 1.239 | 1.287 | thd (thd, thd_slowhot, thd_stretch), extr. core |
| THD at 100 kHz (%) | as above at 100 kHz (stretch) | | 0.1148 | 0.1160 | 0.1282 | | thd100k (thd_100k), extr. core |
| offset sigma (uA), 40 seeds | untrimmed, zero input, 40 fixed seeds: sample standard deviation of the offsets the samples printed (no row) | | | 0.228 | | | mc, extr. core |
| offset sigma (uA), 200 seeds | as above, 200 fixed seeds; share passing | | | 0.228 (97 %) | | 0.188 (99 %) | mc, extr. core, mc-yield run on 9190767 (no row) |
| mismatch yield (share) | 40 fixed seeds with offset within 0.5 uA and gain within 8 % | >= 0.95 | | 0.975 | | | mc (mismatch_yield), extr. core |
| saturation margin (mV) | least Vds - Vdsat of every saturated device, zero and four full-scale inputs | >= 50 | 73.2 | 62.5 | 69.1 | 64.3 | headroom (saturation_margin at ss; saturation_margin_tt_ff, saturation_margin_slowhot), extr. core |
| wake-up (us) | PD falls to IOUT within 1 % of settled, worst of three cases from a settled power-down | <= 2 | 1.334 | 1.454 | 1.350 | 1.393 | wake, wake2, wake3 (wakeup, wakeup_case2, wakeup_case3), extr. core, signoff sim run on 4fb71b6 (slow-hot: slow-hot run on 4fb71b6) |
| READY (us) | PD falls to READY's rise, worst of three cases | <= 2 | 1.805 | 1.806 | 1.805 | 1.805 | wake, wake2, wake3 (ready_time, ready_time_case2, _case3), extr. core, the same runs |
| READY after settling (us) | READY less wake-up, least of three cases | >= 0 | 0.472 | 0.351 | 0.455 | 0.412 | wake, wake2, wake3 (ready_not_early, _case2, _case3), extr. core, the same runs |
| input pin in rails (V) | lowest IX or IY voltage over the wake records, inputs live at +-10 uA | >= -0.1 | -0.0046 | -0.0046 | -0.0052 | -0.0075 | wake2, IY at -10 uA (input_pin_in_rails; wake and wake3: 0.0032 / 0.0036 / 0.0024 V, input_pin_in_rails_case1, _case3), extr. core, the same runs |
| wake-up after a power-up (us) | supplies ramped from 0 V in 100 ns, IBIAS and the inputs live from the start; PD falls to IOUT within 1 %, worst of two cases (PD 0.58 us after the ramp starts, inputs +10, +10 uA; PD 0.25 us after, IX at -10 uA) | <= 2 | 1.331 | 1.455 | 1.351 | 1.395 | powerup, powerup2 (wakeup_powerup, wakeup_powerup2), extr. core, signoff sim run on 4fb71b6 (slow-hot: slow-hot run on 4fb71b6) |
| READY after a power-up (us) | as above, PD falls to READY's rise, worst of two | <= 2 | 1.806 | 1.807 | 1.806 | 1.807 | powerup, powerup2 (ready_time_powerup, _powerup2), the same runs |
| READY after settling, after a power-up (us) | as above, least of two | >= 0 | 0.475 | 0.352 | 0.455 | 0.412 | powerup, powerup2 (ready_not_early_powerup, _powerup2), the same runs |
| input pin in rails after a power-up (V) | lowest IX or IY voltage from the end of the ramp, IX at -10 uA | >= -0.1 | -0.0046 | -0.0047 | -0.0048 | | powerup2 (input_pin_in_rails_powerup2; powerup: 0.0032 / 0.0036 / 0.0028 V, input_pin_in_rails_powerup), extr. core, power-up runs on 0f49bdd |
| input pin during the ramp (V) | lowest IX or IY voltage while the supplies ramp (0..100 ns), IX at -10 uA (reported) | | -0.443 | -0.505 | -0.358 | | powerup2 (input_pin_during_ramp), extr. core, power-up runs on 0f49bdd |
| active current (uA) | VDDA, largest of zero and four full-scale inputs | <= 400 | 375.53 | | | | idd (active_current; 375.42 uA at zero input), extr. core |
| power-down current (uA) | VDDA, PD high, clock running, inputs live at +-10 uA | <= 1 | | | 0.00168 | | pd (powerdown_current), extr. core, signoff sim run on 4fb71b6 |
| sequencer current (uA) | VDDD in power-down, clock running (reported); lower bound: kit cell netlists without parasitic capacitance | | | | 9.42 | | pd (sequencer_current), extr. core (sequencer: routed netlist) |
| bias wake (us) | rqm_bias into its real loads: last line settled after en_bias rises, vbp within 1 % (stretch) | | 1.256 | 1.622 | 1.152 | 1.502 | biaswake (bias_wake), extr. core, signoff sim run on 4fb71b6 (slow-hot: slow-hot run on 4fb71b6) |
| local loops' peaking (dB) | each loop's own transfer, worst of both inputs at -10 and +10 uA; receivers and folds / reference / vbni / feed / e1 | <= 0.5 (own rows) | 0.007 / 0 / 0 / 0 / 0 | 0.010 / 0 / 0 / 0 / 0 | 0.004 / 0 / 0 / 0 / 0 | | loops (loop_peaking_receivers, _reference, _vbni, _feed, _e1), extr. core |
| squarer curvature (%FS) | squarer alone, after the best gain, s = -20..20 uA | <= 1 | 0.050 | 0.145 | 0.055 | | squarer (squarer_curvature of signoff/rqm_squarer.toml, in the same CI run), extracted core |
| squarer k | as above (stretch) | | 1.0635 | 1.0782 | 1.0546 | | squarer (squarer_k), extracted core |
| twin coupling (%) | squarer core: worst difference of a twin net's coupling from its twin's, of the pair's total (no corner: capacitance only) | <= 3 | 0.657 | | | | twincap (twin_coupling of signoff/rqm_squarer.toml; twin_total 0.286 %), extracted core |
| output noise at 1 kHz (pA/rtHz) | .noise estimate, zero input / Iy = 10 uA | | 47.1 / 53.0 | not run | not run | not run | noise, extr. core, sheet run on 6e18aab (no row) |
| output noise, 1 Hz..1 MHz (nA rms) | .noise estimate, zero input / Iy = 10 uA | | 8.4 / 9.3 | not run | not run | not run | noise, extr. core, sheet run on 6e18aab (no row) |
| model agreement (%FS) | Verilog-A model against the transistors on the 21 x 21 DC grid, worst point, of 5 uA; the fit saw none of these points | <= 0.5 | 0.0587 | 0.0577 | 0.0657 | | model (model_agreement), model against extr. core |
| model fit residual (%FS) | the fit's own residual, worst of its 6 x 6 grid (reported) | | 0.0223 | 0.0215 | 0.0264 | | model (model_fit_residual), model fitted to extr. core |
| model full-scale gain | the fitted model's g + 2 ecu: the product part of the output at the four full-scale corners, over 5 uA | 0.97..1.03 | 0.9990 | 1.0164 | 0.9868 | | model (model_gain), model fitted to extr. core |
| model pins beyond full scale (kOhm) | least dV/dI of IX and IY over +-40 uA and with a 1 kOhm driver from 0.9 V; both runs must converge | >= 1 | 2.74 | 2.79 | 2.68 | | model (model_pin_beyond_fs), model |
| model THD (%) | the thd bench's case (Ix 1 MHz 8 uA peak, Iy 10 uA) on the model (reported) | | 0.815 | 0.766 | 0.903 | | model (model_thd), model |
| transistors' THD in the model bench (%) | the same case on the transistors, in the same bench (reported) | | 1.112 | 1.012 | 1.239 | | model (model_thd_transistors), extr. core |
| model H2 phase (degrees) | phi2 - 2 phi1 of the cosine series, the same case (reported) | | 272.0 | 272.0 | 271.9 | | model (model_h2_phase), model |
| transistors' H2 phase (degrees) | as above, on the transistors (reported) | | 267.1 | 267.6 | 266.9 | | model (model_h2_phase_transistors), extr. core |
| lock-in amplitude error (%) | 0.1 uA tone at 10 kHz under interference, 1000 reference periods, mean of eight noise seeds (reported) | | -0.444 | +0.975 | -1.797 | | lockin (lockin_error), model fitted to extr. core |
| lock-in error spread (%) | sample standard deviation over the eight seeds (reported) | | 0.707 | 0.731 | 0.706 | | lockin (lockin_error_spread), model fitted to extr. core |
| lock-in macro's share (%) | the model's error less an ideal multiplier's on the same pin currents, mean over the seeds (reported) | | -0.748 | +0.661 | -2.143 | | lockin (lockin_macro_share), model fitted to extr. core |
| sequencer bench failures (count) | self-checking bench in Icarus, on the RTL and on the routed netlist at unit delay (logic: no corner) | 0 | 0 | | | | seq (sequencer_bench; scripts/seq_bench.sh), RTL and flow netlist |
| sequencer unknown outputs (count) | outputs X or Z at a check after PD first rose, RTL and routed netlist (logic) | 0 | 0 | | | | seq (sequencer_reset), RTL and flow netlist |
| sequencer setup slack (ns) | routed, at 32 MHz; Liberty slow ss 1.60 V -40 C and fast ff 1.95 V -40 C, 5 % derate, recovery included | >= 0 | 22.33 | | | | flow (sequencer_setup_slack; scripts/seq_flow_figures.py), flow netlist |
| sequencer hold slack (ns) | as above, removal included | >= 0 | 0.090 | | | | flow (sequencer_hold_slack), flow netlist |
| sequencer route violations (count) | left by the detailed router | 0 | 0 | | | | flow (sequencer_route), flow netlist |

The sequencer's rows are logic figures with no corner: the flow times its own two Liberty
corners (flow/config.mk: the kit has no Liberty at the macro's 1.62 V -20 C or 1.98 V 85 C; the
nearest slow one is 1.60 V -40 C, the fastest 1.95 V -40 C), and they stand in the tt column.
The flow of the CI run left 63 logic cells (the clock gate, 4 clock buffers and 3 hold repair
buffers among them) and 30 tap cells, 654 um2 of logic on its 60 x 60 um die (the flow's final
report); flow/config.mk's note (its run of 2026-12-24, the same RTL) gives the removal slack,
0.25 ns. The squarer's rows are those of signoff/rqm_squarer.toml, which the same CI run signed
off (SIGNOFF PASS: DRC, LVS, extraction, its rows and its planted fault).

Per case and corner (the same run): the ac bench's three operating points, Ix = -10 / 0 / +10
uA, give 12.16 / 12.81 / 13.32 MHz at tt, 11.60 / 12.48 / 12.99 at ss, 12.39 / 12.96 / 13.68 at
ff and 10.31 / 10.82 / 11.16 at slow-hot; THD at 1 MHz is nearly all H2 (1.086 / 0.976 / 1.216 %,
1.257 % at slow-hot; H3 0.24 / 0.27 / 0.24 %, 0.27 %); dcgrid's worst point is (-10, -10) uA at
tt, ff and slow-hot and (+10, +10) at ss, its fitted gain 0.9980 / 1.0171 / 0.9846 and 0.9798
at slow-hot, its zero-input offset 1.3 / 1.6 / 1.1 nA and 9.1 nA at slow-hot. The wake cases
(wake, wake2 with IY at -10 uA, wake3 after a 50 ns power-down; signoff sim run on 4fb71b6)
settle in 1.318 / 0.994 / 1.334 us at tt, 1.442 / 1.057 / 1.454 us at ss and 1.337 / 1.035 /
1.350 us at ff, READY at 1.792..1.793 us in the first two and 1.805..1.806 us in the third; the
power-up cases (powerup, powerup2, the same run) in 1.331 / 1.013 us at tt, 1.455 / 1.076 us at
ss and 1.351 / 1.057 us at ff, READY at 1.806..1.807 and 1.792..1.793 us.

The table's slow-hot cells for the wake-up, power-up, READY, input pin and bias wake rows are
from the slow-hot run on 4fb71b6 (not a run of CI): wake-up 1.380 / 0.963 / 1.393 us (cases
1..3), power-up 1.395 / 0.985 us, READY 1.793 / 1.793 / 1.805 and 1.807 / 1.793 us. Not in the
table's slow-hot column: from the same run, power-down current 1.09 nA, the sequencer at least
7.18 uA (a lower bound, as at ff), loops' peaking 0.005 / 0 / 0 / 0 / 0 dB; from the slow-hot
crossings run on 6e18aab (`make crossings CROSS_CORNERS=ss_1v62_85c`, extr. core;
doc/crossings.md, "Slow-hot"), function 1.427 % FS and active current 369.9 uA, whose benches
run awake after the wake. Every row met there.

### What changed against the release of 638fe16

The previous release's figures are those of the signoff run of 2026-12-24 on 638fe16 (extr.
core, the previous squarer layout), this release's those of the CI run of 2026-12-25 on
0482e8f, both tt / ss / ff.

- **Estimated wire loads** (about 150 fF on IX, IY, fx, fy, each loop node's input run and e1;
  [design notes](#the-input-pole-and-the-wire-loads)): bandwidth 13.20 / 12.35 / 13.70 ->
  12.16 / 11.60 / 12.39 MHz, and 10.31 MHz at slow-hot; THD at 1 MHz 0.716 / 0.656 / 0.799 ->
  1.112 / 1.012 / 1.239 %, and 1.287 % at slow-hot; at 100 kHz 0.0759 / 0.0845 / 0.0846 ->
  0.1148 / 0.1160 / 0.1282 %.
- **The output's on-switches** at W = 8 um in place of 4 ([design notes](#headroom-at-node-c)):
  at slow-hot, which the previous release did not simulate, node c's least margin went from
  49.5 mV (MC1: the headroom bench at slow-hot with the switches at W = 4, design review R24)
  to 73.7 mV (a scratch op on 9b477cb), and the macro's least margin there is 64.3 mV, an
  input cascode's (row saturation_margin_slowhot). At the three corners the headroom bench
  reads 72.9 / 62.4 / 69.1 -> 73.2 / 62.5 / 69.1 mV.
- **The input's returns at three times the unit's area, and vbp's diode at seven units** (35 uA
  in place of 20, its start legs and clamp scaled for the line's larger gate; [offset
  budget](#offset-budget)): offset sigma at ss on the 40 seeds 0.274 -> 0.228 uA, the
  mismatch row 0.95 (38 of 40) -> 0.975 (39 of 40), and 0.228 uA on 200 seeds (97 % pass),
  0.188 uA at slow-hot (99 %); the returns' share of the budget 56.7 -> 33.2 nA. The supply
  360.16 -> 375.53 uA at tt (the 15 uA of vbp's diode). The wake: vbp is the last line, within
  1 % 1.101 / 1.351 / 1.012 -> 1.271 / 1.546 / 1.211 us after en_bias (bias_wake), and the
  output settles within 1 % in 1.065 / 1.117 / 1.116 -> 1.339 / 1.378 / 1.419 us after PD falls
  (worst of three cases); READY, which the sequencer's count sets, stays at 1.805 us, and its
  margin after settling fell from 0.740 / 0.688 / 0.689 to 0.466 / 0.427 / 0.386 us. The
  power-down current 1.34 -> 1.82 nA at ff (limit 1 uA); the sequencer's 9.40 -> 9.42 uA
  (lower bounds).
- **The start sinks at L = 1** (rqm_bias; [power-down and wake-up](#power-down-and-wake-up)):
  vbp's 33 start sinks, which the reference line t carries through tf in power-down, are
  fingers of W = 17.6 L = 1 in place of the L = 4 unit, and the tf dummy with them: t's
  power-down load 5858 -> 1192 um2 of gate, so that IBIAS charges it from zero in 0.42 us and
  the macro wakes within 2 us after a power-up with IBIAS live 0.25 us before PD falls (the
  powerup benches, 1.331 / 1.455 / 1.351 us). From a settled power-down the wake moved from
  1.339 / 1.378 / 1.419 to 1.334 / 1.454 / 1.350 us (worst of three cases, CI run on 0482e8f
  against the signoff sim run on 4fb71b6): the L = 1 fingers carry 0.98 of the unit's current
  at ss, and READY's least margin after settling is now 0.351 us there. Power-down current
  1.82 -> 1.68 nA at ff.
- **The redrawn squarer** ([layout](#layout)): every loop and each squarer's loops now centre on
  the array's centre (0.52..0.58 um off before), a lone device at most 0.593 um off (0.735 um);
  the twin tracks exchanged at the middle take the twin nets' coupling difference from 8.1 % to
  0.66 % (row twin_coupling) and the core's wiring from 803 to 827 fF; squarer k and curvature
  are the same to the third digit (1.064 / 1.078 / 1.055, 0.050 / 0.145 / 0.055 % FS).
- **The model and the lock-in record** (design review R26..R29): the model is now fitted on a 6
  x 6 grid off the 21 x 21 points and judged on all 441 of them, agreement 0.080 / 0.079 /
  0.090 -> 0.059 / 0.058 / 0.066 % FS; its pin law holds beyond full scale, and its two
  squarers' paths carry H2. The lock-in record has two off-bin interferers and eight noise
  seeds: its error -0.751 / +0.255 / -1.761 % (one draw) -> -0.444 +- 0.707 / +0.975 +- 0.731 /
  -1.797 +- 0.706 % (mean and spread of eight).
- **DC**, which the wire loads do not touch: product error 0.557 / 1.484 / 1.740 -> 0.541 /
  1.630 / 1.850 % FS, the chain gain 0.9973 / 1.0134 / 0.9862 -> 0.9974 / 1.0149 / 0.9851; the
  runs do not take apart which of the changes above moved them.

## Curves

All curves are drawn by scripts/plots.py from the records of `make sheet` (the sheet run on
6e18aab, whose analog netlist is that of 0482e8f), which also generated the PNGs; each PNG names
its bench, corner and netlist in its footer. The figures in the captions are read from that
run's records (build/sheet/figures.txt and each bench's printout), and beside them, where CI
ran the same case, the CI run of 2026-12-25 on 0482e8f.

### DC transfer and error over the grid

![DC transfer family and error over the grid](dc_transfer.png)

*Sheet run on 6e18aab, dcgrid, tt 1.80 V 27 C, extr. core: Iout against Ix at Iy = -10, -5, 0,
+5, +10 uA (dotted: the ideal Ix Iy / 2 Ib), and the error at every one of the 441 points in %
of 5 uA (largest 0.54 % FS, at Ix = Iy = -10 uA; 0.541 % FS in the CI run's dcgrid at tt as
here).*

![DC product error against Ix and Iy over the grid](grid_error.png)

*The same record: the product error, Iout - Ix Iy / 2 Ib in % of 5 uA, at each of the 441
points, against Ix with a line for each Iy (left) and against Iy with a line for each Ix
(right); circled, the largest.*

The error is signed and smooth over the grid: -0.54 % FS at (-10, -10) uA, -0.02 % FS at (+10,
+10) and +0.24 % FS at the two other full-scale corners, under 0.2 % FS at all but 60 of the 441
points, 0.15 % FS rms (read from the sheet run's record by a script). Most of it is linear in
each input: a least-squares fit of gain, offset and an x and a y feedthrough term to this grid
gives a gain of 0.9980 and feedthrough of +0.15 % FS at full scale on each input (rqm_input's
header: the bench's 10 MOhm pin terms feed the pedestal on the receiver's side only), which add
at (-10, -10) and cancel at (+10, -10) and (-10, +10); what these four terms leave is at most
0.12 % FS. In the previous release's sheet run (on 638fe16) the same fit gave a gain of 0.9978
and the same feedthrough, 0.56 % FS at (-10, -10). The two panels are nearly alike: the error is
close to symmetric in x and y. At ss, ff and slow-hot the gain moves (1.017, 0.985 and 0.980,
dcgrid, CI run of 2026-12-25 on 0482e8f) and the largest error with it: 1.63 % FS at (+10, +10)
at ss, 1.85 % FS at (-10, -10) at ff and 1.92 % FS at (-10, -10) at slow-hot.

### Bandwidth against Ix

![bandwidth against Ix](bandwidth.png)

*Sheet run on 6e18aab, acsweep, tt, extr. core: the product's response from Ix to the
termination current at Iy = 10 uA, and its -3 dB point at nine Ix operating points: 12.16 MHz at
Ix = -10 uA, 12.56 at -7.5, 12.74..12.87 from -5 to +5 uA, 13.01 at +7.5 and 13.32 at +10 uA
(the CI run's ac bench: 12.16 / 12.81 / 13.32 at tt, 11.60 / 12.48 / 12.99 at ss, 12.39 / 12.96
/ 13.68 at ff, 10.31 / 10.82 / 11.16 at slow-hot; 13.20 / 14.45 / 14.97 at tt in the previous
release's run, before the estimated wire loads). The worst point is Ix = -10 uA, where all of
the product goes through squarer 2 and the x receiver carries its least current (10 uA), so the
pin's pole (0.5 pF of bench capacitance, about 150 fF of estimated wire and the copies' gates)
is lowest ([design notes](#the-input-pole-and-the-wire-loads)); the termination's own pole is
about 32 MHz at tt.*

### THD against amplitude

![THD against amplitude at 100 kHz and 1 MHz](thd.png)

*Sheet run on 6e18aab, thdamp and thdamp100k, tt, extr. core: Ix = A sin(2 pi f t) for A =
2..10 uA peak, Iy = 10 uA; harmonics 2..9 of the termination current over whole periods
(measure/thd.py). At 1 MHz 0.27 / 0.54 / 0.82 / 1.11 / 1.42 % at A = 2 / 4 / 6 / 8 / 10 uA, at
100 kHz 0.028 / 0.056 / 0.085 / 0.115 / 0.150 %; at 8 uA 1.112 and 0.1148 %, as in the CI run's
thd and thd100k at tt. H2 dominates (1.086 % at 1 MHz and 0.112 % at 100 kHz, 8 uA; at 267 and
260 degrees), grows in proportion to the amplitude and about in proportion to the frequency:
it is the unequal delay of two signal paths (rqm_input's header: the fold path against the
pin's, and the output's two paths, path 1 through the mirror node e1 with its estimated wire
load). H3 (0.238 % at 1 MHz, 0.026 % at 100 kHz, 8 uA) grows with the frequency too, so the
squarers' own curvature, which does not, lies below the 100 kHz figures. The previous release's
sheet run gave 0.72 % and 0.076 % at 8 uA, before the wire loads.*

### Wake-up with READY

![wake-up waveform with READY](wake.png)

*wakerec run on 4fb71b6 (`signoff sim ... wakerec --corner tt_1v80_27c`, drawn by `scripts/plots.py
build/sheet doc --only wake`), tt, extr. core, sequencer at transistor level as the flow's
routed netlist: PD falls at t = 0 with the inputs live at (+10, +10) uA (the wake bench's first
case alone, benches/wakerec.sp, trtol = 1 and a 2 ns maximum step); Iout, PD and READY. Within
1 % of its settled 5.00 uA at 1.32 us; READY at 1.79 us, 0.47 us later (the wake bench at tt in
the signoff sim run on 4fb71b6, the same deck: 1.318 and 1.792 us; the worst of the three
cases, 1.334 / 1.454 / 1.350 us and READY 1.805..1.806 us at tt / ss / ff, all from the third
case, are the table's). Before en_out the output stays near zero but dips to -1.09 uA at
0.26 us, as the bias starts (en_bias, en_fast); at en_out (0.79 us) it dips to -1.60 uA for a
moment, rises to 7.9 uA at 0.86 us, stays above 6 uA from 0.81 to 0.88 us and then comes down
to 5 uA more slowly than in the previous release (within 1 % at 1.04 us in its sheet run on
638fe16: vbp's larger gate wakes later, [power-down and wake-up](#power-down-and-wake-up)). All
of it lies before READY, which is why the output is valid only with READY high. The waveform's
figures are read from the run's record by a script.*

### Monte Carlo offset

![Monte Carlo offset histogram](mc_offset.png)

*Sheet run on 6e18aab, mc, ss 1.62 V -20 C, 40 fixed seeds (signoff's), extr. core: the
untrimmed zero-input offset of each sample; dashed, the +-0.5 uA pass window. Mean -0.012 uA,
sigma 0.228 uA (sample standard deviation); gain error mean +1.77 %, sigma 1.68 %; 39 of 40
pass (out: -0.649 uA, the largest |offset|), as in the CI run's mc sample for sample. On 200
fixed seeds (mc-yield run on 9190767) sigma is 0.228 uA as well, 97 % pass, and 0.188 uA at
slow-hot, 99 % ([offset budget](#offset-budget)).*

### Lock-in record (from the model)

![lock-in record on the model](lockin.png)

*From the **model**, not from transistors: the lockin bench at tt 1.80 V 27 C in the sheet run
on 6e18aab (`signoff sim signoff/romquadmult.toml lockin --corner tt_1v80_27c --samples 0 -j 1`),
which first fitted model/rqm.va to the transistors at tt (extr. core; the fit of the
[Verilog-A model](#verilog-a-model) section) and then ran the record on the fitted model once
for each of eight noise seeds; drawn by scripts/plots.py from the run's lockin.csv and
lockin_wave.csv, which are the first seed's. Left: the termination current over three reference
periods from 0.2 ms. Right: the tone's amplitude recovered from the first N periods of that
seed's record. The run's fitted card and figures are those of the CI run's lockin bench at tt
to the last digit printed.*

The record (benches/lockin.sp, measured by measure/lockin.py): IX carries the sensor tone,
0.1 uA peak (1 % of the full-scale input) at 10 kHz, under interference:
- 3 uA at 50 Hz (mains, 30 times the tone) and 2 uA at 23.3 kHz (20 times): whole cycles in
  the 100 ms window against every harmonic of the reference, so an ideal multiplier rejects
  them exactly;
- 0.3 uA at 10.2537 kHz (3 times the tone, 2.5 % above the reference): 25.37 beats in the
  window, off its bins;
- 4 uA at 25.0373 kHz (40 times the tone; with the others IX reaches 9.4 uA, 94 % of full
  scale, before the noise): 496.27 beats against the reference's third harmonic and 1503.73
  against its fundamental, off the bins;
- gaussian noise: values of 0.1 uA rms every 5 us, joined linearly (0.082 uA rms between them),
  drawn by numpy from each of the seeds 1..8 (measure.lockin.noise_points) and played by an
  XSPICE filesource, so every corner sees the same eight draws.

IY is the reference, a +-10 uA square at 10 kHz with 100 ns edges, in phase with the tone. Both
come through the bench's Norton sources and a 0 V ammeter into each pin (the pins' own
currents are recorded), and IOUT drives the kit termination, as in every other bench. 100.2 ms
are simulated: two periods to settle, then 1000 whole reference periods are measured. The
demodulated output is the mean of the termination current over whole periods; a tone A gives a
mean of (Iref / 2 Ib)(2 / pi) A, so A = pi Ib mean / Iref. Beside the model's reading the bench
takes an ideal multiplier's, Ix Iy / (2 Ib) of the same recorded pin currents over the same
periods: the difference is the macro's own share, which the window's leak and the noise draw
leave out.

Figures, the lockin bench of the CI run of 2026-12-25 on 0482e8f at each corner (the model
fitted to the extr. core at that corner; mean and sample standard deviation over the eight
seeds):

| figure | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C |
|---|---|---|---|
| amplitude error, mean (%; lockin.amp_err_pct, row lockin_error, reported) | -0.444 | +0.975 | -1.797 |
| its spread over the seeds (%; row lockin_error_spread) | 0.707 | 0.731 | 0.706 |
| ideal multiplier on the same pin currents: mean, spread (%) | +0.304, 0.708 | +0.314, 0.718 | +0.346, 0.716 |
| the macro's share, model less ideal: mean, spread (%; row lockin_macro_share) | -0.748, 0.001 | +0.661, 0.013 | -2.143, 0.011 |
| the model's full-scale gain g + 2 ecu at that corner | 0.9990 | 1.0164 | 0.9868 |

The CI run of 2026-12-25 on e400838 (vbp's start sinks at L = 1) read a mean error of -0.445 /
+0.973 / -1.794 % and spreads of 0.714 / 0.730 / 0.697 %, with the macro's share -0.748 / +0.661
/ -2.143 % and the model's full-scale gain as above: the fitted cards agree to the digits shown,
and the per-seed readings, the ideal multiplier's too, moved by up to about 0.03 % (the first
seed at tt -1.18 %, the eight from -1.42 to +0.69 %). Why they moved was not looked into; the
figures of this section stay those of the run on 0482e8f.

The first seed's record at tt (the curve): the output swings 5.41 uA peak to peak over the
three periods drawn, nearly all of it the interference chopped by the reference; the tone's own
share is 0.05 uA peak. The recovered amplitude is 74 % high after 10 periods and 6.1 % low
after 100, and after 1000 periods it is 0.09880 uA (-1.20 %); over the eight seeds the error
runs from -1.40 to +0.68 % (the run's lockin_seeds.csv).

What these figures are and are not:
- They are the model's, with the parameters fitted to the transistors at that corner. They tell
  how the macro's fitted DC law and its fitted dynamics carry the record; a transistor-level run
  of 100 ms was not made.
- The spread, 0.71..0.73 % at every corner, is the noise draw's, and the ideal multiplier shows
  the same spread: the macro's share moves by 0.001..0.013 % from seed to seed. The ideal
  reading's mean, +0.30..+0.35 %, is the window's leak of the two off-bin interferers (+0.29 %
  from 10.2537 kHz, +0.42 % from 25.0373 kHz for an ideal multiplier on the noiseless sources:
  a calculation on a 20 ns grid, not a simulation) plus the eight draws' mean (about -0.4 %).
- The macro's share taken apart by calculation from each corner's fitted card (the CI run's
  fit.txt; a calculation, not a simulation), with the interference's mean square on IX,
  14.5 uA^2: at tt, -0.748 %, it is -0.10 % of gain at small Ix (g + ecu 0.9990, Iy at full
  scale), -0.58 % of the squarers' mismatch exx turning that mean square into a constant
  -0.18 nA that the record's mean reads as tone, and -0.06 % of the constant terms (ioff
  1.16 nA less eyy's 1.18 nA at Iy = +-10 uA). At ss, +0.661 %: +1.88 % of gain (g + ecu
  1.0188), -0.11 % of the ecu term on the interference (3 ecu times the mean square over the
  full scale's square), -0.75 % of exx and -0.37 % of the constant terms (1.41 less 1.53 nA).
  At ff, -2.143 %: -1.49 % of gain (0.9851), +0.07 % of ecu, -0.48 % of exx and -0.24 % of the
  constant terms (0.90 less 0.97 nA). The four terms add to within 0.01 % of the record's share
  at each corner. Against the previous fit (model bench runs on 547dfd9, the netlists of
  3f12d59: +0.139 and -1.687 % at ss and ff) the ss and ff shares moved with the fitted gain
  and offset of this release's netlist.
- At slow-hot (ss, 1.62 V, 85 C, passives high; one lockin bench run on 547dfd9 with
  `--at temp=85`, the netlists of 3f12d59, not a corner of CI) the record read +9.85 +- 0.69 %,
  the macro's share +9.53 %: by the same calculation, the fitted offset 9.12 nA less eyy's
  4.67 nA leaves +4.45 nA (+14.0 %), exx (-0.100 %) gives -2.3 % and the gain (g + ecu 0.976)
  -2.4 %. The offset's and the squarers' mismatch terms at slow-hot, not the record, set it. It
  was not rerun on this release's netlist (dcgrid's zero-input offset at slow-hot is 9.1 nA in
  the CI run, about the fitted 9.12 nA of that run).
- The model has no noise and no mismatch: the macro's own output noise (9.3 nA rms over
  1 Hz..1 MHz, [noise](#noise-an-estimate)) and a part's untrimmed offset (sigma 0.228 uA at ss)
  are not in it. An output offset does not average out: 1 nA of it is +3.1 % of this tone, and
  an offset of 0.25 uA would be about 8 times the tone's own mean output (0.032 uA). A lock-in
  use needs the offset trimmed or chopped away outside the macro, and a large interferer costs
  exx times its mean square, as above.

## Power-down and wake-up

**Contract.** PD high is power-down, asynchronous: it sets the sequencer's PD flop, which clears
every other flop at once, so all four enables and READY fall, the bias lines are clamped to
their off levels within 100 ns, IX and IY are clamped to VSSA and IOUT carries no current. **PD must be high while VDDA and VDDD ramp and
until both are within range**: the sequencer has no power-on reset, and PD high is what puts it
in a known state. **IBIAS must carry its 10 uA for at least 0.25 us before PD falls**: in
power-down IBIAS alone charges the reference line that every bias line copies (its 1192 um2 of
gate, within 0.1 % 0.42 us after a power-up from zero), and the fixed count that raises READY
assumes it is there by the time the bias starts. Inputs may stay live through power-down (the
pd and wake benches hold +-10 uA on them). READY high means the output is valid; READY low,
the output must not be used.

**Use, step by step.**
1. Hold PD high while VDDA and VDDD ramp, and keep it high until both are within 1.62..1.98 V.
   CLK may run; every power-down figure below was simulated with it running (the sequencer's
   VDDD current, at least 9.42 uA, is that current), and a stopped clock in power-down was not simulated.
2. IBIAS, IX and IY may be live during power-down: IBIAS keeps only the reference diode biased
   and the input pins are clamped to VSSA. Bring IBIAS up at least 0.25 us before PD falls.
   With IBIAS live from the start of the supply ramp, a ramp that takes 0.25 us or longer to
   bring both supplies within range meets this at any PD timing that step 1 allows; after a
   faster ramp, PD falls no sooner than 0.25 us after IBIAS starts (the powerup2 bench: IBIAS
   and the supplies from t = 0, a 100 ns ramp, PD falling at 0.25 us). With IBIAS live for
   0.1 us only, the wake at ss ended after READY (a scratch run of rqm_core: 1.90 us). While
   the supplies ramp, before VDDA can drive the pin clamps, a live negative input pulls its pin
   below VSSA, to the pin's junction with the substrate (-0.36..-0.51 V at 10 uA over the three
   corners); from the end of the ramp the pins stay above -0.005 V.
3. To wake, take PD low with CLK running at 32 MHz. The sequencer raises en_bias and en_fast
   after four counts, releases the input clamps at count 18 and the output at count 24, and
   raises READY at count 56, 1.781..1.813 us after PD fell.
4. Use IOUT only while READY is high. The output passes through transients before READY (the
   [wake-up curve](#wake-up-with-ready)) and settles before it: at the latest 1.455 us after PD
   falls at the three corners, from a settled power-down or after a power-up (signoff sim run
   on 4fb71b6) and 1.395 us at slow-hot (slow-hot run on 4fb71b6), against READY's
   1.79..1.81 us.
5. To power down, take PD high: READY and every enable fall at once, the lines are at their off
   levels within 100 ns. A PD pulse of any length restarts the whole sequence at step 3.

**Clock gate.** Every flop of the sequencer is clocked through the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp_1, the flow's OPENROAD_CLKGATE; rtl/rqm_seq.sv's header). Once
READY's flop is set and nothing clears, the state is a fixed point and the gate closes: after
READY the flops and the clock tree (clkbuf_2, all of it behind the gate in the routed netlist)
stop switching, and only the gate cell sees CLK. PD reopens it at once (it sets the PD flop,
which raises the synchronous clear); in power-down the gate is open and the clock runs into the
flops. A PD edge that brings the enable to the gate at CLK's rise can give the gated clock a
late or runt pulse; it is harmless, since the PD flop is already set and holds every other flop
cleared past it (rtl/rqm_seq.sv's header says why, with the transistor-level runs behind it). The gate changes no timing below: READY still rises 57..58 clocks after PD falls.

Timeline (rtl/rqm_seq.sv's header; CLK = 32 MHz, T = 31.25 ns, phi = time from PD's fall to the
first clock rise that meets the PD flop's recovery time, 0 < phi <= T). An output set at count N
rises at phi + (N + 1) T after PD falls:

| output | count | rises after PD falls | what it does |
|---|---|---|---|
| en_bias | 4 | 0.156..0.188 us | bias mirrors on (the reference was biased throughout) |
| en_fast | 4 (falls at 12) | 0.156..0.188 us, falls 0.406..0.438 us | bias start legs, 8 T |
| en_in | 18 | 0.594..0.625 us | input clamps released, after the pedestals are up |
| en_out | 24 | 0.781..0.813 us | output unclamped |
| READY | 56 | 1.781..1.813 us | output valid; the counter holds there |

A PD pulse of any length while awake starts the whole sequence again; en_bias then stays low for
at least 5 T = 156 ns after PD falls, long enough for the clamps to discharge every line (the
wake bench's third case: PD high for 50 ns after a settled wake; biaswake: every line within
0.12 / 7.1 / 0.06 mV of its off level 100 ns after en_bias falls, tt / ss / ff).

Wake-up figures (signoff sim run on 4fb71b6: wake, wake2, wake3, powerup and powerup2 at trtol
= 1 and a 2 ns maximum step, extr. core, the sequencer as the flow's routed netlist at
transistor level; settling = IOUT within 1 % of its final value; slow-hot: the slow-hot run on
4fb71b6):

| case | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | slow-hot |
|---|---|---|---|---|
| 1: inputs at (+10, +10) uA, from a settled power-down: settling / READY (us) | 1.318 / 1.792 | 1.442 / 1.793 | 1.337 / 1.792 | 1.380 / 1.793 |
| 2: IY at -10 uA: settling / READY (us) | 0.994 / 1.792 | 1.057 / 1.793 | 1.035 / 1.792 | 0.963 / 1.793 |
| 3: awake and settled, PD high for 50 ns, then the wake again: settling / READY (us) | 1.334 / 1.805 | 1.454 / 1.806 | 1.350 / 1.805 | 1.393 / 1.805 |
| 4: power-up from zero supplies (100 ns ramp, IBIAS and the inputs live from the start), inputs at (+10, +10) uA, PD falling 0.58 us after the ramp starts: settling / READY (us) | 1.331 / 1.806 | 1.455 / 1.807 | 1.351 / 1.806 | 1.395 / 1.807 |
| 5: as 4, IX at -10 uA, PD falling 0.25 us after the ramp starts: settling / READY (us) | 1.013 / 1.792 | 1.076 / 1.793 | 1.057 / 1.792 | 0.985 / 1.793 |
| READY after settling, least of the five (us) | 0.472 | 0.351 | 0.455 | 0.412 |
| lowest input pin over cases 1..3 (V; case 2) | -0.0046 | -0.0046 | -0.0052 | -0.0075 |
| lowest input pin in cases 4, 5 from the end of the ramp / during it (V; case 5) | -0.0046 / -0.443 | -0.0047 / -0.505 | -0.0048 / -0.358 | |

Cases 1..3 are the benches wake, wake2 and wake3 (rows wakeup, ready_time, ready_not_early
and their _case2, _case3 rows), cases 4 and 5 the benches powerup and powerup2 (rows
wakeup_powerup, ready_time_powerup, ready_not_early_powerup, input_pin_in_rails_powerup and
their _powerup2 rows; input_pin_during_ramp reports the ramp's figure). The power-up cases
start from zero (no operating point), so the reference line charges from IBIAS alone during
the ramp and the power-down that follows it.

The wakerec record (wakerec run on 4fb71b6, tt, the first case, same deck): settled at 1.318 us,
READY at 1.792 us, 0.475 us later, as the wake bench. Every READY figure here, 1.792..1.807 us,
lies between the sequencer's own 57 T = 1.781 us and 58 T = 1.813 us. In
logic simulation of the flow's routed netlist (seq bench, Icarus at unit delay, the same CI run)
READY rose 1.7825..1.8132 us after PD fell, over 37 wakes at different clock phases (the RTL:
1.7815..1.8122 us over 39). The previous release (signoff run of 2026-12-24 on 638fe16) settled
in 1.065 / 1.117 / 1.116 us at its worst, READY at least 0.688 us later: this release's vbp
wakes later (below), and READY's margin after settling is now 0.35..0.48 us at the three
corners.

The bias lines' wake (biaswake bench: rqm_bias into its real loads, the enables in the
sequencer's order; d, vbc, vbnc and vbni within 0.1 % of their settled values, vbp within 1 %;
times after en_bias rises, which is 0.156..0.188 us after PD falls):

| line | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C |
|---|---|---|---|
| d (the stack's feed) | 0.637 | 0.700 | 0.639 |
| vbc | 0.710 | 1.363 | 0.692 |
| vbnc | 0.697 | 0.966 | 0.717 |
| vbni | 0.657 | 0.983 | 0.690 |
| vbp, the last line (row bias_wake) | 1.256 | 1.622 | 1.152 |
| vbp after the short power-down (release 2) | 1.264 | 1.623 | 1.154 |

Source: the signoff sim run on 4fb71b6, biaswake, extr. core (slow-hot: vbp 1.502 us, the
slow-hot run on 4fb71b6); rqm_bias's header quotes the same run. vbc, vbnc and vbni at ss carry
a slow tail within their 0.1 % bands: once the start legs let go, the reference line t returns
to its level from below, 0.84 / 0.25 / 0.13 mV low 0.15 / 0.35 / 0.75 us after en_fast falls,
shrinking over the next microsecond with vbp's own tail, and vbc, an lvt diode at low density
over a copy of t, is still 2.5 / 1.3 mV above its level 0.35 / 0.75 us after en_fast falls (a
scratch run of biaswake at ss that records the lines). The output does not see it (the wake benches settle within 1 % by 1.455 us). vbp
carries about 9400 um2 of gate (the input's returns at three times their area); its diode at
seven units (35 uA) and start legs scaled with the line keep its wake at 1.15..1.62 us. During
en_fast the start legs draw about 197 uA more (their sinks' currents in a scratch op at tt).

Supply currents (CI run of 2026-12-25 on 0482e8f, extr. core, the sequencer as the flow's
routed netlist at transistor level where the bench holds it): VDDA 375.53 uA awake at tt, the
largest of idd's five points, at (+10, +10) uA (375.42 uA at zero input); 362.3 / 384.0 uA at ss
/ ff at zero input after the wake (biaswake's idd_ua, no sequencer); 1.82 nA in power-down at ff
1.98 V 85 C with the clock running and the inputs live (pd), and the sequencer at least 9.42 uA
from VDDD there, its clock gate open (kit cell netlists without parasitic capacitance, so a
lower bound). At slow-hot (slow-hot crossings run on 6e18aab): VDDA 369.9 uA awake, 1.23 nA in
power-down, the sequencer at least 7.18 uA. The sequencer's VDDD current awake after READY, with
its clock gated, was not measured by any bench.

## Local loops

The macro has no amplifier, but three kinds of local loop: a diode whose gate is the top of
its own cascode (the input's receivers IX, IY and folds fx, fy, the feed's PMOS diode on g, the
output mirror's diode on e1), the lifted reference diode on t and the vbni replica. Each is
read by the loops bench (benches/loops.sp) as the peaking of its own small-signal transfer,
with both inputs at -10 uA and at +10 uA (the receivers at 10 and at 30 uA), from 1 kHz to
1 GHz; the copies' drain currents are their channels' currents from the operating point's gm,
gmbs and gds and the ac run's terminal voltages. A two-pole loop at Q <= 0.71 has no peaking;
each of the rows loop_peaking_* holds the worst of its two ends to 0.5 dB (Q 0.86, a step's
overshoot 11 %, phase margin 59 degrees).

Cascoded diode. The gate node G (capacitance C_G: the pin or fold node with every copy's gate)
and the cascode's source node S (C_S); with g_b the diode's gm and g_c = gm + gmbs of its
cascode, an input current i gives

```
i = v_G ( s C_G + g_b / (1 + s C_S / g_c) )   ->   poles near g_b/C_G and g_c/C_S,
Q = sqrt( g_b C_S / (g_c C_G) )
```

and a copy's drain current sees the same two poles (its own cascode's source pole cancels the
zero of v_G: copy and diode run at one density). C_S is a few tens of fF against C_G's pF, so
the poles lie a decade and more apart. Lifted reference: the pin node P (C_P: XNRC's gates and
vcs) feeds t (C_t) through R = XRL,

```
i = v_t ( s^2 C_t C_P R + s (C_t + C_P (1 + g_b R)) + g_b ),
Q = sqrt(g_b R C_t C_P) / (C_t + C_P (1 + g_b R))  <=  sqrt(g_b R / (1 + g_b R)) / 2  < 0.5
```

for any C_P: it cannot peak. vbni replica: vbni (C_V, the input cascodes' gates) over li (C_L);
XNIC's a = gm + gds and b = gm + gmbs + gds over XNIB's g_ds and gm_nib (in triode),

```
v_vbni / i = (b + g_ds + s C_L) / ( s^2 C_V C_L + s (C_V (b + g_ds) + a C_L) + a g_ds + b gm_nib ),
Q  <=  sqrt( (a g_ds + b gm_nib) / (a (b + g_ds)) ) / 2  = 0.25 at tt, for any C_V / C_L.
```

| loop | nodes (C) | g_b, g_c at -10 / +10 uA (uS) | Q, tt (hand) | peaking (dB), tt / ss / ff / ss 85 C |
|---|---|---|---|---|
| receivers (x) | IX 1.6 pF, rx 49..69 fF | 138, 257 / 245, 642 | 0.13 / 0.13 | 0.002 / 0.003 / 0.001 / 0.001 (+10 uA; 0 at -10) |
| receivers (y) | as x | as x | as x | 0.002 / 0.003 / 0.001 / 0.001 (+10 uA; 0 at -10) |
| folds (x; y alike) | fx 0.8..0.9 pF, rfx 25..35 fF | 122, 321 / 69, 128 | 0.12 / 0.13 | 0.007 / 0.010 / 0.004 / 0.005 (-10 uA; 0 at +10) |
| reference | IBIAS 0.23 pF, t 11.4 pF, R 20 kOhm | 194 (g_b R = 3.9) | 0.26 (poles 2.7, 35 MHz) | 0 at every corner |
| vbni | vbni 0.70 pF, li 8 fF | a 85, b 101, XNIB 8.7 + 15.4 | 0.05 (line pole 4.8 MHz) | 0 at every corner |
| feed | g 1.8 pF, xp 92 fF | 52.5, 29.8 (XPC's body at its source) | 0.30 | 0 at every corner |
| e1 | e1 0.51 pF, s1 21 fF | 55, 197 | 0.11 | 0 at every corner |

Peaking: the CI run of 2026-12-25 on 0482e8f at tt, ss and ff and the slow-hot crossings run on
6e18aab at ss 85 C, extr. core; with the start sinks at L = 1 the signoff sim run on 4fb71b6
read the same at the three corners, and the slow-hot run on 4fb71b6, given in the table, 0.005
dB on the folds where the crossings run read 0.004 (in the loops runs on 3f12d59, before the
returns and vbp's diode changed, the same loops read up to 0.009 dB on the receivers and 0.024
dB on the folds). Q: hand estimates from the operating point of a scratch run at tt on 3f12d59
(gm, gmbs, gds, cgg, css, cdd and the junctions of each device on the node, the bench's 0.5 pF
and the wire loads), inputs at -10 / +10 uA, but the reference's t: the cgg of every gate on t,
tf and vns joined, in a scratch op at tt on 4fb71b6; the fold's diode carries 15 uA at Ix =
-10 uA and 5 uA at +10. The receivers' Q
hardly moves with their current: g_b and g_c grow together and C_S with them. The small figures
above zero are not the loops' own: they peak at 0.7..1 MHz, where the vbp line (22 pF, 100 uS on
3f12d59; about 1.7 times that gate and 1.75 times that gm now, rqm_bias's header) has its pole
and the signal, coupled into vbp through the static sources' gate-drain capacitance, moves them
(200 pF more on vbp took them to 0.2 MHz and 0.003 dB, a scratch run at tt on 3f12d59). The
bench sees a loop that loses its damping: in scratch runs at tt, 2 pF more on rx read 1.57 dB
(Ix = -10 uA), on rfx 3.9 / 5.5 dB, on s1 6.1 dB; 5 pF on li read 0 dB, as the bound says. One
reading the bench needs: the input cascodes' gate line vbni follows the signal above its 4.8 MHz
pole (at 20..50 MHz by 39..54 % of a copy cascode's source swing), so a copy's current read from
its cascode's source voltage alone misreads it (doc/failures.md, "Bench: a copy's current read
from its cascode's source").

## Noise (an estimate)

An estimate from ngspice's .noise at a DC operating point (benches/noise.sp, sheet run on
6e18aab, tt 1.80 V 27 C, extr. core); no other corner was run. The analog path has no clocked
element (once READY is high the sequencer's clock gate is closed and its flops stop switching;
only the gate cell still sees CLK), so the DC estimate stands for the awake analog path; ngspice
has no periodic noise analysis, and the sequencer and any clock coupling are not in it. The
output is the termination current, read through a noiseless 1 V/A current-controlled source in
the ammeter's branch.

| operating point | at 1 kHz | at 100 kHz | 1 Hz..1 MHz | full scale 3.54 uA rms over it |
|---|---|---|---|---|
| zero input | 47.1 pA/rtHz | 8.8 pA/rtHz | 8.4 nA rms | 52.4 dB |
| Ix = 0, Iy = 10 uA | 53.0 pA/rtHz | 9.7 pA/rtHz | 9.3 nA rms | 51.6 dB |

The 1 kHz figure is mostly flicker noise (the density falls about fivefold by 100 kHz). It is
the multiplier's own output noise, so in a lock-in use it lands in the demodulated band
directly, whatever the carrier; the lock-in's output bandwidth sets how much of it counts. The figures include the bench's own
sources: the 10 MOhm returns of IX, IY and IBIAS (about 41 fA/rtHz each into their pins) and
the termination resistor.

## Verilog-A model

model/rqm.va is a behavioural model of the macro's awake signal path, for system simulation: it
is continuous-time, has no PD, CLK or READY, and is fitted over Ix and Iy in -10..+10 uA. Ports
IX, IY, IOUT, VSSA; Ib is its parameter ib (10 uA), not a pin. As the file writes it, with Ix
and Iy the currents into the pins:

```
pins     V(IX) = vx0 + 2 rx px (sqrt(1 + Ix/px) - 1)         the receiver diode's square law:
         V(IY) = vy0 + 2 ry py (sqrt(1 + Iy/py) - 1)         rx its slope at Ix = 0, px its
                                                             current there; on the tangent
                                                             below 1 + I/p = 0.1; cx, cy to VSSA
product  Ip = S1 - S2 + R
         S1 = g (Ix+Iy)^2 / (8 ib) + ecu (Ix+Iy)^4 / (16 ib ifs^2)     squarer 1's excess
         S2 = g (Ix-Iy)^2 / (8 ib) + ecu (Ix-Iy)^4 / (16 ib ifs^2)     squarer 2's excess
              (S1 - S2 = g Ix Iy / (2 ib) + ecu Ix Iy (Ix^2 + Iy^2) / (2 ib ifs^2))
         R  = ioff + fx Ix + fy Iy + (exx Ix^2 + eyy Iy^2) / (2 ib)
              + (exxy Ix^2 Iy + exyy Ix Iy^2) / (2 ib ifs)             offset, feedthrough,
                                                                       squarers' mismatch
output   Iout = P(s) [A1(s) S1 - A2(s) S2 + A0(s) R]
         P  = 1 / (1 + s/(wo qo) + s^2/wo^2), wo = 2 pi fo             the shared pole pair
         Ai = (1 - s tai) / (1 + s tai), ta0 = (ta1 + ta2) / 2         each squarer's path
```

Ix and Iy are read after each pin's own pole (its small-signal resistance rx / sqrt(1 + I/px)
against cx and whatever the driver adds). The product is split into the two squarers' excess
currents, each through its own path to IOUT (A1: squarer 1's, through the output's NMOS mirror;
A2: squarer 2's, straight out), and then the pole pair both share. So the small signal takes
the path of the squarer that carries it: at Iy = 10 uA, all of it through squarer 1 at
Ix = +10 uA, all through squarer 2 at Ix = -10 uA, half through each at Ix = 0, and the model's
delay moves with Ix as the transistors' does. With ta1 > ta2 the squarers' Ix^2 terms, equal and
opposite at DC, stop cancelling as the frequency rises: that is the macro's second harmonic at
1 MHz, and the model has it (below). The low-frequency delay of path i is 2 tai + 1/(2 pi fo qo),
plus the pin's. The full-scale gain, the product part of the output at the four full-scale
corners over 5 uA, is g + 2 ecu (row model_gain). The pin law rises with its current at any
current (slope rx/sqrt(1 + I/p), and rx/sqrt(0.1) on the tangent), so a resistive driver or an
input beyond full scale has one DC solution.

**Fit, and what it is judged on.** measure/fit.py fits every parameter at each corner, in the
same command bench that uses it (scripts/model_bench.py, benches model and lockin), from runs of
the transistors (rqm_core awake, the squarer extracted, the other blocks as schematics, the
enables from tie cells; benches/model_tr.sp) that hold none of the points the model is judged
on: a 6 x 6 DC grid with Ix and Iy each at -9.5, -5.7, -1.9, 1.9, 5.7, 9.5 uA (measure.fit
refuses a fit grid with a point on the 21 x 21 grid), and six ac runs from 10 kHz to 1 GHz (Ix
driven at Ix = -10, 0, +10 uA with Iy = 10 uA, the ac bench's three points, then Iy driven
likewise). From the grid, a linear least-squares fit of the product terms to the termination
current at the pins' own currents (the bench's 10 MOhm share included), and a least-squares fit
of each pin's square law; from the ac runs, each pin's capacitance from its admittance beyond
the bench's source up to 10 MHz, then fo, qo, ta1 and ta2 by a least-squares fit of the macro's
output current, normalised to its 10 kHz value, up to 30 MHz, each run's paths weighed at its
operating point. The model bench then runs the transistors on the 21 x 21 grid
(benches/model_trgrid.sp) and the fitted model on the same grid (benches/model_va.sp): row
model_agreement is the worst point, out of sample; the fit's own residual on its 36 points is
printed apart (fit_resid_pct_fs, row model_fit_residual, reported). The run leaves the .model
card (rqm_fit.sp), fit.txt and grid.csv in its folder.

Runs behind every figure of this section but those that name another: the model bench of the
CI run of 2026-12-25 on 0482e8f, once at each corner (its command.log and fit.txt beside
values.csv): the **model** fitted to and run against the **extr. core**; the transistor
columns are the extr. core in the same runs.

| figure | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C |
|---|---|---|---|
| agreement on the 21 x 21 grid, out of sample (%FS; row model_agreement <= 0.5) | 0.0587 | 0.0577 | 0.0657 |
| fit's own residual on its 6 x 6 grid (%FS; row model_fit_residual) | 0.0223 | 0.0215 | 0.0264 |
| the ideal equation against the transistors, same grid (%FS, from grid.csv) | 0.541 | 1.630 | 1.850 |
| full-scale gain g + 2 ecu (row model_gain, 0.97..1.03) | 0.9990 | 1.0164 | 0.9868 |
| g; ecu | 0.9989; 0.004 % | 1.0213; -0.242 % | 0.9835; 0.168 % |
| ioff (nA) | 1.16 | 1.41 | 0.90 |
| fx, fy (A/A) | 6.7e-8, 4.4e-8 | -3.7e-5, -3.7e-5 | 3.3e-5, 3.3e-5 |
| exx, eyy | -0.025 %, -0.024 % | -0.033 %, -0.031 % | -0.021 %, -0.019 % |
| exxy, exyy | -0.036 %, -0.035 % | -0.035 %, -0.034 % | -0.039 %, -0.039 % |
| vx0 = vy0 (V); rx = ry (kOhm); px = py (uA) | 0.740; 5.00; 19.50 | 0.778; 4.88; 18.56 | 0.698; 5.20; 19.78 |
| pins' law, worst error on the fit grid (mV) | 0.106 | 0.082 | 0.128 |
| cx, cy (pF) | 1.03, 1.01 | 1.04, 1.02 | 1.01, 0.99 |
| fo (MHz); qo | 28.37; 0.628 | 30.05; 0.626 | 26.81; 0.640 |
| ta1, ta2 (ns) | 6.82, 1.52 | 6.74, 1.54 | 7.29, 1.62 |
| ac fit, worst up to 30 MHz (dB; degrees) | 0.99; 7.43 | 0.86; 7.79 | 1.11; 7.54 |
| bandwidth, worst of Ix = -10, 0, +10 uA: transistors / model (MHz) | 12.14 / 11.29 | 11.58 / 10.76 | 12.37 / 11.54 |
| delay at 1 MHz, transistors, Ix = -10 / 0 / +10 uA (ns) | 20.9 / 22.6 / 29.7 | 21.0 / 22.0 / 29.0 | 21.4 / 23.6 / 31.2 |
| delay at 1 MHz, model, Ix = -10 / 0 / +10 uA (ns) | 22.9 / 24.9 / 28.8 | 22.6 / 24.3 / 28.0 | 23.7 / 26.0 / 30.3 |
| thd case (Ix 1 MHz 8 uA peak, Iy 10 uA): THD, transistors / model (%; rows model_thd_transistors, model_thd) | 1.112 / 0.815 | 1.012 / 0.766 | 1.239 / 0.903 |
| thd case: H2, transistors / model (%) | 1.086 / 0.811 | 0.976 / 0.759 | 1.216 / 0.899 |
| thd case: H2's phase against the fundamental, transistors / model (degrees; rows model_h2_phase_transistors, model_h2_phase) | 267.1 / 272.0 | 267.6 / 272.0 | 266.9 / 271.9 |
| thd case: H3, transistors / model (%) | 0.238 / 0.081 | 0.265 / 0.096 | 0.237 / 0.086 |
| pins' least slope, +-40 uA and the 1 kOhm driver (kOhm; row model_pin_beyond_fs >= 1) | 2.74 | 2.79 | 2.68 |
| IX from 0.9 V through 1 kOhm: pin current (uA), pin (V) | 33.54, 0.866 | 25.07, 0.875 | 42.56, 0.857 |

At slow-hot (ss, 1.62 V, 85 C, passives high: `--corner ss_1v62_m20c --at temp=85`, one model
bench run on 547dfd9, the netlists of 3f12d59, not a corner of CI and not rerun on this
release's netlist) the model agreed within 0.0968 %FS (fit residual 0.0370 %FS), full-scale
gain 0.9818 (g 0.9694, ecu 0.62 %), ioff 9.12 nA, exx -0.100 %; bandwidth 10.33 / 9.45 MHz
(transistors / model), delay at 1 MHz 24.1 / 25.9 / 33.9 ns against the model's 26.7 / 28.7 /
32.9 ns, THD 1.251 / 0.896 % with H2 at 265.9 / 271.0 degrees.

Delays are read from the phase of the macro's own output current (the 0 V ammeter at IOUT) per
A of drive, against the drive, in the Ix-driven ac runs; THD and the H2 phase (phi2 - 2 phi1 of
the cosine series, measure.thd) from 4 periods after 3 us of the termination current, as the thd
bench measures them. The transistors' thd case in the model bench is the thd bench's deck with
its 0 V ammeters: its THD at tt, 1.112 %, is the thd bench's own in the same CI run (1.1115 %,
H2 1.086 % at 267.1 degrees).

**Where it departs from the transistors:**
- Delay and the second harmonic. The model's delay at 1 MHz rises with Ix as the transistors'
  does, but by less: +5.9 ns from Ix = -10 to +10 uA at tt against +8.8 ns, and 2.0 / 2.3 /
  -1.0 ns off at Ix = -10 / 0 / +10 uA. At Ix = 0 the model's chain is the mean of its two
  paths, while the transistors' chain (their delay less the driven pin's, read by a script
  from the pin's voltage in the ac record, tr_ac.dat, of the model bench run on 547dfd9: 9.9 /
  14.8 / 22.9 ns) is 1.6 ns faster there than the mean of its ends: each squarer at s = 10 uA,
  against one at 20 uA at the ends. So its H2 in the thd case is about 75 % of the
  transistors' (0.811 against 1.086 % at tt) at nearly the same phase (272 against 267
  degrees), and its H3 about a third; a delay that moves with each squarer's current was
  tried in a script on the tt ac record of that run and took the Ix = 0 error to 1.0 ns, but
  left Ix = -10 uA 1.7 ns off; it is not in the model (design review R27, open).
- Bandwidth 7 % low (11.29 against 12.14 MHz at tt; the table), from the fit's balance between
  the three operating points' shapes up to 30 MHz (worst 0.86..1.11 dB, 7.4..7.8 degrees).
- No noise, no mismatch (the nominal part at each corner), no supply or temperature inside (one
  card a corner), no power-down or wake-up. Outside -10..+10 uA the product's polynomial is
  extrapolated: the model converges there (the pins rise, +-40 uA and the 1 kOhm driver above)
  but its output there is not the macro's.

**Use.** `make model` compiles it with OpenVAF to build/model/rqm.osdi. In ngspice, load it
before the netlist is parsed, and give each instance (an N device) a .model card of type rqm:
the defaults are the ideal macro, and a corner's fitted card is the rqm_fit.sp that a model or
lockin run leaves in its folder:

```
.control
pre_osdi build/model/rqm.osdi
.endc
* a fitted card: .model rqm_fit rqm + g=... + ioff=... (or a card of your own)
.include rqm_fit.sp
n1 IX IY IOUT 0 rqm_fit
```

## Layout

![the drawn squarer core](rqm_squarer_layout.png)

The squarer core, drawn by layout/rqm_squarer.py (klayout.db; `make layout` draws the GDS, never
committed, and this picture): the stack and four loops, 148 fingers of nfet_01v8_lvt W 0.9 L 4
um in ten rows in common centroid, 22 dummy fingers (one at each row end, two spares in the
middle), a p+ guard ring on VSSA; 93.89 x 52.86 um (4963 um2, the budget 10000 um2;
layout/rqm_squarer.py's printout in the CI run). The analog blocks other than the squarer are
not drawn yet: their figures carry estimated wire loads (ip/rqm_input.sp and ip/rqm_output.sp,
about 150 fF on each of nine nets; ip/rqm_core.sp and ip/rqm_top.sp for the nets between
blocks). The sequencer is placed and routed by the OpenROAD flow on a 60 x 60 um die
(flow/config.mk; 63 logic cells, 654 um2, in the CI run's flow); no figure here is from its
extracted layout.

Matching. Every position mirrored through the array's centre holds the same device, so each
device's paired fingers centre on it and linear gradients cancel for all ten at once. A loop
device's fifteenth finger pairs through the centre with its loop partner's (TN3 with TN4, TN5
with TN6, TN7 with TN8, TN9 with TN10), so each loop and each squarer's four loop devices
centre exactly; a lone loop device sits 0.39..0.59 um off (its odd finger's offset / 15). Left
to right, every position holds the twin of its mirror (TN3 for TN7, the stack for itself), and
the twin tracks (a1 and a2, b1 and b2, c1 and c2) change places at the middle, one on a
metal-1 jump, the other over it on metal 3, so each twin sees its twin's neighbours.
tests/test_placement.py (in `make test`) reads the fingers from the drawn GDS, names each by
the nets its terminals reach, and holds every device's centroid within 0.6 um of the array's
centre, every group's (the stack pair, each loop, each squarer's loops, all ten) within
0.01 um, and a dummy at both ends of every row; a planted case with one finger moved
(tests/cases/placement_moved_finger.patch) must fail it.

| placement, drawn GDS (tests/test_placement.py) | before (3f12d59) | this layout |
|---|---|---|
| a lone device, largest centroid offset | 0.735 um (TN3, TN7) | 0.593 um (TN9, TN10) |
| each loop (TN3 + TN4, ...) | 0.52..0.58 um | 0.000 |
| squarer 1's loops against squarer 2's | 0.51 um apart in y | 0.000 |
| stack pair, all ten | 0.000 | 0.000 |

Twin nets, extracted wiring (fF; bench twincap of signoff/rqm_squarer.toml, from Magic's
extraction, capacitance only; "before" is the same bench's reading of commit 3f12d59's
extraction):

| net | total before | total now | largest coupling now | to VSSA now | coupling to m before / now |
|---|---|---|---|---|---|
| a1 | 151.9 | 155.7 | 50.5 (b1) | 53.4 | 34.6 / 30.9 |
| a2 | 154.4 | 155.2 | 50.4 (b2) | 53.2 | 22.1 / 30.2 |
| b1 | 151.7 | 159.7 | 50.5 (a1) | 33.0 | 3.5 / 4.2 |
| b2 | 155.9 | 159.3 | 50.4 (a2) | 32.9 | 4.9 / 5.1 |
| c1 | 137.8 | 140.3 | 55.6 (d) | 21.9 | 2.0 / 2.9 |
| c2 | 139.2 | 140.2 | 55.5 (d) | 21.8 | 4.1 / 2.9 |

The twins' totals now differ by at most 0.29 % (2.7 % before), and every coupling of a twin
differs from its twin's counterpart by at most 0.66 % of the pair's total (8.1 % before,
a1-m against a2-m): row twin_coupling, at most 3 % (its reason in the configuration). The
crossings cost b and c a little coupling to the other squarer's nets (b1-c2 7.1 fF, a1-b2
6.1 fF, against 1.8 and 3.2 fF) and the core 827 fF of wiring in all (803 fF before).

Runs behind these figures: the placement table is tests/test_placement.py's reading on 0f51147
(branch helper/layout; the test runs in `make test` and passed in the CI run of 2026-12-25 on
0482e8f, which prints no figures of it); the twin nets' totals, largest couplings and couplings
to VSSA, twin_total 0.286 % and twin_coupling 0.657 % are the twincap bench of the same CI run
(the figures of the run on 0f51147 to the digit printed); the couplings to m, the crossings'
couplings and the 827 fF of wiring in all are from the signoff run of signoff/rqm_squarer.toml
on 0f51147, whose netgen LVS matched ip/rqm_squarer.sp (14 devices, 8 ports). In the CI run
signoff/rqm_squarer.toml ended SIGNOFF PASS: lvs, pex, drc, its rows (squarer_curvature 0.050 /
0.145 / 0.055 % FS and squarer_k 1.064 / 1.078 / 1.055 at tt / ss / ff, extracted core, the
same as the previous layout's to the third digit; twin_coupling 0.657 %), its goal and its
planted fault (a loop finger wired to the other squarer, caught by LVS); the drawn core is
93.89 x 52.86 um, 4963 um2. This extraction stands for the schematic squarer in every extr.
core figure of this sheet but those of the runs on 3f12d59 and 547dfd9 (the loops runs' hand
estimates, the model's slow-hot figures), which ran the previous layout (803 fF of wiring).

## Open items

What signoff/pending lists (CI prints it after the sign-off runs; none of it is a locked row,
and both configurations ended SIGNOFF PASS in the CI run of 2026-12-25 on 0482e8f), and the
points the design review's last table (R24..R36, doc/design_review.rst) marks open:

- **Offset sigma** (signoff/pending, offset-sigma; design review R25, R32): out of reach after
  five recorded attempts (doc/failures.md). Best figure: 0.228 uA at ss 1.62 V -20 C on 200
  fixed seeds (mc-yield run on 9190767; 97 % pass, so a fresh set of 40 seeds meets
  mismatch_yield with probability 0.88), 0.228 uA and 39 of 40 on CI's seeds; at slow-hot
  0.188 uA (99 %), under the 0.2 uA design target. Why: the budget is 212.7 nA at ss cold, 92 %
  of its variance on signal nodes whose poles already set the ac bench's cases at slow-hot
  (10.31 MHz against the 10 MHz row); the static sources took what area their wake and node c
  allow, and with all static shares gone the budget would still be 204.3 nA, about 0.22 uA
  ([offset budget](#offset-budget)). The attempts: 1..3 the copies' area (the pin pole), the
  folds' area (the fold pole), native followers (product error, supply); 4 the static sources
  at four times their area (vbp's wake); 5 the returns at three times their area, kept, and the
  squarer's devices at 1.56 times their area (the slow-hot bandwidth), not kept.
- **Bandwidth at slow-hot against its design target** (signoff/pending,
  bandwidth-slowhot-target; design review R36, open): the locked row is met, the design target
  missed: the ac bench's worst case at slow-hot is 10.31 MHz with the estimated wire loads,
  against the 11 MHz target (row bandwidth_slowhot holds 10 MHz); the pin pole at Ix = -10 uA
  (12.6 MHz) sets it ([design notes](#the-input-pole-and-the-wire-loads)). The loads stand in
  for the drawn input and output: they go when rqm_input and rqm_output are drawn, and ac and
  thd at slow-hot then run on the extracted core.
- **Modes** (signoff/pending, modes; design review R34, R35, open): not built yet. The trimmed
  offset (TRIM[5:0], a 31-cell sign-magnitude DAC, with its code and sign) and the high-gain
  input range (RANGE, the x receiver at 2.5 uA), with their rows, faults, the sequencer's latch,
  the model and this datasheet.
- **The model's delay against Ix** (design review R27, open): the model's delay at 1 MHz rises
  by 5.9 ns from Ix = -10 to +10 uA against the transistors' 8.8 ns (tt, CI run of 2026-12-25
  on 0482e8f), so its H2 in the thd case is about three quarters of theirs (0.811 against
  1.086 %; [Verilog-A model](#verilog-a-model)).

## How this sheet is made

`make sheet` (mk/sheet.mk, run once, outside CI) runs, with
`signoff sim signoff/romquadmult.toml ...`, one ngspice thread a run, the wake record and then
the lock-in bench on one core beside the rest on the other. It needs the model compiled
(`make model`) besides the sequencer and the drawn core.

| folder | benches | corner, samples | what the sheet takes |
|---|---|---|---|
| build/sheet/tt | dcgrid, squarer, sqinv, acsweep, noise | tt_1v80_27c | dc_transfer.png, grid_error.png, k_inversion.png, bandwidth.png, noise figures |
| build/sheet/wake | wakerec (the wake bench's first case) | tt_1v80_27c | wake.png |
| build/sheet/thd | thdamp, thdamp100k, `--at amp=2u,4u,6u,8u,10u` | tt_1v80_27c | thd.png |
| build/sheet/mc | mc, 40 fixed seeds | ss_1v62_m20c | mc_offset.png |
| build/sheet/lockin | lockin (command bench: the transistors' grid and ac, the fit, the record on the model) | tt_1v80_27c | lockin.png, the lock-in figures |

then `build/venv/bin/python scripts/plots.py build/sheet doc`, which draws the PNGs and writes the
figures it quotes to build/sheet/figures.txt (`--only CURVE ...` draws some alone). The PNGs in
doc/ (but rqm_squarer_layout.png, from `make layout`) are generated files, committed with this
target as their generator. The design benches sqinv, acsweep, thdamp, thdamp100k, noise and
wakerec are plain decks in benches/ with entries in signoff/romquadmult.toml and no rows: they
gate nothing, and CI does not run them.

The sheet run of this text: one whole `make sheet` of 2026-12-25 at commit 6e18aab (whose analog
netlist is that of 0482e8f). It exited 0, every run passed and every curve was drawn; by its
folders' times the simulations ran from 06:02:56 to 06:10:58 UTC (no timer was kept): on one
core wakerec took about 4 min 26 s (trtol = 1, 2 ns step, the clock gated after READY) and
lockin about 2 min 24 s after it; on the other the tt group took about 4 min 52 s, then the thd
group (ten runs) and mc (40 samples at ss), and the plots were written at 06:11:02. Its figures
agree with the CI run of 2026-12-25 on 0482e8f wherever both exist, to the digits printed:
dcgrid 0.5413 % FS at tt, squarer k 1.0635 and curvature 0.050 % FS, THD 1.1115 % at 8 uA and 1
MHz and 0.1148 % at 100 kHz (thdamp, thdamp100k against thd, thd100k), acsweep's Ix = -10 uA
point 12.16 MHz against the ac bench's, mc's 40 offsets one for one (sigma 0.228 uA, 0.975),
lock-in -0.444 % with the same fitted card, and wakerec's case settling at 1.304 us with READY
at 1.792 us as the wake bench's first case at tt. The tt group also ran dcgrid at tt with the
slow-hot row's 85 C (signoff sim printed it as product_error_slowhot "at tt_1v80_27c temp=85",
1.96 % FS, though the row names the ss corner): that is not slow-hot, and no figure of this
sheet is taken from it. Every PNG of doc/ but the layout's was drawn in that run
(k_inversion.png came out byte for byte as before: the squarer's extraction and its bench gave
the same curve). Since, vbp's start sinks went to L = 1 (4fb71b6): wake.png and its caption were
redrawn from the wakerec run on 4fb71b6 (`scripts/plots.py build/sheet doc --only wake`); the
other curves' benches run awake with the start legs off, and the noise bench rerun at tt on
4fb71b6 printed the sheet run's noise figures to the digits quoted (47.1 / 53.0 pA/rtHz at
1 kHz, 8.44 / 9.25 nA rms).
