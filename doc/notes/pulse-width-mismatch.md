# Pulse-width mismatch between DAC A and DAC B

DAC A plays the even taps and DAC B the odd taps, each with its own switch pulses. If the two
pulse widths differ, every even tap is scaled against every odd one, and the 400 MS/s tap
sequence carries a component at half its rate. This note derives the width difference that the
image row can tolerate and compares it with the spread under mismatch. `pulse_gap` prints the
difference of the two mean widths at the switch gates as `width_diff_ps` (A minus B) and its
magnitude as `width_mismatch_ps`. When a cycle's measure fails, `width_mismatch_ps` is -1, which
fails a max row.

## Image from unequal even and odd taps

Let the even taps be scaled by (1 + d/2) and the odd taps by (1 - d/2):

    h'[k] = h[k] (1 + (d/2) (-1)^k)

With taps 2.5 ns apart, (-1)^k is a 200 MHz carrier, so

    H'(f) = H(f) + (d/2) H(f - 200 MHz)

At the 60 MHz bandpass setting, a tone at 140 MHz meets H(-60 MHz), which has the passband's
magnitude, and reaches the output d/2 times as strong as a 60 MHz tone. The image rejection due
to this term alone is 20 log10(2/d). To keep it 6 dB clear of the 35 dB row `bandpass60_image`,
it must reach 41 dB:

    d <= 2 x 10^(-41/20) = 0.0178

## From tap imbalance to pulse width

Each unit delivers the charge of its resistor during the pulse, T_P/R_unit per volt, and the
charge of C1, which was recharged to the input during the off time and does not depend on the
width. Only the first part scales with the pulse, so a width difference dT scales the taps by

    d = s dT / T_P,   s = (T_P/R_unit) / (T_P/R_unit + C1)

The figures at typical are the following.

| quantity | value | source |
|---|---|---|
| T_P | 2.177 ns | mean of both widths over the 10 samples below |
| C1 per unit | 4.02 fF | `c1_charge` at tt, `c1_unit_ff` |
| charge per unit and volt | 25.25 fF | `c1_charge` at tt, `q_unit_ff` |
| C1 share of the unit charge | 15.9 % | so C1 adds 19 % to the resistive part |
| s | 0.84 | |

The measured C1 share lies at the low end of the 20 to 30 % that DR4 gives, and a smaller share
makes the width matter more, so the measured one is used. Then

    dT <= d T_P / s = 0.0178 x 2177 ps / 0.84 = 46.2 ps

and the limit is 46 ps at typical. A 35 dB image alone needs 92 ps. The change of the later
taps' decay factors with the width is left out, because A and B alternate and their errors
cancel to first order within each pair of taps. Because the limit is set on dT/T_P, it holds at
the other corners as well, provided the mismatch scales with the pulse width.

## Spread under mismatch

Run: `signoff sim signoff/becora.toml pulse_gap --corner tt --samples 10 -j 3 --out
build/sweeps/pulse_gap.tt.samples10` (schematic, fixed seeds 1 to 10, 27 C).

| sample | width A (ps) | width B (ps) | width_diff_ps | duty cycle (%) | image from the widths alone (dB) |
|---|---|---|---|---|---|
| 1 | 2235.5 | 2133.5 | 102.0 | 50.94 | 34.1 |
| 2 | 2206.7 | 2147.3 | 59.4 | 50.53 | 38.8 |
| 3 | 2223.3 | 2112.3 | 111.0 | 51.00 | 33.4 |
| 4 | 2219.6 | 2120.2 | 99.4 | 50.87 | 34.3 |
| 5 | 2131.6 | 2221.0 | -89.4 | 49.38 | 35.3 |
| 6 | 2209.9 | 2155.7 | 54.2 | 50.35 | 39.6 |
| 7 | 2199.0 | 2164.5 | 34.5 | 50.46 | 43.5 |
| 8 | 2195.9 | 2172.1 | 23.8 | 50.27 | 46.7 |
| 9 | 2253.6 | 2106.7 | 146.9 | 51.52 | 30.9 |
| 10 | 2182.5 | 2149.1 | 33.4 | 50.40 | 43.8 |

`width_mismatch_ps` spans 23.8 to 146.9 ps (mean of `width_diff_ps` 57.5 ps, standard deviation
65.3 ps). Seven of the ten samples exceed 46 ps, and in four of them the widths alone would put
the 140 MHz image below the 35 dB row. Without mismatch the widths differ by 0.09 to 0.27 ps at
tt and at the six crossed corners, and the gap stayed between 298 and 321 ps in every sample,
with no stray pulse.

The difference follows the duty cycle at the non-overlap input, which spans 49.38 to 51.52 %
against the 50 +- 0.1 % of DR9. One percent of duty cycle moves the widths apart by 100 ps, and
what remains after that share is removed has a standard deviation of 14 ps (at most 27.5 ps), so
most of the mismatch arises in the clock path ahead of the non-overlap generator. It was not
traced further to a device.

## Proposed row

    [[spec]]
    name = "pulse_width_match"
    figure = "pulse_gap.width_mismatch_ps"
    max = 46
    unit = "ps"
    samples = 10
    about = "difference of the DAC A and DAC B mean pulse widths at the switch gates under mismatch, so that the widths alone keep the 140 MHz image 6 dB above the bandpass60_image row"

Ten samples repeat the run above with the same seeds. Each `pulse_gap` run took 2.3 to 2.9
minutes here, netlist expansion included, with other simulations loading the machine, so the row
adds about 25 to 30 CPU-minutes to CI, or about 4 minutes on eight cores. Ten samples catch a
failure that affects one die in ten with a probability of 65 %. Today the row would fail in
seven of its ten samples.
