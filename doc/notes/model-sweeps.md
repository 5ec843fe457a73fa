# Model sweeps beyond CI

Two make targets run the model on records too long or too wide for CI. Both ran at tt on the
tree of revision 2c72607 (the model bench's block parameters at tt, extracted RDAC pair).

## On to 800 MHz

`make model-wide` sweeps every committed setting from 0 to 800 MHz in 0.5 MHz steps. Above
200 MHz the response holds the aliases of the 400 MS/s tap rate, weighted by the sinc of the
switch pulse (2.07 ns at tt, first null near 480 MHz), and the C1 share, which sees the input at
the pulse start and so has no sinc. The largest response above 200 MHz, against the pass gain:

| setting | above 200 MHz | setting | above 200 MHz |
|---|---|---|---|
| lowpass | -15.1 dB | bp80 | -9.9 dB |
| bp10 | -13.9 dB | bp90 | -8.9 dB |
| bp20 | -14.1 dB | bp100 | -7.9 dB |
| bp30 | -13.6 dB | bp110 | -7.0 dB |
| bp40 | -13.2 dB | bp120 | -6.2 dB |
| bp50 | -12.6 dB | bp130 | -5.4 dB |
| bp60 | -12.0 dB | bp140 | -4.6 dB |
| bp70 | -10.9 dB | bp150 | -3.8 dB |

These are the passband's own aliases at 400 MHz less and more than the setting, so the scanner
needs an anti-alias filter ahead of it that takes about 40 dB off above 250 MHz.

The LO third-harmonic image, the response at three times the centre against the passband:

| setting | image | setting | image |
|---|---|---|---|
| bp30 | -51.2 dBc | bp100 | -8.0 dBc |
| bp40 | -66.2 dBc | bp110 | -47.9 dBc |
| bp50 | -50.7 dBc | bp120 | -54.7 dBc |
| bp60 | -44.0 dBc | bp130 | -62.5 dBc |
| bp70 | -47.2 dBc | bp140 | -58.9 dBc |
| bp80 | -51.2 dBc | bp150 | -58.7 dBc |
| bp90 | -48.9 dBc | | |

At 100 MHz the third harmonic (300 MHz) is the alias of the passband itself, so the stretch row
(-30 dBc) is missed there by 22 dB. Below 30 MHz the third harmonic lies inside the guard band
and is not counted.

## Under mismatch

`make model-mismatch` runs `rdac_dnl` without mismatch and with its 30 fixed-seed samples at tt,
then the model once per sample, each code's conductance scaled by the sample's conductance of
that code over the conductance without mismatch. All 30 samples ran.

| setting | named tones | whole stopband |
|---|---|---|
| lowpass, 2 MHz against 100 MHz | 61.1 to 63.7 dB | 41.7 to 42.0 dB |
| bp60, 60 MHz against 100 MHz | 51.1 to 52.5 dB | 39.4 to 39.6 dB |

`rdac_dnl` takes each code's conductance at mid-supply, while the model's branches are taken at
the input common mode, so the samples enter the model as ratios. The samples hold the RDAC's
resistor and switch mismatch only. The clock path's pulse-width mismatch between the DACs,
which moves the 140 MHz image under mismatch (see "Whole scanner under mismatch"), is not in this
record. Without mismatch the model puts the 60 MHz setting's 140 MHz response at -44.4 dB
against its pass gain, beside the transistors' -42.9 dB in the CI run of that time.
