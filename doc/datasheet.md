# romquadmult datasheet

Four-quadrant current-mode multiplier hard macro on SKY130, built on the MOS square-law
translinear squarer: the synchronous demodulator of a sensor readout channel.

```
Iout = Ix * Iy / (2 Ib)      Ix, Iy in -10..+10 uA, Ib = 10 uA, full scale +-5 uA
```

- Two current inputs, one current output into a 1 pF, 5 kOhm termination returned to 0.9 V.
- Every analog device is a kit transistor, resistor or capacitor; no amplifier, no feedback loop.
- Power-down leaves only leakage (1.5 nA of VDDA at ff 1.98 V 85 C); a sequencer on a 32 MHz
  clock (synthesised, placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd) wakes the
  macro and raises READY after a fixed count (57..58 clocks).
- The squarer core is drawn (layout/rqm_squarer.py, 92.5 x 52.9 um) and simulated as its
  extracted netlist in every bench that holds it.
- A Verilog-A model of the signal path (model/rqm.va, OpenVAF), fitted to the transistors at
  each corner, for system simulation.

How to read the figures. Every figure names the run that made it and its netlist.

Netlists: **extr. core** = the squarer as its drawn core extracted (capacitance only), the other
analog blocks as their hand-written schematics with estimated wire loads, and, in the benches
that hold the sequencer (func, wake, pd, wakerec), the sequencer at transistor level as the SPICE
view of a gate netlist: in every such figure here, its earlier netlist synthesised by Yosys
alone, not the OpenROAD flow's netlist the sequencer now has (marked [^yosys]);
**schematic** = every block as its schematic; **model** = the Verilog-A model (model/rqm.va)
with its parameters fitted, in the same run, to the transistors (extr. core, sequencer replaced
by tie cells) at that corner; **flow netlist** = the sequencer's routed netlist from the stock
OpenROAD flow (flow/), in logic simulation.

Runs:
- **f532139 runs**: `signoff sim BENCH --corner C` of 2026-12-24 on commit f532139, one run a
  bench and corner, and for the squarer block's own rows `signoff run signoff/rqm_squarer.toml`
  (the figures of README.md's results table).
- **model runs**: `signoff sim` of the model and lockin benches at the three corners on branch
  helper/model, 2026-12-24, design as in commit f532139; the table takes its ss and ff
  figures, and its tt figures agree with the sheet2 runs.
- **sheet2 runs**: `signoff sim signoff/romquadmult.toml lockin --corner tt_1v80_27c` and
  `... model --corner tt_1v80_27c` of 2026-12-24 on commit 28bef0d (branch sheet2; ip/ and
  layout/ differ from f532139 in comments only); lockin.png is drawn from the first.
- **seq and flow runs**: `signoff sim` of the seq and flow command benches of 2026-12-24 in a
  checkout of main after the sequencer's merge (RTL as in commit 46516c7, unchanged since).
- **sheet runs**: this sheet's own runs by `make sheet` (mk/sheet.mk) at tt_1v80_27c (and mc at
  ss), from which every curve but lockin.png is drawn; they are listed under
  [How this sheet is made](#how-this-sheet-is-made).

[^yosys]: The sequencer in these runs is the SPICE view of its earlier netlist: the RTL as of
    commit f532139, synthesised by Yosys alone (scripts/seq_synth.tcl, since retired). The
    sequencer now has the RTL of commit 46516c7, synthesised, placed and routed by the OpenROAD
    flow (commit 672bc28). These figures stand until the func, wake and pd benches are run
    again on the flow's netlist; no figure of such a rerun is in this sheet.

Contents: [pins](#pins) - [block diagram](#block-diagram) - [design equation](#design-equation)
- [electrical characteristics](#electrical-characteristics) - [curves](#curves) -
[power-down and wake-up](#power-down-and-wake-up) - [noise](#noise-an-estimate) -
[Verilog-A model](#verilog-a-model) - [layout](#layout) - [open items](#open-items) -
[how this sheet is made](#how-this-sheet-is-made)

## Pins

The macro is `rqm_top` (ip/rqm_top.sp): the analog core `rqm_core` (ip/rqm_core.sp) and the
sequencer `rqm_seq` (rtl/rqm_seq.sv; synthesised, placed and routed on sky130_fd_sc_hd by the
stock OpenROAD flow, flow/, `make seq`).

| pin | dir | domain | what it is |
|---|---|---|---|
| IX | in | VDDA | current input x, -10..+10 uA into the pin (the pin sits at 0.68..0.78 V awake over that range, dcgrid at tt; clamped to VSSA in power-down and until en_in) |
| IY | in | VDDA | current input y (the demodulator's reference), -10..+10 uA; its copies are scaled 31/32 inside (see Design equation) |
| IBIAS | in | VDDA | bias reference, 10 uA into the pin (0.81 V at tt); the reference diode stays biased by IBIAS in power-down |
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
| rqm_bias | ip/rqm_bias.sp | cascoded mirrors from IBIAS; 10 uA PMOS feed into the stack (d); bias lines; start legs on en_fast; power-down switches and gate-discharge clamps |
| rqm_input | ip/rqm_input.sp | per input a 20 uA pedestal and a cascoded NMOS receiver diode; a half-size NMOS fold for the sign; cascoded NMOS copies draw +-(x + r y) and +-(x - r y) out of the four loop nodes, r = 31/32; one static return a node; pin clamps until en_in |
| rqm_squarer | ip/rqm_squarer.sp | the shared stack TN1 over TN2 (14 fingers each) and four loops TN3..TN10 (15 fingers each), nfet_01v8_lvt W 0.9 um L 4 um a finger; drawn in common centroid |
| rqm_output | ip/rqm_output.sp | 35 uA static sources into c1, c2; pfet_01v8_lvt common gates hold c; squarer 2's excess straight to IOUT, squarer 1's through one cascoded NMOS mirror; zero output until en_out |
| rqm_seq | rtl/rqm_seq.sv | a PD flop and a release synchroniser, a 6-bit counter that holds at 56, a flop for each enable and for READY; READY ANDed with en_bias, en_in and en_out |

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
below. Written against
the macro's Ib (k = 1 is the ideal gain Ix Iy / 2 Ib), the scale is set by two fixed unit ratios,
equal on both squarers:

- the stack has 14 fingers and every loop device 15, so K_l / K_s = 15 / 14, Ib' = (15/14) Ib,
  and the product's gain falls by 14/15 (ip/rqm_squarer.sp);
- the input copies y at 31/32 of its receiver (x at 1:1), r_x r_y = 31/32 (ip/rqm_input.sp).

The whole chain is then Iout = chain x Ix Iy / (2 Ib), chain = k gin^2 gout (stages bench):

| corner | squarer k (squarer bench) | k in the macro | input gin | output gout | chain | source |
|---|---|---|---|---|---|---|
| tt | 1.064 | 1.056 | 0.978 | 0.993 | 1.001 | f532139 runs, extr. core |
| ss | 1.078 | 1.075 | 0.978 | 0.993 | 1.020 | f532139 runs, extr. core |
| ff | 1.055 | 1.042 | 0.977 | 0.993 | 0.986 | f532139 runs, extr. core |

k's spread over the corners, +2.0 / -1.4 %, is the whole of the chain's spread; the plan's
replica gain servo was tried and left out (Open items).

### Where it bends: inversion level, body effect, mobility degradation, Vds

![k against inversion level](k_inversion.png)

*k against the loop's inversion level. Sheet run sqinv, tt 27 C (no supply: the bench feeds the
squarer from ideal sources). The squarer copies are the drawn core extracted; the what-if copy (bodies on sources) is a schematic copy in
the bench and is no real device. IC is read from one finger's gm/Id (see below).*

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
4. **Vds.** In the macro rqm_output holds c at 1.17..1.41 V (1.29 V at tt, zero input), so the upper devices
   run at a Vds that is not TN1's (TN1's Vds is its own VGS); channel-length modulation then
   moves the upper current against the loop law. The triangles hold c at 1.2 V, the circles at
   V(d) (every upper device at TN1's Vds): k_1.2V - k_V(d) is +0.005 (+0.4 %) at Ib = 10 uA,
   +0.008 at 20 uA, and -0.039 at 0.25 uA, where V(d) is 0.88 V and c at 1.2 V gives the upper
   devices a much larger Vds than TN1's. L = 4 um keeps it small at the design point. The triangles
   stop at Ib = 20 uA, where V(d) reaches 1.48 V and c at 1.2 V would take the upper devices out
   of saturation.

The curvature left after the best gain, largest residual of the fit over s = +-2 Ib, is 0.05 %
FS at the design point (sqinv, c at 1.2 V, and the squarer bench, tt) against 3.4 % FS at
Ib = 0.25 uA, 0.9 % FS at 5 uA and 0.24..0.44 % FS at 20..160 uA (c at V(d)): the design point
sits near the least curvature of the range. Over the corners (squarer bench, rqm_squarer.toml, extracted core; f532139 runs) the
curvature is 0.050 / 0.145 / 0.055 % FS and k 1.064 / 1.078 / 1.055 (tt / ss / ff).

## Electrical characteristics

Limits are the specification's (signoff/romquadmult.limits.toml); "stretch" rows gate nothing.
Every figure is from the f532139 runs (**extr. core**) unless its row says otherwise; the bench
named is the deck in benches/, or for a command bench its script (scripts/). Rows marked
[^yosys] hold the sequencer as its earlier Yosys netlist.

| parameter | conditions | limit | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | bench, netlist, run |
|---|---|---|---|---|---|---|
| DC product error (%FS) | 21 x 21 grid, Ix, Iy -10..10 uA, of 5 uA | <= 3 | 0.39 | 2.19 | 1.77 | dcgrid, extr. core, f532139 |
| function (%FS) | whole macro with its sequencer: wakes, then five held products | <= 3 | 0.36 | 2.19 | 1.08 | func, extr. core[^yosys], f532139 |
| chain gain | product part of IOUT over Ix Iy / 2 Ib (stretch) | | 1.001 | 1.020 | 0.986 | stages, extr. core, f532139 |
| -3 dB bandwidth (MHz) | Ix to IOUT, Iy = 10 uA, worst of Ix = -10, 0, +10 uA | >= 10 (stretch 25) | 13.55 | 12.74 | 13.87 | ac, extr. core, f532139 |
| THD at 1 MHz (%) | Ix 8 uA peak, Iy = 10 uA, harmonics 2..9 | <= 1.5 (stretch 0.5) | 0.72 | 0.66 | 0.81 | thd, extr. core, f532139 |
| THD at 100 kHz (%) | as above at 100 kHz (stretch) | | 0.075 | 0.086 | 0.084 | thd100k, extr. core, f532139 |
| offset sigma (uA) | untrimmed, zero input, 40 fixed seeds | | | 0.259 | | mc, extr. core, f532139 |
| mismatch yield (share) | 40 seeds with offset within 0.5 uA and gain within 8 % | >= 0.95 | | 0.975 | | mc, extr. core, f532139 |
| saturation margin (mV) | least Vds - Vdsat of every saturated device, zero and four full-scale inputs | >= 50 | 98.8 | 63.1 | 63.7 | headroom, extr. core, f532139 |
| wake-up (us) | PD falls to IOUT within 1 % of settled, worst of three cases | <= 2 | 0.99 | 1.05 | 1.10 | wake, extr. core[^yosys], f532139 |
| READY (us) | PD falls to READY's rise | <= 2 | 1.74 | 1.81 | 1.84 | wake, extr. core[^yosys], f532139 |
| READY after settling (us) | READY less wake-up, least of three cases | >= 0 | 0.75 | 0.75 | 0.74 | wake, extr. core[^yosys], f532139 |
| input pin in rails (V) | lowest IX or IY voltage over the wake records, inputs live at +-10 uA | >= -0.1 | -0.001 | -0.001 | -0.002 | wake, extr. core[^yosys], f532139 |
| active current (uA) | VDDA, largest of zero and four full-scale inputs | <= 400 | 366.9 | | | idd, extr. core, f532139 |
| power-down current (uA) | VDDA, PD high, clock running, inputs live at +-10 uA | <= 1 | | | 0.0015 | pd, extr. core[^yosys], f532139 |
| sequencer current (uA) | VDDD in power-down, clock running (reported) | | | | 5.09 | pd, extr. core[^yosys], f532139 |
| squarer curvature (%FS) | squarer alone, after the best gain, s = -20..20 uA | <= 1 | 0.050 | 0.145 | 0.055 | squarer (rqm_squarer.toml), extracted core, f532139 |
| squarer k | as above (stretch) | | 1.064 | 1.078 | 1.055 | squarer, extracted core, f532139 |
| output noise at 1 kHz (pA/rtHz) | .noise estimate, zero input / Iy = 10 uA | | 48.4 / 54.5 | not run | not run | noise, extr. core, sheet run |
| output noise, 1 Hz..1 MHz (nA rms) | .noise estimate, zero input / Iy = 10 uA | | 8.6 / 9.5 | not run | not run | noise, extr. core, sheet run |
| model agreement (%FS) | Verilog-A model against the transistors on the 21 x 21 DC grid, worst point, of 5 uA | <= 0.5 | 0.075 | 0.075 | 0.084 | model (scripts/model_bench.py), model against extr. core; tt sheet2 run (0.0745; the model run at tt gave 0.075), ss and ff model runs |
| model full-scale gain | the fitted model's g + 2 ecu: the product part of the output at the four full-scale corners, over 5 uA | 0.97..1.03 | 1.0028 | 1.0220 | 0.9877 | model, fitted to extr. core; tt sheet2 run (as the model run at tt), ss and ff model runs |
| lock-in amplitude error (%) | 0.1 uA tone at 10 kHz under interference, 1000 reference periods, on the model (reported) | | -0.03 | +1.52 | -1.57 | lockin, model fitted to extr. core; tt sheet2 run (-0.0305; the model run at tt gave -0.03), ss and ff model runs |
| sequencer bench failures (count) | self-checking bench in Icarus, on the RTL and on the routed netlist at unit delay (logic: no corner) | 0 | 0 | | | seq (scripts/seq_bench.sh), RTL and flow netlist, seq and flow runs |
| sequencer unknown outputs (count) | outputs X or Z at a check after PD first rose, RTL and routed netlist (logic) | 0 | 0 | | | seq, RTL and flow netlist, seq and flow runs |
| sequencer setup slack (ns) | routed, at 32 MHz; Liberty slow ss 1.60 V -40 C and fast ff 1.95 V -40 C, 5 % derate, recovery included | >= 0 | 22.45 | | | flow (scripts/seq_flow_figures.py), flow netlist, seq and flow runs |
| sequencer hold slack (ns) | as above, removal included | >= 0 | 0.125 | | | flow, flow netlist, seq and flow runs |
| sequencer route violations (count) | left by the detailed router | 0 | 0 | | | flow, flow netlist, seq and flow runs |

The sequencer's rows are logic figures with no corner: the flow times its own two Liberty
corners (flow/config.mk: the kit has no Liberty at the macro's 1.62 V -20 C or 1.98 V 85 C; the
nearest slow one is 1.60 V -40 C, the fastest 1.95 V -40 C), and they stand in the tt column.

Not in the table: the bias lines' wake (biaswake bench, a design record: 1.09 / 1.35 / 1.02 us,
f532139 runs, extr. core) and the six crossed corners of doc/crossings.md (two open misses there:
Open items).

## Curves

All curves are drawn by scripts/plots.py from the records of `make sheet` (the sheet runs; the
lock-in record from a sheet2 run of the same command); each PNG names its bench, corner and
netlist in its footer.

### DC transfer and error over the grid

![DC transfer family and error over the grid](dc_transfer.png)

*Sheet run dcgrid, tt 1.80 V 27 C, extr. core: Iout against Ix at Iy = -10, -5, 0, +5, +10 uA
(dotted: the ideal Ix Iy / 2 Ib), and the error at every one of the 441 points in % of 5 uA
(largest 0.39 % FS in this run, as in the f532139 run). It grows towards the (+, +) corner:
the gain (1.0018 at tt) and the x and y feedthrough (+0.16 / +0.12 % FS, rqm_input's header,
from the bench's 10 MOhm pin terms); at ss the gain of 1.020 makes it 2.19 % FS (f532139 run).*

### Bandwidth against Ix

![bandwidth against Ix](bandwidth.png)

*Sheet run acsweep, tt, extr. core: the product's response from Ix to the termination current
at Iy = 10 uA, and its -3 dB point at nine Ix operating points: 13.55 MHz at Ix = -10 uA
rising to 14.80 at 0 and 15.61 at +10 uA (the f532139 ac runs: 13.55 / 14.80 / 15.61 at tt,
12.74 / 14.07 / 14.75 at ss, 13.87 / 15.18 / 16.30 at ff). The worst point is
Ix = -10 uA, where all of the product goes through squarer 2 and the x receiver carries its
least current (10 uA), so the pin's pole (0.5 pF of bench capacitance and the copies' gates)
is lowest; the termination's own pole is about 32 MHz at tt.*

### THD against amplitude

![THD against amplitude at 100 kHz and 1 MHz](thd.png)

*Sheet runs thdamp and thdamp100k, tt, extr. core: Ix = A sin(2 pi f t) for A = 2..10 uA peak,
Iy = 10 uA; harmonics 2..9 of the termination current over whole periods (measure/thd.py).
At 8 uA: 0.72 % at 1 MHz and 0.075 % at 100 kHz, as in the f532139 thd and thd100k runs; at
10 uA 0.92 % and 0.10 %. H2 dominates and grows with amplitude and about in proportion to
frequency (H2 0.69 % at 1 MHz, 0.071 % at 100 kHz, 8 uA): it is the unequal delay of two
signal paths (rqm_input's header: the fold path against the pin's), while the squarers'
curvature, which does not grow with frequency, is what is left at 100 kHz.*

### Wake-up with READY

![wake-up waveform with READY](wake.png)

*Sheet run wakerec, tt, extr. core, sequencer at transistor level as its earlier Yosys
netlist[^yosys]: PD falls at t = 0 with the inputs
live at (+10, +10) uA (the wake bench's first case alone, benches/wakerec.sp); Iout, PD and
READY. Within 1 % of its settled 5.02 uA at 0.97 us; READY at 1.79 us. Before en_out the
output stays near zero but dips to -1.15 uA at 0.24 us, as the bias starts (en_bias, en_fast);
at en_out (0.81 us) it peaks at 9.6 uA for a few tens of ns before settling. Both lie before
READY, which is why the output is valid only with READY high.*

### Monte Carlo offset

![Monte Carlo offset histogram](mc_offset.png)

*Sheet run mc, ss 1.62 V -20 C, 40 fixed seeds (signoff's), extr. core: the untrimmed zero-input
offset of each sample; dashed, the +-0.5 uA pass window. Mean -0.010 uA, sigma 0.259 uA; gain
error sigma 1.82 %; 39 of 40 pass (one at +0.61 uA), as in the f532139 mc run.*

### Lock-in record (from the model)

![lock-in record on the model](lockin.png)

*From the **model**, not from transistors: sheet2 run of the lockin bench, tt 1.80 V 27 C
(`signoff sim signoff/romquadmult.toml lockin --corner tt_1v80_27c`, 2026-12-24, commit
28bef0d), which first fitted model/rqm.va to the transistors at tt (extr. core) and then ran
the record on the fitted model; drawn from the run's lockin.csv and lockin_wave.csv. Left:
the termination current over three reference periods from 0.2 ms. Right: the tone's amplitude
recovered from the first N periods.*

The record (benches/lockin.sp, measured by measure/lockin.py): IX carries the sensor tone,
0.1 uA peak (1 % of the full-scale input) at 10 kHz, under interference: 3 uA at 50 Hz (30
times the tone), 2 uA at 23.3 kHz (20 times) and gaussian noise of 0.1 uA rms with a new value
every 5 us (trrandom, one fixed seed: every corner sees the same draw). IY is the reference, a
+-10 uA square at 10 kHz with 100 ns edges, in phase with the tone. Both come through the
bench's Norton sources, and IOUT drives the kit termination, as in every other bench. 100.2 ms
are simulated: two periods to settle, then 1000 whole reference periods are measured. The
demodulated output is the mean of the termination current over whole periods; a tone A gives a
mean of (Iref / 2 Ib)(2 / pi) A, so A = pi Ib mean / Iref.

The output (left) swings 2.5 uA peak to peak, nearly all of it the interference chopped by the
reference; the tone's own share is 0.05 uA peak. The recovered amplitude (right) is 49 % low
after 10 periods and 4.8 % high after 100, and after 1000 periods it is 0.09997 uA:
**lockin.amp_err_pct = -0.03 %** at tt (row lockin_error, reported, no limit). The model runs
give +1.52 % at ss and -1.57 % at ff (the table above).

What this figure is and is not:
- It is the model's, with the parameters fitted to the transistors at that corner (at tt: gain
  1.0028 at full scale, offset 0.73 nA; the [Verilog-A model](#verilog-a-model) below). It
  tells how the macro's fitted DC law and its fitted linear dynamics carry the record; a
  transistor-level run of 100 ms was not made.
- The model has no noise and no mismatch: the macro's own output noise (9.5 nA rms over
  1 Hz..1 MHz, [noise](#noise-an-estimate)) and a part's untrimmed offset (sigma 0.259 uA at ss)
  are not in it. An output offset does not average out: 1 nA of it is +3.1 % of this tone, and
  an offset of 0.26 uA would be about 8 times the tone's own mean output (0.032 uA). A lock-in
  use needs the offset trimmed or chopped away outside the macro.
- The figure is one noise draw. By estimate (not run over seeds), the bench's noise alone leaves
  about +-1.1 % (one sigma) on the amplitude after 1000 periods: 20 independent values a period,
  0.1 uA rms each. The fitted model's DC law evaluated on the same record without its noise (a
  calculation with measure.fit's product and the run's fitted card, not a simulation) gives
  +0.26 %: +0.28 % from the gain, +0.13 % from the constant terms (the offset's 0.73 nA less
  the Iy^2 term's 0.69 nA at Iy = +-10 uA), -0.15 % from the interference through the error
  terms. The rest of the -0.03 %, about -0.3 %, is the noise draw and the model's dynamics.
  At ss and ff the fitted full-scale gain is 1.022 and 0.988 (+2.2 % and -1.2 %), of the same
  sign as those corners' figures; their other terms were not taken apart here.

## Power-down and wake-up

**Contract.** PD high is power-down, asynchronous: it sets the sequencer's PD flop, which clears
every other flop at once, so all four enables and READY fall, the bias lines are clamped to
their off levels within 100 ns, IX and IY are clamped to VSSA and IOUT carries no current. **PD must be high while VDDA and VDDD ramp and
until both are within range**: the sequencer has no power-on reset, and PD high is what puts it
in a known state. Inputs may stay live through power-down (the pd and wake benches hold +-10 uA
on them). READY high means the output is valid; READY low, the output must not be used.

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
wake bench's third case: PD high for 50 ns after a settled wake). Settling (1 % of the final
output, worst of the three wake cases): 0.99 / 1.05 / 1.10 us (tt / ss / ff, f532139 runs,
sequencer as its earlier Yosys netlist[^yosys]), well before READY. The sheet's own record
(wakerec, tt, the first case, same netlist): settled at 0.97 us, READY at 1.79 us, 0.82 us
later. Note: the f532139 tt READY figure, 1.74 us, lies under the sequencer's own earliest
57 T = 1.781 us; the sheet run of the same case gives 1.792 us. That figure is unexplained
and stands until the wake bench is run on the flow's netlist. In logic simulation of the flow's
routed netlist (seq bench, Icarus at unit delay, seq and flow runs) READY rose 1.7825..1.8132 us
after PD fell, over 37 wakes at different clock phases.

Supply currents: VDDA 366.9 uA awake at tt (idd, largest over zero and the four full-scale
inputs); 1.5 nA in power-down at ff 1.98 V 85 C with the clock running and the inputs live (pd),
and the sequencer 5.09 uA from VDDD there (f532139 runs, extr. core, the sequencer as its
earlier Yosys netlist[^yosys]).

## Noise (an estimate)

An estimate from ngspice's .noise at a DC operating point (benches/noise.sp, sheet run, tt
1.80 V 27 C, extr. core); no other corner was run. The analog path has no clocked element
(the sequencer's clock keeps running while awake, but only its flops switch on it), so the DC
estimate stands for the awake analog path; ngspice has no periodic noise analysis, and the
sequencer and any clock coupling are not in it. The output is the termination current, read
through a noiseless 1 V/A current-controlled source in the ammeter's branch.

| operating point | at 1 kHz | at 100 kHz | 1 Hz..1 MHz | full scale 3.54 uA rms over it |
|---|---|---|---|---|
| zero input | 48.4 pA/rtHz | 9.0 pA/rtHz | 8.6 nA rms | 52.2 dB |
| Ix = 0, Iy = 10 uA | 54.5 pA/rtHz | 10.0 pA/rtHz | 9.5 nA rms | 51.4 dB |

The 1 kHz figure is mostly flicker noise (the density falls about fivefold by 100 kHz). It is
the multiplier's own output noise, so in a lock-in use it lands in the demodulated band
directly, whatever the carrier; the lock-in's output bandwidth sets how much of it counts. The figures include the bench's own
sources: the 10 MOhm returns of IX, IY and IBIAS (about 41 fA/rtHz each into their pins) and
the termination resistor.

## Verilog-A model

model/rqm.va is a behavioural model of the macro's awake signal path, for system simulation: it
is continuous-time, has no PD, CLK or READY, and is valid over the fitted range, Ix and Iy in
-10..+10 uA. Ports IX, IY, IOUT, VSSA; Ib is its parameter ib (10 uA), not a pin. As the file
writes it, with Ix and Iy the currents into the pins:

```
pins     V(IX) = vx0 + rx1 Ix + rx2 Ix^2,   V(IY) = vy0 + ry1 Iy + ry2 Iy^2,   cx, cy to VSSA
product  Ip = g Ix Iy / (2 ib)                                 gain
            + ioff                                             offset
            + fx Ix + fy Iy                                    feedthrough
            + (exx Ix^2 + eyy Iy^2) / (2 ib)                   quadratic error (squarers' mismatch)
            + (exxy Ix^2 Iy + exyy Ix Iy^2) / (2 ib ifs)       cubic error
            + ecu Ix Iy (Ix^2 + Iy^2) / (2 ib ifs^2)           curvature (the loops' bend)
output   Iout = Ip / (1 + s/(wo qo) + s^2/wo^2) * (1 - s ta) / (1 + s ta),   wo = 2 pi fo
```

Ix and Iy are read after each pin's own pole (its small-signal resistance rx1 + 2 rx2 I against
cx and whatever the driver adds), so the product sees both input poles and then the output's:
a pole pair (fo, qo) and a first-order all-pass (ta) that stand for the chain between (folds,
loops, the output's two paths), with a low-frequency delay of 2 ta + 1 / (2 pi fo qo). The
full-scale gain, the product part of the output at the four full-scale corners over 5 uA, is
g + 2 ecu (row model_gain).

**Fit.** measure/fit.py fits every parameter at each corner, in the same command bench that
uses it (scripts/model_bench.py, benches model and lockin): the transistors (rqm_core awake, the
squarer extracted, the other blocks as schematics, the enables from tie cells) run the 21 x 21
DC grid of Ix, Iy in -10..10 uA and six ac runs from 10 kHz to 1 GHz (Ix driven at Ix = -10, 0,
+10 uA with Iy = 10 uA, then Iy driven likewise; benches/model_tr.sp). From the grid, a linear
least-squares fit of the product terms to the termination current at the pins' own currents
(the bench's 10 MOhm share included), and a quadratic fit of each pin's voltage; from the ac
runs, each pin's capacitance from its admittance beyond the bench's source up to 10 MHz, then
fo, qo and ta by a least-squares fit of the macro's output current, normalised to its 10 kHz
value, up to 30 MHz. The run leaves the .model card (rqm_fit.sp) and fit.txt in its folder.
At tt (sheet2 run of the model bench):

| parameter | tt | parameter | tt |
|---|---|---|---|
| g (g + 2 ecu) | 1.0028 (1.0028) | vx0, vy0 | 0.740 V |
| ioff | 0.73 nA | rx1, ry1 | 5.09 kOhm |
| fx, fy | 2.1e-7, 1.9e-7 | cx, cy | 0.88, 0.86 pF |
| exx, eyy | -0.015 %, -0.014 % | fo | 32.4 MHz |
| exxy, exyy | -0.033 %, -0.032 % | qo | 0.592 |
| ecu | 0.0005 % | ta | 2.66 ns |

The fit's own worst residual on the grid is 0.073 % FS (at Ix = +10, Iy = -10 uA); the model
run on the same grid agrees with the transistors within 0.075 % FS (row model_agreement; 0.075 /
0.075 / 0.084 % FS at tt / ss / ff, the table above).

**Where it departs from the transistors** (the design failures notes, "Design failures met,
with cause and fix", section "Model: one output pole could not follow the chain's phase"):
- The ac shape. The chain holds 17.8 ns of group delay at Ix = -10 uA (23 ns at +10 uA) while its
  magnitude is down only 1.2 dB at 10 MHz: four or more poles near 35 MHz. The pole pair and
  all-pass follow it within 1.2..1.4 dB and 30..33 degrees up to 30 MHz (1.23 dB and 30.9
  degrees at tt in the sheet2 run), not closer.
- Bandwidth several % low: 12.60 MHz against the transistors' 13.53 MHz at tt (sheet2 run,
  worst of the three Ix-driven runs, -6.9 %); that section records 12.5 / 11.9 / 12.9 MHz
  against 13.5 / 12.7 / 13.9 (tt / ss / ff) from the model bench on branch helper/model.
- Unequal delays between signal paths are not in it: the output's two paths (squarer 1's
  excess through the mirror, as that section says) and the input's fold path against the pin's
  (rqm_input's header; the H2 that dominates THD at 1 MHz, 0.72 % at tt). The model forms its
  product before one linear output filter, so by its structure it has no distortion that grows
  with frequency; it was not run for THD.
- No noise, no mismatch (the nominal part at each corner), no supply or temperature inside (one
  card a corner), no power-down or wake-up, and outside -10..+10 uA the polynomial is
  extrapolated.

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

The squarer core, drawn by layout/rqm_squarer.py (klayout.db; `make layout` draws the GDS,
never committed, and this picture): the stack and four loops, 148 fingers of nfet_01v8_lvt W 0.9
L 4 um in ten rows in common centroid, 22 dummy fingers, a p+ guard ring on VSSA; 92.5 x 52.9 um
(4889 um2, the budget 10000 um2). It passes Magic and KLayout DRC and netgen LVS against
ip/rqm_squarer.sp in `signoff run signoff/rqm_squarer.toml` (CI), and its capacitance extraction
(803 fF of wiring in all) stands for the schematic squarer in every extr. core figure. The other
analog blocks are not drawn yet: their figures carry estimated wire loads (ip/rqm_core.sp). The
sequencer is placed and routed by the OpenROAD flow on a 60 x 60 um die (flow/config.mk); no
figure here is from its extracted layout.

## Open items

From signoff/pending and the design review (doc/design_review.rst), as they stand:

- Gain spread: the chain's gain 1.001 / 1.020 / 0.986 (tt / ss / ff) against the plan's +-1 %;
  the replica gain servo's first attempt was left out (doc/failures.md). Product error at ss
  2.19 % FS against a 2 % FS design target (limit 3 %, met).
- Offset sigma 0.259 uA at ss against a 0.2 uA design target (the mismatch row passes, 39 of 40).
- Crossings (doc/crossings.md): saturation margin misses at ff 1.62 V 85 C and tt with VDDA 1.62 V
  (the output's common gate), and at ff 1.98 V 85 C with high-resistance passives (an input
  cascode); at ff 1.62 V 85 C the wake bench's third case did not raise READY again within
  13.1 us (default trtol; not taken apart, and run on the sequencer's earlier netlist).
- The wake bench at trtol = 1 (the transistor-level sequencer mis-counts in ngspice at VDDA
  1.62 V / VDDD 1.98 V with the default): its records have since been shortened (cases 1 and 3
  share one run, benches/wake.sp) to bring it under signoff's 30-minute limit at trtol = 1; no
  run of it is in this sheet.
- The func, wake and pd figures here hold the sequencer as its earlier Yosys netlist[^yosys];
  they stand until those benches are run on the OpenROAD flow's netlist.
- Noise is an estimate from .noise at one DC point, at tt only (above); no periodic noise analysis exists in
  ngspice, and none was run.
- Of the analog blocks only the squarer is drawn (the sequencer has the OpenROAD flow's placed
  and routed layout); the macro's own layout, and so its true wire loads, is not done.

## How this sheet is made

`make sheet` (mk/sheet.mk, run once, outside CI) runs, with
`signoff sim signoff/romquadmult.toml ...`, one ngspice thread a run, the wake record and then
the lock-in bench on one core beside the rest on the other. It needs the model compiled
(`make model`) besides the sequencer and the drawn core. Without the lock-in bench it took
6 min 23 s on 2 cores of an otherwise idle machine; the lock-in bench adds its own 3 to 4 min
(3 min 37 s in the sheet2 run, on a shared machine) to the wake record's core, so about 10 min
in all by that estimate: a whole `make sheet` with it has not been timed.

| folder | benches | corner, samples | what the sheet takes |
|---|---|---|---|
| build/sheet/tt | dcgrid, squarer, sqinv, acsweep, noise | tt_1v80_27c | dc_transfer.png, k_inversion.png, bandwidth.png, noise figures |
| build/sheet/wake | wakerec (the wake bench's first case) | tt_1v80_27c | wake.png |
| build/sheet/thd | thdamp, thdamp100k, `--at amp=2u,4u,6u,8u,10u` | tt_1v80_27c | thd.png |
| build/sheet/mc | mc, 40 fixed seeds | ss_1v62_m20c | mc_offset.png |
| build/sheet/lockin | lockin (command bench: the transistors' grid and ac, the fit, the record on the model) | tt_1v80_27c | lockin.png, the lock-in figures |

then `build/venv/bin/python scripts/plots.py build/sheet doc`, which draws the PNGs and writes the
figures it quotes to build/sheet/figures.txt (`--only CURVE ...` draws some alone). The PNGs in doc/ (but rqm_squarer_layout.png, from
`make layout`) are generated files, committed with this target as their generator. The design
benches sqinv, acsweep, thdamp, thdamp100k, noise and wakerec are plain decks in benches/ with entries in
signoff/romquadmult.toml and no rows: they gate nothing, and CI does not run them.

The sheet runs of this text: `make sheet`'s commands, run on 2026-12-24 on branch helper/sheet
with the benches as committed in 7d68aef (the design as on main's f532139 and after: ip/ and
layout/ untouched): the tt group (dcgrid, squarer, sqinv, acsweep, noise), the thd group (ten
runs), mc (40 samples at ss) and wakerec; every run passed and every curve was drawn. Their
figures agree with the f532139 runs wherever both exist (dcgrid 0.389 % FS, ac worst 13.55 MHz,
THD 0.718 % and 0.0753 % at 8 uA, squarer k 1.0635 and curvature 0.050 % FS, mc sigma 0.259 uA
and 0.975). A second, whole `make sheet` on the same benches exited 0 and drew the same PNGs, byte
for byte. The full wake bench (three cases) was also started in a sheet run and stopped at
signoff's 30-minute limit while the machine was shared; wakerec is its first case.

lockin.png comes from the sheet2 run of the lockin bench (2026-12-24, commit 28bef0d, the same
`signoff sim` command as make sheet's, less its --out, --samples 0 and -j 1), drawn by
`scripts/plots.py SHEET doc --only lockin` with that run's folder as SHEET's lockin/ group; the
other PNGs were not drawn again. The hook in mk/sheet.mk was checked with `make -n sheet`, not
by a whole `make sheet`.
