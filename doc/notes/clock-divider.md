# Clock divider

The clock input runs at 400 MHz, and `clock_divider` divides it by two to make the 200 MHz `clk`,
`clk_b` and `clk_dig`. Both edges of `clk` and of `clk_b` are taken from the rising edge of the
400 MHz clock only, so the high times of `clk` and `clk_b`, and with them the widths of `phase_a`
and `phase_b`, no longer follow the input duty cycle or the converters.

With a 200 MHz input, `phase_a` followed the high half of the clock and `phase_b` the low half.
One percent of input duty cycle then moved the two pulse widths apart by 100 ps, against a limit
of 46 ps (see `pulse-width-mismatch.md`), and a clock source delivers 48 to 52 %. The mismatch of
the two `cml_to_cmos` converters' mirrors reached the widths in the same way, and 10 samples at
tt gave a standard deviation of 24.2 ps.

## Structure

`cml_buffer` keeps its receiver, its two converters and both cross-coupled pairs, and delivers
the 400 MHz CMOS pair `clk2x` and `clk2x_b`. The cross-coupled pair on the outputs keeps the two
complementary, so the divider's master and slave latches are not written at the same time.

`clock_divider` is a differential master-slave toggle flip-flop followed by two identical
output sides.

| stage | written while | contents |
|---|---|---|
| master latch (`m`, `mb`) | `clk2x_b` high | takes `sb` and `s`, so it holds the slave's inverse |
| slave latch (`s`, `sb`) | `clk2x` high | takes `m` and `mb` |
| `clk` side | | `s`, one inverter, then the `clk` and `clk_dig` drivers |
| `clk_b` side | | `sb`, one inverter, then the `clk_b` driver and a dummy `clk_dig` driver |

Each latch is a pair of cross-coupled inverters written through two nMOS whose gates take the
data, above one clocked nMOS that both sides share. Only the slave's write moves `s` and `sb`,
and it starts at the rising edge of `clk2x`. Every rising edge of `clk` and of `clk_b` is then a
rise of a latch node through its keeper pMOS, and every falling edge a pull-down through the
write stack, so

    high time of clk = high time of clk_b = 2.5 ns + t_fall - t_rise

for any input duty cycle. `clk` and `clk_b` are not complementary: both are low for
t_rise - t_fall (about 70 ps at tt) after each edge. `nonoverlap` starts each phase from the
other phase's delayed end, and that delay (about 300 ps at tt) covers the low time, so neither
the gap nor the widths depend on it. The duty cycle at the `nonoverlap` input (`duty_pct`) is therefore about 48.6 % at tt, and it
no longer indicates the pulse-width match.

The dummy `clk_dig` driver on the `clk_b` side carries the load that the top level puts on
`clk_dig`: the input of a buf_2 (nfet w=0.42, pfet_01v8_hvt w=0.64) and the 15 fF wire estimate
(`cap_mim_m3_1`, 2.7 x 2.7 um). `clk_dig` rises 35 to 65 ps after `clk`.

## Ports

| block | port | direction | description |
|---|---|---|---|
| `cml_buffer` | `clkp`, `clkn` | input | 400 MHz differential clock, 0.9 V common mode, 400 mVpp differential, 50 ohm per side |
| | `ibias`, `nbias` | input, output | 20 uA bias and the mirror gate that `output_buffer` shares |
| | `clk2x`, `clk2x_b` | output | 400 MHz CMOS clock pair |
| | `vdda`, `vddd`, `vss` | supply | |
| `clock_divider` | `clk2x`, `clk2x_b` | input | from `cml_buffer` |
| | `rst_n` | input | the IP's reset, active low, asynchronous |
| | `clk`, `clk_b` | output | 200 MHz, to `nonoverlap` |
| | `clk_dig` | output | 200 MHz sequencer clock, rises with `clk` |
| | `vddd`, `vss` | supply | |

## Sizes

| devices | size | reason |
|---|---|---|
| slave clocked nMOS `xstail` | w=8 l=0.15 | shared by both sides, so its mismatch moves both edges alike |
| slave write `xswrite`, `xswrite_b` | w=4 l=0.15 | sets the falling edges, the only timed path |
| slave keepers | n w=0.84, p w=1.68 | the pMOS sets the rising edges, weak enough for the write stack to win at ss and -40 C |
| master clocked and enable nMOS | w=4 l=0.15 each | shared by both sides |
| master write | w=2 l=0.15 | has the whole low half of `clk2x` to settle |
| master keepers | n w=0.42, p w=0.84 | lose to the three-device write stack at every corner |
| clear nMOS `xmclear`, `xsclear` | w=1 l=0.15 | each with an equal dummy, gate at `vss`, on the other side |
| output inverters | n w=1, p w=2 | equal on both sides, the `clk_dig` driver and its dummy included |
| reset input and enable inverters | n w=0.42 p w=0.84, n w=1 p w=2 | the second drives the 4 um enable nMOS |

Under mismatch the falling edges of `clk` and `clk_b` differ by at most 2.3 ps in the samples
below, although the duty cycle of `clk2x` spans 49.31 to 51.33 % there, so no device of the
divider was enlarged for matching.

## Reset

`rst_n` is inverted in the block. While `rst_n` is low, the slave is cleared (`s` low, so `clk` is
low and `clk_b` high), the master's write is turned off by the enable nMOS in its shared foot,
and the master is cleared to the state that writes a low `s`. A slave write during reset
therefore agrees with the clear. After `rst_n` rises, the master takes the high `sb` during the
next low half of `clk2x`, and the following rising edge of `clk2x` raises `clk`.

The rule for the release is that `rst_n` rises at a falling edge of the 400 MHz input, and `clk`
then rises at the next rising input edge. Because the master is held as well as the slave, the
release may fall anywhere from the rise of the internal `clk2x` up to the master's setup before
its next rise. A release at the falling input edge reaches the divider while `clk2x` is still
high or just low, inside that window at every corner.

### DAC B while the clock is held

The first `bandpass60` runs at both duty limits held `rst_n` low for the first two and three
quarter cycles, and `run` rose with it, so the sequencer started on the first clock edge. At fast,
cap set 0 then followed the input by up to 8.7 mV while it was held in reset, kept -8.0 mV when
its reset ended, and carried 1.4 mV of it into its first window. The 100 MHz residue of that
window was -1383 uV against about 200 uV in the others, and the run read 35.3 dB of rejection
on set 0 and 49.8 dB on set 1 (`build/sweeps/image_duty`, the `stop` run at fast and 48 %).

While the divider holds `clk` low, `phase_b` stays high and `phase_a` low. DAC B's latch opens
only while `phase_a` is high, so it keeps the code that the operating point left in it, and DAC
B conducts that code into the set that its select latch holds, against the set's reset switch.
At tt and slow the operating point left zero codes there, and at fast it did not. The latches
of a real die start in any state.

The fix is a rule: `run` is low at the first two sampling edges after `rst_n` rises. The first
`phase_a` loads DAC B's latch with the sequencer's idle code, and both cap sets stay in reset
while `run` is low, so the resets clear what DAC B left (about 10 ns at tt, ten reset time
constants). The window benches now release `rst_n` at the falling input crossing before the
first clock edge, so the sequencer sees `run` low at two edges and high at the third. The datasheet states the rule.

## Figures

Every figure comes from the schematic with the extracted `rdac_pair`, in a copy of `pulse_gap`
(`build/try_clock/pulse_gap.sp`, configuration `build/try_clock/try.toml`) with a 400 MHz source
and `rst_n` released from 0.15 to 0.2 ns.

Runs: `signoff sim build/try_clock/try.toml pulse_gap --corner tt,slow,fast --at temp=-40,85
--samples 0` into `build/try_clock/run_nominal`, and the same with `--at duty=0.48,0.52 --at
tedge=200p` into `build/try_clock/run_duty`. The edge is the 10 to 90 % time of the source.

| corner | temperature (C) | input duty, edge | gap_ps | width_diff_ps | width_mismatch_ps | duty_pct | stray_pulses | clock_mw |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.48, 200 ps | 309.8 | -0.91 | 0.91 | 48.60 | 0 | 1.19 |
| tt | -40 | 0.50, 80 ps | 310.3 | -0.91 | 0.91 | 48.60 | 0 | 1.19 |
| tt | -40 | 0.52, 200 ps | 310.1 | -0.91 | 0.91 | 48.60 | 0 | 1.19 |
| tt | 85 | 0.48, 200 ps | 351.4 | -1.87 | 1.87 | 48.62 | 0 | 1.24 |
| tt | 85 | 0.50, 80 ps | 351.1 | -1.89 | 1.89 | 48.62 | 0 | 1.24 |
| tt | 85 | 0.52, 200 ps | 351.1 | -1.88 | 1.88 | 48.62 | 0 | 1.24 |
| slow | -40 | 0.48, 200 ps | 492.4 | -0.97 | 0.97 | 47.82 | 0 | 1.00 |
| slow | -40 | 0.50, 80 ps | 492.1 | -0.93 | 0.93 | 47.82 | 0 | 1.00 |
| slow | -40 | 0.52, 200 ps | 492.2 | -0.97 | 0.97 | 47.82 | 0 | 1.00 |
| slow | 85 | 0.48, 200 ps | 518.2 | 0.16 | 0.16 | 48.02 | 0 | 1.04 |
| slow | 85 | 0.50, 80 ps | 518.3 | 0.11 | 0.11 | 48.02 | 0 | 1.04 |
| slow | 85 | 0.52, 200 ps | 518.3 | 0.13 | 0.13 | 48.02 | 0 | 1.04 |
| fast | -40 | 0.48, 200 ps | 208.2 | 0.68 | 0.68 | 48.96 | 0 | 1.46 |
| fast | -40 | 0.50, 80 ps | 208.0 | 0.75 | 0.75 | 48.96 | 0 | 1.45 |
| fast | -40 | 0.52, 200 ps | 208.2 | 0.63 | 0.63 | 48.96 | 0 | 1.46 |
| fast | 85 | 0.48, 200 ps | 241.3 | -1.75 | 1.75 | 48.95 | 0 | 1.51 |
| fast | 85 | 0.50, 80 ps | 241.2 | -1.71 | 1.71 | 48.95 | 0 | 1.50 |
| fast | 85 | 0.52, 200 ps | 241.5 | -1.79 | 1.79 | 48.95 | 0 | 1.51 |

A change of input duty cycle from 48 to 52 % moves the width difference by at most 0.12 ps. The
converters give full-swing `clk2x` (within 17 mV of the rails) at every corner, and at slow and
-40 C with 200 ps edges their duty cycle is 48.1 and 52.1 %. The widths at the `nonoverlap`
outputs differ by less than 0.13 ps in the `run_duty` runs, so what remains at the switch gates
arises in the drivers.

Run: `signoff sim build/try_clock/try.toml pulse_gap --corner tt --samples 30 -j 2` into
`build/try_clock/run_mismatch` (27 C, fixed seeds 1 to 30, duty 0.5).

| figure | value |
|---|---|
| mean of `width_diff_ps` | -0.83 ps |
| standard deviation of `width_diff_ps` | 12.27 ps |
| magnitude of the mean plus three standard deviations | 37.7 ps |
| largest `width_mismatch_ps` | 25.5 ps (sample 2) |
| gap | 309.7 to 340.6 ps |
| `clk2x` duty cycle | 49.31 to 51.33 % |
| falling edge of `clk` against `clk_b`, standard deviation | 1.14 ps |

The divider passes about 2.3 ps of standard deviation to the width difference (twice the skew
of its falling edges). The rest arises after the divider, in `nonoverlap` (whose gap inverters
are w=0.42 l=0.36) and in the drivers, and the split between them was not measured. Wider gap
inverters at the same delay would be the next step if more margin is wanted.

## Width match at every corner

`make width-match` runs `pulse_gap` with 30 mismatch samples (fixed seeds 1 to 30) at each corner
and its own temperature, with the committed benches and the divider in place, and prints the
mean and standard deviation of `width_diff_ps` and the bounds at three standard deviations.

| corner | temperature (C) | mean (ps) | standard deviation (ps) | mean - 3 sigma, mean + 3 sigma (ps) | worst sample (ps) | run |
|---|---|---|---|---|---|---|
| tt | 27 | 0.67 | 12.30 | -36.2, 37.6 | 26.7 | `build/sweeps/width_match.tt` |
| slow | -40 | 4.43 | 25.75 | -72.8, 81.7 | 61.1 | `build/sweeps/width_match.slow` |

These runs stepped at 10 ps, before `pulse_gap` took 20 ps steps. At tt every sample holds the
46 ps of `pulse_width_match`, and so do the bounds at three standard deviations. At slow, sample
16 stopped in its operating point (the transient operating point failed after source stepping),
so the table gives the other 29, and signoff printed no statistic for that run. There the bounds
reach 82 ps and the worst sample (2) is 61.1 ps. With the C1 share of 0.84 and a 2.02 ns pulse,
that sample alone leaves the 140 MHz image at about 37.9 dB, above the 35 dB of
`bandpass60_image` but below the 41 dB that the limit of 46 ps keeps. At ss, 1.62 V and -40 C the
gates have the least overdrive, so the same threshold mismatch moves their delays most. The
divider passes little of it, and the rest arises in `nonoverlap` and the drivers. No matching
change has been made for it yet, and the fast corner has not been run. The item stands on the
pending list as `e7:width_match_slow`. Against the 10 ps that the architecture's budget allows
for the pulse widths, the spread is too wide at every corner, so that budget stays open too
(`dr9`).

## Image at the duty-cycle limits

`make image-duty` runs `bandpass60` at every corner with the clock input at 48 and 52 % duty and
200 ps edges (whole scanner, extracted `rdac_pair`, fixed tables of revision 060b9ad). The
image is the 60 MHz tone against its 140 MHz image, the row `bandpass60_image` (35 dB).

| corner | duty (%) | 60 against 100 MHz (dB) | image (dB) | run |
|---|---|---|---|---|
| tt | 48 | 47.22 | 45.78 | `build/sweeps/image_duty` |
| tt | 52 | 46.91 | 46.44 | `build/sweeps/image_duty` |
| slow | 48 | 45.02 | 44.80 | `build/sweeps/image_duty` |
| slow | 52 | 43.24 | 43.30 | `build/sweeps/image_duty` |
| fast | 48 | 49.83 | 48.97 | `build/sweeps/image_duty_fast` |
| fast | 52 | 51.31 | 49.75 | `build/sweeps/image_duty_fast` |

The tt and slow rows come from the first run of the target, in which `rst_n` rose with `run`.
There the first window of each run was as clean as the others (the 100 MHz samples of set 0
and set 1 within 45 uV of each other), but at fast it was not (section "DAC B while the clock is
held"), so the fast rows were run again with the committed window benches
(`signoff sim signoff/becora.toml bandpass60 --corner fast --at duty=0.48,0.52 --at tedge=200p`).
Every figure holds the 35 dB row with 8 dB or more to spare. The widths alone would put the
image above 60 dB at these limits (1.9 ps of difference at most), so what limits it is the rest
of the A/B alternation, as at 50 %.

## Power and delay

| figure | before, 200 MHz input | with the divider |
|---|---|---|
| `clock_mw` at tt, -40 and 85 C | 1.00, 1.03 | 1.19, 1.24 |
| `clock_mw` at slow, -40 and 85 C | 0.84, 0.87 | 1.00, 1.04 |
| `clock_mw` at fast, -40 and 85 C | 1.21, 1.24 | 1.45, 1.50 |
| input rising crossing to `phase_a` rising, slow and -40 C | 1.339 ns | 1.467 ns |
| input rising crossing to `phase_a` rising, fast and 85 C | 0.834 ns | 0.900 ns |

The earlier `clock_mw` figures are those of `pulse-width-mismatch.md`. The extra 0.2 to 0.26 mW
is the converters' output stages at 400 MHz and the divider. The delays come from one scratch
deck of the clock path with 25 fF on each phase, run for both versions (`build/try_clock/dbg`,
`ins_old_*` and `ins_new_*`). In `pulse_gap` the same delay is 1.438 ns at slow and 0.887 ns at
fast. The sequencer's clock and the switch pulses move together, by 66 to 128 ps, and the
timing figures of `sequencer-timing.md` need a new run of `clock_delays`.

## Start-up

The deck `build/try_clock/reset_start.sp` holds `rst_n` low for 8 ns of 400 MHz clock and
releases it over 50 ps centred on the falling input crossing near 9.25 ns, or 0.6 ns after it.

| run | corners | result |
|---|---|---|
| `build/try_clock/run_reset` | tt, slow and fast, each at -40 and 85 C, release at the crossing and 0.6 ns later | `clk` below 10 % and `clk_b` above 90 % of the supply through the reset, first `clk` rise 0.45 to 0.70 ns after the next rising crossing |
| `build/try_clock/run_reset_duty` | the same six, input duty 0.48 and 0.52 with 200 ps edges, release at the crossing | the same, first `clk` rise 0.45 to 0.71 ns after the next rising crossing |

## Testbench changes

A testbench that drives the clock path needs the following.

- The source runs at 400 MHz with rising crossings at 0.5 ns + k * 2.5 ns, so the first rising
  edge of `clk` follows the crossing at 0.5 ns, as the code sources of `pulse_gap` expect.
- `rst_n` is driven and released while the input is low before 0.5 ns.
- The operating point uses source stepping (`.options gminsteps=0`). At tt and -40 C, gmin
  stepping ended at a false operating point with `nbias` at 0.02 V, and the clock then started
  about 10 ns late.
