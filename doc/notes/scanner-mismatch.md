# Whole scanner under mismatch

`make bandpass60-mismatch` runs the `bandpass60` bench, the whole scanner at the 60 MHz setting,
with three fixed-seed mismatch samples at typical and at fast, on the extracted RDAC pair. Each
sample is the same draw for all of its window runs. The nominal row of each corner is the run
without mismatch.

## With each set's held offset taken off

On revision 0c4d8c9, where a mismatch sample adds a run with no input and takes its held offset
off (see "Where the loss under mismatch came from" below):

| corner | run | held offset, larger set | 60 MHz against 100 MHz, set 0 / set 1 | against the 140 MHz image | cap-set agreement |
|---|---|---|---|---|---|
| tt | nominal | | 50.04 / 49.62 dB | 44.27 dB | 2.13 % |
| tt | sample 1 | 981.0 uV | 49.27 / 50.20 dB | 41.16 dB | 2.01 % |
| tt | sample 2 | 384.2 uV | 48.35 / 48.20 dB | 39.81 dB | 2.14 % |
| tt | sample 3 | 1171.7 uV | 50.72 / 50.51 dB | 44.60 dB | 2.06 % |
| fast | nominal | | 48.13 / 48.17 dB | 43.11 dB | 1.32 % |
| fast | sample 1 | 938.0 uV | 50.51 / 50.44 dB | 41.89 dB | 1.58 % |
| fast | sample 2 | 417.3 uV | 52.58 / 47.58 dB | 39.28 dB | 0.54 % |
| fast | sample 3 | 1149.1 uV | 50.28 / 48.14 dB | 43.71 dB | 1.22 % |

Every sample holds the 30 dB of the specification's row with 17 dB to spare and the 35 dB of
`bandpass60_image` with 4.3 dB to spare. The image falls by up to 4.5 dB under mismatch, the
100 MHz rejection by up to 1.9 dB on the worse set.

## As first recorded, with the offset in the phasors

Revision 8faa1a6, with the tap tables regenerated around the extracted g_LSB, before the bench
took the offset off:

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

The 30 dB row of the specification held in every sample. The 140 MHz image fell below 35 dB
in three of the six samples, which stood on the pending list until the cause below was found.

## Where the loss under mismatch came from

The model, fed the per-code conductances of the 30 `rdac_dnl` mismatch samples (`make
model-mismatch`, design note "Model sweeps"), holds the 60 MHz setting's 60 MHz against 100 MHz
at 51.1 to 52.5 dB, while the transistors under mismatch fell from 48.7 to 34.7 dB. A gain
or width difference between DAC A and DAC B alone moves the 140 MHz image and leaves the 100 MHz
tone, since the two DACs alternate at 400 MS/s and their difference folds a tone at f to
200 MHz - f. The loss at 100 MHz therefore had another cause.

The cause was the bench. Under mismatch the followers and the sampler hold a differential
output offset, the same in the 0 and 90 degree runs of a tone, and the bench took the two held
samples as Re Z and -Im Z, so the offset entered every phasor as offset * (1 - j). The stop and
image responses are a few hundred microvolts, so an offset of a millivolt sets their phasors.

`signoff sim signoff/becora.toml bandpass60 --corner tt --samples 2` on the circuits of
revision e83450e gave the figures as measured below. The bench's stop run of each sample was then
run again by hand with the tone's amplitude set to zero and the sign-off command's `.spiceinit`
(`SPICE_USERINIT_DIR`), without which the kit draws another mismatch, and each set's held output
of that run was taken off every held sample:

| run | held offset, set 0 / set 1 | 60 MHz against 100 MHz, set 0 / set 1 | against the 140 MHz image |
|---|---|---|---|
| nominal, as measured | 1.6 / 1.7 uV | 50.04 / 49.62 dB | 44.27 dB |
| nominal, offset taken off | | 50.02 / 49.60 dB | 44.25 dB |
| sample 1, as measured | 981.0 / 895.6 uV | 36.52 / 37.47 dB | 34.06 dB |
| sample 1, offset taken off | | 49.27 / 50.20 dB | 41.16 dB |
| sample 2, as measured | -384.2 / -289.6 uV | 42.28 / 43.78 dB | 36.48 dB |
| sample 2, offset taken off | | 48.35 / 48.20 dB | 39.81 dB |

With the offset taken off, both samples keep the 100 MHz rejection within 1.3 dB of nominal, and
the image, which a difference between the DACs does move, falls by 3 to 4.5 dB and stays above
35 dB. The offset is an error of its own, a DC shift of the held sample, not a response to the
tone.

Fix: a window bench that runs a mismatch sample (`SIGNOFF_SEED` set) adds a run with no input and
takes each set's held output of it off every held sample, and prints `offset_uv`. At the nominal
corners the circuit is symmetric, and its 1.6 uV of held offset moves the 60 MHz setting's
figures by 0.02 dB, so the nominal runs keep their four or six runs.
