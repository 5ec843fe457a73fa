# Switch driver load

Each `rz_driver` drives 24 switch-gate lines, four per branch (`s`, `s_b`, `x`, `x_b`). The final inverters and their NAND2 and NOR2 gating stages were sized for the switch gates alone, from 0.84 um of NMOS for branch 0 to 13.44 um for branch 5. On the drawn array every gate line spans the units of its branch and carries wire. The first drawn array put about 250 fF on each line, so branch 0 saw about 60 times the load its driver was sized for, and the small branches switched hundreds of picoseconds after the large ones. The earlier figures on that array (gap 33 ps at typical and -40 C, no gap measured at 85 C, 5.1 mW of driver power, lowpass rejection down from 63 dB to 34 dB) were not rerun for this note.

## Sizing

The wire of a line no longer scales with its branch, so each branch's final stages now scale with
its whole load: the wire that the extracted array puts on that branch's lines plus its own switch
gates. Every branch then has the same fanout, and its edges line up with the others. The
NMOS-gate lines are scaled with 1.6 fF of switch gate per unit and the PMOS-gate lines with 1.0 fF
per unit, the values at which branch 5 and branch 1 switched together at slow and fast. Eight unit
inverters (0.84 um NMOS, 1.68 um PMOS) drive 120 fF of wire plus branch 5's gates, and each gating
stage has half as many units as the inverter it drives. The NAND2 PMOS is three quarters of the
NMOS width and the NOR2 series PMOS three times it, which speeds the edge that ends a pulse and
sets the gap. The phase steering, latches, code buffers and select drivers are unchanged, so the
code hand-over of DR7 is as before.

| branch | wire on its lines, NMOS / PMOS gates (fF) | NAND2 n / p (um) | inverter n / p, `s` and `x` (um) | NOR2 p / n (um) | inverter n / p, `s_b` and `x_b` (um) |
|---|---|---|---|---|---|
| 0 | 79 / 78 | 3.16 / 2.37 | 3.16 / 6.33 | 5.24 / 1.75 | 3.49 / 6.99 |
| 1 | 77 / 77 | 3.15 / 2.36 | 3.15 / 6.3 | 5.24 / 1.75 | 3.49 / 6.99 |
| 2 | 76 / 75 | 3.23 / 2.43 | 3.23 / 6.47 | 5.24 / 1.75 | 3.49 / 6.99 |
| 3 | 91 / 88 | 4.07 / 3.06 | 4.07 / 8.15 | 6.37 / 2.12 | 4.24 / 8.49 |
| 4 | 120 / 114 | 5.72 / 4.29 | 5.72 / 11.43 | 8.62 / 2.87 | 5.75 / 11.49 |
| 5 | 178 / 168 | 9 / 6.75 | 9 / 17.99 | 13.26 / 4.42 | 8.84 / 17.68 |

The wire figures are the largest of each branch's lines in both DACs, from `layout/gate_load.py`
on the array whose gate tracks are shared by both rows at a 1.3 um pitch.

## Results with lumped wire

These figures are from the first sizing, with 120 fF on every line. They come from the schematic RDAC with a lumped 120 fF capacitor from each of the 48 gate lines to ground, added to a private copy of `benches/pulse_gap.sp`. The copy also wrote every gate line to a file, and a script took the half-supply crossing of each line in each pulse. The spread is the largest difference between branches for one edge (NMOS gate rising, PMOS gate falling, NMOS gate falling, PMOS gate rising) within one pulse, over seven pulses of each DAC. Each row was run on that copy with `signoff sim signoff/becora.toml pulse_gap --corner CORNER --at temp=TEMP`, with `rdac_pair` listed as its schematic.

| corner | temp (C) | gap (ps) | spread, turn-on n / p (ps) | spread, turn-off n / p (ps) | stray pulses | driver power (mW) |
|---|---|---|---|---|---|---|
| tt | -40 | 308 | 3.5 / 0.2 | 5.8 / 2.9 | 0 | 2.56 |
| tt | 85 | 347 | 2.8 / 1.9 | 7.9 / 9.2 | 0 | 2.67 |
| slow | -40 | 492 | 4.7 / 0.3 | 2.9 / 1.3 | 0 | 2.04 |
| slow | 85 | 515 | 3.1 / 1.8 | 5.8 / 10.7 | 0 | 2.12 |
| fast | -40 | 209 | 3.0 / 0.2 | 6.8 / 3.1 | 0 | 3.15 |
| fast | 85 | 244 | 2.6 / 1.8 | 9.2 / 8.7 | 0 | 3.35 |

The gap was also taken over all twelve NMOS-gate lines of each DAC, not only branches 0 and 5, and gave the same figures. The old sizes under the same lumped loads gave a gap of 1 ps at fast and -40 C and 5 ps at fast and 85 C, a turn-on spread above 300 ps and 3.3 to 3.5 mW.

The PMOS turn-off spread at slow and 85 C is 10.7 ps, just over the 10 ps budget. Branch 0 rises first there and branch 4 last. Note that the PMOS gate of every branch turns on 75 to 170 ps after its NMOS gate, depending on the corner. This skew is common to all branches, so it does not weight the taps, and the old driver had it too.

Most of the driver power is the gate-line load itself. A first sizing with 20 unit inverters on branch 5 drew 3.9 mW at fast and -40 C, against 3.2 mW for the final one. At typical the drivers draw 2.6 to 2.7 mW, which with the rest of the IP (about 1.8 mW) stays well inside the 10 mW row but is twice the 1.3 mW that the block plan books for the switch drivers.

## Results on the drawn array

In a private copy, `rdac_pair` was given `layout = "build/layout/rdac_pair.gds"` and
`parasitics = "c"` in `signoff/becora.toml`, the GDS was built with `make layout`, and each row was
run with `signoff sim signoff/becora.toml pulse_gap --corner CORNER`, whose deck there also wrote
every gate line to a file for the edge script. With 120 fF assumed on every line, the branches
followed the order of their wire, up to 77 ps apart at slow and -40 C. With each branch sized for
its own wire (the table above), they switch together.

| corner | temp (C) | gap (ps) | spread, turn-on n / p (ps) | spread, turn-off n / p (ps) | stray pulses | driver power (mW) |
|---|---|---|---|---|---|---|
| tt | -40 | 310 | 4.5 / 3.6 | 3.0 / 4.1 | 0 | 2.35 |
| tt | 85 | 351 | 5.0 / 2.4 | 4.6 / 8.2 | 0 | 2.45 |
| slow | -40 | 491 | 7.1 / 2.4 | 4.7 / 5.9 | 0 | 1.87 |
| slow | 85 | 518 | 4.2 / 5.0 | 4.1 / 8.1 | 0 | 1.94 |
| fast | -40 | 208 | 4.0 / 6.8 | 8.7 / 5.7 | 0 | 2.89 |
| fast | 85 | 241 | 7.8 / 3.9 | 6.0 / 8.0 | 0 | 3.08 |

Most of the driver power is the gate-line wire itself. At typical the drivers draw 2.4 mW, which
with the rest of the IP stays well inside the 10 mW row but is about twice the 1.3 mW that the
block plan books for the switch drivers.
