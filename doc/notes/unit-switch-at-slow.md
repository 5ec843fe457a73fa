# Unit switch resistance at mid-supply, slow corner

The design review asks for the unit switch at or below 3 % of R_unit at mid-supply at every
corner. The unit transmission gate (low-threshold NMOS 1.3/0.15 um, low-threshold PMOS
0.65/0.35 um) meets it at typical only.

| corner | mid-supply | switch_ohm | share of R_unit |
|---|---|---|---|
| tt, 27 C | 0.90 V | 2.25 to 2.92 kohm over 30 samples | 2.2 to 2.9 % |
| slow (ss, -40 C) | 0.81 V | 11.6 to 28.3 kohm over 30 samples | 11 to 26 % |

Figures from `signoff sim signoff/becora.toml rdac_dnl --corner tt` and `make dnl-slow`
(schematic, 30 mismatch samples each).

Cause: at ss and -40 C, with 0.81 V on both gate overdrives, the NMOS and PMOS thresholds of
the 1.8 V low-threshold devices leave almost no overdrive, and the switch is near cut-off.
Reaching 3 % there would need about four times the width, which would lift C1 above the
0.6 ns R_unit C1 budget at the same corner.

The conductance DNL, which is what the switch share threatens, still holds at slow: 0.46 LSB
worst of 30 samples (row limit 0.5 LSB, judged at typical, where it is 0.056 LSB). In operation
the signal sits at 0.55 V, where the switch is 0.95 kohm at typical and 1.44 kohm at slow.
No change was made. The slow-corner figure is recorded here and on the pending list.
