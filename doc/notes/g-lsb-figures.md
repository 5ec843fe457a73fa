# Unit conductance figures

The tap designer searches its codes for the best worst case over a spread of g_LSB, the share
of the cap set's charge that one unit moves in one pulse. That spread must hold the in-circuit
g_LSB of every corner.

`c1_charge` used to print `g_lsb_eff`, its charge per pulse divided by a typed 4 pF and 2.2 ns.
That left out the cap corner and the real pulse width, so it read 6.11e-3 at slow against
6.42e-3 at typical (-5 %), while the lowpass window's pass gain fell 12 % from typical to slow.
The bench now prints what it measures, `q_unit_ff`: the charge per unit and per volt of a
2.2 ns gate pulse into a held node, in fF (25.2 fF at typical, schematic). Neither the cap set
nor the real pulse is in that bench.

The in-circuit figure comes from the window benches. `lowpass` fits the tap model's passband
gain at 2 MHz to the pass gain measured on the cap set during read-out, and prints the g_LSB of
that fit as `g_lsb_from_gain`, with the read-out gain (cap set to output) beside it. It holds
the real cap set, C1, pulse width and drivers at the corner, and the charge shared with the
follower gate. The tap designer's spread must follow this figure.

| corner | g_lsb_from_gain | share of the tables' 5.6e-3 | readout_gain |
|---|---|---|---|
| slow | 4.15e-3 | 0.74 | 0.925 |
| fast | 6.24e-3 | 1.11 | 0.924 |

Figures from `signoff sim signoff/becora.toml lowpass --corner slow` and `--corner fast` on the
schematic with grouped unit switches, before the drawn RDAC. The search spread is 0.70 to 1.42
of 5.6e-3 (3.9e-3 to 8.0e-3), so both corners lie inside it, and the tables were not
regenerated.
