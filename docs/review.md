# Review table

One line for each finding of the plan's design review (R1..R15): where it stands in this
release, and the bench, test or row that shows it. "Closed" means a bench or test that CI
runs shows it; "open" says why not. Figures: schematic, from the runs named in README.md.

| id | finding (short) | status | shown by |
|---|---|---|---|
| R1 | squarer k in moderate inversion scales the product | first cut: scale set by a fixed unit ratio, stack 14 fingers to loop 15 (K_s/K_l = 0.933), chosen from the squarer bench; k spread is not yet within +-1 % over the corners with the whole chain (see README), so the plan's replica servo is **open** (pending: corners) | benches/squarer.sp (design row squarer_k, every corner); dcgrid |
| R2 | no PMOS gate at node c | closed in the circuit: c is held by a pfet_01v8_lvt common gate whose gate is the bias line vbc; no PMOS gate or diode at c | rqm_output; headroom (ss) |
| R3 | NMOS-only signal copies; offset and poles | closed in the circuit (all signal copies nfet_01v8, sign by an NMOS fold); mc at ss 0.95 (38 of 40, at the limit, offset sigma 0.28 uA against the plan's 0.18); ac 10.5..11.7 MHz over the corners: met, with little margin | mc (ss), ac |
| R4 | pedestals cancel through unlike returns | changed: all four loop nodes have one identical 6-unit PMOS return on one line; the replica channel was dropped (its 4P returns break the supply budget, second review case 1); the direct/folded mix per node is unequal, its effect is in the dcgrid figure | dcgrid at (+-10, 0), (0, +-10); thd |
| R5 | input stage current over budget | closed at tt: constant-current NMOS-only input, 210 uA; whole macro under 400 uA | idd (tt) |
| R6 | bias lines slow to wake | closed: start legs on en_fast at the main legs' current density; clamps bring every line to its off level within 100 ns; the output no longer switches a gate on vbp. wake: settled 0.85..0.89 us, READY 1.80 us, margin >= 0.91 us at every corner; bias wake bench 0.74..1.09 us for the last line | wake (three cases), benches/biaswake.sp |
| R7 | live inputs in power-down | closed in the circuit: IX, IY clamped to VSSA by en_in; every static source off with vbp at VDDA | pd (ff, +10 and -10 uA live, pin voltages printed) |
| R8 | enables at VDDD starving VDDA clamps | enables re-buffered on VDDA inside each analog block; the crossing runs (1.98/1.62, 1.62/1.98) are **open** (corners work) | - |
| R9 | wake settling undefined | closed: two live input points and a short power-down case, settled value > 2.5 uA, 1 % band, last exit, READY from t0 | tests/test_measure_wake.py; wake |
| R10 | sequencer states and glitches | closed in the RTL and its Icarus bench (outputs from flops, chained, counter holds, PD clears at once, short PD pulse, PD mid-wake); the signoff rows of the logic (seq, flow) are **open** | tests/seq/tb_rqm_seq.sv (make seq-test) |
| R11 | 10 MOhm pin terms | closed in the benches: all three returned to 0.9 V; dcgrid prints the pin voltages | dcgrid (vix, viy, vibias) |
| R12 | ammeter hides the termination pole | closed: the ammeter is in the resistor's branch only | ac |
| R13 | headroom drops triode devices | closed: fixed list of every device but named switches, clamps and dummies, held to the netlists by a test; triode gives a negative margin | headroom; scripts/headroom_list.py --check |
| R14 | a feedback loop at c needs a stability row | no loop exists: c is held by an open-loop common gate; no stability row is owed | rqm_output |
| R15 | input pole moves with the signal (HD2) | noted; the THD row shows it | thd |
