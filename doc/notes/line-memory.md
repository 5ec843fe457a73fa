# Line memory

Each DAC output line (`dap`/`dan` of DAC A, `dbp`/`dbn` of DAC B) carries about 530 fF per side in
the RDAC switch junctions, the select switches and the wire. At every window boundary both lines
leave the finished cap set and join the freshly reset one. Without a line reset the two lines
brought about a fifth of the finished set's voltage onto the new set, and the new window's own
integration then decayed it to a few percent of the held sample. The fix ties each line to `vcm`
while its select changes, so a line always joins a set at `vcm`.

## Sequence

The select section of `rz_driver` orders every change by transistors:

1. The latched select flips while the other DAC's phase is high, and the old select line falls.
2. The line reset `lrst` is the NOR3 of both select lines and a timer, so it rises only once both
   selects are below the gate threshold.
3. A timer of three long inverters, started when both selects are open, sets the reset width.
4. `go` is the NOR2 of `lrst` and the timer, so it rises only after `lrst` has fallen.
5. The new select's OAI21 makes only while `go` is high, and then holds itself through its own
   select line until the latch flips again.

A select cannot make while the other one is high, because `go` needs both select lines low for
the whole timer. The reset gates never overlap a select gate, because each edge waits for the one
before it at a logic threshold below the switch's turn-on (gate near `vcm` plus a threshold).

## Ports

| block | port | direction | description |
|---|---|---|---|
| `rz_driver` | `lrst` | output | Line reset gate, high between the old select's break and the new select's make |
| `pingpong` | `a_lrst`, `b_lrst` | input | Gates of the switches from `dap`/`dan` and `dbp`/`dbn` to `vcm` |

In `becora` the nets `a_lrst` and `b_lrst` carry 15 fF of estimated wire each. Benches that use
`pingpong` without the drivers tie both inputs low.

## Sizes

| device | size | reason |
|---|---|---|
| line reset switches in `pingpong` (4) | `nfet_01v8_lvt`, 20 µm (4 × 5 µm), L 0.15 µm | About 100 Ω at slow, so the reset settles 530 fF to well under 1 % in its width |
| timer inverters (3) | 0.42 / 0.84 µm, L 0.35 µm | Reset width of about 0.5 ns at tt and 0.6 ns at slow, which tracks the switch resistance over corners |
| `lrst` NOR3 | PMOS 3 × 15 µm, NMOS 3, 3 and 6 µm | Drives two 20 µm gates and 15 fF of wire. The timer's NMOS is wider to end the reset quickly |
| select OAI21 and final inverter | NMOS stack 2 × 4 µm, PMOS 6 µm; inverter 10 / 20 µm | Shorter make path, since the make now follows the reset inside the other phase |

The select lines had 6 / 12 µm final inverters before. Every gate of the section is a static
CMOS gate from the kit's 1.8 V devices, with junction areas as in the rest of the driver.

## Bench

`benches/line_memory.sp` runs the clock path, both drivers, the RDAC pair (extracted in
sign-off), `pingpong` and the sampler with its read-out off. The select, reset and code lines
are driven through `sky130_fd_sc_hd__buf_2` at the sequencer's times. Window 1 integrates a
differential input of +150 mV onto cap set 0, window 2 zero input onto set 1, and the run is
repeated at -150 mV. `memory_pct` is the change of set 1's held voltage at the end of window 2
over the change of set 0's held voltage, and `joined_pct` is the same change right after both
lines have joined set 1, before window 2 integrates.

Every tap plays code 16 of positive sign, except the last two cycles of window 1 and the first
three of window 2, which play zero. The input steps inside those zero taps while both lines are
still on set 0. Note that the off unit switches couple an input step onto whichever set the
lines are on, which is part of the normal signal response and not memory. Code 16 makes the
window decay a joined line's voltage to about a sixth, which puts the memory without the reset
inside the 1.9 to 4.4 % that the line capacitance gives with the committed tables.

The figure is a difference of microvolts on a 4 pF node. At the default `reltol` the two runs
take different time steps, and at tt the figure was 0.055 % with a 100 ps step limit and 0.014 %
with 200 ps. With `reltol=1e-4` it was 0.008 % (12.5 CPU-minutes, `build/try_line/tt_tight`), so
the bench keeps the default tolerance and the row keeps about twice the scatter as margin.

## Results

Each row below was printed by the `line_memory` bench in CI 2bd7e9a (the row `window_memory`), with
the RDAC pair extracted and the other blocks as schematics, on the 400 MHz clock input and its
divider. Gate edges are read at `vcm` (0.55 V), below which no switch of the set side conducts.
The margin runs from the new select's half-supply crossing to the rise of the DAC's own phase.

| corner | temp (C) | `memory_pct` | `joined_pct` | line residue A / B (%) | reset width (ps) | select off to reset on (ps) | reset off to select on (ps) | margin A / B (ns) | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | not finished when this note was written | | | | | | | |
| tt | 85 | 0.038 | 0.005 | 0.012 / 0.004 | 513 | 40 | 169 | 1.33 / 1.32 | CI 2bd7e9a |
| slow | -40 | 0.009 | 0.033 | 0.191 / 0.139 | 624 | 98 | 262 | 0.88 / 0.83 | CI 2bd7e9a |
| slow | 85 | 0.019 | 0.067 | 0.308 / 0.290 | 701 | 72 | 255 | 0.80 / 0.82 | CI 2bd7e9a |
| fast | -40 | not finished when this note was written | | | | | | | |
| fast | 85 | 0.053 | 0.001 | 0.002 / 0.002 | 400 | 24 | 122 | 1.56 / 1.56 | CI 2bd7e9a |

The widths and edges are those of DAC A. The runs at tt and fast at -40 C did not finish in CI
2bd7e9a. The one at tt stopped at the 30-minute limit inside its operating point: source stepping
failed (the bench turns gmin stepping off), and the transient operating point never ended. The
row stands on the pending list until an operating point that converges at -40 C is in place.

The same bench on a copy of `pingpong` without the four line reset switches printed
`memory_pct` = 3.57 and `joined_pct` = 22.5 at tt and 27 C (`build/try_line/noreset_tt`), with
the lines arriving at 98 to 99.7 % of their start.

At slow and 85 C the lines are left at 0.4 % of their start, and `joined_pct` is close to 0.1 %.
The held figure stays small because the window integrates that residue away like any other
initial voltage. A wider reset switch or a longer timer would buy settling out of the 0.8 ns
margin if a table with very small codes needed it.

The changed driver leaves `pulse_gap` as it was at slow and -40 C: gap 492.03 ps against
492.02 ps, widths 1999.2 and 2000.2 ps for both, no stray pulse and no select overlap
(`build/try_line/pg_slow` and `build/try_line/pg_slow_before`). `sampler_memory` printed
0.003 and 0.022 ppm at tt, as before (`build/try_line/sm`).

One run of the bench took 4.5 to 5.5 CPU-minutes at tt and slow with the 200 MHz clock
receiver, 5.5 to 9 at fast, and 7 at tt with the divider, on a machine shared with other
simulations. The first runs at slow and fast, before the divider, read 0.005 to 0.034 %
(`build/try_line`).

## Timing margin

In the bench the select reaches the latch before the other phase opens it, so the sequence starts
at the latch opening and the margins above hold. In `clock_delays`, where the select moves early
in the open latch, the sequence from the select at the driver's input to the new select's
half-supply crossing takes 1.574 ns at slow and 0.845 ns at fast (`select_sequence` in
`flow/clock_figures.tcl`). The routed sequencer first put `sel_b` 2.96 ns after the rising
crossing at slow, 1.24 ns later than that sequence allows before the pulse with the 0.5 ns setup
margin. The sequencer now launches each select half a cycle earlier (`sel_a` on the rising edge,
`sel_b` on the falling edge), so it reaches its driver before the latch opens, and the
constraints hold each select to the sequence (design note "Sequencer timing").
