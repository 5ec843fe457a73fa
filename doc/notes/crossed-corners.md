# Crossed corners

The locked corners pair slow transistors with low supply, -40 C and high passives, and fast
transistors with high supply, 85 C and low passives. The corners below cross those pairings.
They are defined in `sweeps/crossed.toml`, which includes `signoff/becora.toml` and sits outside
`signoff/`, so CI does not run them. The resistor and capacitor corners move together, as the
kit requires.

| corner | process | vdd, vddd | temperature | res and cap |
|---|---|---|---|---|
| ss_nominal_cold | ss | 1.62 V | -40 C | nominal |
| ff_low_supply_hot | ff | 1.62 V | 85 C | nominal |
| ff_high_rc_cold | ff | 1.98 V | -40 C | high |
| ff_high_rc_hot | ff | 1.98 V | 85 C | high |
| ss_low_rc_cold | ss | 1.62 V | -40 C | low |
| ss_low_rc_hot | ss | 1.62 V | 85 C | low |

Each block's shortest bench was run once at each corner:

    signoff sim sweeps/crossed.toml BENCH --corner NAME --schematic -j 1 --out build/sweeps/crossed.BENCH.NAME

with `--samples 0` added for `rdac_dnl`, so its figures carry no mismatch. Every figure below is
from the schematic at commit e6e8749, whose `rdac_pair` holds its units in groups of four. Runs
of `pulse_gap`, `rdac_dnl` and `c1_charge` made earlier on the per-unit `rdac_pair` were
repeated and are not used.

The rows `pulse_gap`, `pulse_stray`, `output_noise` and `readout_memory` set their own
temperatures, so `pulse_gap` and `sampler_memory` ran at -40 and 85 C and `noise` at 85 C at
every corner. The cold and hot corners of a pair therefore give the same figures for those
benches. Only `rdac_dnl` and `c1_charge` ran at the corner's own temperature.

## Rows

| corner | gap (ps), -40 / 85 C | stray pulses | width difference (ps), -40 / 85 C | duty cycle (%), -40 / 85 C | R_unit C1 (ns) | C1 branch ratio | noise at 85 C (uV) | read-out memory (ppm), -40 / 85 C |
|---|---|---|---|---|---|---|---|---|
| limit | at least 150 | 0 | within 10 | 50 +- 0.1 | at most 0.6 | 0.9 to 1.1 | at most 80 | at most 100 |
| ss_nominal_cold | 446.2 / 488.8 | 0 | 0.21 / 0.27 | 50.013 / 50.002 | 0.407 | 0.983 | 62.1 | 1.4 / 38.0 |
| ff_low_supply_hot | 325.6 / 336.6 | 0 | 0.15 / 0.13 | 50.021 / 50.029 | 0.416 | 0.985 | 62.1 | 0.02 / 1.5 |
| ff_high_rc_cold | 191.9 / 225.3 | 0 | 0.09 / 0.14 | 49.954 / 49.985 | 0.472 | 0.987 | 58.7 | 0.01 / 0.11 |
| ff_high_rc_hot | 191.9 / 225.3 | 0 | 0.09 / 0.14 | 49.954 / 49.985 | 0.508 | 0.987 | 58.7 | 0.01 / 0.11 |
| ss_low_rc_cold | 447.1 / 489.1 | 0 | 0.21 / 0.27 | 50.012 / 50.002 | 0.319 | 0.981 | 65.6 | 2.4 / 28.5 |
| ss_low_rc_hot | 447.1 / 489.1 | 0 | 0.21 / 0.27 | 50.012 / 50.002 | 0.345 | 0.982 | 65.6 | 2.4 / 28.5 |

Every row holds at every crossed corner. The width-difference and duty-cycle limits are the
architecture's budgets (DR9), and these runs carry no mismatch. Under mismatch the two widths
differ by far more, see `pulse-width-mismatch.md`. The shortest gap, 191.9 ps, is at fast
transistors with high supply and high passives at -40 C. The largest R_unit C1, 0.508 ns, is at
the same transistors and passives at 85 C. The read-out memory peaks at 38 ppm with ss
transistors at 85 C.

## RDAC at mid-supply

| corner | temperature | R_unit (kohm) | unit switch (kohm) | share of R_unit | select switch (ohm) | DNL without mismatch (LSB) |
|---|---|---|---|---|---|---|
| ss_nominal_cold | -40 C | 94.4 | 18.98 | 20.1 % | 31.7 | 0.167 |
| ff_low_supply_hot | 85 C | 107.6 | 2.72 | 2.5 % | 33.3 | 0.002 |
| ff_high_rc_cold | -40 C | 115.0 | 1.11 | 1.0 % | 13.8 | 0.002 |
| ff_high_rc_hot | 85 C | 122.5 | 1.43 | 1.2 % | 21.1 | 0.001 |
| ss_low_rc_cold | -40 C | 80.5 | 18.99 | 23.6 % | 31.7 | 0.192 |
| ss_low_rc_hot | 85 C | 85.7 | 7.82 | 9.1 % | 46.2 | 0.037 |

Two design-review budgets are missed at crossed corners, although no row fails:

- The unit switch exceeds 3 % of R_unit (DR2) at all three ss corners, worst with low passives
  at -40 C (23.6 %). See `unit-switch-at-slow.md`.
- The select switch is 46.2 ohm with ss transistors at 1.62 V and 85 C, above the 40 ohm of
  DR10. It is 31.7 ohm at -40 C.

With ss transistors at -40 C, the DNL is 0.17 to 0.19 LSB before any mismatch. The one-unit
group has a 1.3 um switch and a four-unit group a single 5.2 um one, and near cut-off the narrow
device conducts far less per unit of width, so the branches no longer scale with their unit
counts. Under mismatch it reaches 0.33 LSB at slow and 0.42 LSB at ss_low_rc_cold, see
`unit-switch-at-slow.md`.
