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

| corner | schematic, grouped units | extracted array | readout_gain, extracted |
|---|---|---|---|
| slow | 4.15e-3 | 3.41e-3 | 0.926 |
| tt | not run | 4.42e-3 | 0.935 |
| fast | 6.24e-3 | 5.36e-3 | 0.924 |

The schematic figures are from `signoff sim signoff/becora.toml lowpass --corner slow` and
`--corner fast` before the array was drawn. The extracted figures are from the `lowpass` bench in
the `.ci/run` of revision 4e88f39 on a clean clone. On the extracted array the wire on each
unit's C1 node and on the switch-gate lines lowers the in-circuit g_LSB by 15 to 18 %.

The tables had been searched over 0.70 to 1.42 of 5.6e-3 (3.9e-3 to 8.0e-3), so the slow corner
of the extracted array lay outside that spread. The tap designer is now centred on 4.4e-3, which
puts the search spread at 3.1e-3 to 6.2e-3 and all three corners inside it, and the tables were
regenerated (`python3 -m taps.design`). Over 0.95 times the slow figure to 1.05 times the fast
one, the ideal tap model gives:

| setting | named tone, old / new tables | whole stopband, old / new tables | pass gain at 4.4e-3, old / new |
|---|---|---|---|
| lowpass | 57.8 / 55.3 dB | 38.8 / 41.4 dB | 0.786 / 0.864 |
| 60 MHz | 48.0 / 51.5 dB | 36.1 / 37.5 dB | 0.494 / 0.727 |
| 150 MHz | 47.0 / 51.2 dB | 35.7 / 37.3 dB | 0.709 / 0.623 |
