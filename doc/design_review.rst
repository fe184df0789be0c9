Second design review: cases that held
=====================================

Cases from the second review of the plan (filed as an issue), checked against the first
transistor cut. Each entry says what the case was, what the first cut does about it, and
where it is shown. All figures are schematic, from ``signoff sim`` runs named in README.md.

1. Replica copies and the supply budget
---------------------------------------
Held. Giving every loop node the same mix of direct and folded copies (the plan's replica
channel) needs two of each and a 4P return per node, about 525 uA with P = 15 uA, over the
400 uA limit. The first cut keeps two copies and one 2P return per node; every return is the
same six-unit PMOS source on the pedestals' own bias line, so the returns match each other and
track the pedestals, with no replica channel. P = 15 uA (three units). Count at tt: pedestals
2 x 15, folds 2 x 30, returns 4 x 30 (input 210 uA), output static sources 2 x 35 + 2 x 15
(100 uA), bias 54.5 uA (feed included), squarer stack 10 uA from the feed: the ``idd`` bench
reads 369 uA at tt. Shown by: ``idd`` (row active_current).

2. Input clamps open before the pedestals are up
------------------------------------------------
Held. With one enable for clamps and bias, a negative input current would pull its pin below
VSSA until the pedestal passes 10 uA. The sequencer now has a separate output, en_in, that
releases the IX and IY clamps at count 18 (0.59..0.63 us after PD falls), after en_bias at
count 4 and before en_out at 24. The wake bench runs a case with IY = -10 uA and prints the
lowest pin voltage over its records (``wake.vpin_min_v``, a row of the project's own
configuration, at least -0.1 V).

3. Wake-up proved only from a fully discharged power-down
---------------------------------------------------------
Held. After a short PD pulse the bias lines may not be discharged when the bias restarts, so
start legs sized for a full swing overshoot. The sequencer holds en_bias low for the two
synchroniser clocks and four counts after any PD pulse (at least 156 ns); rqm_bias's clamps
bring every line to its off level within 100 ns; the start legs are extra diodes at the main
legs' current density, so they head for the line's own value. The wake bench has a third
case, awake and settled, then PD high for 50 ns, and its figures are the worst of the three.
