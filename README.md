# Becora

Becora is a programmable spectrum-scanning filter for the sensing path of a cognitive-radio
receiver, designed at transistor level on SKY130 (sky130A, 1.8 V devices). It is a sampled,
linear, periodically time-varying RC filter. Two time-interleaved resistor DACs (A and B, 200 MHz
each, 400 MS/s of taps) feed a differential integrating capacitor through transmission-gate mixer
switches, and each 80 ns window of 32 taps gives one output sample at 12.5 MS/s. The taps are a
lowpass window, or a lowpass window multiplied by a sampled sine, so the passband can be placed
anywhere from 0 to 150 MHz.

Each DAC conducts only during its own 2.2 ns switch pulse and is fully open between pulses
(return-to-infinity switching). The junction capacitance C1 between each unit resistor and its
switches is then recharged to the input before every pulse and acts as a linear conductance in
parallel with the unit, so it scales the taps without bending the impulse response. The technique
and the tap equation follow "Design of a 0-3 GHz Spectrum Scanner Using Sampled Linear and
Periodically Time Varying Circuit" (J. Yang, M.S. thesis, UCLA, 2018), chapters 2 to 4.

```
 clkp/clkn -> cml_buffer -> nonoverlap -> phase_a -> rz_driver A --+
                  |                    -> phase_b -> rz_driver B --+ switch gates
                  +-> clk_dig -> sequencer -> codes, selects ------+
                                   |
 inp/inn -> rdac_pair (A, B: 2 x 63 units a side, drawn) -> pingpong (2 cap sets, 4 pF a side)
                                   +- rd, rst -> sampler -> output_buffer -> outp/outn (1 pF ADC)
```

## Results

The figures below were printed by `signoff run` in a `.ci/run` of revision e83450e on a clean
clone, where each bench runs at tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast
(ff, 1.98 V, 85 C, low R and C). `rdac_pair` is simulated from its drawn layout, extracted with
capacitance only. Every other analog block is its schematic with junction areas and estimated
wire loads, and the sequencer is co-simulated behind kit standard cells. In the source column,
"extracted" means a bench with the drawn RDAC pair in it, "schematic" one without it, and
"model" the real-number model with block parameters simulated at the same corner on the
extracted array. Rejection figures are the worse of the two cap sets. The run ended in SIGNOFF
OPEN for `signoff/becora.toml`, where `model_agreement` alone failed and stands open on the
pending list, while every other row and the three planted faults were met, and in SIGNOFF PASS
for `signoff/rdac_pair.toml`. The CI run of revision 9000cb8, where a window bench also takes
the held offset off a mismatch sample (which no CI bench runs), ended the same way and printed
the same figures, and so did the later ones, of revisions 543cd24, 7c2839a and b308c14 (the
last), whose window runs stop sooner and whose power run averages over its last 32 cycles: they
printed every figure as e83450e did but the power, which the table gives from 543cd24 (b308c14
printed the same 3.835 mW).

| figure | limit | tt | slow | fast | source | bench |
|---|---|---|---|---|---|---|
| lowpass, 2 MHz against 100 MHz | >= 35 dB | 70.2 dB | 56.1 dB | 59.4 dB | extracted | `lowpass` |
| 60 MHz setting, 60 MHz against 100 MHz | >= 30 dB | 49.6 dB | 48.0 dB | 48.1 dB | extracted | `bandpass60` |
| 60 MHz setting, 60 MHz against its 140 MHz image | >= 35 dB | 44.3 dB | 58.4 dB | 43.1 dB | extracted | `bandpass60` |
| 150 MHz setting, 150 MHz against 100 MHz | >= 35 dB | 62.0 dB | 54.6 dB | 48.8 dB | extracted | `scan150` |
| model against transistors, lowpass rejection | <= 3 dB | 7.32 dB | 8.46 dB | 4.20 dB | model and extracted | `lowpass` |
| worst whole-stopband rejection of every setting | >= 35 dB | 36.7 dB | 37.0 dB | 36.4 dB | model | `model` |
| stretch: the same | >= 45 dB | 36.7 dB | 37.0 dB | 36.4 dB | model | `model` |
| stretch: LO third-harmonic image, worst setting | <= -30 dBc | -8.0 dBc | -5.8 dBc | -9.1 dBc | model | `model` |
| pulse gap at the switch gates, -40 C / 85 C | >= 150 ps | 310 / 351 ps | 492 / 517 ps | 208 / 241 ps | extracted | `pulse_gap` |
| switch-gate pulses outside their phase | 0 | 0 | 0 | 0 | extracted | `pulse_gap` |
| DAC A and B pulse-width difference, worst of 10 mismatch samples | <= 46 ps | 40.6 ps | | | extracted | `pulse_gap` |
| output noise at 85 C, estimate from .noise plus kT/C | <= 80 uV | 62.1 uV | 59.0 uV | 65.4 uV | schematic | `noise` |
| conductance DNL, worst of 30 mismatch samples | <= 0.5 LSB | 0.043 LSB | | | extracted | `rdac_dnl` |
| power at 400 MS/s (CI 543cd24) | <= 10 mW | 3.84 mW | | | extracted | `power` |
| read-out memory, -40 C / 85 C | <= 100 ppm | 0.003 / 0.022 | 0.91 / 35.2 | 0.003 / 0.28 | schematic | `sampler_memory` |
| cap-set agreement, lowpass / 150 MHz | <= 10 % | 3.3 / 5.0 % | 4.7 / 6.0 % | 2.3 / 2.1 % | extracted | `lowpass`, `scan150` |
| R_unit C1 of the worst unit | <= 0.6 ns | 0.50 ns | 0.59 ns | 0.41 ns | extracted | `c1_charge` |
| C1 of branch 5 over 32 times branch 0 | 0.9 to 1.1 | 0.924 | 0.928 | 0.920 | extracted | `c1_charge` |
| least V_SD of the follower current sources, full-scale tone | >= 0.2 V | 0.80 V | 0.41 V | 1.18 V | extracted | `lowpass` |
| sequencer bench and reset test, failed checks | 0 | 0 | | | RTL and model | `sequencer` |
| sequencer setup and hold slack, routed, 5 % derate | >= 0 ns | setup 0.111 ns (slow), hold 0.312 ns (fast) | | | routed netlist | `flow` |
| routing and DRC violations of the flow | 0 | 0 | | | routed netlist | `flow` |

The power figure, from the CI run of 543cd24 (which averages the supply currents over the run's
last 32 cycles, a whole period of both cap sets; CI e83450e gave 3.83 mW over 48 cycles), holds
1.60 mW from `vdda`, 1.41 mW from `vddd` (clock converters, switch drivers and standard cells)
and 0.83 mW for the sequencer, estimated by OpenSTA from its
synthesized netlist and the activity of the same workload, without a clock tree. The model's
figure of every setting, its parameters and its sweeps are in the datasheet
(`doc/datasheet.rst`) and in the notes "Real-number model" and "Model sweeps beyond CI". The
model misses the transistors' lowpass rejection by 4.2 to 8.5 dB, although the pass gains agree
within 3 %, and the row stands open (note "Model against transistors at the fast corner"). The
transistors' figure itself carries the simulator's error: on revision 5ecbde3, whose bench gave
70.0 dB at tt, its two 100 MHz runs at tight tolerances gave 74.0 dB, further from the model.

### The drawn RDAC pair

`layout/rdac_pair.tcl` draws the pair in Magic as two rows of 126 unit columns at a 4 um pitch,
the second row the point reflection of the first, with dummy columns at the row ends and at the
centre, and short dummies at the resistor ends. Each branch's units sit in groups of four with
their own switch set beside them (branch 1 as a pair, branch 0 single), and every group of DAC A,
DAC B and every branch is placed about one centroid. The DAC outputs run between vss shields on
tracks that are alike for all four, and both rows share one set of gate tracks. The figures below
are from `signoff run signoff/rdac_pair.toml` in the same CI run, which ended in SIGNOFF PASS.

| figure | tt | slow | fast |
|---|---|---|---|
| DRC (KLayout deck and Magic) | clean | | |
| LVS | match, 524 devices | | |
| area | 181,080 um2 (546.8 x 330.9 um) | | |
| C1 per unit, mean (least to most, the most on the single unit) | 4.58 (4.58 to 4.95) fF | 5.09 (5.08 to 5.48) fF | 4.08 (4.07 to 4.43) fF |
| R_unit | 100.5 kohm | 107.5 kohm | 91.6 kohm |
| largest difference between the four outputs' capacitances | 0.91 fF (limit 3) | | |
| largest coupling between a DAC A and a DAC B output | 1.80 fF (limit 2) | | |

![rdac_pair layout](doc/rdac_pair_layout.png)

### Settings bank

Sixteen tap tables are committed: the lowpass and a bandpass every 10 MHz from 10 to 150 MHz,
each generated by the tap designer with its own command in its header (`make taps-check`
regenerates all 16 byte for byte). The model gives each setting's pass gain and its worst
rejection over the whole stopband, every frequency from 0 to 200 MHz at least 50 MHz (40 MHz at
60 MHz) from the centre and from its mirror, in the CI run of e83450e:

| setting | pass gain, tt | worst stopband, tt / slow / fast |
|---|---|---|
| lowpass | 0.811 | 41.7 / 41.4 / 41.9 dB |
| bp10 | 0.744 | 43.7 / 44.0 / 41.7 dB |
| bp20 | 0.658 | 42.3 / 41.4 / 39.3 dB |
| bp30 | 0.567 | 42.7 / 43.8 / 39.6 dB |
| bp40 | 0.677 | 44.0 / 43.6 / 40.1 dB |
| bp50 | 0.660 | 42.6 / 42.6 / 40.5 dB |
| bp60 | 0.658 | 39.6 / 39.2 / 39.1 dB |
| bp70 | 0.663 | 41.7 / 40.8 / 41.5 dB |
| bp80 | 0.640 | 42.6 / 42.8 / 41.9 dB |
| bp90 | 0.648 | 42.1 / 43.3 / 39.6 dB |
| bp100 | 0.586 | 41.2 / 41.5 / 40.4 dB |
| bp110 | 0.625 | 41.5 / 42.1 / 39.5 dB |
| bp120 | 0.618 | 41.0 / 41.7 / 38.0 dB |
| bp130 | 0.583 | 41.8 / 42.6 / 40.2 dB |
| bp140 | 0.572 | 39.7 / 39.9 / 37.7 dB |
| bp150 | 0.477 | 36.7 / 37.0 / 36.4 dB |

### Mismatch and crossed corners

| record | result | run | source |
|---|---|---|---|
| conductance DNL, 30 samples at slow | 0.321 LSB worst (revision 7c3ad80) | `make dnl-slow` | extracted |
| conductance DNL, 30 samples, ss with low-resistance poly at -40 C | 0.412 LSB worst (revision 7c3ad80; 0.5002 before the single unit's switch was widened) | `make dnl-ss-low-res` | extracted |
| the 60 MHz setting, 60 MHz against 100 MHz, 3 samples, each set's held offset taken off | 48.2 to 50.7 dB at tt, 47.6 to 52.6 dB at fast (limit 30 dB), revision 0c4d8c9 | `make bandpass60-mismatch` | extracted |
| the 60 MHz setting, 60 MHz against its 140 MHz image, 3 samples, offset taken off | 39.8 to 44.6 dB at tt, 39.3 to 43.7 dB at fast (the nominal row's 35 dB), revision 0c4d8c9 | `make bandpass60-mismatch` | extracted |

Each block's shortest bench was also run at six crossed corners (`make crossed`, schematic).
Every row held there. The unit switch misses the 3 % budget of the design review at every ss
corner, and the select switch is 46 ohm against 40 ohm with ss transistors at 1.62 V and 85 C.
The records are in `doc/notes/crossed-corners.md` and `doc/notes/unit-switch-at-slow.md`.

### CI time

| CI run of | wall time on eight cores | CPU time (user and system) | longest command |
|---|---|---|---|
| e83450e | 46 min 31 s | 338 CPU-minutes (20,117 s and 152 s) | `bandpass60` at slow, 42 min |
| 9000cb8 | 48 min 49 s | 329 CPU-minutes (19,596 s and 147 s) | `bandpass60` at slow, 34 min |
| 543cd24 | 53 min 29 s | 394 CPU-minutes (23,615 s and 186 s) | `bandpass60` at slow, 50 min |
| 7c2839a | 55 min 4 s | 380 CPU-minutes (22,628 s and 181 s) | `scan150` at fast, 35 min |
| b308c14 | 49 min 55 s | 375 CPU-minutes (22,300 s and 176 s) | `lowpass` at slow, 37 min |

All are above the 30-minute aim, the 45-minute ceiling and the 200 CPU-minutes that keep CI
within its limit on a two-core machine, and all ended green with the same verdicts and figures
(the power changed with its averaging in 543cd24). The run of 543cd24 shortened every window run
but the first of each bench by 3 of its 46.5 clock cycles, and its transients still took 10 to
20 % more CPU time than the same ones in the earlier runs, on the same machine kind. A command's
time includes its wait for cores: in 7c2839a the cores went to the transients in the order of
request, which bounded the longest command at 35 minutes but left the port-written run that
asks last alone at the end, and from b308c14 the longest runs go first. In the run of b308c14
the largest transient of each whole-scanner command took 371 to 688 CPU-seconds.

On an idle core a whole-scanner transient costs 6.2 (stopband) to 7.6 (passband) CPU-seconds a
clock cycle, 77 % of it the device equations, and its loading and expansion take under 5
seconds. The 43 transients that the locked rows define (each tone at 0 and 90 degrees, both cap
sets, three corners) come to about 235 CPU-minutes alone at those rates, so the 200 CPU-minutes
are out of reach for these benches; the options tried to cut the time points all moved the held
samples (see the note "Whole-scanner transient too slow").

## Ports

| port | direction | description |
|---|---|---|
| `inp`, `inn` | input | differential signal, 0.55 V common mode, 300 mVpp differential full scale |
| `outp`, `outn` | output | held differential sample into the ADC, 1 pF per side |
| `out_valid` | output | high while the held sample is settled |
| `clkp`, `clkn` | input | 200 MHz differential clock, 0.9 V common mode, 400 mVpp differential |
| `vcm` | input | 0.55 V reset reference |
| `ibias` | input | 20 uA bias current sunk by the IP |
| `rst_n`, `run` | input | sequencer reset (active low) and scan enable |
| `tap_we`, `tap_addr[4:0]`, `tap_data[6:0]` | input | tap write port, sampled on the rising clock while `run` is low |
| `vdda`, `vddd`, `vss` | supply | 1.8 V +- 10 % analog and logic supplies, ground |

A tap word holds the sign in bit 6 (1 for a negative tap) and the magnitude in bits 5 to 0.
Address k writes tap k, so even addresses fill DAC A's memory and odd ones DAC B's. Writes are
ignored while `run` is high. While `run` is low both cap sets are held at `vcm`. After `run`
rises, one start cycle precedes the first window, and `out_valid` is asserted for cycles 6 to 9
of each window that reads a cap set holding a complete window, so the first valid sample
follows two windows after the start.

## Tools and commands

The project needs ngspice (with XSPICE and `d_cosim`), Icarus Verilog, Yosys with `read_slang`,
OpenSTA (`sta`), OpenROAD with the stock OpenROAD flow scripts at `$FLOW_HOME`, Magic, Netgen
and KLayout (with its Python module, which draws the layout picture and the datasheet's plots,
because matplotlib is not installed here), Python 3 with numpy, scipy and pytest (`make setup`), the sky130A kit under
`$PDK_ROOT`, and the sign-off command `signoff`. Only a run of `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Set up a fresh machine and run the main job, the whole scanner at typical tuned to 150 MHz
(it prints its rejection):

    make scan

Run the tests, the same as CI (unit tests, then `signoff run` on every configuration):

    bash .ci/run

| target | what it runs |
|---|---|
| `make layout` | the Magic script that draws `rdac_pair` into `build/layout/rdac_pair.gds` |
| `make sim BENCH=lowpass CORNER=slow` | one bench at one corner |
| `make signoff` | `signoff run` on both configurations |
| `make taps`, `make taps-check` | every tap table from its own header's command, in place or into `build/taps/check` with a byte-for-byte comparison |
| `make corners` | the model's block parameters of tt at 27 C and of every corner at -40 and 85 C, written to `taps/corners.txt` for the tap designer |
| `make logic` | the sequencer's self-checking bench and reset test |
| `make flow` | the sequencer through the stock OpenROAD flow, timed at slow and fast |
| `make timing` | the clock, phase, latch and buffer delays at slow and fast that the flow's output constraints take |
| `make model-wide` | the model at typical swept from 0 to 800 MHz |
| `make model-mismatch` | the model under the 30 `rdac_dnl` mismatch samples at typical |
| `make plots` | the datasheet's plots, from a sign-off run in `build/signoff/becora` |
| `make crossed` | each block's shortest bench at the crossed corners of `sweeps/crossed.toml` |
| `make dnl-slow`, `make dnl-ss-low-res` | `rdac_dnl` with 30 mismatch samples at the slow corner and with ss transistors on low-resistance poly |
| `make bandpass60-mismatch` | the whole scanner at 60 MHz with three mismatch samples at typical and fast |
| `make stopband-transistors` | every setting on the whole scanner and in the model at its table's worst stopband tone, corner and temperature, into `build/sweeps/stopband/summary.txt` |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: `cml_buffer`, `nonoverlap`, `rz_driver`, `rdac_pair`, `pingpong`, `sampler`, `output_buffer`, the sequencer interface `sequencer_io` and the top level `becora` |
| `layout/` | the Magic script of `rdac_pair`, its picture script, the output-balance and gate-load checkers, and the planted layout fault |
| `rtl/` | `sequencer.sv` and its `d_cosim` wrapper |
| `model/` | the real-number model of the signal path and its sweep testbench |
| `verif/` | the sequencer's self-checking testbench, its reset test and their runner |
| `flow/` | the OpenROAD flow of the sequencer with its constraints, and its synthesis and power estimate |
| `taps/` | the tap designer, its bank check and the generated tables |
| `benches/` | ngspice decks of the block benches and the whole-scanner bench |
| `becora/` | measurement code, the runner of the whole-scanner benches and the model's bench |
| `signoff/` | sign-off configurations (`becora` for the whole IP, `rdac_pair` for the drawn block), the locked limits and the pending list |
| `sweeps/` | the crossed-corner, model, timing and plot configurations, outside CI |
| `faults/` | planted circuit and logic faults |
| `tests/` | unit tests, with their own inputs in `tests/cases/` |
| `doc/` | datasheet and its plot script, design review, design notes and pictures |
