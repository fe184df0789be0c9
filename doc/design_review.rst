Design review table
===================

One line for each finding of the design reviews of romquadmult: the plan's review (R1..R15),
the second review of the plan (cases S1..S3, below the table), the review of the first cut
(R16..R23), and the review of the release with the plan for release 2 (R24..R36, the second
table, with the offset budget per node below it, and later findings from R37). Each line gives
the failing case, its severity, the fix or the reason for none, and the bench, row or run that
shows it closed, or says plainly why it is open.

Severity: *serious* (a locked row fails, or would fail at some corner or sample), *lesser* (a
figure or a record is wrong, no row fails by it). "Closed" means a bench, row or test that CI
runs shows it. Figures: from the runs named in README.md ("Results"), with the squarer as its
drawn core extracted and the other blocks as their schematics, unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - shown by
   * - R1
     - squarer in moderate inversion: Ic = 2Ib + k s^2/8Ib with k 1.13..1.23, product 13..21 % high
     - serious
     - scale by a fixed unit ratio in the squarer, stack 14 fingers to loop 15 (K_s/K_l = 0.933),
       with the input's y copies at 31/32 (r_x r_y = 0.969); k 1.064 / 1.078 / 1.055 (tt / ss /
       ff, squarer bench), and Ib' 1.1 % under IBIAS for the output's loss, centred between
       the corners (XPF2 W = 19.48). In the macro the chain gain is 0.9974 / 1.0136 / 0.9865
       (stages, signoff sim of 2026-12-24), +1.36 / -1.35 %, mostly the squarer's own: inside
       the +-1.5 % beyond which the servo was to be built, over the plan's +-1 %. The replica
       gain servo built on a branch was left out: its references and the replica's mismatch
       moved the gain more than they took out (doc/failures.md); product_error and function
       are met at every corner
     - squarer bench (rows squarer_k, squarer_curvature in rqm_squarer.toml); stages (chain_gain);
       dcgrid (product_error) at every corner
   * - R2
     - a PMOS gate at node c has no headroom at ss
     - serious
     - no PMOS gate at c: c is held by a pfet_01v8_lvt common gate whose gate is the line vbc
     - headroom at ss (row saturation_margin) and at tt, ff (own row saturation_margin_tt_ff)
   * - R3
     - offset-sized PMOS signal copies put poles at 4..6 MHz
     - serious
     - every signal copy is nfet_01v8; static PMOS sources carry the matching area; sign by an
       NMOS fold
     - ac (row bandwidth), mc (row mismatch_yield)
   * - R4
     - pedestals cancelling through unlike returns (offset, x^2 + y^2 term)
     - serious
     - all four loop nodes have the same PMOS return on one line (seven units and a 7/8 unit,
       39.4 uA); the replica channel was dropped for the supply budget (S1); the direct/folded
       mix left is matched by cascoded copies (R18)
     - dcgrid fit (offset, feedthrough terms); thd
   * - R5
     - input stage over the supply budget
     - serious
     - constant-current NMOS-only input
     - idd (row active_current): 366.9 uA at tt
   * - R6
     - bias lines slow to wake (vbp ~10 pF)
     - serious
     - start legs on en_fast at the main legs' current density; clamps bring each line to its
       off level in 100 ns; no gate switched on vbp
     - wake, wake2, wake3 (rows wakeup, ready_time, ready_not_early and their case rows); biaswake (row bias_wake)
   * - R7
     - live inputs in power-down draw current or pull a pin below ground
     - serious
     - IX, IY clamped to VSSA until en_in; every static source off with vbp at VDDA
     - pd at ff with +-10 uA live (row powerdown_current)
   * - R8
     - enables at VDDD starving VDDA switches at split supplies
     - serious
     - enables re-buffered on VDDA in each analog block
     - crossings at VDDA/VDDD 1.98/1.62 and 1.62/1.98 (doc/crossings.md, second run): every
       binding row of the short benches met at both (product_error 0.89 / 0.40 %FS, least margin 74.1 / 72.5 mV,
       wake at 1.62/1.98 V 1.108 us, READY 1.805 us at trtol = 1)
   * - R9
     - wake settling undefined (vacuous pass)
     - serious
     - live inputs, a settled value over 2.5 uA, 1 % band, last exit, READY from t = 0
     - tests/test_measure_wake.py; wake
   * - R10
     - sequencer: random start state, short PD pulse, decoded READY glitch
     - serious
     - outputs from flops, chained; counter holds; PD high during power-up is the contract
     - seq (rows sequencer_bench, sequencer_reset: the self-checking bench on the RTL and on
       the routed netlist, against a model of the wake timeline); wake (READY at transistor level)
   * - R11
     - 10 MOhm pin terms to an unstated supply move Ib and the inputs
     - lesser
     - all three returned to 0.9 V
     - dcgrid (pin voltages in its record)
   * - R12
     - an ammeter at IOUT hides the termination pole
     - lesser
     - the ammeter is in the resistor's branch only
     - ac
   * - R13
     - headroom silently drops a device in triode
     - lesser
     - a fixed list of every device but named switches, clamps and dummies, held to the netlists
       by a test; the drawn squarer's devices on replica fingers driven from its nets
     - headroom; tests/test_headroom_list.py
   * - R14
     - a feedback loop at c would need a stability row
     - lesser
     - no loop at c: the common gates hold it open-loop; no stability row is owed
     - rqm_output
   * - R15
     - the input pole moves with the signal (HD2)
     - lesser
     - noted in the THD budget
     - thd; thd100k (design record)
   * - S1
     - replica channel and 4P returns over the 400 uA budget
     - serious
     - two copies and one return a node, all returns alike (R4); 366.9 uA at tt
     - idd (row active_current)
   * - S2
     - input clamps open before the pedestals are up: a negative input pulls its pin below VSSA
     - serious
     - en_in releases the clamps after en_bias and before en_out
     - wake2 (own row input_pin_in_rails)
   * - S3
     - wake shown only from a fully discharged power-down
     - serious
     - en_bias held low at least 156 ns after any PD pulse; start legs head for the line's value
     - wake3 (50 ns PD after settling; rows wakeup_case3, ready_time_case3, ready_not_early_case3)
   * - R16
     - the two squarers' currents reach IOUT through unlike paths: bandwidth 9.39 MHz at
       Ix = -10 uA (tt), THD 0.94 % at 1 MHz (H2 from the delays), a starved fold
     - serious
     - rqm_output rebuilt: each squarer's excess leaves c by a common gate of its own; E2 goes
       straight to IOUT, E1 through one cascoded NMOS mirror; no fold, no branch under 7 uA.
       Bandwidth at Ix = -10 / 0 / +10 uA: 13.55 / 14.80 / 15.61 MHz tt, 12.74 / 14.07 / 14.75
       ss, 13.87 / 15.18 / 16.30 ff; THD at 1 MHz 0.72 / 0.66 / 0.81 % (H2 now from the input's
       fold path, rqm_input's header), at 100 kHz 0.075 / 0.086 / 0.084 %
     - ac at Ix = -10, 0, +10 uA (row bandwidth); thd (row thd); thd100k (design record)
   * - R17
     - loop-node copies' drains follow the loop nodes: chain gain 1.035 ss, 0.963 ff
     - serious
     - every bottom of rqm_input (diode, copy, fold copy) under a cascode on vbni at its diode's
       density, so all bottoms of one input sit at their diode's Vds while the loop nodes move
       0.48..0.73 V: gin 0.9776 / 0.9777 / 0.9768 (tt / ss / ff), chain 0.999 / 1.015 / 0.987;
       product_error 0.39 / 1.66 / 1.65 % FS (signoff run of 2026-12-24)
     - stages (gin, kcm, chain per corner); dcgrid and func at every corner
   * - R18
     - fold copies and T/U at other Vds than their diodes: offset and (x+y) feedthrough
     - serious
     - fold copies and their diodes under like cascodes, the half-size fold built of 16-finger
       instances like every bottom; T and U are gone with the rebuilt output, whose mirror's
       two bottoms share one cascode line (vbnc). dcgrid fit: x and y feedthrough +0.16 / +0.12
       / +0.21 % FS, offset under 1.3 nA (stages off_out_na 0.83 / 1.29 / 0.81 nA)
     - dcgrid (row product_error); stages (off_out_na)
   * - R19
     - offset sigma 0.29 uA at ss: 38 of 40 by luck (P about 0.42)
     - serious
     - the copies' area traded against the pin pole (bottoms W x L 0.504 x 3 um, the longest
       that keeps 12 MHz at ss), the output's static sources at twice the unit's area and its
       mirror at L = 6 um: sigma 0.274 uA at ss, 38 of 40 pass (signoff run on 638fe16; 0.253
       uA, 39 of 40, before vbni's triode replica). A row of 40 other seeds would pass with
       probability about 0.44; the design target of 0.2 uA (about 0.98) is not met: the
       squarer (130 nA) and the output (83 nA) leave the input and output about 117 nA in
       squares. Three attempts recorded (doc/failures.md). Open: signoff/pending (offset-sigma)
     - mc at ss (row mismatch_yield)
   * - R20
     - cascodes and mirror bottoms 0.3..30 mV over Vdsat at ff; headroom run at ss only
     - serious
     - input cascodes 0.75 um fingers, output mirror on vbnc = 1.19 V (L = 16 diode), every
       device measured at every corner (the squarer's on replica fingers): least margin 72.9 /
       62.4 / 69.1 mV (tt / ss / ff, signoff run on 638fe16); at least 56.9 mV at the six
       crossed corners with vbni from its triode replica (doc/crossings.md)
     - headroom at ss (row saturation_margin) and at tt, ff (own row saturation_margin_tt_ff)
   * - R21
     - sequencer: a reset released by its own clock; a runt PD pulse clearing some flops
     - serious
     - PD reaches one flop only (pdq), which clears every other flop at once and, with run,
       synchronously until E1, so a runt PD either clears all or none; enables set and cleared
       on ranges of the count; READY ANDed with en_bias, en_in and en_out (rtl/rqm_seq.sv)
     - seq (runt-PD cases, rows sequencer_bench and sequencer_reset); flow (setup and hold
       slack, routing, slow and fast corners); planted fault ready_one_count_early (seq)
   * - R22
     - tf (start-sink gate line) floats while awake and leaks; after a long awake a short PD
       reconnects it for 0.2 us only
     - serious
     - tf joined to t except during the start phase (the issue's "tf held while awake"), so
       there is no leaked end point and no fourth wake case; floating, an operating point put
       tf at 0.90 / 0.81 / 0.86 V against t's 0.59 / 0.64 / 0.54 V (tt / ss / ff)
     - biaswake (ss: bias settled in 1.03 us held, 1.09 us floating); wake (three cases)
   * - R23
     - stale comments (squarer ratio note, rqm_bias's operating table, rqm_output's figures)
     - lesser
     - comments re-derived from the runs of this release: rqm_bias's operating table (d 1.413 V
       at ss), margins and wake; rqm_output's E, gain and figures; rqm_squarer's ratio and chain
       notes
     - the blocks' headers

Second review of the plan: the cases
------------------------------------

S1. Replica copies and the supply budget. Giving every loop node the same mix of direct and
folded copies (the plan's replica channel) needs two of each and a 4P return per node, about
525 uA with P = 15 uA, over the 400 uA limit. Two copies and one return per node are kept;
every return is the same PMOS source on the pedestals' own bias line (six units at P = 15 uA
in the first cut; seven units and a 7/8 unit at P = 20 uA in this release, 366.9 uA in all).

S2. Input clamps open before the pedestals are up. With one enable for clamps and bias, a
negative input current would pull its pin below VSSA until the pedestal passes 10 uA. The
sequencer has a separate output, en_in, that releases the IX and IY clamps at count 18, after
en_bias at count 4 and before en_out at 24. The wake2 bench runs the case with IY = -10 uA and
prints the lowest pin voltage over its record (wake2.vpin_min_v, own row input_pin_in_rails,
at least -0.1 V).

S3. Wake-up proved only from a fully discharged power-down. After a short PD pulse the bias
lines may not be discharged when the bias restarts, so start legs sized for a full swing would
overshoot. The sequencer holds en_bias low for the two synchroniser clocks and four counts
after any PD pulse (at least 156 ns); rqm_bias's clamps bring every line to its off level within
100 ns; the start legs are extra diodes at the main legs' current density. The wake3 bench's
case is awake and settled, then PD high for 50 ns.

Review of the release and of the plan for release 2 (R24..R36), later findings (R37..)
-------------------------------------------------------------------------------------

Figures: `signoff sim` runs of 2026-12-25 on 9b477cb and, for what the returns' area moved,
on 9190767 (the squarer as its drawn core extracted, the other analog blocks as schematics with
their estimated wire loads), the crossings run at slow-hot (ss_1v62_85c, doc/crossings.md) and
`make offset-budget`, `make mc-yield` on 9190767; the model's figures from the model bench on 547dfd9 (the same analog netlist but the
wire loads' successors, the output switch and the new layout; CI reruns them). CI's own run is
in README.md ("Results").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - shown by
   * - R24
     - slow-hot (ss 1.62 V 85 C, passives high) never simulated: MC1 49.5 mV over Vdsat,
       bandwidth 11.16 MHz, dcgrid 2.24 %FS
     - serious
     - slow-hot rows with the locked limits on dcgrid, ac, thd and headroom. Taken apart first
       (c, g, e1, IOUT and each device's margin at six corners): node c's window at 1.62 V was
       122 mV at slow-hot, and the on-switch between each common gate and its load dropped
       44..56 mV of it. The on-switches at W = 8 um: MC1 73.7 mV, S 74.0 mV at slow-hot; the
       common gates keep at least 73.7 mV and S 63.3 mV at every corner. vbc from a replica of
       the output branch was not built: with the switch mended both sides of c keep over 60 mV
       at ss cold and slow-hot, vbc's diode holds S's side (the tighter one at ss cold), and a
       replica costs a bias line (about 10 uA and its wake). Slow-hot: product error 2.14 %FS,
       bandwidth 10.32 MHz, THD 1.29 %, least margin 63.5 mV (an input cascode)
     - rows product_error_slowhot, bandwidth_slowhot, thd_slowhot, saturation_margin_slowhot;
       doc/crossings.md (every block's benches at ss_1v62_85c: every row met)
   * - R25
     - offset sigma 0.274 uA on the CI seeds; the row passes a fresh set with probability
       0.5..0.8
     - serious
     - the budget per node below (R32), the static sources first: at four times their area
       (returns and S) vbp's wake failed (attempt 4); kept (attempt 5): the returns at three
       times their area with vbp's diode at seven units (35 uA) and its start legs scaled, S as
       it was (its drains on node c cost the slow-hot bandwidth): 217.8 -> 212.7 nA; vbp within
       1 % in 1.55 us at ss, the wake benches 1.35 / 1.10 / 1.38 us there; idd 375.5 uA. 200
       fixed seeds (make mc-yield): sigma 0.228 uA at ss cold (0.233 before), 97 % pass, so a
       fresh set of 40 passes with probability 0.88 (0.84 before); slow-hot 0.188 uA, 99 %,
       0.99. The 0.2 uA target is met at slow-hot and missed at ss cold: out of reach within
       the bandwidth (signoff/pending, offset-sigma). The regulated receiver was not built
       (R33)
     - mc (row mismatch_yield, 39 of 40 on the CI seeds); make mc-yield; make offset-budget
   * - R26
     - model_agreement compared the model with the points it was fitted on
     - serious
     - the fit takes a 6 x 6 grid at +-1.9, +-5.7, +-9.5 uA and the ac runs (measure.fit refuses a
       point of the 21 x 21 grid); agreement on the whole 21 x 21 grid 0.059 / 0.058 / 0.066 %FS
       (tt / ss / ff), 0.097 at slow-hot; the fit's own residual printed apart, 0.022 / 0.022 /
       0.027 %FS
     - model bench (rows model_agreement, model_gain, model_fit_residual)
   * - R27
     - the model's delay moved with Ix the wrong way; the datasheet said it had no distortion
       that grows with frequency
     - serious
     - the two squarers' currents through delays of their own before a shared output filter;
       delay at 1 MHz, Ix = -10 / 0 / +10 uA, tt: transistors 20.8 / 22.4 / 29.3 ns, model 22.8
       / 24.7 / 28.4 ns; the thd case on the model: THD 0.78 against 1.07 %, H2 at 272 against
       267 degrees. Open: the model's delay moves 5.6 ns over the range against 8.5, so its H2
       is about three quarters of the transistors'. The datasheet's claim is corrected
     - model bench (rows model_thd, model_thd_transistors, model_h2_phase,
       model_h2_phase_transistors)
   * - R28
     - the model's pin law turned over at about 37 uA: no DC solution with a resistive driver
     - serious
     - each pin follows the receiver diode's square law, continued on its tangent: the runs at
       +-4 x full scale and with IX fed from 0.9 V through 1 kOhm converge; least slope 2.74 /
       2.79 / 2.68 kOhm
     - model bench (row model_pin_beyond_fs)
   * - R29
     - the lock-in interferers fitted whole cycles and sat far from the reference; the error
       was one noise draw
     - lesser
     - interferers of 0.3 uA at 10.2537 kHz (near the reference) and 4 uA at 25.0373 kHz (94 %
       of full scale), both off the window's bins; eight fixed noise seeds: error -0.45 +- 0.70
       / +0.46 +- 0.72 / -1.34 +- 0.71 % (mean +- spread); an ideal multiplier reads +0.30 %.
       At slow-hot +9.85 %: the output's systematic offset there (8 nA in dcgrid) against a
       small tone
     - lockin bench (rows lockin_error, lockin_error_spread, lockin_macro_share)
   * - R30
     - the squarer's odd fingers off the common centroid; twin nets with unequal neighbours
     - lesser
     - odd fingers paired through the centre with their loop partners, twin tracks exchanged
       at the middle of every channel: each loop and each squarer's loops on the array's centre;
       twin couplings within 0.66 % (8.1 % before)
     - tests/test_placement.py (in make test, with a planted moved finger); rqm_squarer.toml
       (row twin_coupling, SIGNOFF PASS)
   * - R31
     - local loops without a damping bench; the clock gate's runt; the typical table's label
     - lesser
     - benches/loops.sp reads the peaking of the receiver and fold diodes, the lifted reference,
       the vbni replica, the feed's diode and the output mirror's diode with both inputs at -10
       and +10 uA: at most 0.024 dB at tt, ss, ff and slow-hot (hand Q 0.05..0.30); the RTL
       says why PD's runt clock is harmless (30 scratch transistor runs at tt); the typical
       table names its netlists
     - rows loop_peaking_receivers, _reference, _vbni, _feed, _e1 (0.5 dB); rtl/rqm_seq.sv
   * - R32
     - R25's area on the copies and loop devices would take the bandwidth under 10 MHz
     - serious
     - the budget per node below: the signal nodes hold 92 % of the offset's variance and
       every signal pole already sets a corner of the ac bench at slow-hot (the squarer's
       devices at 1.56 times their area took it under 10 MHz, attempt 5); the static sources'
       8 % cannot reach 0.2 uA alone (all of it gone: 204.3 nA, about 0.22 uA). Out of reach
       with its best figure (signoff/pending, offset-sigma)
     - make offset-budget; ac at slow-hot (row bandwidth_slowhot)
   * - R33
     - a follower-driven gate line is a local loop whose Q grows with the receiver's current
     - serious
     - not built. At today's copy area (gate about 0.83 pF against the pin's 0.65 pF, from the
       pin pole 12.6 MHz at 117 uS, slow-hot) and gm_d 253 uS at Ix = +10 uA (ss), Q <= 0.7
       needs gm_f >= 660 uS a pin, about 19 uA a pin in weak inversion (idd about 398 uA)
       before any copy area is added; so the line buys bandwidth, not offset, inside 400 uA
     - this line (scratch op and ac at ss and slow-hot); nothing to hold
   * - R34
     - high-gain range: the x receiver at 2.5 uA
     - serious
     - the modes' release (signoff/pending, modes)
     - open
   * - R35
     - trim DAC's code and sign
     - serious
     - the modes' release (signoff/pending, modes)
     - open
   * - R36
     - bandwidth resting on wire-load guesses
     - serious
     - about 150 fF on IX, IY, fx, fy, each loop node's input run and e1, in the block files as
       estimates with their source (the drawn squarer's nets, 125..240 fF): ac 13.20 / 12.35 /
       13.70 -> 12.15 / 11.59 / 12.38 MHz (tt / ss / ff), slow-hot 11.16 -> 10.32 MHz; THD 0.72
       / 0.66 / 0.80 -> 1.11 / 1.01 / 1.23 %, slow-hot 1.29 %. The 11 MHz design target at
       slow-hot is missed (signoff/pending, bandwidth-slowhot-target). Open: the loads go when
       rqm_input and rqm_output are drawn, and ac and thd at slow-hot then run on the extracted
       core
     - ac and thd at every corner and at slow-hot (rows bandwidth, thd and their slow-hot rows)
   * - R37
     - sequencer's power-down current, reported from cell netlists without parasitic
       capacitance, is about half the real figure
     - lesser
     - reported as a lower bound; "only leakage" said of VDDA, whose row holds
     - datasheet, README (no bench)
   * - R38
     - wake after a power-up from zero supplies: 2.8 us, READY early; IBIAS alone charged 5858
       um2 on t
     - serious
     - start sinks and tf dummy at L = 1: 1192 um2; contract: IBIAS 0.25 us before PD falls
     - powerup, powerup2 rows

Offset budget per node
----------------------

`make offset-budget` (the offset bench, scripts/offset_budget.py): each device's sensitivity
of the zero-input output to 1 mV in series with its gate, times the kit's sigma(Vt) for its
area, summed in squares by the node on its gate (2026-12-25, 9190767). The pole is the -3 dB
point at slow-hot, with the wire loads, of the node's voltage over the voltage of the node
that drives it (a scratch ac; the pin's over its input current), at the ac bench's worst Ix.
Static: the gate is a bias line and no signal charges the node.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 25 25

   * - node (devices)
     - share ss cold, nA
     - share slow-hot, nA
     - signal
     - pole at slow-hot
     - area it can take
   * - pin IX (receiver, two loop copies, fold copy)
     - 72.7
     - 61.0
     - yes
     - 12.6 MHz at Ix = -10 uA (18.2 at 0, 21.4 at +10)
     - none: it sets the ac bench's worst case (10.31 MHz, row 10)
   * - pin IY
     - 71.5
     - 60.0
     - yes
     - as IX at Iy = -10 uA
     - none, as IX
   * - fold node fx (fold diode, two fold copies)
     - 72.6
     - 60.9
     - yes
     - 11.9 MHz at Ix = +10 uA (the fold diode at 5 uA), 19.3 at -10
     - none: it sets the Ix = +10 uA case (11.19 MHz)
   * - fold node fy
     - 71.5
     - 59.9
     - yes
     - as fx
     - none, as fx
   * - loop nodes a1, b1, a2, b2 (a lower diode and its upper device each, drawn core)
     - 64.3..64.4 each
     - 51.8..52.0 each
     - yes
     - 54..70 MHz
     - none: the ten devices at 1.56 times their area took the slow-hot ac from 10.67 to
       10.10 MHz (schematic squarer; attempt 5)
   * - mirror node e1 (XME1, XMO1)
     - 64.8
     - 50.1
     - yes
     - 13.4 MHz at Ix = +10 uA
     - none: with the path-2 delay it sets H2 (THD 1.29 % at slow-hot; L = 7 added 0.3 %)
   * - static: input returns (32 units)
     - 33.2 (56.7 at the unit's area)
     - 27.9
     - no (vbp; drains on the loop nodes)
     - —
     - taken: three times the unit's area, paid by vbp's diode current (+15 uA) for its wake
   * - static: output sources S (14 units)
     - 48.8
     - 41.4
     - no (vbp; drains on node c)
     - —
     - none: twice the area took the slow-hot ac from 10.31 to 10.12 MHz (node c)
   * - common gates MC1, MC2 (gate vbc)
     - 14.4
     - 10.3
     - source at c
     - —
     - not needed
   * - cascodes, bias, pedestals, fold sources, stack, switches
     - under 4.0 each
     - under 3.1 each
     - —
     - —
     - not needed (their errors cancel across a and b)
   * - all (sum in squares)
     - 212.7
     - 174.7
     -
     -
     -

The mc bench runs 1.07 times this sum at ss cold (0.228 uA on 200 seeds) and 1.08 at slow-hot
(0.188 uA), so 0.2 uA at ss cold needs about 187 nA: 23 % less variance. With every static
share gone the sum is still 204.3 nA; the rest must come from nodes whose poles hold the
bandwidth rows at slow-hot with 0.3 MHz to spare.
