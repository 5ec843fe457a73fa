# Whole scanner under mismatch

`make bandpass60-mismatch` runs the `bandpass60` bench, the whole scanner at the 60 MHz setting,
with three fixed-seed mismatch samples at typical and at fast, on the extracted RDAC pair and the
tap tables regenerated around the extracted g_LSB (revision 8faa1a6). Each sample is the same
draw for all six of its window runs. The nominal row of each corner is the run without mismatch.

| corner | run | 60 MHz against 100 MHz | 60 MHz against its 140 MHz image | cap-set agreement |
|---|---|---|---|---|
| tt | nominal | 48.7 dB | 42.9 dB | 2.0 % |
| tt | sample 1 | 37.7 dB | 33.9 dB | 1.5 % |
| tt | sample 2 | 42.1 dB | 36.6 dB | 3.1 % |
| tt | sample 3 | 34.7 dB | 33.1 dB | 3.7 % |
| fast | nominal | 47.9 dB | 42.9 dB | 1.2 % |
| fast | sample 1 | 38.8 dB | 35.2 dB | 0.3 % |
| fast | sample 2 | 42.4 dB | 35.2 dB | 1.5 % |
| fast | sample 3 | 34.3 dB | 33.4 dB | 3.1 % |

The 30 dB row of the specification holds in every sample. The 140 MHz image falls below the
35 dB that the project row `bandpass60_image` holds at the nominal corners in three of the six
samples, which stands on the pending list. The widths of the two DACs' pulses alone would leave
the image at 41 dB or more for the worst of the ten samples of `pulse_width_match` (40.7 ps), so
the rest of the image comes from the mismatch of the units, switches and drivers between DAC A
and DAC B, which no bench has yet separated.

## Where the loss under mismatch comes from

The model, fed the per-code conductances of the 30 `rdac_dnl` mismatch samples (`make
model-mismatch`, design note "Model sweeps"), holds the 60 MHz setting's 60 MHz against 100 MHz
at 51.1 to 52.5 dB, while the transistors under mismatch fall from 48.7 to 34.7 dB. The samples
are not the same draws, but the spread is of another size: the DAC units' and switches' DC
conductances do not explain the loss. A gain or width difference between DAC A and DAC B
alone moves the 140 MHz image and leaves the 100 MHz tone, since the two DACs alternate at
400 MS/s and their difference folds a tone at f to 200 MHz - f. So the 100 MHz loss comes from
a tap error that differs from branch to branch within a DAC, which the DC conductances do not
hold: the candidates are each branch's own pulse width through its driver, the charge that each
branch's switches inject, and a difference between a branch's straight and crossed paths (its s
and x gates and switches), which would make positive and negative taps unequal and let the
table's magnitudes, whose response has lobes at 0 and 120 MHz for this setting, leak in.
`pulse_gap` measures the envelope of both paths of branches 0 and 5 only, so no bench has yet
separated these, and no fix has been tried.
