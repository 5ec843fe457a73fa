# Tap table bank

The scanner is tuned by loading one of 16 tap tables into the sequencer: the lowpass and a
bandpass every 10 MHz from 10 to 150 MHz (`taps/lowpass.txt`, `taps/bp10.txt` to
`taps/bp150.txt`). The tap designer writes each table from one command and searches its codes
for the whole stopband on the block parameters of every corner. The table's header records the
command, the parameter sets and the figures found. The header is the only record of how a table
was made, so the tables are never edited by hand.

One table is designed with

    python3 -m taps.design --name bp70 --centre 70e6

run from the project root. The centre may be any frequency from 0 to 150 MHz, where 0 gives a
lowpass whose passband gain is taken at 2 MHz. The table is written to `taps/` unless `--out`
names another folder, and `--corners` names another parameter file.

## Parameter sets

The designer takes its circuit from `taps/corners.txt`, which holds one row per corner and
temperature: tt at -40, 27 and 85 C, slow and fast at -40 and 85 C, with tt at 27 C first as the
nominal set. The file is written by

    python3 -m taps.corners RUN ...

where each RUN is the `--out` folder of a model bench run,
`signoff sim signoff/becora.toml model --corner C --at temp=T,... --out RUN`, which leaves
`spec/model/<corner>_temp_<T>/model_params.txt` in it. Every one of the seven sets must be
found. The header of the file names the command, the run folders and the revision.

| column | content |
|---|---|
| g_unit_s | resistive conductance per unit, the sum over the six branches over 63, mean over both DACs and both switch sets |
| c1_unit_f | C1 per unit, the sum over the branches over 63, mean over both DACs |
| c_group_f | mean of the two cap sets plus both DAC lines, which sit on the integrating set through a window |
| t_pulse_s | mean pulse width of both DACs |
| r_series_ohm | select switch plus the 50 ohm source |

The tables must be regenerated (`python3 -m taps.bank build`) whenever the corners file changes.

## Pulse transfer

The designer uses the pulse of the real-number model (note "Real-number model"), per code
magnitude m on one parameter set: G = m g_unit, C1 = m c1_unit and C = c_group. C1 shares its
charge with the set at the pulse start, and the set then settles exponentially toward the input
through G in series with r_series, with the input weighted over the pulse. A pulse keeps
e^(-a) C / (C + C1) of the set's voltage, so the response of a table is the sum over the taps
of each pulse's drive times the kept factors of every later pulse. The model adds the exact
binary ratios of each branch, the separate DACs and the lines' charge from the previous window.
On one uniform parameter set the two responses agree within 0.05 dB from 0 to 200 MHz (see the
model note's checks). The read-out gain is left out, so the passband gain here is that of the
cap set.

The specification's first-order tap equation remains the mapping from a prototype to codes
(`codes_from_taps`, `taps_from_codes`), with the charge fraction of one unit at the nominal set,
(t_pulse g_unit / (1 + g_unit r_series) + c1_unit) / c_group.

## Stopband

The stopband of a setting with centre f0 and guard band W holds every frequency from 0 to
200 MHz that lies at least W from f0 and from its mirror -f0. The edges themselves belong to the
stopband. W is at most 50 MHz, and the bank uses 50 MHz except for the 60 MHz setting.

| setting | guard band | stopband |
|---|---|---|
| lowpass | 50 MHz | 50 to 200 MHz |
| f0 below 50 MHz | 50 MHz | f0 + 50 MHz to 200 MHz |
| f0 from 50 to 150 MHz | 50 MHz | 0 to f0 - 50 MHz and f0 + 50 MHz to 200 MHz |
| bp60 | 40 MHz | 0 to 20 MHz and 100 to 200 MHz |

## Merit

The rejection of a table on one parameter set is its own passband gain (at f0, or at 2 MHz for
the lowpass) over its largest response in the stopband. The merit is the worst rejection over
the seven sets, each also taken with its g_unit at 0.97 and 1.03 for margin, on a 0.5 MHz grid
with the band edges added. The nominal passband gain (tt at 27 C) must be at least 0.5. A table
below that loses 1000 dB of merit per unit of gain missing, so that a search can climb back
over the floor.

## Search

Each table starts from 65 prototypes: 13 windows (Blackman, Hann, Kaiser with beta of 5 to 10 and
Dolph-Chebyshev with sidelobes of 45 to 65 dB) multiplied by a cosine at f0 centred on the 32
taps, each at five scales from 100 % down to 60 % of the largest scale. The largest scale keeps
every code within 63, keeps each code's sign equal to the prototype's and holds the first-order
passband gain at or below 0.9. The tap equation maps each prototype to codes from the last tap
backwards, and the codes are rounded.

Every start is climbed by the best single code step of one while the merit improves. The best
14 are then climbed by the best step of two codes at once, each followed by single steps, for
at most 100 rounds. The table of best merit is kept. The searches evaluate each step from prefix
sums of the current response. Every limit is a count, and the result depends only on the
inputs.

An integer program on the response linearised around the current codes was tried on the
lowpass, bp60 and bp130 settings and is not used. It ran HiGHS through `scipy.optimize.milp`
with each stop point's |H| bounded by an 8-sided polygon, the pass gain linearised, the stop
points added by constraint generation and node limits of 20 to 200. After the pair steps it
found no improvement for any of the three settings. From bp130's single-step optimum at 36.5 dB
it reached 40.5 dB in 190 s of CPU, where the pair steps reached 40.7 dB in 3 s. With the total
step held to 3 to 6 codes, its steps from a 42.9 dB lowpass start gave 39.6 dB, although the
linearised worst ratio of the step was within 0.04 dB of the true one, because the node-limited
solver stopped at poor incumbents.

## Header

Each header gives the command, the corners file with the runs and revision it came from, the
merit and the search, and the figures on a 0.1 MHz grid at each set's own g_unit. Exactly one
line gives the worst stopband over the seven sets, in the form that the benches parse:

    # worst stopband: 41.3 dB at 62.5 MHz, corner slow, 85 C

The dB figure has one decimal, the frequency is printed with `:g`, the corner is tt, slow or
fast and the temperature an integer in C. The header also gives the worst figure with the
margin on g_unit, the nominal passband gain, and each set's rejection, frequency and passband
gain.

## Figures

The figures below are the committed tables' headers, on the corners file written by `make
corners` at revision 01a933c, after the single unit's switch was narrowed. The worst stopband is
over the seven sets at their own g_unit on the 0.1 MHz grid, and the next column over the same
sets with g_unit at 0.97, 1 and 1.03. Every table reaches 40 dB, and bp70 alone reaches 45 dB.

| setting | worst stopband | at | corner | with g_unit 3 % off | nominal passband gain |
|---|---|---|---|---|---|
| lowpass | 44.3 dB | 76.6 MHz | fast, -40 C | 44.1 dB | 0.883 |
| bp10 | 44.7 dB | 134.9 MHz | fast, -40 C | 44.6 dB | 0.701 |
| bp20 | 42.1 dB | 88.2 MHz | slow, 85 C | 42.1 dB | 0.660 |
| bp30 | 40.9 dB | 105.1 MHz | fast, -40 C | 40.6 dB | 0.673 |
| bp40 | 42.0 dB | 141.9 MHz | fast, -40 C | 41.9 dB | 0.594 |
| bp50 | 42.5 dB | 151.4 MHz | slow, 85 C | 42.3 dB | 0.560 |
| bp60 | 41.6 dB | 190.8 MHz | slow, 85 C | 41.4 dB | 0.555 |
| bp70 | 45.4 dB | 130.6 MHz | fast, -40 C | 45.0 dB | 0.692 |
| bp80 | 44.4 dB | 136.7 MHz | slow, 85 C | 44.4 dB | 0.605 |
| bp90 | 43.4 dB | 168.5 MHz | fast, -40 C | 43.3 dB | 0.624 |
| bp100 | 44.3 dB | 28.8 MHz | slow, 85 C | 44.1 dB | 0.630 |
| bp110 | 44.2 dB | 40.8 MHz | fast, -40 C | 44.0 dB | 0.586 |
| bp120 | 42.7 dB | 8.9 MHz | fast, -40 C | 42.5 dB | 0.564 |
| bp130 | 42.8 dB | 31 MHz | slow, 85 C | 42.7 dB | 0.549 |
| bp140 | 44.1 dB | 71.1 MHz | fast, -40 C | 44.0 dB | 0.587 |
| bp150 | 42.0 dB | 5.3 MHz | fast, -40 C | 41.8 dB | 0.522 |

These figures are the designer's pulse on DAC-averaged, exactly binary branches. The
real-number model takes each branch's own conductance, the separate DACs and the lines' charge
from the previous window. It was run in Icarus (`becora.model.sweep`, 0.5 MHz sweep, worse of
the two cap sets) on the seven `model_params.txt` files of the provisional corners file (the runs
before the narrowing, whose parameters differ by under 0.1 %), outside the sign-off command. The
model bench on the final bank gives 41.80, 41.01 and 41.52 dB at tt, slow and fast, bp30 worst at
each (`signoff sim signoff/becora.toml model --corner tt,slow,fast`, revision cf0a5e3).

| set | worst stopband of the bank on the model | setting |
|---|---|---|
| tt, 27 C | 41.8 dB | bp30 |
| tt, -40 C | 41.9 dB | bp30 |
| tt, 85 C | 41.8 dB | bp30 |
| slow, -40 C | 41.2 dB | bp30 |
| slow, 85 C | 40.6 dB | bp30 |
| fast, -40 C | 40.9 dB | bp30 |
| fast, 85 C | 41.5 dB | bp30 |

The provisional bank was written by `python3 -m taps.bank build --jobs 3` in 10 min 27 s of wall
time and 28 min of CPU time (1063 s user, 630 s system) while other simulations loaded the
machine, and the final one by the same commands run four at a time in 8 min 21 s (18 min 22 s
user, 10 min 37 s system). One setting took 75 to 166 s.

## Regeneration and check

    python3 -m taps.bank check     every table regenerated under build/taps/check and compared
    python3 -m taps.bank build     every table regenerated in place from its own header

Both run at most three settings at once (`--jobs`), each with a single BLAS thread, and treat a
missing table, a header without exactly one command line, a command that does not parse or is
not in the designer's own form, a command that names another table, a designer failure and a
run over 900 s as failures. A check with two jobs (`--jobs 2`) regenerated all 16 tables byte
for byte in 13 min 39 s of wall time (1014 s user, 591 s system CPU). The pytest suite
regenerates only the lowpass table, the fastest at 60 to 75 s.

The tables are reproduced byte for byte with the numpy and BLAS of this machine. Another BLAS
can round a merit differently in the last bit and so take a different step in the search.
