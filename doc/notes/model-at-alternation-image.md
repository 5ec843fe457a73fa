# Model optimistic at the 50 MHz setting's alternation image

## Failure

`make stopband-transistors` gave the 50 MHz setting 36.2 dB on the transistors at its worst
stopband tone (151.4 MHz, slow, 85 C) against 42.5 dB in the model, 6.3 dB optimistic. Every other
setting lies within 1.6 dB of the model or beats it (note "Both phases in one window run"). The
specification's 35 dB holds there with 1.2 dB to spare.

151.4 MHz lies 1.4 MHz from 150 MHz, where DAC A's taps alone and DAC B's taps alone each pass
the 50 MHz passband: the two DACs take turns at 400 MS/s, so the difference between them is
moved by 200 MHz, and 200 - 50 = 150 MHz. There the stopband is only the cancellation of two
large responses, and any difference between the DACs' gains or pulse timing shows.

## Runs

The 50 MHz table was split into DAC A's taps alone (the odd taps zero) and DAC B's alone, and
each ran on the whole scanner at 151.4 MHz, slow and 85 C, in one four-window run a table from a
scratch bench (`signoff sim` at `--corner slow --at temp=85` on revision c7a29e4). The model ran
the same codes with the block parameters of the same corner and temperature. Each DAC alone
gives about 30 mV at the output for the 150 mV tone, so its response is a large signal and well
resolved.

| cap set | A alone, transistors / model | B over A, transistors / model | B's phase from opposing A, transistors / model |
|---|---|---|---|
| set 0 | 29.09 / 34.59 mV | 1.0217 / 1.0219 | 2.10 / 0.65 degrees |
| set 1 | 32.39 / 37.67 mV | 1.0200 / 1.0209 | 1.91 / 0.69 degrees |

- The ratio of the two DACs' responses agrees within 0.1 %, so their conductances, C1 and pulse
  widths are modelled.
- Their phases differ from opposition by 1.3 degrees more on the transistors. At 151.4 MHz that is
  about 25 ps more timing difference between A's and B's pulses than the model has (it takes one
  delay a DAC from the clock edge to the 50 % point of its gate, and both delays came out within
  0.04 ps of each other at this corner).
- Both DACs' responses at 151.4 MHz are 0.84 of the model's, while the full table's 50 MHz pass
  tone is 0.95 of it. So the transistors also lose about 1.1 dB more between 50 and 151 MHz than
  the model does.

Added, the two split runs leave a residue of 4.3 % of one DAC's response on the transistors and
2.5 % in the model. The DACs' amplitude ratio is the same in both, so the phase difference makes
the whole of that factor of 1.75 (4.9 dB). The split runs do not add up to the full table
exactly (with one DAC's codes at zero, the set does not decay during the other DAC's taps), so
they show the direction and most of the size of the miss, not its 6.3 dB to the decibel.

## Switch gates in the whole scanner

The model's pulse deck at this corner and temperature (its own clock path, drivers and array,
static codes, DC inputs) puts B's charge centroid 2.49969 ns after A's, against half a period of
2.5 ns, and both gates' 50 % widths at 1.980 ns. The `pulse_gap` bench printed 0.1 ps of width
difference at slow and 85 C in CI 48601bf. A window run of the full 50 MHz table at 151.4 MHz,
slow and 85 C, with the phases and the branch 0 and 5 gates saved (one run from a scratch bench
on revision 48601bf; the table never turns branch 5 on), measured at the 50 % points against
the clock crossings:

| net | pulses | 50 % width, mean (spread) | centre after its clock edge, mean (spread) |
|---|---|---|---|
| `phase_a` | 75 | 1888.8 (9.1) ps | 2350.1 (6.4) ps |
| `phase_b` | 75 | 1917.6 (16.7) ps | 2361.9 (7.7) ps |
| `a_s0`, `a_x0` | 9, 13 | 1950.0, 1946.5 ps | 2835.7, 2837.9 ps |
| `b_s0`, `b_x0` | 14, 23 | 1983.8, 1991.2 ps | 2851.0, 2856.5 ps |

In the whole scanner, B's phase is 29 ps wider than A's and its centre 12 ps later, and the
branch 0 gates differ by 35 to 45 ps in width and by about 16 ps in centre. Neither block bench
shows this: the model's pulse deck drives static codes, and `pulse_gap` toggles its codes from
ideal sources through standard cells. The widths also spread by 9 to 25 ps from pulse to pulse,
some of which may be the resolution of the saved time points. The whole scanner differs from
`pulse_gap` in several ways:
- the sequencer's interface cells;
- clock edges of 100 against 80 ps;
- the array's inputs at 0.55 V with the tone, against 0.9 V DC;
- the cap sets and lines.

Which of them moves the phases was not looked into. The branch 0 widths differ by 2 %, while
the split runs put the two DACs' amplitude ratio within 0.1 % of the model's, so the lower
branches alone do not set the ratio.

## Cause and fix

Not fixed. The model takes both DACs' pulse timing and widths from its pulse deck, which
drives static codes into the drivers. In the whole scanner the two phases and the gates come out
tens of picoseconds apart at slow and 85 C, and the model has none of it. The pulse widths and
timing of the two DACs, against the input clock's duty cycle and edges and under the codes as
they run, are the subject of the next change to the clock path. Its pulse measurement has to
see the drivers as the whole scanner drives and loads them. The gap stands on the pending list as
`model:dac_timing`.
