# Whole-scanner transient too slow

## First circuit

The first whole-scanner window run (400 ns, tap writes, two windows and a read-out) had used
10 CPU-minutes when it was stopped at about 150 ns, against 4 CPU-minutes per transient.

Causes, from ngspice's own accounting on a 10 ns and a 30 ns slice of the same deck:

- ngspice cuts the truncation tolerance to 1 whenever XSPICE devices are present, and the
  `d_cosim` sequencer and its bridges are such devices. The analog part then took about three
  times more time points than the kit's default tolerance gives.
- Every time point evaluated all of about 1,000 BSIM4 devices, although only the ones near a
  clock edge move. Device load was 80 % of the analysis time.
- The sparse solver was the default, and `tran 20p` capped the step at 20 ps between edges.
- Netlist expansion costs a fixed time every run, because the kit's devices are subcircuits
  that carry their binned model cards, and ngspice copies them into every instance.

Fix: the window bench sets `.options klu bypass=1 xtrtol=7` and `tran 100p`. A looser
`reltol=2e-3` cut the time points by a quarter but moved the held stopband samples of the
check below from -18 and -24 uV to -47 and -85 uV, so it was not taken.

Check of accuracy, on the lowpass bench's 100 MHz run at 0 degrees at typical (schematic):
the held stopband samples of the two cap sets were -18.2 and -24.1 uV with the fast options and
-14.4 and -15.7 uV with `.options klu` alone and `tran 20p` (10.5 CPU-minutes). The difference,
below 10 uV, is about -77 dB of the 60 mV passband output, so it can shift a rejection figure
only where that figure is near 70 dB. The rows sit at 30 and 35 dB.

## Second circuit

A clean-clone CI run of the first circuit with other simulations beside it timed out in every
window bench, because each bench ran its four or six 425 ns transients one after another and
the sign-off command stops a command after 30 minutes.

- Only the main-function bench (`scan150`) writes the tap table through the port, and only in
  its first run. Every other run starts with the memories loaded by the co-simulation wrapper,
  which reads `memory_a.hex` and `memory_b.hex` from the run folder when they are there. The
  bench writes those files, so the product's logic and netlists are the same in both cases.
- Only each bench's first run lasts until both cap sets' resets while running have been seen.
  The others stop once cap set 1 has been read out. A preloaded run lasts 232 ns, a preloaded
  first run 265 ns, and the port-written first run 425 ns.
- A bench starts all its transients at once. Each waits for one of the machine's cores through
  a lock file per core (`$TMPDIR/becora-ngspice-slots`), so the benches that the sign-off
  command runs side by side never hold more transients than there are cores, and the serial
  chain of a bench is one transient when cores are free.
- A second `tran` in one ngspice process would have saved the netlist expansion of every run
  after the first, but the co-simulated Icarus cannot be started twice in one process: the
  second run found no co-simulator (`mismatched XSPICE/co-simulator input counts: 16/0`).

The drawn RDAC places switch sets beside its unit groups (`rdac-unit-groups.md`). Its extracted
netlist holds 272 switch transistors, 252 unit resistors, 272 dummy resistors whose terminals all
sit on vss, and a few thousand wire capacitors, and every one of its kit devices costs netlist
expansion in every run.

Two `.ci/run` runs on a clean clone, with an empty HOME, on this machine's eight cores:

| quantity | revision 4e88f39 | revision b9440b3 |
|---|---|---|
| wall time of `.ci/run` | 30 min 25 s | 28 min 23 s |
| CPU time of `.ci/run` and everything it started | 13,708 s (228 CPU-minutes) | 13,043 s (217 CPU-minutes) |
| largest transient of a preloaded bench (232 or 265 ns) | 209 to 241 CPU-seconds | 195 to 244 CPU-seconds |
| port-written window transient of `scan150` (425 ns) | 344 to 361 CPU-seconds | 316 to 338 CPU-seconds |
| `spec` check of `signoff/becora.toml` | 1,793 s | 1,670 s |

The two revisions differ in their tap tables only. The window transients ran eight at a time on
eight cores beside the block benches. With about four other simulations sharing the machine, the
largest preloaded transient of the extracted lowpass bench at typical took 200 CPU-seconds. The
total is above the 200 CPU-minutes that keep CI within its limit on a two-core machine. The
largest shares are the 43 window transients (about 160 CPU-minutes) and the 16 `pulse_gap` runs
(about 45), ten of which are the mismatch samples of `pulse_width_match`. Every run of either
pays the netlist expansion of the extracted array's 796 kit devices, of which the 272 dummy
resistors (262 short ones at the resistor ends and 10 full-length columns) do nothing
electrically.

Each window bench starts all its transients at once, so its own serial chain is one transient,
but under CI's load a bench waits for cores behind the others. In the run of b9440b3 the
commands took, from their start to their last figure:

| bench | tt | slow | fast |
|---|---|---|---|
| `lowpass` | 14.6 min | 21.7 min | 9.0 min |
| `bandpass60` | 14.2 min | 5.5 min | 25.6 min |
| `scan150` | 8.8 min | 14.4 min | 12.5 min |
| `power` | 7.7 min | | |

Two commands took longer than 15 minutes, and the longest stayed 4.4 minutes inside the sign-off
command's 30-minute limit for one command. The cores are handed out in no particular order, so
a bench that starts early can still wait behind later ones. Handing them out in the order of
request would bound each bench's wait by the work that started before it.

## Third circuit

Drawing the dummies as plain poly would not have paid. With `rusage all` on the `pulse_gap` deck
at typical, the netlist loaded and expanded in 38 CPU-seconds with the extracted array, 37 with
its 272 dummy resistors deleted from the netlist, and 21 without the array. The array alone, in a
deck of its own, loads in under 4 seconds, so the expansion grows faster than the device count,
and the dummies are not what costs. A preloaded window run stopped after 2 ns still took 50
CPU-seconds, which is this fixed cost of a whole-scanner deck.

A window run is not held back by its step limit either: the lowpass bench's 100 MHz run at
typical took 288 CPU-seconds with `tran 100p` and 288 with `tran 250p`, both at eight runs at
once.

`pulse_gap` had run on the default sparse solver. With `.options klu bypass=1`, as in the window
decks, the same deck took 97 CPU-seconds against 127 (23 % less), with the gap 336.56 against
336.54 ps and each pulse width within 0.12 ps. At 85 C and its own 10 ps step the gap was
350.67 against 350.70 ps and the width difference 1.80 against 1.81 ps. The deck now uses KLU.

The model's block decks first held two copies of the extracted array in one deck (the static
one for the DC and AC figures and the pulsed one). Split into a deck for each, the model bench
took 99 CPU-seconds against 149 at typical.

Device bypass left false offsets on the held samples at fast. The fast corner's lowpass stop run,
with its tone amplitude set to zero and the deck otherwise unchanged, held -74.7 uV on set 0 and
+25.5 uV on set 1 with `.options klu bypass=1 xtrtol=7`, and the follower gates wandered by up to
570 uV while the hold stack held them. The same run held -5.3 and -5.4 uV without bypass (324
CPU-seconds against about 290), -5.2 and -5.4 uV with bypass and `reltol=1e-4` (646
CPU-seconds), and -5.6 and -5.3 uV with `reltol=1e-5 abstol=1e-14 vntol=1e-9` and no bypass.
Those offsets stood beside a 100 MHz response of about 100 uV, so they moved the lowpass
rejection by several dB. The window decks and the model's block decks now run without bypass,
for about 12 % more CPU time.

The `.ci/run` of revision 1f68549 on a clean clone took 52 min 16 s on eight cores and 355
CPU-minutes (user time). Every bench started at once, so the whole-scanner commands waited for
cores behind the model's block decks, the `pulse_gap` samples and the sequencer's flow, and
`bandpass60` at slow ran past the 45 minutes then allowed a command (its sixth transient had not
finished). The whole-scanner commands may now take 60 minutes. CI misses its 30-minute aim, its
45-minute ceiling and the 200 CPU-minutes, and a two-core machine would need about three hours.

## CI run of e83450e

The `.ci/run` of revision e83450e on a clean clone, with an empty HOME, took 46 min 31 s on
eight cores and 338 CPU-minutes (20,117 s user, 152 s system). Every command finished inside its
limit; `bandpass60` at slow was the longest at 42 minutes, `lowpass` at fast took 36 and `power`
33, most of it waiting for cores. The largest transient of each whole-scanner command took 322
to 617 CPU-seconds (`tran_cpu_s`), the port-written runs of `scan150` the most. The flow took 11
minutes and 11 CPU-minutes on its own run at the same revision's logic, most of it in detailed
routing on one thread. CI still misses its 30-minute aim, its 45-minute ceiling and the 200
CPU-minutes.

Two ways to cut the window transients were measured on the lowpass bench's runs at tt and
dropped. On a 60 ns slice of one run, `xtrtol=10` took 19 % less analysis time, but on the
whole runs it moved the held 100 MHz samples by up to 29 uV, as much as the samples themselves,
and `method=gear` took 65 % more time points, not fewer.

The `.ci/run` of revision 9000cb8, the same circuits and nominal benches, took 48 min 49 s and
329 CPU-minutes (19,596 s user, 147 s system), with its longest command, `bandpass60` at slow,
at 34 minutes.

## Fourth pass: where a window transient's time goes

Measured on the lowpass bench's 100 MHz run at 0 degrees at tt, from the run folder of the CI run
of ff25606, run again alone on an idle machine with `rusage all` (the sign-off command's
`.spiceinit` in place, nothing else changed): 287 CPU-seconds for 232 ns. Loading, subcircuit
expansion and parsing took 4.6 s of it, not the 50 s estimated before; the transient took 284 s,
of which 77 % was device load (the model equations of about 1,150 BSIM4 instances), 9 % matrix
factoring and 4 % truncation error. The circuit has 6,960 equations. The run took 6,334 time
points (1,176 of them rejected) and 29,873 Newton iterations, 4.7 a point.

The points are spread evenly over the run, about 110 a clock cycle from the first cycle to the
last, so a run's cost follows its length in cycles. Within a cycle, each DAC's pulse takes steps
of 30 to 50 ps for its whole 1 ns, set by the truncation error on the array's unit nodes (R_unit
C1 is about 0.5 ns), and the quiet stretches between pulses step at the 100 ps limit (about a
quarter of the points).

Trials, each on this deck or its 25 ns slice, none kept:

| trial | CPU time | held 100 MHz samples, set 0 / set 1 at 0 and 90 degrees |
|---|---|---|
| bench as it is | 287 s | +30.2 / +34.6 and +8.8 / +16.6 uV |
| `reltol=1e-5` (attempt 5 of the note "Model against transistors") | 1,290 s | magnitudes 23.6 / 24.6 uV |
| `chgtol=1e-13` | 199 s | +49.9 / +54.6 and +50.7 / +45.4 uV |
| `chgtol=3e-14` | 251 s | +71.6 / +103.6 and +18.7 / +23.4 uV |
| `tran 250p` (step limit 250 ps) | 305 s, 6,273 points | +11.4 / +13.2 and +10.7 / +7.5 uV |
| the RDAC's schematic in place of its extraction (slice) | 110 % of the slice | not compared |
| 200 ps bridge edges in place of 80 ps (slice) | 106 % of the slice | not compared |
| a clock from a behavioural source with no breakpoints (slice) | 91 % of the slice | not compared |
| `abstol=1e-10`, `vntol=1e-5`, `itl4=5` (slice) | 89 to 96 % of the slice, the same points | not compared |

The 2, 60 and 150 MHz runs and the 140 MHz image run at tt were also run with `reltol=2e-3`
(the bench's folders of the same CI run): 8 to 20 % less CPU time, but the held passband
samples moved by 0.7 to 3.6 % (the 150 MHz set 1 sample from -52.76 to -50.84 mV) and the image
samples by 20 to 30 %, so the passband runs keep the default tolerances too.

A looser charge tolerance moves the held 100 MHz samples by more than their size, and a longer
step limit does not shorten the run but moves them by up to 20 uV; the 100 MHz residue, about a
thousandth of the passband, is as sensitive to the step pattern as the note "Model against
transistors" found it to tolerances. The extracted array costs no more than the schematic one.
Eight copies of the slice at once each took 10 % more CPU time than one alone, and whole runs
took about as much CPU time in CI as alone (the power bench's 150 MHz run: 7.3 CPU-seconds a
cycle in the CI run of ff25606, 7.6 alone), so sharing the machine is not what makes CI long.
A passband run costs more than a stopband run (7.6 against 6.2 CPU-seconds a cycle at tt).

`pulse_gap` was also run at other step limits (one mismatch sample at tt, and tt at 85 C; the
widths are the bench's means over seven cycles):

| step limit | CPU time, sample | gap, sample | width difference, sample | width difference, 85 C |
|---|---|---|---|---|
| 5 ps | 314 s | 314.92 ps | 18.81 ps | 1.83 ps |
| 10 ps (the bench) | 170 s | 315.42 ps | 19.31 ps | 1.77 ps |
| 20 ps | 99 s | 316.66 ps | 20.19 ps | 1.79 ps |
| 50 ps | 68 s | 312.68 ps | 16.78 ps | 5.92 ps |

20 ps would save 40 % of the bench for 1.4 ps more error on a figure that stands 5 ps inside
its 46 ps limit; the bench keeps 10 ps. A sparser floorplan for the sequencer (core utilisation
25 % and placement density 0.45 in place of 40 % and 0.6) took the same 16 CPU-minutes in the
flow and missed setup by 0.165 ns at slow, so the flow keeps its floorplan.

Kept:

- A run that does not check the resets while running stops 1.5 cycles after set 1's read-out
  becomes valid, in place of 4.5 (43.5 cycles in place of 46.5): set 1's held sample is then
  the mean over one clock cycle of its valid output. On the lowpass runs at tt the shorter mean
  differs from the four-cycle one by 0.14 uV on the 2 MHz run and by less than 0.01 uV on the
  100 MHz runs, and `signoff sim signoff/becora.toml lowpass --corner tt` printed every figure
  as before (rejection 71.73 and 70.15 dB, pass gain 0.808, sets 3.27 %).
- The power bench's run no longer checks the resets, so it too stops at 43.5 cycles, and every
  run averages its supply currents over its last 32 cycles, a whole period of both cap sets'
  integration, read-out and reset (before, the power run averaged over 48 cycles from the first
  window). `signoff sim signoff/becora.toml power --corner tt` printed 3.835 mW (analog 1.599,
  digital 1.407, sequencer 0.829 mW) against 3.83 mW before, in 330 CPU-seconds.

### What is left, and why 200 CPU-minutes is out of reach for these benches

The locked rows hold the whole scanner to each tone at 0 and at 90 degrees, on both cap sets, at
three corners: 14 transients a corner (4 for the lowpass, 6 for the 60 MHz setting with its
image, 4 for the 150 MHz setting) and one for the power, 43 in all. Each needs its two windows
(32 cycles), the start (4 cycles) and set 1's read-out (7.5 cycles), 43.5 cycles at least; the
first run of each bench checks both resets (52 cycles), and the 150 MHz bench's first run writes
its table through the port (85 cycles). At the rates measured alone at tt, 7.6 CPU-seconds a
cycle for the 19 passband runs (1,002 cycles) and 6.2 for the 24 stopband and image runs (1,044
cycles), that is about 14,100 CPU-seconds, 235 CPU-minutes, for the whole-scanner transients
alone, before `pulse_gap` (about 40 CPU-minutes), the flow (16) and the model and block benches
(about 20). CI's 200 CPU-minutes are therefore out of reach for the benches that the locked rows
define on this circuit: none of the options tried cuts the time points without moving the held
samples, and the devices' model equations, not the array, set the cost of a point.

A slot that waits while the machine already runs as many threads as it has cores was written and
taken out again before CI: the power run's 7.3 CPU-seconds a cycle in the CI run of ff25606
against 7.6 alone had suggested that sharing costs nothing. The CI run below shows otherwise for
its load (the power run took 385 CPU-seconds against 330 alone, 17 % more), so sharing does cost
some, but a machine whose eight cores stay busy finishes no sooner for it.

The `.ci/run` of revision 543cd24 on a clean clone, with an empty HOME, took 53 min 29 s on eight
cores and 394 CPU-minutes (23,615 s user, 186 s system), with the same verdicts and every
printed figure the same as in CI e83450e but the power (3.835 mW). Its transients took 10 to 20 %
more CPU time than the same ones in the earlier CI runs (`scan150`'s port-written runs 738 to
749 CPU-seconds against 603 to 671), so the 3 cycles cut from each run did not show in the
total. The longest command was `bandpass60` at slow, 50 minutes of the 60 it may take, most of it
waiting for cores. The machine stayed busy from the second minute to the 48th with nine to
eleven simulations at once beside the flow.

Each command's time includes its wait for a slot, and the slots had gone to whichever waiting
transient polled first. In the run of 543cd24 the sign-off command started six commands at
once; two of them, `bandpass60` at slow and at fast, waited behind every later bench and ended
at 49 and 50 minutes, close to the 60 minutes a whole-scanner command may take, while
`bandpass60` at tt ended after 10. The slots now go in the order of request: each request
enters a queue as a ticket named by its time and locked by its process, only the oldest live
ticket may take a free slot, and a ticket that another process can lock is one whose process
has ended and is taken out. Three processes of four requests each on two slots were served in
the order they asked.

The `.ci/run` of revision 7c2839a, with the slots in the order of request, took 55 min 4 s and
380 CPU-minutes (22,628 s user, 181 s system), with the same verdicts and figures. No command
took longer than 35 minutes (`scan150` at fast), against 50 before, but the sign-off command
starts the `scan150` commands 16 to 17 minutes in, so their port-written runs, the longest of
all (634 to 665 CPU-seconds), asked last and the one of the fast corner ran alone from the 42nd
minute to the 52nd while the other cores stood idle. The queue now ranks a request by its run's
length first and its time second: the port-written runs, then the first runs of each bench,
then the others and the model's block decks, each rank in the order of request. At most twelve
runs of CI (three port-written, nine first runs) can pass a shorter one that asked before them.

The `.ci/run` of revision b308c14, with the longest runs first, took 49 min 55 s and 375
CPU-minutes (22,300 s user, 176 s system), with the same verdicts and figures. The port-written
runs of `scan150` (657 to 688 CPU-seconds) started within a few minutes of their request, the
longest command was `lowpass` at slow at 37 minutes (its short runs passed by the later long
ones), the sign-off command's checks of the rows ended after 46.6 minutes and its planted faults
took 3 more. CI still misses its 45 minutes and its 200 CPU-minutes.

### Not met: a window transient under 210 CPU-seconds

A window transient should take under 210 CPU-seconds on an unloaded core, so that no bench's
serial chain passes 15 minutes under CI's load on a busier machine. None does: a run holds both
cap sets' windows, 43.5 cycles at the least (about 270 CPU-seconds for a stopband run and 330 for
a passband run alone), 52 for a bench's first run and 85 for the port-written one (about 650).
In CI b308c14 the longest, `scan150`'s port-written runs, took 713 to 755 s of wall time. At 6.2
to 7.6 CPU-seconds a cycle, 210 CPU-seconds allows about 27 cycles: one cap set's window with
its start and read-out (27.5 cycles), not two. Meeting it needs each run split by cap set, with
set 1's window no longer behind set 0's in the same run, and the port write checked in a run or
bench of its own; neither is built. It stands on `signoff/pending` as `ci:window_transient`.

## Both phases in one run

Holding a tone's 0 and 90 degree windows in one four-window run cuts each preloaded pair of runs
from 87 to 75.5 cycles. On the earlier tables it moved the lowpass rejection at tt from 70.15 to
69.59 dB, because the phase step reaches set 1 through the open switches and set 0's phasor then
mixes a first window with a third. On the bank searched for its whole stopband it moved it from
62.00 to 62.10 dB, and the benches take it from then on (design note "Both phases in one window
run"). With the tone that the row `scan_stopband` adds to `scan150`, the three window benches
simulate 637 clock cycles a corner against 667.5 before, and the largest transient of a bench
holds 75.5 cycles (108.5 for the port-written one), further from the 210 CPU-seconds of
`ci:window_transient`.

## The 400 MHz clock input

The clock divider doubles the clock path's activity: the receiver, the converters and the
divider's master latch now switch at the quarter points of each cycle, between the DAC pulses'
edges, and every such edge shortens the time step of the whole circuit. The `power` bench's
two-window transient at tt took 262 CPU-seconds before the divider and the line reset and 350
after, run side by side on the same machine (`build/try14/power_old`, `build/try14/power_new`),
so a window transient costs about a third more. A clock source from a behavioural generator
with smooth edges and no breakpoints took 347 CPU-seconds (`build/try14/power_smooth`), so the
source's breakpoints are not the cause, and the benches keep their PULSE sources.

`pulse_gap` steps at 20 ps rather than 10 ps. At tt and 27 C the gap moved from 333.0 to
335.1 ps, the mean width of DAC A from 2160.7 to 2158.7 ps and the width difference from -0.52
to -0.74 ps, against limits of 150 ps and 46 ps, and the run took 104 CPU-seconds
(`build/try14/pg_tt`, `build/try14/pgs20_tt`), about 40 % less, as the table above found for
this step limit. The 50 ps limit moved the gap by 8 ps and was not taken.
