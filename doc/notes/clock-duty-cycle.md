# Clock duty cycle drifted with the corner

The first `cml_buffer` drove `clk` and `clk_b` from two equal CML-to-CMOS converters. Their
outputs fall more slowly than they rise, and the difference moved with the corner, so the duty
cycle at the non-overlap input ranged from 49.3 to 51.3 % over the corners, against 50 +- 0.1 %.

Cross-coupled inverter pairs now join the two converters' inner nodes and the `clk`/`clk_b`
pair, so whichever converter switches first sets each edge. The duty cycle is 49.96 to 50.01 %
and the two pulse widths at the switch gates differ by at most 0.24 ps at every corner and
temperature (`pulse_gap`, schematic).

In the same block, the one-unit branch's driver at minimum width lagged the 32-unit branch by
35 ps at ss and -40 C. Branch 0 is now sized like branch 1, which brings the lag to 6 ps there.

The converters were later resized for matching, with keep-alive current in their mirrors (see
`pulse-width-mismatch.md`). Without mismatch the duty cycle is then 50.00 to 50.02 % at tt, slow
and fast, each at -40 and 85 C (`pulse_gap`).
