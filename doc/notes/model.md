# Real-number model

`model/scanner_model.sv` is the signal path of the scanner in real numbers, driven by the real
sequencer RTL (`model/scanner_tb.sv` writes a table through the port, raises `run` and keeps
the first held sample of each cap set). It runs in Icarus. Every tone of a sweep is carried as
the response of each cap set to a unit cosine and a unit sine at that frequency, so one run
holds a whole 0 to 200 MHz sweep of one setting (402 or 403 tones, under a second).

## Equations

A pulse of DAC d with code sign s and magnitude m, onto cap set k, starting at t0 and lasting
T = t_pulse_d:

    G      = sum over the set bits b of m of g_d,b (straight for s = +, crossed for s = -)
    C1     = sum over the same bits of c1_d,b
    C      = c_set_k plus the output line of every DAC whose select names set k
    v'     = (C v_k + C1 s x(t0)) / (C + C1)
    a      = T G / ((1 + G r_series) (C + C1)),  lambda = a / T
    v_k   <- e^(-a) v' + s lambda * integral from t0 to t0 + T of e^(-lambda (t0 + T - u)) x(u) du

The off time has recharged C1 to the input, so C1 first shares its charge with the set at the
pulse start. The set then settles exponentially toward the input through the branch in series
with r_series, which is the exact first-order solution over the pulse and holds the pulse's
sinc. For a tone x(u) = e^(j omega u) the integral term is
lambda e^(j omega t0) (e^(j omega T) - e^(-a)) / (lambda + j omega). At code 63 on the
provisional tt, 27 C parameters of the tap designer's corners file a is 0.221, and a DC pulse
moves 0.240 of the difference, where the first-order form (g_r + g_c1 toward the input) moved
0.287.

A pulse of DAC A starts t_delay_a after the rising clock edge and one of DAC B t_delay_b after
the falling edge, and each DAC takes its code and select at that edge, as its `rz_driver`
latches them while the other phase is high.

Each DAC's output line (about 530 fF a side on the drawn array) stays on the set that its select
names. When the select moves, the line brings the voltage of the set that it leaves, and shares
its charge with the new set. A set whose reset is high at a clock edge is cleared, with the
lines on it. At the rising edge of `out_valid` the set being read is held, times the read-out
gain.

## Parameters and their benches

Every parameter comes from a block simulation at the bench's own corner, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with `rdac_pair` as its extracted layout. Three decks
run side by side (`becora/model.py`).

| parameter | deck | how |
|---|---|---|
| g_d,b straight and crossed | branches | DC conductance of each branch alone, its own switches closed, 75 mV a side around 0.55 V into outputs held at 0.55 V |
| c1_d,b | branches | imaginary input admittance of side p at 20 MHz with every switch open, less the same with the branch's straight switches closed |
| c_line_d | branches | imaginary admittance of each DAC's output (side p) with every switch open |
| t_pulse_d | pulses | charge of one code-63 pulse through the real clock path and drivers, over 0.15 V, less C1, over G |
| t_delay_d | pulses | centre of the branch-5 gate pulse, less half of t_pulse_d, after the input clock's rising edge (DAC B half a period later) |
| c_set0, c_set1 | read | imaginary admittance of each set through its select switch, with the sampler, reset switches and the top level's wire estimates on it |
| r_series | read | the select switch's DC resistance plus the benches' 50 ohm source |
| readout_gain | read | output of the follower over a set's 0.1 V before its read-out, after the read-out's charge sharing |

The C1 of side n and the crossed switches' C1 are taken equal to those of side p and the
straight switches, because the two sides and both switch sets share each unit's C1 node.

## Checks

`tests/test_model.py` runs the model in Icarus on round parameters. One DC pulse at a = 0.3
must move 1 - e^(-0.3) of the difference (the first-order 0.30 fails), the phasors of one pulse
at 1, 137 and 199.5 MHz must match the closed form above within 1e-9 of their size, and one
table swept from 0 to 200 MHz on a uniform parameter set (binary branches, DAC A equal to DAC B,
set 0's held sample) must agree with the tap designer's response within 0.05 dB at every tone.
The largest difference seen in that sweep was 4e-11 dB.

## Figures printed

`model` prints the parameters, each setting's pass gain and its worst rejection over the whole
stopband (every frequency from 0 to 200 MHz at least the header's guard band from the centre and
from its mirror), `stopband_db` (the worst over every setting, held by the specification's
stretch row at 45 dB and by the project row `settings_stopband` at 40 dB), each setting's
third-harmonic figure with `h3_image_dbc` and `h3_folded_dbc`, and the lowpass setting's 2 MHz
against 100 MHz rejection. The lowpass bench runs the same block decks and the model at its own
corner, at the pass tone, the 100 MHz tone and its table's worst stopband frequency, and prints
`model_agreement_db` at the worst stopband frequency (design note "Model against transistors at
the fast corner").

The LO third harmonic of a setting at f0 lies at 3 f0. Above 200 MHz the 400 MS/s tap rate folds
it onto 400 MHz - 3 f0, where only the pulse's own response attenuates it. For the 100 MHz
setting that alias is the passband itself (300 = 400 - 100), so the figure is about -8 dBc
there, and for 10, 20, 90 and 110 MHz it falls inside the guard band. `h3_image_dbc` is the worst
over the other settings, where the third harmonic is an image that the taps reject (the stretch
row, met at -41.2 dBc at worst in CI 48601bf), and `h3_folded_dbc` the worst where it folds.
