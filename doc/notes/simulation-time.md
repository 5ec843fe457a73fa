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
