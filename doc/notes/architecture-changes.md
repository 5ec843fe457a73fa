# Changes to the architecture

The first circuit departs from the block plan in these places.

| change | reason |
|---|---|
| Each `rz_driver` relatches the DAC's cap-set select with its codes, while the other DAC's phase is high | With only the codes relatched, a slow routed sequencer could move DAC A's select 0.3 ns into tap 0. Both selects now move only in their own DAC's off time, whatever the logic's delay. |
| Tap writes are taken only while `run` is low, and both cap sets are held at `vcm` while it is low | A retune while running mixed two settings in up to three windows, all marked valid. |
| One start cycle follows `run`, and `out_valid` rises only for a cap set that has integrated a whole window | The first window after `run` rose read a set that had integrated nothing. |
| Mixer and select switches are low-threshold devices (`nfet_01v8_lvt`, `pfet_01v8_lvt`) | The standard-threshold unit NMOS is 221 kohm at mid-supply at ss and -40 C, and 2.5 kohm at 0.55 V there. |
| The output buffer carries 5 pF of MIM on each output, 6 pF with the ADC load | The read-out noise came to 65 uV with 4 pF in the first sizing, against 50 uV in the budget. |
| The tap designer uses the simulated g_LSB of 5.6e-3 rather than 7e-3 | See `tap-tables-centre.md`. |
| The whole-scanner benches read two windows, one from each cap set, and each set's reset while running | One window measured only one cap set. |
| The sampler holds the follower gates at `vcm` whenever neither cap set is read | Floating gates drifted between read-outs, and about 1.6 % of their old value was mixed into the next set read, so a held sample depended on the one before it. See `sampler-memory.md`. |
| The units of each RDAC branch sit in groups of four, each group with its own switch set of four unit widths beside it (branch 1 as one pair, branch 0 as one unit) | A branch's C1 net spread over the common-centroid array would carry wire that does not scale with its units. A switch set per unit made every simulation of the drawn array too slow. See `rdac-unit-groups.md`. |
| The clock input runs at 400 MHz, and a divider by two (`clock_divider`) between `cml_buffer` and `nonoverlap` makes `clk`, `clk_b` and `clk_dig` from its rising edges only | At 200 MHz DAC A conducted while the clock was high and DAC B while it was low, so 1 % of input duty-cycle error moved the two pulse widths 100 ps apart, and the converters' mismatch did the same. See `clock-divider.md`. |
| `rst_n` also holds the divider, and must rise at a falling input edge | The divider's phase, and with it the sequencer's sampling edges, would otherwise be set by chance at power-up. |
| Each `rz_driver` makes a line-reset pulse between its select's break and make, and `pingpong` ties both lines of that DAC to `vcm` during it | Each DAC output line carried about a fifth of the finished set's voltage onto the fresh set, which left 1.9 to 4.4 % of each sample in the next. See `line-memory.md`. |
