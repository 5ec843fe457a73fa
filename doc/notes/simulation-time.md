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

The drawn RDAC places switch sets beside its unit groups (`rdac-unit-groups.md`), which added
176 switch transistors to the simulated netlist. One preloaded lowpass run at typical took
174 CPU-seconds with the grouped schematic, with about ten simulations sharing the eight cores
(`signoff sim signoff/becora.toml lowpass --corner tt`).
