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
