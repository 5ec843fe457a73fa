# Tap table bank

The scanner is tuned by loading one of 16 tap tables into the sequencer: the lowpass and a
bandpass every 10 MHz from 10 to 150 MHz (`taps/lowpass.txt`, `taps/bp10.txt` to
`taps/bp150.txt`). The tap designer writes each table from one command, and the table's header
records that command together with the stopband, the g_LSB spread and the worst-case figures it
was designed for. The header is the only record of how a table was made, so the tables are never
edited by hand.

One table is designed with

    python3 -m taps.design --name bp70 --centre 70e6

run from the project root. The centre may be any frequency from 0 to 150 MHz, where 0 gives a
lowpass whose passband gain is taken at 2 MHz. The table is written to `taps/` unless `--out`
names another folder.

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

The rejection of a table at one g_LSB is the passband gain at f0 over the largest response in
the stopband. The search evaluates it on a 0.5 MHz grid with the band edges added. The header
figures are taken on a 0.1 MHz grid and over g_LSB steps of 0.005, so they can lie slightly
below the merit that the search saw.

## Search

The search spread is 0.72 to 1.28 of g_LSB = 4.4e-3 in 29 points. It holds the in-circuit
g_LSB of the extracted array at every corner (0.76 to 1.21 of 4.4e-3, see the note "Unit
conductance figures") with some margin.

Each table starts from 42 prototypes: six windows (Blackman, Hann and Kaiser with beta of 6 to
9) multiplied by a cosine at f0 centred on the 32 taps, each at seven scales from 100 % down to
70 % of the largest scale. The largest scale keeps every code within 63, keeps each code's sign
equal to the prototype's and holds the passband gain at or below 0.9. The tap equation maps each
prototype to codes from the last tap backwards, and the codes are rounded.

The merit is the worst rejection over the spread. Every start is first improved by single code
steps of one, and then by a pair search, which takes the best step of two codes at once and
repeats the single steps until neither improves the merit (at most 200 rounds). Of the 42
refined tables, the one with the highest nominal passband gain (at most 0.9) whose merit
reaches the floor of 40 dB is kept. Where none reaches the floor, the best merit is kept. The
floor trades rejection for passband gain. Each header gives the best merit found, so the cost
of the floor is visible, and `--floor` with a high value gives the table of best merit.

One setting takes 40 to 90 s on one core, depending on the load of the machine, and a kept
table about 5 s.

## Kept tables

The lowpass, bp60 and bp150 tables are those behind the transistor-level window benches, so
their codes are kept. They were searched with the older merit, which is the rejection of a named
stop tone at 100 MHz with the stopband held within 12 dB of it, over 0.70 to 1.42 of g_LSB and
without the pair search. Their commands reproduce that search with `--stop-tone 100e6
--allowance 12.0 --spread 0.7 1.42 --pair-starts 0`. The bp150 table was designed for a
stopband that ends at 100 MHz (`--stopband-top 100e6`), while its whole stopband also holds the
200 MHz point. Their headers add a line with the whole stopband over the corner spread of 0.72
to 1.28.

## Figures

Ideal tap model, worst case over the g_LSB range given, whole stopband from 0 to 200 MHz on a
0.1 MHz grid. The g_LSB column gives the spread point of the worst case.

| setting | stopband, 0.72 to 1.28 | frequency, g_LSB of the worst | stopband, 0.76 to 1.21 | passband gain at 4.4e-3 | best merit found |
|---|---|---|---|---|---|
| lowpass | 41.4 dB | 145.5 MHz, 1.28 | 41.6 dB | 0.864 | kept |
| bp10 | 42.0 dB | 60 MHz, 1.28 | 42.3 dB | 0.795 | 45.1 dB |
| bp20 | 40.0 dB | 70 MHz, 1.28 | 40.6 dB | 0.715 | 41.3 dB |
| bp30 | 40.3 dB | 80 MHz, 1.28 | 40.8 dB | 0.621 | 40.7 dB |
| bp40 | 40.6 dB | 111.7 MHz, 1.28 | 41.1 dB | 0.733 | 41.3 dB |
| bp50 | 40.7 dB | 162.8 MHz, 1.28 | 41.2 dB | 0.725 | 43.2 dB |
| bp60 | 37.4 dB | 165.1 MHz, 0.72 | 37.6 dB | 0.727 | kept |
| bp70 | 40.7 dB | 191 MHz, 1.28 | 40.8 dB | 0.750 | 42.6 dB |
| bp80 | 42.6 dB | 158.9 MHz, 1.28 | 42.9 dB | 0.734 | 43.3 dB |
| bp90 | 40.2 dB | 176.7 MHz, 1.28 | 40.7 dB | 0.751 | 43.3 dB |
| bp100 | 41.3 dB | 179.3 MHz, 1.28 | 41.6 dB | 0.696 | 42.6 dB |
| bp110 | 41.5 dB | 4.7 MHz, 1.28 | 41.9 dB | 0.753 | 44.9 dB |
| bp120 | 40.6 dB | 200 MHz, 1.28 | 41.0 dB | 0.763 | 42.7 dB |
| bp130 | 41.8 dB | 2 MHz, 0.72 | 42.1 dB | 0.737 | 44.2 dB |
| bp140 | 40.4 dB | 22.4 MHz, 1.28 | 40.6 dB | 0.737 | 42.9 dB |
| bp150 | 37.2 dB | 62.8 MHz, 0.72 | 37.4 dB | 0.623 | kept |

The kept tables also hold their named tones over 0.70 to 1.42: 52.8 dB for the lowpass
(2 MHz against 100 MHz), 49.3 dB for bp60 and 49.4 dB for bp150 (both against 100 MHz).

These figures assume every branch conductance exactly proportional to its unit count. The
real-number model uses each branch's own conductance, which differs by a few per cent, and
loses some of this rejection.

## Regeneration and check

    python3 -m taps.bank check     every table regenerated under build/taps/check and compared
    python3 -m taps.bank build     every table regenerated in place from its own header

Both run at most three settings at once (`--jobs`), each with a single BLAS thread, and treat a
missing table, a header without exactly one command line, a command that does not parse or is
not in the designer's own form, a command that names another table, a designer failure and a
run over 900 s as failures. A check of the whole bank took 6 min 41 s with three jobs while
other simulations loaded the machine. The pytest suite regenerates only the three kept tables,
which take a few seconds each.

The tables are reproduced byte for byte with the numpy and BLAS of this machine. Another BLAS
can round a merit differently in the last bit and so take a different step in the search.
