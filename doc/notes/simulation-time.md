# Whole-scanner transient too slow

The first whole-scanner window run (400 ns, tap writes, two windows and a read-out) had used
10 CPU-minutes when it was stopped at about 150 ns, against 4 CPU-minutes per transient.

Causes, from ngspice's own accounting on a 10 ns and a 30 ns slice of the same deck:

- ngspice cuts the truncation tolerance to 1 whenever XSPICE devices are present, and the
  `d_cosim` sequencer and its bridges are such devices. The analog part then took about three
  times more time points than the kit's default tolerance gives.
- Every time point evaluated all of about 1,000 BSIM4 devices, although only the ones near a
  clock edge move. Device load was 80 % of the analysis time.
- The sparse solver was the default, and `tran 20p` capped the step at 20 ps between edges.
- Netlist expansion costs about 37 s a run, fixed, because the kit's devices are subcircuits
  with expressions.

Fix: the window bench sets `.options klu bypass=1 xtrtol=7` and `tran 100p`. The same run then
took 210 CPU-seconds alone on the machine (3.5 CPU-minutes, of which 37 s is netlist expansion)
and 270 to 315 CPU-seconds with 15 runs sharing 8 cores. The window runs now last 425 ns, to
read each cap set after its reset while running. One of them (lowpass, 100 MHz at 0 degrees,
typical) took 184 CPU-seconds with one other run beside it. In the CI run, where the sign-off
command keeps eight runs going on the eight hardware threads, each took 235 to 281
CPU-seconds as the kernel counts it, so a run is within 4 CPU-minutes on an unloaded core and
up to 4.7 CPU-minutes on a loaded one.

A looser `reltol=2e-3` cut the time points by a quarter but moved the held stopband samples of
the check below from -18 and -24 uV to -47 and -85 uV, so it was not taken.

Check of accuracy, on the lowpass bench's 100 MHz run at 0 degrees at typical (schematic):
the held stopband samples of the two cap sets were -18.2 and -24.1 uV with the fast options and
-14.4 and -15.7 uV with `.options klu` alone and `tran 20p` (10.5 CPU-minutes). The difference,
below 10 uV, is about -77 dB of the 60 mV passband output, so it can shift a rejection figure
only where that figure is near 70 dB. The rows sit at 30 and 35 dB.
