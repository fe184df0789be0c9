# romquadmult datasheet

Four-quadrant current-mode multiplier hard macro on SKY130, built on the MOS square-law
translinear squarer: the synchronous demodulator of a sensor readout channel.

```
Iout = Ix * Iy / (2 Ib)      Ix, Iy in -10..+10 uA, Ib = 10 uA, full scale +-5 uA
```

- Two current inputs, one current output into a 1 pF, 5 kOhm termination returned to 0.9 V.
- Every analog device is a kit transistor, resistor or capacitor; no amplifier and no feedback
  but the local loops of its diodes, each overdamped ([local loops](#local-loops)).
- Power-down leaves only leakage (1.34 nA of VDDA at ff 1.98 V 85 C); a sequencer on a 32 MHz
  clock (synthesised, placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd) wakes the
  macro, raises READY after a fixed count (57..58 clocks) and then gates its own clock off.
- The squarer core is drawn (layout/rqm_squarer.py, 93.9 x 52.9 um) and simulated as its
  extracted netlist in every bench that holds it.
- A Verilog-A model of the signal path (model/rqm.va, OpenVAF), fitted to the transistors at
  each corner, for system simulation.

How to read the figures. Every figure names the run that made it and its netlist.

Netlists: **extr. core** = the squarer as its drawn core extracted (capacitance only), the other
analog blocks as their hand-written schematics with estimated wire loads, and, in the benches
that hold the sequencer (func, wake, wake2, wake3, pd, wakerec), the sequencer at transistor
level as the SPICE view of the OpenROAD flow's routed netlist (`make seq`); **schematic** =
every block as its schematic; **model** = the Verilog-A model (model/rqm.va) with its parameters
fitted, in the same run, to the transistors (extr. core, sequencer replaced by tie cells) at
that corner; **flow netlist** = the sequencer's routed netlist from the stock OpenROAD flow
(flow/), in logic simulation.

Runs:
- **signoff run of 2026-12-24 on 638fe16**: `signoff run signoff/romquadmult.toml` on commit
  638fe16, whole: every bench at the three corners (the three wake benches among them, at trtol
  = 1 and a 2 ns maximum step), mc with its 40 fixed seeds at ss, and the command benches
  (model, lockin, seq, flow), then the planted faults; it ended SIGNOFF PASS (spec 29 of 29,
  faults 3 of 3) in 23 min 19 s. Its figures are signoff's spec/values.csv of that run and each
  bench's printout beside it, but for two rows: in that run the idd bench and the three wake
  benches printed a wrong extreme (ngspice's compose; doc/failures.md, "Bench: compose
  mis-read the figures of idd and the wake benches", fixed in feeab9e after the run), so for
  active current and the lowest input pin voltage this sheet quotes the extreme of the points
  the same run printed (see below the table). The design is that of 638fe16: vbni from the
  triode replica, the input's fold diodes and fold copies at fingers of W 0.504 L 3 um, like
  the receivers, the feed's XPF2 at W = 19.48, the clock-gated sequencer.
- **loops runs of 2026-12-25**: `signoff sim signoff/romquadmult.toml loops` at tt_1v80_27c,
  ss_1v62_m20c, ff_1v98_85c and ss_1v62_m20c with `--at temp=85` (slow-hot), one run each, on
  the design of 3f12d59 (the input's estimated wire loads in, as main), extr. core; the hand
  estimates beside them use the operating point of a scratch run of the same circuit at tt.
- **sheet run on 638fe16**: this sheet's own run of `make sheet` (mk/sheet.mk) at tt_1v80_27c
  (and mc at ss), on branch sheet5 at commit 638fe16, from which every curve is drawn; it is
  described under [How this sheet is made](#how-this-sheet-is-made).

Contents: [pins](#pins) - [block diagram](#block-diagram) - [design equation](#design-equation)
- [electrical characteristics](#electrical-characteristics) - [curves](#curves) -
[power-down and wake-up](#power-down-and-wake-up) - [local loops](#local-loops) -
[noise](#noise-an-estimate) -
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
| rqm_bias | ip/rqm_bias.sp | cascoded mirrors from IBIAS; PMOS feed into the stack (d), 1.974 units, 1.1 % under IBIAS (9.889 uA at tt); bias lines; vbni from a replica of the input cascodes (XNIC, four 0.75 um fingers, L 0.5) over XNIB (nfet_01v8 W 0.504 L 1.9, in triode, gate on vbni) fed one feed unit (5 uA) from g; start legs on en_fast; power-down switches and gate-discharge clamps |
| rqm_input | ip/rqm_input.sp | per input a 20 uA pedestal and a cascoded NMOS receiver diode; a half-size NMOS fold for the sign; cascoded NMOS copies draw +-(x + r y) and +-(x - r y) out of the four loop nodes, r = 31/32; one static return a node; receivers, pin copies, fold diodes and fold copies all nfet_01v8 fingers of W 0.504 L 3 um (offset against the pins' and folds' poles); pin clamps until en_in |
| rqm_squarer | ip/rqm_squarer.sp | the shared stack TN1 over TN2 (14 fingers each) and four loops TN3..TN10 (15 fingers each), nfet_01v8_lvt W 0.9 um L 4 um a finger; drawn in common centroid |
| rqm_output | ip/rqm_output.sp | 35 uA static sources into c1, c2; pfet_01v8_lvt common gates hold c; squarer 2's excess straight to IOUT, squarer 1's through one cascoded NMOS mirror; zero output until en_out |
| rqm_seq | rtl/rqm_seq.sv | a PD flop and a release synchroniser, a 6-bit counter that holds at 56, a flop for each enable and for READY; READY ANDed with en_bias, en_in and en_out; every flop clocked through the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), closed once READY's flop is set and nothing clears; 63 logic cells, 654 um2 |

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
  1.1 % under IBIAS, Ib = 9.889 / 9.877 / 9.901 uA at tt / ss / ff (stages bench, signoff run
  of 2026-12-24 on 638fe16; rqm_bias's header calls this current Ib'). Against the pin's
  IBIAS = 10 uA the product's gain is therefore IBIAS / Ib = 1.011 / 1.012 / 1.010 times its
  gain against the stack's current: the feed is set low for the output's loss, gout 0.980 /
  0.976 / 0.983 (0.993 in the earlier stages runs, with vbc's diode at L = 3 and c about 0.1 V
  lower; rqm_output's header, Gain), and placed so that the chain's spread over the corners is
  centred on 1 (doc/failures.md, "Gain spread over the corners": XPF2 went from W = 19.44 to
  19.48, Ib 0.1 % up).

The whole chain is then Iout = chain x Ix Iy / (2 IBIAS), chain = k gin^2 gout (IBIAS / Ib),
with k the squarer's gain in the macro against the stack's current (stages bench, whose chain is
the product part of IOUT over its ideal 5 uA):

| corner | squarer k (squarer bench) | k in the macro | input gin | output gout | IBIAS / Ib | chain | source |
|---|---|---|---|---|---|---|---|
| tt | 1.064 | 1.054 | 0.977 | 0.980 | 1.011 | 0.997 | signoff run of 2026-12-24 on 638fe16, extr. core |
| ss | 1.078 | 1.073 | 0.977 | 0.976 | 1.012 | 1.013 | signoff run of 2026-12-24 on 638fe16, extr. core |
| ff | 1.055 | 1.040 | 0.977 | 0.983 | 1.010 | 0.986 | signoff run of 2026-12-24 on 638fe16, extr. core |

The chain is 0.9973 / 1.0134 / 0.9862: about centred on 1, +1.34 / -1.38 % at ss / ff. About tt, k
in the macro moves +1.8 / -1.2 % and the output's gout -0.4 / +0.4 %, the other way; gin and
IBIAS / Ib hardly move. The spread is inside the +-1.5 % beyond which the design calls for the
replica gain servo, which is not built (Open items).

### Where it bends: inversion level, body effect, mobility degradation, Vds

![k against inversion level](k_inversion.png)

*k against the loop's inversion level. Sheet run on 638fe16, sqinv, tt 27 C (no supply: the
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
   zero input; 1.18 V at ff 1.62 V 85 C; rqm_output's header), so the upper devices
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
signoff run of 2026-12-24 on 638fe16) the curvature is 0.050 / 0.145 / 0.055 % FS and k 1.064 /
1.078 / 1.055 (tt / ss / ff), as before: the squarer has not changed.

## Electrical characteristics

Limits are the specification's (signoff/romquadmult.limits.toml); "stretch" rows gate nothing.
Every figure is from the signoff run of 2026-12-24 on 638fe16 (**extr. core**, the sequencer at
transistor level as the flow's routed netlist where the bench holds it; **model** rows from the
fitted Verilog-A model) unless its row says otherwise; the bench named is the deck in benches/,
or for a command bench its script (scripts/).

| parameter | conditions | limit | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | bench, netlist, run |
|---|---|---|---|---|---|---|
| DC product error (%FS) | 21 x 21 grid, Ix, Iy -10..10 uA, of 5 uA | <= 3 | 0.557 | 1.484 | 1.740 | dcgrid, extr. core, signoff run of 2026-12-24 on 638fe16 |
| function (%FS) | whole macro with its sequencer: wakes, then five held products | <= 3 | 0.270 | 1.483 | 1.048 | func, extr. core, signoff run of 2026-12-24 on 638fe16 |
| chain gain | product part of IOUT over Ix Iy / 2 IBIAS (stretch) | | 0.9973 | 1.0134 | 0.9862 | stages, extr. core, signoff run of 2026-12-24 on 638fe16 |
| -3 dB bandwidth (MHz) | Ix to IOUT, Iy = 10 uA, worst of Ix = -10, 0, +10 uA | >= 10 (stretch 25) | 13.20 | 12.35 | 13.70 | ac, extr. core, signoff run of 2026-12-24 on 638fe16 |
| THD at 1 MHz (%) | Ix 8 uA peak, Iy = 10 uA, harmonics 2..9 | <= 1.5 (stretch 0.5) | 0.716 | 0.656 | 0.799 | thd, extr. core, signoff run of 2026-12-24 on 638fe16 |
| THD at 100 kHz (%) | as above at 100 kHz (stretch) | | 0.0759 | 0.0845 | 0.0846 | thd100k, extr. core, signoff run of 2026-12-24 on 638fe16 |
| offset sigma (uA) | untrimmed, zero input, 40 fixed seeds: sample standard deviation | | | 0.274 | | mc, extr. core, signoff run of 2026-12-24 on 638fe16 |
| mismatch yield (share) | 40 seeds with offset within 0.5 uA and gain within 8 % | >= 0.95 | | 0.95 | | mc, extr. core, signoff run of 2026-12-24 on 638fe16 |
| saturation margin (mV) | least Vds - Vdsat of every saturated device, zero and four full-scale inputs | >= 50 | 72.9 | 62.4 | 69.1 | headroom, extr. core, signoff run of 2026-12-24 on 638fe16 |
| wake-up (us) | PD falls to IOUT within 1 % of settled, worst of three cases | <= 2 | 1.065 | 1.117 | 1.116 | wake, wake2, wake3, extr. core, signoff run of 2026-12-24 on 638fe16 |
| READY (us) | PD falls to READY's rise, worst of three cases | <= 2 | 1.805 | 1.805 | 1.805 | wake, wake2, wake3, extr. core, signoff run of 2026-12-24 on 638fe16 |
| READY after settling (us) | READY less wake-up, least of three cases | >= 0 | 0.740 | 0.688 | 0.689 | wake, wake2, wake3, extr. core, signoff run of 2026-12-24 on 638fe16 |
| input pin in rails (V) | lowest IX or IY voltage over the wake records, inputs live at +-10 uA | >= -0.1 | -0.0045 | -0.0047 | -0.0047 | wake2 (IY at -10 uA; wake and wake3: 0.0032 / 0.0036 / 0.0028 V), extr. core, signoff run of 2026-12-24 on 638fe16: min(vx1, vy1) of each run's printout, not the printed row (below) |
| active current (uA) | VDDA, largest of zero and four full-scale inputs | <= 400 | 360.16 | | | idd, extr. core, signoff run of 2026-12-24 on 638fe16: the largest of the five printed points, not the printed row (below) |
| power-down current (uA) | VDDA, PD high, clock running, inputs live at +-10 uA | <= 1 | | | 0.00134 | pd, extr. core, signoff run of 2026-12-24 on 638fe16 |
| sequencer current (uA) | VDDD in power-down, clock running (reported) | | | | 9.40 | pd, extr. core (sequencer: routed netlist), signoff run of 2026-12-24 on 638fe16 |
| local loops' peaking (dB) | each loop's own transfer, worst of both inputs at -10 and +10 uA; receivers and folds / reference / vbni / feed / e1 | <= 0.5 (own rows) | 0.017 / 0 / 0 / 0 / 0 | 0.024 / 0 / 0 / 0 / 0 | 0.011 / 0 / 0 / 0 / 0 | loops, extr. core, loops runs of 2026-12-25 (ss 85 C: 0.012 / 0 / 0 / 0 / 0) |
| squarer curvature (%FS) | squarer alone, after the best gain, s = -20..20 uA (limit of signoff/rqm_squarer.toml) | <= 1 | 0.050 | 0.145 | 0.055 | squarer, extr. core, signoff run of 2026-12-24 on 638fe16 |
| squarer k | as above (stretch) | | 1.0635 | 1.0782 | 1.0546 | squarer, extr. core, signoff run of 2026-12-24 on 638fe16 |
| output noise at 1 kHz (pA/rtHz) | .noise estimate, zero input / Iy = 10 uA | | 47.3 / 53.2 | not run | not run | noise, extr. core, sheet run on 638fe16 |
| output noise, 1 Hz..1 MHz (nA rms) | .noise estimate, zero input / Iy = 10 uA | | 8.5 / 9.3 | not run | not run | noise, extr. core, sheet run on 638fe16 |
| model agreement (%FS) | Verilog-A model against the transistors on the 21 x 21 DC grid, worst point, of 5 uA | <= 0.5 | 0.0802 | 0.0791 | 0.0901 | model (scripts/model_bench.py), model against extr. core, signoff run of 2026-12-24 on 638fe16 |
| model full-scale gain | the fitted model's g + 2 ecu: the product part of the output at the four full-scale corners, over 5 uA | 0.97..1.03 | 0.9990 | 1.0152 | 0.9881 | model, fitted to extr. core, signoff run of 2026-12-24 on 638fe16 |
| lock-in amplitude error (%) | 0.1 uA tone at 10 kHz under interference, 1000 reference periods, on the model (reported) | | -0.751 | +0.255 | -1.761 | lockin, model fitted to extr. core, signoff run of 2026-12-24 on 638fe16 |
| sequencer bench failures (count) | self-checking bench in Icarus, on the RTL and on the routed netlist at unit delay (logic: no corner) | 0 | 0 | | | seq (scripts/seq_bench.sh), RTL and flow netlist, signoff run of 2026-12-24 on 638fe16 |
| sequencer unknown outputs (count) | outputs X or Z at a check after PD first rose, RTL and routed netlist (logic) | 0 | 0 | | | seq, RTL and flow netlist, signoff run of 2026-12-24 on 638fe16 |
| sequencer setup slack (ns) | routed, at 32 MHz; Liberty slow ss 1.60 V -40 C and fast ff 1.95 V -40 C, 5 % derate, recovery included | >= 0 | 22.33 | | | flow (scripts/seq_flow_figures.py), flow netlist, signoff run of 2026-12-24 on 638fe16 |
| sequencer hold slack (ns) | as above, removal included | >= 0 | 0.090 | | | flow, flow netlist, signoff run of 2026-12-24 on 638fe16 |
| sequencer route violations (count) | left by the detailed router | 0 | 0 | | | flow, flow netlist, signoff run of 2026-12-24 on 638fe16 |

The sequencer's rows are logic figures with no corner: the flow times its own two Liberty
corners (flow/config.mk: the kit has no Liberty at the macro's 1.62 V -20 C or 1.98 V 85 C; the
nearest slow one is 1.60 V -40 C, the fastest 1.95 V -40 C), and they stand in the tt column.
The flow's own run (flow/config.mk's note, 2026-12-24, the clock-gated RTL) left 63 logic cells
(the clock gate, 4 clock buffers and 3 hold repair buffers among them), 654 um2, and removal
slack 0.25 ns.

Against the signoff run of 2026-12-24 on 16c1bb2, whose figures this table held before (the
same design but for the fold diodes and fold copies, then at fingers of W 0.605 L 3.6 um): the
bandwidth rose from 12.56 / 11.89 / 12.93 to 13.20 / 12.35 / 13.70 MHz and THD at 1 MHz fell
from 0.846 / 0.792 / 0.927 to 0.716 / 0.656 / 0.799 %, about where the signoff run of a3e345a
left them with the folds at this size and vbni from the wide line (13.33 / 12.47 / 13.69 MHz,
0.710 / 0.648 / 0.800 %; rqm_input's header); the DC product error went from 0.516 / 1.474 /
1.683 to 0.557 / 1.484 / 1.740 % FS; the worst wake-up from 1.107 / 1.160 / 1.155 to 1.065 /
1.117 / 1.116 us, READY unchanged; offset sigma from 0.263 to 0.274 uA, the mismatch row still
at its limit, 38 of 40 (Open items). The active current, 360.16 uA, and the sequencer's
power-down current, 9.40 uA (9.42 uA on 16c1bb2), hardly moved; against the signoff run of
a3e345a (366.35 and 12.07 uA) they fell with vbni's replica on one 5 uA feed unit in place of
the wide line gw (rqm_bias's header) and with the sequencer's 63 cells in place of 67, no port
buffers and a clkbuf_2 clock tree.

Two rows are not the figures that run printed as its rows: the idd bench and the wake benches
of 638fe16 composed their extreme with ngspice's compose, which read a list of values as one
expression (doc/failures.md, "Bench: compose mis-read the figures of idd and the wake
benches"; the benches were fixed in feeab9e, after the run, and were not rerun here). Their
rows here are derived from the points the same run printed:
- active current: idd printed idd_ua = 360.043 uA, its zero-input point; the largest of its
  five points is 360.162 uA at (+10, +10) uA (zero 360.043, (+10, -10) 360.150, (-10, +10)
  360.149, (-10, -10) 360.148 uA).
- input pin in rails: the lowest pin voltage is min(vx1, vy1) as each run.log prints them:
  wake2 (IY at -10 uA) -0.0045 / -0.0047 / -0.0047 V (tt / ss / ff; the row printed -0.0013 /
  -0.0010 / -0.0019 V), wake (case 1) and wake3 0.0032 / 0.0036 / 0.0028 V, as printed.

Both rows pass with the derived figures as they did with the printed ones.

Not in the table: the bias lines' wake (biaswake bench, a design record: 1.101 / 1.351 / 1.012
us, signoff run of 2026-12-24 on 638fe16, extr. core) and the six crossed corners of
doc/crossings.md (not run on 638fe16; their record stays in doc/crossings.md with its own
runs: Open items).

## Curves

All curves are drawn by scripts/plots.py from the records of `make sheet` (the sheet run on
638fe16), which also generated the PNGs; each PNG names its bench, corner and netlist in its
footer.

### DC transfer and error over the grid

![DC transfer family and error over the grid](dc_transfer.png)

*Sheet run on 638fe16, dcgrid, tt 1.80 V 27 C, extr. core: Iout against Ix at Iy = -10, -5, 0,
+5, +10 uA (dotted: the ideal Ix Iy / 2 Ib), and the error at every one of the 441 points in %
of 5 uA (largest 0.56 % FS, at Ix = Iy = -10 uA; 0.557 % FS in the signoff run's dcgrid at tt
as here).*

![DC product error against Ix and Iy over the grid](grid_error.png)

*The same record: the product error, Iout - Ix Iy / 2 Ib in % of 5 uA, at each of the 441
points, against Ix with a line for each Iy (left) and against Iy with a line for each Ix
(right); circled, the largest.*

The error is signed and smooth over the grid: -0.56 % FS at (-10, -10) uA, -0.03 % FS at (+10,
+10) and +0.25 % FS at the two other full-scale corners, under 0.2 % FS at all but 62 of the 441
points, 0.15 % FS rms (read from the sheet run's record). Most of it is linear in each input: a
least-squares fit of gain, offset and an x and a y feedthrough term to this grid gives a gain of
0.9978 and feedthrough of +0.15 % FS at full scale on each input (rqm_input's header: the
bench's 10 MOhm pin terms feed the pedestal on the receiver's side only), which add at (-10,
-10) and cancel at (+10, -10) and (-10, +10); what these four terms leave is at most 0.12 % FS.
The gain, 0.9978 against 0.9994 in the signoff run of a3e345a (the chain is now centred between
ss and ff, a little under 1 at tt), adds to the feedthrough at (-10, -10): 0.56 % FS there
against 0.39 % FS in that run (0.52 % FS on 16c1bb2, where the same fit to the sheet run's
record gave a gain of 0.9979 and feedthrough of +0.14 % FS). The two panels are nearly alike:
the error is close to symmetric in x and y. At ss and ff the gain moves (1.016 and 0.986,
dcgrid, signoff run of 2026-12-24 on 638fe16) and the largest error with it: 1.48 % FS at (+10,
+10) at ss, 1.74 % FS at (-10, -10) at ff.

### Bandwidth against Ix

![bandwidth against Ix](bandwidth.png)

*Sheet run on 638fe16, acsweep, tt, extr. core: the product's response from Ix to the
termination current at Iy = 10 uA, and its -3 dB point at nine Ix operating points: 13.20 MHz at
Ix = -10 uA rising to 14.45 at 0 and 14.97 at +10 uA (the signoff run's ac bench: 13.20 / 14.45
/ 14.97 at tt, 12.35 / 13.71 / 14.19 at ss, 13.70 / 14.96 / 15.74 at ff; at the worst point
0.5..0.8 MHz over the signoff run of 16c1bb2, whose fold diodes and fold copies at 0.605 x 3.6
um left 11.89 MHz at ss, under the 12 MHz design target, rqm_input's header). The worst point is
Ix = -10 uA, where all of the product goes through squarer 2 and the x receiver carries its
least current (10 uA), so the pin's pole (0.5 pF of bench capacitance and the copies' gates) is
lowest; the termination's own pole is about 32 MHz at tt.*

### THD against amplitude

![THD against amplitude at 100 kHz and 1 MHz](thd.png)

*Sheet run on 638fe16, thdamp and thdamp100k, tt, extr. core: Ix = A sin(2 pi f t) for A =
2..10 uA peak, Iy = 10 uA; harmonics 2..9 of the termination current over whole periods
(measure/thd.py). At 8 uA: 0.72 % at 1 MHz and 0.076 % at 100 kHz, as in the signoff run's thd
and thd100k at tt (0.716 and 0.0759 %); at 10 uA 0.92 % and 0.10 %. H2 dominates and grows
with amplitude and about in proportion to frequency (H2 0.69 % at 1 MHz, 0.073 % at 100 kHz,
8 uA): it is the unequal delay of two signal paths (rqm_input's header: the fold path against
the pin's, and the output's two paths; the fold diodes and fold copies at 0.605 x 3.6 um slowed
the fold path, 0.85 % at 1 MHz and 8 uA in the sheet run on 16c1bb2), while the squarers'
curvature, which does not grow with frequency, is what is left at 100 kHz.*

### Wake-up with READY

![wake-up waveform with READY](wake.png)

*Sheet run on 638fe16, wakerec, tt, extr. core, sequencer at transistor level as the flow's
routed netlist: PD falls at t = 0 with the inputs live at (+10, +10) uA (the wake bench's first
case alone, benches/wakerec.sp, trtol = 1 and a 2 ns maximum step); Iout, PD and READY. Within 1
% of its settled 5.00 uA at 1.04 us; READY at 1.79 us (the signoff run's wake bench at tt, the
same deck: 1.037 and 1.792 us; the worst of the three cases, 1.065 / 1.117 / 1.116 us and READY
1.805 / 1.805 / 1.805 us at tt / ss / ff, all from the third case, are the table's). Before
en_out the output stays near zero but dips to -1.14 uA at 0.25 us, as the bias starts (en_bias,
en_fast); at en_out (0.79 us) it rises to 9.6 uA at 0.81 us and stays above 6 uA for about 30 ns
before settling. Both lie before READY, which is why the output is valid only with READY high.*

### Monte Carlo offset

![Monte Carlo offset histogram](mc_offset.png)

*Sheet run on 638fe16, mc, ss 1.62 V -20 C, 40 fixed seeds (signoff's), extr. core: the
untrimmed zero-input offset of each sample; dashed, the +-0.5 uA pass window. Mean +0.050 uA,
sigma 0.274 uA (sample standard deviation); gain error mean +1.44 %, sigma 1.83 %; 38 of 40
pass (out: +0.575 and -0.644 uA, the largest |offset|), as in the signoff run's mc sample for
sample.*

### Lock-in record (from the model)

![lock-in record on the model](lockin.png)

*From the **model**, not from transistors: the lockin bench at tt 1.80 V 27 C (`signoff sim
signoff/romquadmult.toml lockin --corner tt_1v80_27c --samples 0 -j 1`, on commit 547dfd9 with
the netlists of 3f12d59; 2026-12-25), which first fitted model/rqm.va to the transistors at tt
(extr. core; the fit of the [Verilog-A model](#verilog-a-model) section) and then ran the record
on the fitted model once for each of eight noise seeds; drawn by `scripts/plots.py ... --only
lockin` from the run's lockin.csv and lockin_wave.csv, which are the first seed's. Left: the
termination current over three reference periods from 0.2 ms. Right: the tone's amplitude
recovered from the first N periods of that seed's record.*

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

Figures, the lockin bench once at each corner on 547dfd9 (the model fitted to the extr. core at
that corner; mean and sample standard deviation over the eight seeds):

| figure | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C |
|---|---|---|---|
| amplitude error, mean (%; lockin.amp_err_pct, row lockin_error, reported) | -0.449 | +0.461 | -1.335 |
| its spread over the seeds (%; row lockin_error_spread) | 0.703 | 0.719 | 0.711 |
| ideal multiplier on the same pin currents: mean, spread (%) | +0.298, 0.704 | +0.321, 0.707 | +0.352, 0.721 |
| the macro's share, model less ideal: mean, spread (%; row lockin_macro_share) | -0.747, 0.001 | +0.139, 0.012 | -1.687, 0.010 |
| the model's full-scale gain g + 2 ecu at that corner | 0.9988 | 1.0150 | 0.9879 |

The first seed's record at tt (the curve): the output swings 5.41 uA peak to peak over the
three periods drawn, nearly all of it the interference chopped by the reference; the tone's own
share is 0.05 uA peak. The recovered amplitude is 74 % high after 10 periods and 6.2 % low
after 100, and after 1000 periods it is 0.09881 uA (-1.19 %); over the eight seeds the error
runs from -1.40 to +0.68 % (the run's lockin_seeds.csv).

What these figures are and are not:
- They are the model's, with the parameters fitted to the transistors at that corner. They tell
  how the macro's fitted DC law and its fitted dynamics carry the record; a transistor-level run
  of 100 ms was not made.
- The spread, 0.70..0.72 % at every corner, is the noise draw's, and the ideal multiplier shows
  the same spread: the macro's share moves by 0.001..0.012 % from seed to seed. The ideal
  reading's mean, +0.30..+0.35 %, is the window's leak of the two off-bin interferers (+0.29 %
  from 10.2537 kHz, +0.42 % from 25.0373 kHz for an ideal multiplier on the noiseless sources:
  a calculation on a 20 ns grid, not a simulation) plus the eight draws' mean (about -0.4 %).
- The macro's share at tt, -0.747 %, taken apart by calculation from the fitted card (not a
  simulation): -0.12 % the gain at small Ix (g + ecu, Iy at full scale), -0.56 % the squarers'
  mismatch exx turning the interference's mean square on IX (14.5 uA^2) into a constant
  -0.18 nA that the record's mean reads as tone, and -0.06 % the constant terms (ioff 1.13 nA
  less eyy's 1.15 nA at Iy = +-10 uA). At ff the gain term grows to -1.4 % (g + ecu 0.986), and
  at ss it is +1.7 % (1.017) against -0.7 % of exx and -0.8 % of the constant terms.
- At slow-hot (ss, 1.62 V, 85 C, passives high; one lockin bench run on 547dfd9 with
  `--at temp=85`, not a corner of CI) the record reads +9.85 +- 0.69 %, the macro's share
  +9.53 %: by the same calculation, the fitted offset 9.12 nA less eyy's 4.67 nA leaves
  +4.45 nA (+14.0 %), exx (-0.100 %) gives -2.3 % and the gain (g + ecu 0.976) -2.4 %. The
  offset's and the squarers' mismatch terms at slow-hot, not the record, set it.
- The model has no noise and no mismatch: the macro's own output noise (9.3 nA rms over
  1 Hz..1 MHz, [noise](#noise-an-estimate)) and a part's untrimmed offset (sigma 0.274 uA at ss)
  are not in it. An output offset does not average out: 1 nA of it is +3.1 % of this tone, and
  an offset of 0.25 uA would be about 8 times the tone's own mean output (0.032 uA). A lock-in
  use needs the offset trimmed or chopped away outside the macro, and a large interferer costs
  exx times its mean square, as above.

## Power-down and wake-up

**Contract.** PD high is power-down, asynchronous: it sets the sequencer's PD flop, which clears
every other flop at once, so all four enables and READY fall, the bias lines are clamped to
their off levels within 100 ns, IX and IY are clamped to VSSA and IOUT carries no current. **PD must be high while VDDA and VDDD ramp and
until both are within range**: the sequencer has no power-on reset, and PD high is what puts it
in a known state. Inputs may stay live through power-down (the pd and wake benches hold +-10 uA
on them). READY high means the output is valid; READY low, the output must not be used.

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
wake bench's third case: PD high for 50 ns after a settled wake). Settling (1 % of the final
output, worst of the three wake cases, each time the third, which wakes again after its 50 ns
power-down): 1.065 / 1.117 / 1.116 us at tt / ss / ff, with READY at 1.805 / 1.805 / 1.805 us,
at least 0.740 / 0.688 / 0.689 us later (signoff run of 2026-12-24 on 638fe16: wake, wake2 and
wake3 at trtol = 1 and a 2 ns maximum step, extr. core, the sequencer as the flow's routed
netlist at transistor level; the first case settles at 1.037 / 1.093 / 1.084 us, the second, IY
at -10 uA, at 0.853 / 0.902 / 0.851 us). The sheet's own record (sheet run on 638fe16, wakerec,
tt, the first case, same deck): settled at 1.037 us, READY at 1.792 us, 0.756 us later. Every
READY figure here, 1.792..1.805 us, lies between the sequencer's own 57 T = 1.781 us and 58 T =
1.813 us. In logic simulation of the flow's routed netlist (seq bench, Icarus at unit delay,
signoff run of 2026-12-24 on 638fe16) READY rose 1.7825..1.8132 us after PD fell, over 37 wakes
at different clock phases (the RTL: 1.7815..1.8122 us over 39).

Supply currents (signoff run of 2026-12-24 on 638fe16, extr. core, the sequencer as the flow's
routed netlist at transistor level): VDDA 360.16 uA awake at tt, the largest of idd's five
points, at (+10, +10) uA (360.04 uA at zero input, the figure idd's row printed; see under the
table); 1.34 nA in power-down at ff 1.98 V 85 C with the clock running and the inputs live (pd),
and the sequencer 9.40 uA from VDDD there, its clock gate open (12.07 uA in the signoff run of
a3e345a, before the clock gate, the clkbuf_2 clock tree and the removal of the port buffers).
The sequencer's VDDD current awake after READY, with its clock gated, was not measured by any
bench.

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
| receivers (x) | IX 1.6 pF, rx 49..69 fF | 138, 257 / 245, 642 | 0.13 / 0.13 | 0.006 / 0.009 / 0.004 / 0.004 (+10 uA; 0 at -10) |
| receivers (y) | as x | as x | as x | 0.006 / 0.008 / 0.003 / 0.004 (+10 uA; 0 at -10) |
| folds (x; y alike) | fx 0.8..0.9 pF, rfx 25..35 fF | 122, 321 / 69, 128 | 0.12 / 0.13 | 0.017 / 0.024 / 0.011 / 0.012 (-10 uA; 0 at +10) |
| reference | IBIAS 0.23 pF, t 20 pF, R 20 kOhm | 194 (g_b R = 3.9) | 0.19 (poles 1.5, 36 MHz) | 0 at every corner |
| vbni | vbni 0.70 pF, li 8 fF | a 85, b 101, XNIB 8.7 + 15.4 | 0.05 (line pole 4.8 MHz) | 0 at every corner |
| feed | g 1.8 pF, xp 92 fF | 52.5, 29.8 (XPC's body at its source) | 0.30 | 0 at every corner |
| e1 | e1 0.51 pF, s1 21 fF | 55, 197 | 0.11 | 0 at every corner |

Peaking: loops runs of 2026-12-25, extr. core. Q: hand estimates from the operating point at tt
(gm, gmbs, gds, cgg, css, cdd and the junctions of each device on the node, the bench's 0.5 pF
and the wire loads), inputs at -10 / +10 uA; the fold's diode carries 15 uA at Ix = -10 uA and
5 uA at +10. The receivers' Q hardly moves with their current: g_b and g_c grow together and C_S
with them. The small figures above zero are not the loops' own: they peak at 0.7..1 MHz, where
the vbp line (22 pF, 100 uS) has its pole and the signal, coupled into vbp through the static
sources' gate-drain capacitance, moves them (200 pF more on vbp took them to 0.2 MHz and
0.003 dB, a scratch run at tt). The bench sees a loop that loses its damping: in scratch runs at tt, 2 pF
more on rx read 1.57 dB (Ix = -10 uA), on rfx 3.9 / 5.5 dB, on s1 6.1 dB; 5 pF on li read 0 dB,
as the bound says. One reading the bench needs: the input cascodes' gate line vbni follows the
signal above its 4.8 MHz pole (at 20..50 MHz by 39..54 % of a copy cascode's source swing), so
a copy's current read from its cascode's source voltage alone misreads it
(doc/failures.md, "Bench: a copy's current read from its cascode's source").

## Noise (an estimate)

An estimate from ngspice's .noise at a DC operating point (benches/noise.sp, sheet run on
638fe16, tt 1.80 V 27 C, extr. core); no other corner was run. The analog path has no clocked
element (once READY is high the sequencer's clock gate is closed and its flops stop switching;
only the gate cell still sees CLK), so the DC estimate stands for the awake analog path; ngspice
has no periodic noise analysis, and the sequencer and any clock coupling are not in it. The
output is the termination current, read through a noiseless 1 V/A current-controlled source in
the ammeter's branch.

| operating point | at 1 kHz | at 100 kHz | 1 Hz..1 MHz | full scale 3.54 uA rms over it |
|---|---|---|---|---|
| zero input | 47.3 pA/rtHz | 8.8 pA/rtHz | 8.5 nA rms | 52.4 dB |
| Ix = 0, Iy = 10 uA | 53.2 pA/rtHz | 9.7 pA/rtHz | 9.3 nA rms | 51.6 dB |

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

Runs behind every figure of this section: the model bench, `signoff sim
signoff/romquadmult.toml model --corner CORNER --samples 0 -j 1`, once at each corner on commit
547dfd9 (the netlists of 3f12d59, with the estimated wire loads; 2026-12-25): the **model**
fitted to and run against the **extr. core**; the transistor columns are the extr. core in the
same runs. The row figures in [electrical characteristics](#electrical-characteristics) are
still those of the signoff run of 2026-12-24 on 638fe16, with the first release's model (fitted
and judged on the same 441 points): this section supersedes them for the model.

| figure | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C |
|---|---|---|---|
| agreement on the 21 x 21 grid, out of sample (%FS; row <= 0.5) | 0.0588 | 0.0578 | 0.0664 |
| fit's own residual on its 6 x 6 grid (%FS) | 0.0224 | 0.0215 | 0.0266 |
| the ideal equation against the transistors, same grid (%FS, from grid.csv) | 0.557 | 1.484 | 1.740 |
| full-scale gain g + 2 ecu (row 0.97..1.03) | 0.9988 | 1.0150 | 0.9879 |
| g; ecu | 0.9987; 0.006 % | 1.0195; -0.229 % | 0.9846; 0.164 % |
| ioff (nA) | 1.13 | 1.25 | 1.00 |
| fx = fy | 1.2e-7 | -3.7e-5 | 3.3e-5 |
| exx, eyy | -0.025 %, -0.023 % | -0.032 %, -0.030 % | -0.021 %, -0.019 % |
| exxy, exyy | -0.036 %, -0.035 % | -0.035 %, -0.034 % | -0.039 %, -0.039 % |
| vx0 = vy0 (V); rx = ry (kOhm); px = py (uA) | 0.740; 5.00; 19.50 | 0.778; 4.88; 18.56 | 0.698; 5.20; 19.78 |
| pins' law, worst error on the fit grid (mV) | 0.106 | 0.082 | 0.128 |
| cx, cy (pF) | 1.03, 1.01 | 1.04, 1.02 | 1.01, 0.99 |
| fo (MHz); qo | 29.41; 0.620 | 31.13; 0.618 | 27.70; 0.631 |
| ta1, ta2 (ns) | 6.74, 1.60 | 6.73, 1.63 | 7.16, 1.68 |
| ac fit, worst up to 30 MHz (dB; degrees) | 0.97; 7.95 | 0.84; 8.35 | 1.09; 8.02 |
| bandwidth, worst of Ix = -10, 0, +10 uA: transistors / model (MHz) | 12.17 / 11.29 | 11.61 / 10.76 | 12.41 / 11.53 |
| delay at 1 MHz, transistors, Ix = -10 / 0 / +10 uA (ns) | 20.8 / 22.4 / 29.3 | 20.9 / 21.8 / 28.7 | 21.2 / 23.3 / 30.7 |
| delay at 1 MHz, model, Ix = -10 / 0 / +10 uA (ns) | 22.8 / 24.7 / 28.4 | 22.6 / 24.1 / 27.8 | 23.6 / 25.8 / 29.8 |
| thd case (Ix 1 MHz 8 uA peak, Iy 10 uA): THD, transistors / model (%) | 1.073 / 0.776 | 0.986 / 0.741 | 1.192 / 0.856 |
| thd case: H2, transistors / model (%) | 1.047 / 0.772 | 0.950 / 0.734 | 1.170 / 0.852 |
| thd case: H2's phase against the fundamental, transistors / model (degrees) | 267.0 / 272.1 | 267.4 / 272.1 | 266.8 / 272.1 |
| thd case: H3, transistors / model (%) | 0.234 / 0.080 | 0.264 / 0.096 | 0.233 / 0.085 |
| pins' least slope, +-40 uA and the 1 kOhm driver (kOhm; row model_pin_beyond_fs >= 1) | 2.74 | 2.79 | 2.68 |
| IX from 0.9 V through 1 kOhm: pin current (uA), pin (V) | 33.54, 0.866 | 25.07, 0.875 | 42.56, 0.857 |

At slow-hot (ss, 1.62 V, 85 C, passives high: `--corner ss_1v62_m20c --at temp=85`, one model
bench run on 547dfd9, not a corner of CI) the model agrees within 0.0968 %FS (fit residual
0.0370 %FS), full-scale gain 0.9818 (g 0.9694, ecu 0.62 %), ioff 9.12 nA, exx -0.100 %;
bandwidth 10.33 / 9.45 MHz (transistors / model), delay at 1 MHz 24.1 / 25.9 / 33.9 ns against
the model's 26.7 / 28.7 / 32.9 ns, THD 1.251 / 0.896 % with H2 at 265.9 / 271.0 degrees.

Delays are read from the phase of the macro's own output current (the 0 V ammeter at IOUT) per
A of drive, against the drive, in the Ix-driven ac runs; THD and the H2 phase (phi2 - 2 phi1 of
the cosine series, measure.thd) from 4 periods after 3 us of the termination current, as the thd
bench measures them. The transistors' thd case in the model bench is the thd bench's deck with
its 0 V ammeters: its THD at tt, 1.073 %, is the thd bench's own (`signoff sim ... thd --corner
tt_1v80_27c` on 547dfd9's netlists: 1.0731 %, H2 1.047 % at 267.0 degrees).

**Where it departs from the transistors:**
- Delay and the second harmonic. The model's delay at 1 MHz rises with Ix as the transistors'
  does, but by less: +5.6 ns from Ix = -10 to +10 uA at tt against +8.5 ns, and 2.0 / 2.3 /
  -0.9 ns off at Ix = -10 / 0 / +10 uA. At Ix = 0 the model's chain is the mean of its two
  paths, while the transistors' chain (their delay less the driven pin's, read by a script
  from the pin's voltage in the bench's ac record, tr_ac.dat: 9.9 / 14.8 / 22.9 ns) is 1.6 ns
  faster there than the mean of its ends: each squarer at s = 10 uA, against one at 20 uA at
  the ends. So its H2 in the thd case is about 74 % of the transistors' (0.772 against
  1.047 % at tt) at nearly the same phase (272 against 267 degrees), and its H3 about a third; a delay that moves with each squarer's current was tried
  in a script on the tt ac record and took the Ix = 0 error to 1.0 ns, but left Ix = -10 uA
  1.7 ns off; it is not in the model.
- Bandwidth 7 % low (11.29 against 12.17 MHz at tt; the table), from the fit's balance between
  the three operating points' shapes up to 30 MHz (worst 0.84..1.09 dB, 8 degrees).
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

The squarer core, drawn by layout/rqm_squarer.py (klayout.db; `make layout` draws the GDS,
never committed, and this picture): the stack and four loops, 148 fingers of nfet_01v8_lvt W 0.9
L 4 um in ten rows in common centroid, 22 dummy fingers (one at each row end, two spares in the
middle), a p+ guard ring on VSSA; 93.9 x 52.9 um (4963 um2, the budget 10000 um2). The analog
blocks other than the squarer are not drawn yet: their figures carry estimated wire loads
(ip/rqm_core.sp). The sequencer is placed and routed by the OpenROAD flow on a 60 x 60 um die
(flow/config.mk); no figure here is from its extracted layout.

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

Run behind these figures: **signoff run of signoff/rqm_squarer.toml on 0f51147** (branch
helper/layout): SIGNOFF PASS, Magic and KLayout DRC clean, netgen LVS against
ip/rqm_squarer.sp (14 devices, 8 ports), extraction 827.1 fF, squarer_curvature 0.050 / 0.145 /
0.055 % FS and squarer_k 1.064 / 1.078 / 1.055 (tt / ss / ff, extracted core; the same as the
previous layout to the third digit), twin_coupling 0.66 %, and its planted fault (a loop
finger wired to the other squarer) caught by LVS. Its extraction stands for the schematic
squarer in every extr. core figure of this sheet from now on; the figures above the Layout
section are from the runs listed at the top, on the previous layout (the same at 638fe16 and
3f12d59, 803 fF), except where a line names this one. On this layout, at tt only (`signoff sim
signoff/romquadmult.toml BENCH --corner tt_1v80_27c --samples 0` on 0f51147, extr. core, the
other blocks on 3f12d59's schematics): squarer k 1.0635, curvature 0.050 % FS, V(d) 1.321 V;
dcgrid product error 0.557 % FS (worst at Ix = Iy = -10 uA), gain 0.9978, offset 1.3 nA, pins
0.681..0.785 V. The other benches were not run on it.

## Open items

From signoff/pending and the design review (doc/design_review.rst), with the figures of the
signoff run of 2026-12-24 on 638fe16:

- Offset sigma 0.274 uA at ss against a 0.2 uA design target; the mismatch row passes at its
  limit, 38 of 40 (out: +0.575 and -0.644 uA; mean +0.050 uA). signoff/pending (offset-sigma)
  holds it at attempt 3 of 3, out of reach, with its three attempts recorded: a row of 40 other
  seeds would pass with probability about 0.44 (0.98 at 0.2 uA). It was 0.253 uA, 39 of 40,
  with the fold diodes and fold copies at the same 0.504 x 3 um before vbni came from the
  triode replica (signoff run of a3e345a); whether the rise comes from vbni's lower level at
  ss or from the seeds drawing other mismatch after the netlist's device order changed was not
  taken apart. The folds at 0.605 x 3.6 um (attempt 2; 0.244 uA with the old vbni) are
  reverted: with the new vbni they left the worst-Ix bandwidth at ss at 11.89 MHz, under the
  12 MHz design target; the output mirror at L = 7 and the native followers on the pins were
  dropped (doc/failures.md, "Input: offset sigma over the target", which gives the budget by
  device).
- Gain spread: the chain's gain 0.9973 / 1.0134 / 0.9862 (tt / ss / ff), +1.34 / -1.38 % about
  1, inside the +-1.5 % beyond which the design calls for the replica gain servo, but over the
  plan's +-1 %. The servo is not built: its first attempt widened the spread (doc/failures.md,
  "Gain servo (design review R1), first attempt" and "Gain spread over the corners"); the feed
  was set to centre the spread instead. Product error at most 1.74 % FS (ff; 1.48 % FS at ss),
  under the 2 % FS design target (limit 3 %, met).
- CI's time: the sequencer at transistor level needs trtol = 1 in ngspice (at its default
  trtol, at trtol = 3 or with gear it mis-counts at one corner or another, doc/failures.md).
  The clock gate after READY and a 2 ns maximum step in place of 0.5 ns shorten the wake,
  wake2, wake3 and func records; bypass = 1 was tried and dropped, as it left +-2 % of
  numerical noise on the output; pd keeps its 0.5 ns step. `.ci/run` on a clean clone of
  a789ce6 (the design of 638fe16 with the idd and wake benches' fix; empty HOME, nothing else
  running) took 25 min 24 s, spec 1118 s and faults 319 s, under the 30 minute aim (42.5
  minutes before the clock gate); signoff/pending's ci-time is closed.
- Crossings (doc/crossings.md): none of the crossed corners was run on 638fe16; their record
  stays in doc/crossings.md with its own runs. The input cascode level vbni, which missed at
  two crossings in the second crossings run, now comes from the triode replica; the headroom
  bench gives at least 56.9 mV at all nine corners (signoff sim runs of 2026-12-24, with the
  fold diodes and fold copies at 0.504 x 3 um as now; doc/crossings.md, "Second run", its note
  on vbni), and signoff/pending's crossings-vbni is closed. With the triode replica the
  headroom bench ran at all nine corners and dcgrid, ac and biaswake at the two crossings that
  had missed; on 16c1bb2 (the folds then at 0.605 x 3.6 um) wake ran once more at
  tt_a1v62_d1v98_27c and wake3 at ff_1v62_85c, with the clock-gated sequencer, which counted
  every clock (doc/crossings.md); thd and func last ran at the crossings on the design of
  960b973.
- Noise is an estimate from .noise at one DC point, at tt only (above); no periodic noise
  analysis exists in ngspice, and none was run.
- Of the analog blocks only the squarer is drawn (the sequencer has the OpenROAD flow's placed
  and routed layout); the macro's own layout, and so its true wire loads, is not done.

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

The sheet run of this text: one whole `make sheet` of 2026-12-24 on branch sheet5 at commit
638fe16 (the sequencer's routed netlist, built from 638fe16's RTL and flow/config.mk, the same
as main's; the drawn core and the compiled model as built in that checkout), on 2 cores of a
machine shared, from its second minute, with the signoff run of 638fe16. It exited 0, every run
passed and every curve was drawn, in about 10 min (22:56 to 23:06 UTC by its folders' times,
the sequencer's flow first; no timer was kept): on one core wakerec took 5 min 55 s (trtol = 1,
2 ns step, the clock gated after READY) and lockin 3 min 12 s after it; on the other the tt
group, the thd group (ten runs) and mc (40 samples at ss) were done 6 min 24 s after the
simulations started. Its figures agree with the signoff run of 2026-12-24 on 638fe16 wherever
both exist: dcgrid 0.557 % FS, squarer k 1.0635 and curvature 0.050 % FS, THD 0.716 % at 8 uA
and 1 MHz, mc sigma 0.274 uA and 0.95 (the same 40 offsets), lock-in -0.751 % (the same fitted
card), and wakerec's case settles at 1.037 us with READY at 1.792 us as the wake bench's first
case at tt; acsweep's Ix = -10 uA point gives 13.20 MHz and thdamp100k 0.0759 % at 8 uA as the
ac and thd100k benches. Every PNG of doc/ but the layout's was drawn in that run
(k_inversion.png came out byte for byte as before: the squarer and its bench have not
changed).
