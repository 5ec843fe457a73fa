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
most of the mismatch arises in the clock path ahead of the non-overlap generator.

## Dominant devices

The devices were ranked on a flat scratch deck of `cml_buffer` and `nonoverlap` with lumped
driver loads, at tt and 27 C, in two ways: a 10 mV gate offset on one device at a time, scaled
by that device's kit sigma, and 30 seeded samples with mismatch left on in one group of devices
only (the others given `mult=1e12`). The second figure below is the standard deviation of the
width difference at `phase_a` and `phase_b`.

| mismatch on in | standard deviation (ps) |
|---|---|
| every device of `cml_buffer` and `nonoverlap` | 93 |
| both `cml_to_cmos` converters | 86 |
| nfet mirrors `xnddiode`, `xndmirror` (w=2 l=0.15) | 73 |
| pfet mirrors `xupdiode`, `xupmirror`, `xdndiode`, `xdnmirror` (w=4 l=0.15) | 39 |
| converter input pairs and output inverters | 15 |
| `nonoverlap` | 12 |
| cross-coupled pairs | 7.5 |
| receiver input pair `xinp`, `xinn` | 7.0 |
| receiver loads, bias and tails | under 2.5 |

The converters' current mirrors dominate. The nfet mirror is worst because the kit multiplies
the threshold mismatch of `nfet_01v8` by its short-channel factors, which come to about 2.4 at
l=0.15, so its sigma is 15 mV rather than the 6 mV of the area law. The mirrors also turned fully
off in their idle half-period, and the off diode node then drifted on leakage (`nd` from 0.87 to
0.61 V within 2.5 ns), so the restart delay depended on the subthreshold currents of mismatched
devices. Enlarging the pfet mirrors at constant W/L did not help, because the slower `up` and
`dn` nodes raised the timing sensitivity as much as the area lowered the offset, and a lower W/L
left the input pair without headroom at slow.

## Repair

Each `cml_to_cmos` converter was changed as follows.

| device | before | after | reason |
|---|---|---|---|
| `xnddiode`, `xndmirror` | w=2 l=0.15 | w=2 l=0.5 | removes most of the short-channel mismatch factor |
| `xupbleed`, `xdnbleed` | none | nfet w=0.42 l=4 from `nbias`, about 0.5 uA | keep both diodes on, so the mirrors restart from a fixed level |
| `xupdiode`, `xupmirror`, `xdndiode`, `xdnmirror` | w=4 l=0.15 | w=2 l=0.15 | less node capacitance, higher overdrive |
| `xtail` | w=12 l=1, 60 uA | w=18 l=1, 90 uA | faster mirror nodes |

On the scratch deck the standard deviation over 30 samples fell from 93 to 23 ps. With the
longer nfet mirror and the 90 uA tail in place, the keep-alive current alone took it from 37 to
25 ps, and 1 to 4 uA gave nothing further. `nonoverlap` is unchanged.

The same run as above (`signoff sim signoff/becora.toml pulse_gap --corner tt --samples 10 -j 3
--out build/sweeps/pulse_gap.tt.samples10.keepalive`) gives the following.

| sample | width A (ps) | width B (ps) | width_diff_ps | duty cycle (%) | image from the widths alone (dB) |
|---|---|---|---|---|---|
| 1 | 2183.0 | 2202.2 | -19.2 | 49.81 | 48.6 |
| 2 | 2172.4 | 2194.6 | -22.2 | 49.81 | 47.4 |
| 3 | 2165.7 | 2187.5 | -21.8 | 49.85 | 47.5 |
| 4 | 2182.3 | 2188.2 | -5.9 | 49.93 | 58.9 |
| 5 | 2188.5 | 2167.5 | 21.0 | 50.31 | 47.9 |
| 6 | 2163.1 | 2202.2 | -39.2 | 49.53 | 42.4 |
| 7 | 2178.4 | 2215.1 | -36.7 | 49.81 | 43.0 |
| 8 | 2191.8 | 2173.1 | 18.7 | 50.19 | 48.8 |
| 9 | 2178.6 | 2184.6 | -6.0 | 50.02 | 58.7 |
| 10 | 2202.7 | 2173.3 | 29.4 | 50.19 | 44.9 |

`width_mismatch_ps` now spans 5.9 to 39.2 ps (standard deviation of `width_diff_ps` 24.2 ps, from
65.3 ps), and the duty cycle spans 49.53 to 50.31 % (standard deviation 0.24 %, from about 0.65 %).
Every sample meets 46 ps, the worst with 7 ps to spare, and every one keeps the 140 MHz image
above 41 dB from the widths alone. The duty cycle still misses 50 +- 0.1 % in most samples.
By the per-device ranking the pfet mirrors still carry the largest share, ahead of the first
output inverter (`xi1n`, nfet w=0.84 l=0.15), the receiver input pair and `nonoverlap`, and the
drivers add their own part at the switch gates.

Without mismatch (`signoff sim signoff/becora.toml pulse_gap --corner slow,fast --samples 0 -j 3
--out build/sweeps/pulse_gap.corners.keepalive`, with the drawn `rdac_pair`) the repaired path
gives the following. The tt rows come from the sampled run above, which used the `rdac_pair`
schematic.

| corner | temperature (C) | gap_ps | width_mismatch_ps | duty_pct | stray_pulses | clock_mw |
|---|---|---|---|---|---|---|
| tt | -40 | 268.8 | 0.13 | 50.00 | 0 | 1.00 |
| tt | 85 | 316.9 | 0.16 | 50.02 | 0 | 1.03 |
| slow | -40 | 492.0 | 1.00 | 50.00 | 0 | 0.84 |
| slow | 85 | 517.5 | 0.00 | 50.01 | 0 | 0.87 |
| fast | -40 | 207.9 | 0.75 | 50.01 | 0 | 1.21 |
| fast | 85 | 241.0 | 1.62 | 50.02 | 0 | 1.24 |

The clock path takes 0.98 to 1.03 mW at tt (0.84 mW before), and 1.21 to 1.24 mW at fast.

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
failure that affects one die in ten with a probability of 65 %. With the repaired `cml_buffer`
the row holds in all ten samples (worst 39.2 ps). It failed in seven of them before.
