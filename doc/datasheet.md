# romquadmult datasheet

Four-quadrant current-mode multiplier hard macro on SKY130, built on the MOS square-law
translinear squarer: the synchronous demodulator of a sensor readout channel.

```
Iout = Ix * Iy / (2 Ib)      Ix, Iy in -10..+10 uA, Ib = 10 uA, full scale +-5 uA
```

- Two current inputs, one current output into a 1 pF, 5 kOhm termination returned to 0.9 V.
- Every analog device is a kit transistor, resistor or capacitor; no amplifier, no feedback loop.
- Power-down leaves only leakage (1.5 nA of VDDA at ff 1.98 V 85 C); a synthesised sequencer on
  a 32 MHz clock wakes the macro and raises READY after a fixed count (57..58 clocks).
- The squarer core is drawn (layout/rqm_squarer.py, 92.5 x 52.9 um) and simulated as its
  extracted netlist in every bench that holds it.

How to read the figures. Every figure names the run that made it and its netlist:
**extr. core** = the squarer as its drawn core extracted (capacitance only), the other analog
blocks as their hand-written schematics with estimated wire loads, the sequencer as the SPICE
view of its synthesised netlist; **schematic** = every block as its schematic. There is no
Verilog-A model yet (see Open items), so no figure here comes from a model. "Lead's run" means
`signoff sim BENCH --corner C` of 2026-12-24 on commit f532139, one run a bench and corner (the
figures of README.md's results table). "Sheet run" means this sheet's own runs by `make sheet`
(mk/sheet.mk) on this branch at tt_1v80_27c (and mc at ss), from which every curve below is
drawn; they are listed under [How this sheet is made](#how-this-sheet-is-made).

Contents: [pins](#pins) - [block diagram](#block-diagram) - [design equation](#design-equation)
- [electrical characteristics](#electrical-characteristics) - [curves](#curves) -
[power-down and wake-up](#power-down-and-wake-up) - [noise](#noise-an-estimate) -
[layout](#layout) - [open items](#open-items) - [how this sheet is made](#how-this-sheet-is-made)

## Pins

The macro is `rqm_top` (ip/rqm_top.sp): the analog core `rqm_core` (ip/rqm_core.sp) and the
sequencer `rqm_seq` (rtl/rqm_seq.sv, synthesised to sky130_fd_sc_hd).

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
| rqm_seq | rtl/rqm_seq.sv | two-flop release synchroniser, a 6-bit counter, five output flops |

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
| tt | 1.064 | 1.056 | 0.978 | 0.993 | 1.001 | lead's runs, extr. core |
| ss | 1.078 | 1.075 | 0.978 | 0.993 | 1.020 | lead's runs, extr. core |
| ff | 1.055 | 1.042 | 0.977 | 0.993 | 0.986 | lead's runs, extr. core |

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
sits near the least curvature of the range. Over the corners (squarer bench, rqm_squarer.toml, extracted core; lead's runs) the
curvature is 0.050 / 0.145 / 0.055 % FS and k 1.064 / 1.078 / 1.055 (tt / ss / ff).

## Electrical characteristics

Limits are the specification's (signoff/romquadmult.limits.toml); "stretch" rows gate nothing.
Every figure is from the lead's runs (signoff sim, 2026-12-24, commit f532139, **extr. core**)
unless its row says otherwise; the bench named is the deck in benches/.

| parameter | conditions | limit | tt 1.80 V 27 C | ss 1.62 V -20 C | ff 1.98 V 85 C | bench, netlist, run |
|---|---|---|---|---|---|---|
| DC product error (%FS) | 21 x 21 grid, Ix, Iy -10..10 uA, of 5 uA | <= 3 | 0.39 | 2.19 | 1.77 | dcgrid, extr. core, lead's |
| function (%FS) | whole macro with its sequencer: wakes, then five held products | <= 3 | 0.36 | 2.19 | 1.08 | func, extr. core, lead's |
| chain gain | product part of IOUT over Ix Iy / 2 Ib (stretch) | | 1.001 | 1.020 | 0.986 | stages, extr. core, lead's |
| -3 dB bandwidth (MHz) | Ix to IOUT, Iy = 10 uA, worst of Ix = -10, 0, +10 uA | >= 10 (stretch 25) | 13.55 | 12.74 | 13.87 | ac, extr. core, lead's |
| THD at 1 MHz (%) | Ix 8 uA peak, Iy = 10 uA, harmonics 2..9 | <= 1.5 (stretch 0.5) | 0.72 | 0.66 | 0.81 | thd, extr. core, lead's |
| THD at 100 kHz (%) | as above at 100 kHz (stretch) | | 0.075 | 0.086 | 0.084 | thd100k, extr. core, lead's |
| offset sigma (uA) | untrimmed, zero input, 40 fixed seeds | | | 0.259 | | mc, extr. core, lead's |
| mismatch yield (share) | 40 seeds with offset within 0.5 uA and gain within 8 % | >= 0.95 | | 0.975 | | mc, extr. core, lead's |
| saturation margin (mV) | least Vds - Vdsat of every saturated device, zero and four full-scale inputs | >= 50 | 98.8 | 63.1 | 63.7 | headroom, extr. core, lead's |
| wake-up (us) | PD falls to IOUT within 1 % of settled, worst of three cases | <= 2 | 0.99 | 1.05 | 1.10 | wake, extr. core, lead's |
| READY (us) | PD falls to READY's rise | <= 2 | 1.74 | 1.81 | 1.84 | wake, extr. core, lead's |
| READY after settling (us) | READY less wake-up, least of three cases | >= 0 | 0.75 | 0.75 | 0.74 | wake, extr. core, lead's |
| input pin in rails (V) | lowest IX or IY voltage over the wake records, inputs live at +-10 uA | >= -0.1 | -0.001 | -0.001 | -0.002 | wake, extr. core, lead's |
| active current (uA) | VDDA, largest of zero and four full-scale inputs | <= 400 | 366.9 | | | idd, extr. core, lead's |
| power-down current (uA) | VDDA, PD high, clock running, inputs live at +-10 uA | <= 1 | | | 0.0015 | pd, extr. core, lead's |
| sequencer current (uA) | VDDD in power-down, clock running (reported) | | | | 5.09 | pd, extr. core, lead's |
| squarer curvature (%FS) | squarer alone, after the best gain, s = -20..20 uA | <= 1 | 0.050 | 0.145 | 0.055 | squarer (rqm_squarer.toml), extracted core, lead's |
| squarer k | as above (stretch) | | 1.064 | 1.078 | 1.055 | squarer, extracted core, lead's |
| output noise at 1 kHz (pA/rtHz) | .noise estimate, zero input / Iy = 10 uA | | 48.4 / 54.5 | not run | not run | noise, extr. core, sheet run |
| output noise, 1 Hz..1 MHz (nA rms) | .noise estimate, zero input / Iy = 10 uA | | 8.6 / 9.5 | not run | not run | noise, extr. core, sheet run |
| model agreement (%FS) | Verilog-A model against transistors on the DC grid | <= 0.5 | not built | not built | not built | (Open items) |
| lock-in amplitude error (%) | long lock-in record on the model (reported) | | not built | | | (Open items) |

Not in the table: the bias lines' wake (biaswake bench, a design record: 1.09 / 1.35 / 1.02 us,
lead's runs, extr. core) and the six crossed corners of doc/crossings.md (two open misses there:
Open items).

## Curves

All curves are drawn by scripts/plots.py from the sheet runs (`make sheet`); each PNG names its
bench, corner and netlist in its footer.

### DC transfer and error over the grid

![DC transfer family and error over the grid](dc_transfer.png)

*Sheet run dcgrid, tt 1.80 V 27 C, extr. core: Iout against Ix at Iy = -10, -5, 0, +5, +10 uA
(dotted: the ideal Ix Iy / 2 Ib), and the error at every one of the 441 points in % of 5 uA
(largest 0.39 % FS in this run, as in the lead's run). It grows towards the (+, +) corner:
the gain (1.0018 at tt) and the x and y feedthrough (+0.16 / +0.12 % FS, rqm_input's header,
from the bench's 10 MOhm pin terms); at ss the gain of 1.020 makes it 2.19 % FS (lead's run).*

### Bandwidth against Ix

![bandwidth against Ix](bandwidth.png)

*Sheet run acsweep, tt, extr. core: the product's response from Ix to the termination current
at Iy = 10 uA, and its -3 dB point at nine Ix operating points: 13.55 MHz at Ix = -10 uA
rising to 14.80 at 0 and 15.61 at +10 uA (the lead's ac runs: 13.55 / 14.80 / 15.61 at tt,
12.74 / 14.07 / 14.75 at ss, 13.87 / 15.18 / 16.30 at ff). The worst point is
Ix = -10 uA, where all of the product goes through squarer 2 and the x receiver carries its
least current (10 uA), so the pin's pole (0.5 pF of bench capacitance and the copies' gates)
is lowest; the termination's own pole is about 32 MHz at tt.*

### THD against amplitude

![THD against amplitude at 100 kHz and 1 MHz](thd.png)

*Sheet runs thdamp and thdamp100k, tt, extr. core: Ix = A sin(2 pi f t) for A = 2..10 uA peak,
Iy = 10 uA; harmonics 2..9 of the termination current over whole periods (measure/thd.py).
At 8 uA: 0.72 % at 1 MHz and 0.075 % at 100 kHz, as in the lead's thd and thd100k runs; at
10 uA 0.92 % and 0.10 %. H2 dominates and grows with amplitude and about in proportion to
frequency (H2 0.69 % at 1 MHz, 0.071 % at 100 kHz, 8 uA): it is the unequal delay of two
signal paths (rqm_input's header: the fold path against the pin's), while the squarers'
curvature, which does not grow with frequency, is what is left at 100 kHz.*

### Wake-up with READY

![wake-up waveform with READY](wake.png)

*Sheet run wakerec, tt, extr. core, sequencer at transistor level: PD falls at t = 0 with the inputs
live at (+10, +10) uA (the wake bench's first case alone, benches/wakerec.sp); Iout, PD and
READY. Within 1 % of its settled 5.02 uA at 0.97 us; READY at 1.79 us. Before en_out the
output stays near zero but dips to -1.15 uA at 0.24 us, as the bias starts (en_bias, en_fast);
at en_out (0.81 us) it peaks at 9.6 uA for a few tens of ns before settling. Both lie before
READY, which is why the output is valid only with READY high.*

### Monte Carlo offset

![Monte Carlo offset histogram](mc_offset.png)

*Sheet run mc, ss 1.62 V -20 C, 40 fixed seeds (signoff's), extr. core: the untrimmed zero-input
offset of each sample; dashed, the +-0.5 uA pass window. Mean -0.010 uA, sigma 0.259 uA; gain
error sigma 1.82 %; 39 of 40 pass (one at +0.61 uA), as in the lead's mc run.*

### Lock-in record

> **HOLE: the lock-in curve and its figure are not here yet.** The Verilog-A model and the long
> lock-in bench on it are being built in parallel; when they land, this section takes its
> picture (a small sensor tone recovered from interference, doc/lockin.png) and the row
> lockin_error (amplitude error, %, from the model) into the table above. Nothing here was run
> for it.

## Power-down and wake-up

**Contract.** PD high is power-down, asynchronous: it clears every flop of the sequencer at once,
all four enables fall, the bias lines are clamped to their off levels within 100 ns, IX and IY
are clamped to VSSA and IOUT carries no current. **PD must be high while VDDA and VDDD ramp and
until both are within range**: the sequencer has no power-on reset, and PD high is what puts it
in a known state. Inputs may stay live through power-down (the pd and wake benches hold +-10 uA
on them). READY high means the output is valid; READY low, the output must not be used.

Timeline (rtl/rqm_seq.sv's header; CLK = 32 MHz, T = 31.25 ns, phi = time from PD's fall to the
first clock rise that meets the flops' recovery time, 0 < phi <= T). An output set at count N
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
output, worst of the three wake cases): 0.99 / 1.05 / 1.10 us (tt / ss / ff, lead's runs), well
before READY. The sheet's own record (wakerec, tt, the first case): settled at 0.97 us, READY
at 1.79 us, 0.82 us later. Note: the lead's tt READY figure, 1.74 us, lies under the
sequencer's own earliest 57 T = 1.781 us; the sheet run of the same case gives 1.792 us (the
lead is asked to recheck that figure).

Supply currents: VDDA 366.9 uA awake at tt (idd, largest over zero and the four full-scale
inputs); 1.5 nA in power-down at ff 1.98 V 85 C with the clock running and the inputs live (pd),
and the sequencer 5.09 uA from VDDD there (lead's runs, extr. core).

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

## Layout

![the drawn squarer core](rqm_squarer_layout.png)

The squarer core, drawn by layout/rqm_squarer.py (klayout.db; `make layout` draws the GDS,
never committed, and this picture): the stack and four loops, 148 fingers of nfet_01v8_lvt W 0.9
L 4 um in ten rows in common centroid, 22 dummy fingers, a p+ guard ring on VSSA; 92.5 x 52.9 um
(4889 um2, the budget 10000 um2). It passes Magic and KLayout DRC and netgen LVS against
ip/rqm_squarer.sp in `signoff run signoff/rqm_squarer.toml` (CI), and its capacitance extraction
(803 fF of wiring in all) stands for the schematic squarer in every extr. core figure. The other
blocks are not drawn yet: their figures carry estimated wire loads (ip/rqm_core.sp).

## Open items

From signoff/pending and the design review (doc/design_review.rst), as they stand:

- The Verilog-A model (row model_agreement), the lock-in record (lockin_error, the hole above),
  the sequencer's sign-off rows and OpenROAD flow, and the faults that come with them: not built.
- Gain spread: the chain's gain 1.001 / 1.020 / 0.986 (tt / ss / ff) against the plan's +-1 %;
  the replica gain servo's first attempt was left out (doc/failures.md). Product error at ss
  2.19 % FS against a 2 % FS design target (limit 3 %, met).
- Offset sigma 0.259 uA at ss against a 0.2 uA design target (the mismatch row passes, 39 of 40).
- Crossings (doc/crossings.md): saturation margin misses at ff 1.62 V 85 C and tt with VDDA 1.62 V
  (the output's common gate), and at ff 1.98 V 85 C with high-resistance passives (an input
  cascode).
- Noise is an estimate from .noise at one DC point, at tt only (above); no periodic noise analysis exists in
  ngspice, and none was run.
- Only the squarer is drawn; the macro's own layout, and so its true wire loads, is not done.

## How this sheet is made

`make sheet` (mk/sheet.mk, run once, outside CI; 6 min 23 s on 2 cores of an otherwise idle
machine) runs, with
`signoff sim signoff/romquadmult.toml ...`, one ngspice thread a run, the wake record on one
core beside the rest on the other:

| folder | benches | corner, samples | what the sheet takes |
|---|---|---|---|
| build/sheet/tt | dcgrid, squarer, sqinv, acsweep, noise | tt_1v80_27c | dc_transfer.png, k_inversion.png, bandwidth.png, noise figures |
| build/sheet/wake | wakerec (the wake bench's first case) | tt_1v80_27c | wake.png |
| build/sheet/thd | thdamp, thdamp100k, `--at amp=2u,4u,6u,8u,10u` | tt_1v80_27c | thd.png |
| build/sheet/mc | mc, 40 fixed seeds | ss_1v62_m20c | mc_offset.png |

then `build/venv/bin/python scripts/plots.py build/sheet doc`, which draws the PNGs and writes the
figures it quotes to build/sheet/figures.txt. The PNGs in doc/ (but rqm_squarer_layout.png, from
`make layout`) are generated files, committed with this target as their generator. The design
benches sqinv, acsweep, thdamp, thdamp100k, noise and wakerec are plain decks in benches/ with entries in
signoff/romquadmult.toml and no rows: they gate nothing, and CI does not run them.

The sheet runs of this text: `make sheet`'s commands, run on 2026-12-24 on branch helper/sheet
with the benches as committed in 7d68aef (the design as on main's f532139 and after: ip/ and
layout/ untouched): the tt group (dcgrid, squarer, sqinv, acsweep, noise), the thd group (ten
runs), mc (40 samples at ss) and wakerec; every run passed and every curve was drawn. Their
figures agree with the lead's runs wherever both exist (dcgrid 0.389 % FS, ac worst 13.55 MHz,
THD 0.718 % and 0.0753 % at 8 uA, squarer k 1.0635 and curvature 0.050 % FS, mc sigma 0.259 uA
and 0.975). A second, whole `make sheet` on the same benches exited 0 and drew the same PNGs, byte
for byte. The full wake bench (three cases) was also started in a sheet run and stopped at
signoff's 30-minute limit while the machine was shared; wakerec is its first case.
