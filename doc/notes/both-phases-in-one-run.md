# Both phases in one window run

A whole-scanner bench takes each tone's phasor on a cap set from two held samples, one with the
tone at 0 degrees and one at 90 degrees. The benches run each phase as a transient of its own,
with two settled windows (set 0, then set 1). A four-window run holds both phases in one
transient: set 0 and set 1 at 0 degrees, then set 0 and set 1 at 90 degrees. Every window
bench and the worst-stopband sweep (`make stopband-transistors`) now run one four-window run a
tone. On the earlier tables, whose 100 MHz tone sat in a 70 dB null, it moved the lowpass
rejection by 0.56 dB. On the bank searched for its whole stopband it moves it by 0.10 dB.

## The four-window run

The generator is a behavioural source on each input side, behind the bench's 50 ohm, which blends
from one waveform to the other over a 100 ps edge. After the step it plays the tone of the first
two windows delayed by two windows (160 ns) and advanced by 90 degrees, so windows 3 and 4 see
exactly what windows 1 and 2 saw, 90 degrees on, at any frequency. At a multiple of 12.5 MHz this
is a plain 90 degree step. A preloaded run lasts 75.5 clock cycles against 2 x 43.5 for two runs
(13 % less), the port-written one 108.5 cycles. Both sets' resets while running end inside it.

The step is placed from the pulse timing of the model's block parameters, each pulse's
charge-equivalent start and width, in ns after the rising clock crossing of the second window's
last cycle (DAC A's tap 0 after that of the third window's first cycle):

| corner | DAC A tap 30 ends | DAC B tap 31 | DAC A tap 0 starts | R_unit C1 |
|---|---|---|---|---|
| tt, -40 to 85 C | 3.38 to 3.43 | 3.79 to 5.93 | 1.29 to 1.38 | 0.50 |
| slow, -40 and 85 C | 3.65 to 3.66 | 4.35 to 6.16 | 1.85 to 1.86 | 0.59 |
| fast, 85 C | 3.29 | 3.60 to 5.79 | 1.10 | 0.41 |

The edge starts 1.2 ns before the clock edge of the third window, 3.75 ns after the rising
crossing of the second window's last cycle. DAC A's tap 30 has then ended at every corner, and
DAC A's C1 has 2.2 to 3 ns, over four R_unit C1, to recharge before tap 0. Of the pulses, only
DAC B's tap 31 and the end of its C1 recharge see the step. Tap 31 is zero or one LSB in every
table of the bank.

## Check against two runs

`signoff sim signoff/becora.toml lowpass --corner tt -j 1` with two slots, on revision 6869031
with the work tree's changes to the model at the time (the same in both runs), before and after
the change:

| figure | two runs a tone | one four-window run a tone |
|---|---|---|
| `rejection_set0_db` | 71.73 | 70.84 |
| `rejection_set1_db` | 70.15 | 69.59 |
| `rejection_db` | 70.15 | 69.59 |
| `pass_gain` | 0.8080 | 0.8109 |
| `readout_gain` | 0.9349 | 0.9349 |
| `g_lsb_from_gain` | 4.4052e-3 | 4.4546e-3 |
| `set_mismatch_pct` | 3.27 | 3.39 |
| `buffer_vsd_min_v` | 0.8012 | 0.8011 |
| `reset_residue_mv` | 0.0000 | 0.0000 |
| `model_rejection_db` | 70.36 | 70.36 |
| `model_agreement_db` | 0.21 | 0.77 |
| `tran_cpu_s`, largest transient | 364.1 | 546.6 |
| CPU time of the command (user and system) | 1,400.7 s | 1,175.5 s |
| wall time of the command | 12 min 12 s | 10 min 35 s |

The rejection moved by 0.56 dB on the worse set and 0.89 dB on set 0. The held samples show why.
Two more four-window runs of the 100 MHz tone, with the tone held at 0 degrees and at 90 degrees
throughout (no step), were run from the same deck:

| window (set, phase) | two runs | four-window run | no step, 0 degrees | no step, 90 degrees |
|---|---|---|---|---|
| 1 (set 0, 0) | 30.15 uV | 30.15 uV | 30.15 uV | |
| 2 (set 1, 0) | 34.62 uV | 37.06 uV | 34.62 uV | |
| 3 (set 0, 90) | 8.79 uV (first window of its run) | 17.59 uV | 34.84 uV (at 0) | 17.00 uV |
| 4 (set 1, 90) | 16.63 uV (second window of its run) | 17.50 uV | 35.43 uV (at 0) | 17.48 uV |

The 2 MHz samples were 87,171.79 and -21,704.04 uV at 0 degrees and -84,202.87 and -121,635.99 uV
at 90 degrees in two runs, and 87,171.79, -21,704.68, -84,821.24 and -121,654.15 uV in the
four-window run.

- The step reaches set 1 through the open switches. Both sets follow the input by about 1e-5
  through the switches' capacitance, and set 1 stays on DAC B's line until B's select moves,
  during the third window's tap 0. The difference of the set 1 voltage between the four-window
  run and the one without a step grew from 179.0 ns to 181.5 ns (DAC B's tap 31, code 0) and then
  stayed at 2.5 uV, which raised set 1's 100 MHz response by 0.56 dB.
- Each window carries 2.9 % of the held sample before it into its own, through the DAC output
  lines that move from one set to the other. The first window of a run follows no window. In two
  runs both of set 0's samples are first windows, while in the four-window run set 0's 90 degree
  sample follows set 1's 0 degree window: the 2 MHz sample moved by -618 uV, 2.85 % of the -21.7
  mV before it, and the next window by -18 uV, 2.9 % of that change.
- A first window is not the steady state. Set 0's 100 MHz response in the third window of a
  continuous run (34.84 and 17.00 uV) is 1.8 dB above that of a first window (30.15 and 8.78 uV),
  so the two-run figure of set 0 is a first-window figure. The four-window run mixes a first
  window (0 degrees) with a third (90 degrees).

The second and third causes cannot be removed with four windows. Each is a few microvolts on a
held sample, which mattered only because the earlier tables left the 100 MHz tone 20 to 30 dB under
their stopband floor. A phase chosen so that the two waveforms cross when B's select moves would
take most of the first cause off, but was not tried.

## Check on the regenerated bank

The same comparison was repeated after the bank had been searched for its whole stopband, with
the lowpass table of revision cf0a5e3, `signoff sim signoff/becora.toml lowpass --corner tt -j 1`
on eight shared slots, the two-run bench in the project and the four-window bench in a copy of it
that differed only in the call that chooses the runs:

| figure | two runs a tone | one four-window run a tone |
|---|---|---|
| `rejection_set0_db` | 63.00 | 62.68 |
| `rejection_set1_db` | 62.00 | 62.10 |
| `rejection_db` | 62.00 | 62.10 |
| `pass_gain` | 0.8253 | 0.8279 |
| `readout_gain` | 0.9349 | 0.9349 |
| `g_lsb_from_gain` | 4.3867e-3 | 4.4352e-3 |
| `set_mismatch_pct` | 2.88 | 2.98 |
| `buffer_vsd_min_v` | 0.7998 | 0.7998 |
| `reset_residue_mv` | 0.0000 | 0.0000 |
| `model_rejection_db` | 59.35 | 59.35 |
| `model_agreement_db` | 2.66 | 2.75 |
| `tran_cpu_s`, largest transient | 413.3 | 600.6 |

The rejection of the worse set moved by 0.10 dB and that of set 0 by 0.32 dB, and the pass gain
by 0.3 %. The 100 MHz tone now lies 15 dB under the table's stopband floor in the model, not 25,
and the few microvolts that the step and the lines' memory leave are a smaller part of its held
sample. The benches take the four-window run from here on. Each bench then costs 75.5 cycles a
tone (108.5 for the port-written run) against 87 (118 for the port-written pair), which pays for
the stopband tone on `scan150`: per corner the three benches simulate 637 clock cycles against
667.5 before the tone was added. The largest transient grows from 43.5 to 75.5 cycles.


## Worst stopband tone

Each tap table's header holds one line such as `# worst stopband: 41.3 dB at 62.5 MHz, corner
slow, 85 C`. The `scan150` bench adds a tone at the frequency of that line in `taps/bp150.txt` and
prints `stopband_rejection_db`, the 150 MHz tone against it on the worse cap set, which the row
`scan_stopband` holds to 35 dB. A table without the line, with two, or with one that does not
read fails the bench. The tone costs one four-window run at each corner.

`signoff sim signoff/becora.toml scan150 --corner tt -j 1` on two slots, with `bp150` regenerated
with its worst stopband line (5.3 MHz, not yet committed), printed `stopband_rejection_db` 44.23
dB, `rejection_db` 42.52 dB (set 0 42.52, set 1 45.54), `pass_gain` 0.4917, `set_mismatch_pct`
4.37 and `reset_residue_mv` 0.0000, with the largest transient (the port-written run) at 578.8
CPU-seconds and the command at 20 min 39 s and 2,191 CPU-seconds. It was not run at slow or fast.

## Every setting at its worst tone

`make stopband-transistors` reads each committed table's worst stopband line and runs
`python3 -m becora.window worst SETTING` through `signoff sim sweeps/stopband.toml` at the corner
and temperature of that line (`--corner C --at temp=T`). The bench holds the pass tone (2 MHz for
the lowpass, the centre for a bandpass) and the worst tone, each in one four-window run of the
whole scanner with the extracted RDAC, and the model at the same two tones from block parameters
simulated at the same corner. It refuses a run at another corner or temperature than the line's.
The settings run one after another, each on two slots, and `build/sweeps/stopband/summary.txt`
collects one table:

| column | meaning |
|---|---|
| `setting` | table name |
| `corner`, `temp_c` | corner and temperature of the header's line |
| `frequency_mhz` | worst stopband frequency of the header's line |
| `transistors_db` | pass tone against the worst tone, worse cap set, whole scanner |
| `model_db` | the same from the model |

The whole target (32 transients and 16 sets of block decks) was not run. Two single settings
were run with `signoff sim` on two slots, each bench's command as the target gives it:

| table | corner | worst tone | transistors | model | header | largest transient | command |
|---|---|---|---|---|---|---|---|
| `bp150` regenerated with its worst stopband line | fast at -40 C | 5.3 MHz | 45.63 dB | 41.99 dB | 42.0 dB | 955.8 CPU-s | 18 min 3 s, 2,024 CPU-s |
| `tests/cases/worst_stopband_tt.txt` (the earlier `bp150` codes with a line naming tt) | tt at 27 C | 62.5 MHz | 31.30 dB | 32.34 dB | | 548 CPU-s | 10 min 33 s, 1,176 CPU-s |

At fast and -40 C a four-window run took 12.7 CPU-seconds a cycle, against 7.2 at tt.

## The bank at its worst tones

`make stopband-transistors` was run on the committed bank (revision cf0a5e3, as the tables stand
in c7a29e4) by the target's own commands (`signoff sim sweeps/stopband.toml stopband_SETTING
--corner C --at temp=T -j 1`), four settings at a time on six or eight shared slots rather than
one after another. The lowpass to bp80 ran beside a CI run; bp90 to bp150 ran in 1 h 46 min of
wall time beside single-bench runs. The model column is the real-number model at the same corner
and temperature, and the header column the tap designer's own figure for that set.

| setting | corner | worst tone | transistors | model | header | largest transient, CPU-s |
|---|---|---|---|---|---|---|
| lowpass | fast, -40 C | 76.6 MHz | 45.4 dB | 44.2 dB | 44.3 dB | 875 |
| bp10 | fast, -40 C | 134.9 MHz | 45.3 dB | 44.6 dB | 44.7 dB | 816 |
| bp20 | slow, 85 C | 88.2 MHz | 42.7 dB | 41.5 dB | 42.1 dB | 478 |
| bp30 | fast, -40 C | 105.1 MHz | 40.2 dB | 40.9 dB | 40.9 dB | 837 |
| bp40 | fast, -40 C | 141.9 MHz | 40.5 dB | 41.9 dB | 42 dB | 931 |
| bp50 | slow, 85 C | 151.4 MHz | 36.2 dB | 42.5 dB | 42.5 dB | 459 |
| bp60 | slow, 85 C | 190.8 MHz | 44.8 dB | 41.6 dB | 41.6 dB | 474 |
| bp70 | fast, -40 C | 130.6 MHz | 47.2 dB | 45.3 dB | 45.4 dB | 979 |
| bp80 | slow, 85 C | 136.7 MHz | 47.9 dB | 43.7 dB | 44.4 dB | 541 |
| bp90 | fast, -40 C | 168.5 MHz | 43.7 dB | 43.5 dB | 43.4 dB | 895 |
| bp100 | slow, 85 C | 28.8 MHz | 43.6 dB | 44.2 dB | 44.3 dB | 466 |
| bp110 | fast, -40 C | 40.8 MHz | 46.6 dB | 44.2 dB | 44.2 dB | 861 |
| bp120 | fast, -40 C | 8.9 MHz | 42.0 dB | 42.5 dB | 42.7 dB | 855 |
| bp130 | slow, 85 C | 31 MHz | 41.2 dB | 42.8 dB | 42.8 dB | 451 |
| bp140 | fast, -40 C | 71.1 MHz | 46.2 dB | 44.0 dB | 44.1 dB | 901 |
| bp150 | fast, -40 C | 5.3 MHz | 46.2 dB | 42.0 dB | 42 dB | 851 |

Every setting holds the specification's 35 dB on the transistors at its worst frequency and
corner, the least the 50 MHz setting with 36.2 dB. The transistors lie within 1.6 dB of the model
on nine settings and beat it by 1.9 to 4.2 dB on six (bp60, bp70, bp80, bp110, bp140, bp150). The 50
MHz setting at slow and 85 C reads 6.3 dB under the model, at 151.4 MHz, next to 150 MHz where
each DAC alone passes its passband; the design note "Model optimistic at the 50 MHz setting's
alternation image" traces most of it to a timing difference between the two DACs that the model
lacks.
