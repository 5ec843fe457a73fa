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

The figures below were printed by `signoff run` in a `.ci/run` of revision 1471322 on a clean
clone, whose circuits, tap tables and benches are those of revision 2bd7e9a. Each bench runs at
tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and
C). `rdac_pair` is simulated from its drawn layout, extracted with
capacitance only. Every other analog block is its schematic with junction areas and estimated
wire loads, and the sequencer is co-simulated behind kit standard cells. In the source column,
"extracted" means a bench with the drawn RDAC pair in it, "schematic" one without it, and
"model" the real-number model with block parameters simulated at the same corner on the
extracted array. Rejection figures are the worse of the two cap sets, each tone's phasor taken
from one four-window run that holds it at 0 and at 90 degrees. The run ended in SIGNOFF OPEN for
`signoff/becora.toml`, where `window_memory` alone had no value, at tt and fast at -40 C (both
`line_memory` runs stopped at their 30-minute limit), and every other row and the three planted
faults were met, and in SIGNOFF PASS for `signoff/rdac_pair.toml`. Items still open,
`window_memory` among them, stand on the pending list that CI prints.

| figure | limit | tt | slow | fast | source | bench |
|---|---|---|---|---|---|---|
| lowpass, 2 MHz against 100 MHz | >= 35 dB | 46.0 dB | 46.3 dB | 45.3 dB | extracted | `lowpass` |
| 60 MHz setting, 60 MHz against 100 MHz | >= 30 dB | 46.9 dB | 48.9 dB | 50.3 dB | extracted | `bandpass60` |
| 60 MHz setting, 60 MHz against its 140 MHz image | >= 35 dB | 48.7 dB | 47.8 dB | 46.2 dB | extracted | `bandpass60` |
| 150 MHz setting, 150 MHz against 100 MHz | >= 35 dB | 46.4 dB | 46.3 dB | 53.1 dB | extracted | `scan150` |
| 150 MHz setting, 150 MHz against its table's worst stopband frequency (15.6 MHz) | >= 35 dB | 40.2 dB | 38.9 dB | 41.8 dB | extracted | `scan150` |
| lowpass, 2 MHz against its table's worst stopband frequency (120.7 MHz) | >= 35 dB | 45.2 dB | 47.4 dB | 45.2 dB | extracted | `lowpass` |
| model against transistors, lowpass stopband rejection at 120.7 MHz | <= 3 dB | 0.14 dB | 1.95 dB | 0.31 dB | model and extracted | `lowpass` |
| worst whole-stopband rejection of every setting | >= 40 dB (project row) | 42.2 dB | 41.7 dB | 41.3 dB | model | `model` |
| stretch: the same | >= 45 dB | 42.2 dB | 41.7 dB | 41.3 dB | model | `model` |
| stretch: LO third-harmonic image, worst setting where it is an image | <= -30 dBc | -43.3 dBc | -42.8 dBc | -40.4 dBc | model | `model` |
| the same, where it folds inside the guard band (the 100 MHz setting) | printed | -8.1 dBc | -5.9 dBc | -9.3 dBc | model | `model` |
| pulse gap at the switch gates, -40 C / 85 C | >= 150 ps | 314 / 353 ps | 495 / 520 ps | 209 / 242 ps | extracted | `pulse_gap` |
| switch-gate pulses outside their phase | 0 | 0 | 0 | 0 | extracted | `pulse_gap` |
| DAC A and B pulse-width difference, worst of 10 mismatch samples | <= 46 ps | 25.2 ps | | | extracted | `pulse_gap` |
| the same on nominal devices at 48 and 52 % input duty cycle with 200 ps edges, worse of the two | <= 46 ps | 0.70 ps | 0.61 ps | 0.51 ps | extracted | `pulse_gap` |
| output noise at 85 C, estimate from .noise plus kT/C | <= 80 uV | 62.1 uV | 59.0 uV | 65.4 uV | schematic | `noise` |
| conductance DNL, worst of 30 mismatch samples | <= 0.5 LSB | 0.042 LSB | | | extracted | `rdac_dnl` |
| power at 400 MS/s | <= 10 mW | 4.07 mW | | | extracted | `power` |
| read-out memory, -40 C / 85 C | <= 100 ppm | 0.003 / 0.022 | 0.91 / 35.2 | 0.003 / 0.28 | schematic | `sampler_memory` |
| memory between windows through the DAC output lines, -40 C / 85 C | <= 0.1 % | not finished / 0.038 % | 0.009 / 0.019 % | not finished / 0.053 % | extracted | `line_memory` |
| cap-set agreement, lowpass / 150 MHz | <= 10 % | 0.65 / 0.50 % | 0.16 / 0.25 % | 0.91 / 1.01 % | extracted | `lowpass`, `scan150` |
| R_unit C1 of the worst unit, -40 C / 85 C | <= 0.6 ns | 0.455 / 0.487 ns | 0.558 / 0.598 ns | 0.357 / 0.382 ns | extracted | `c1_charge` |
| C1 of branch 5 over 32 times branch 0, -40 C / 85 C | 0.9 to 1.1 | 0.978 / 0.978 | 0.980 / 0.980 | 0.976 / 0.976 | extracted | `c1_charge` |
| least V_SD of the follower current sources, full-scale tone | >= 0.2 V | 0.80 V | 0.41 V | 1.18 V | extracted | `lowpass` |
| sequencer bench and reset test, failed checks | 0 | 0 | | | RTL and model | `sequencer` |
| sequencer setup and hold slack, routed, 5 % derate | >= 0 ns | setup 0.145 ns (slow), hold 0.306 ns (fast) | | | routed netlist | `flow` |
| routing and DRC violations of the flow | 0 | 0 | | | routed netlist | `flow` |

The power figure averages the supply currents over the run's last 32 cycles, a whole period of
both cap sets, and holds 1.62 mW from `vdda`, 1.61 mW from `vddd` (clock converters, switch
drivers and standard cells) and 0.84 mW for the sequencer, estimated by OpenSTA from its
synthesized netlist and the activity of the same workload, without a clock tree. The model's
figure of every setting, its parameters and its sweeps are in the datasheet
(`doc/datasheet.rst`) and in the notes "Real-number model" and "Model sweeps beyond CI". The
model is held to the transistors at the lowpass table's worst stopband frequency, the floor of
its stopband. At the 100 MHz tone the two are printed and not held: they differ by 0.45, 0.24
and 0.27 dB on this bank, whose 100 MHz rejection lies near its stopband floor. On the earlier
bank, 15 dB under that floor, they differed by up to 5.79 dB, and one run at slow moved a cap
set's held 100 MHz residue by up to 150 uV between windows that saw the same input, about the
transient's relative tolerance (note "Model against transistors at the fast corner").

### The drawn RDAC pair

`layout/rdac_pair.tcl` draws the pair in Magic as two rows of 126 unit columns at a 4 um pitch,
the second row the point reflection of the first, with dummy columns at the row ends and at the
centre, and short dummies at the resistor ends. Each branch's units sit in groups of four with
their own switch set beside them (branch 1 as a pair, branch 0 single), and every group of DAC A,
DAC B and every branch is placed about one centroid. The DAC outputs run between vss shields on
tracks that are alike for all four, and both rows share one set of gate tracks. The figures below
are from `signoff run signoff/rdac_pair.toml` in the same CI run, which ended in SIGNOFF PASS,
with the single unit's switch at 1.4 um NMOS and 0.42 um PMOS.

| figure | tt | slow | fast |
|---|---|---|---|
| DRC (KLayout deck and Magic) | clean | | |
| LVS | match, 524 devices | | |
| area | 181,080 um2 (546.8 x 330.9 um) | | |
| C1 per unit, mean (least to most, the most on the single unit), `c1_charge` in the same run | 4.56 (4.55 to 4.66) fF at -40 C | 5.09 (5.08 to 5.19) fF | 4.07 (4.07 to 4.17) fF |
| R_unit | 97.6 kohm at -40 C | 107.5 kohm | 91.6 kohm |
| largest difference between the four outputs' capacitances | 0.91 fF (limit 3) | | |
| largest coupling between a DAC A and a DAC B output | 1.80 fF (limit 2) | | |

![rdac_pair layout](doc/rdac_pair_layout.png)

### Settings bank

Sixteen tap tables are committed: the lowpass and a bandpass every 10 MHz from 10 to 150 MHz,
each generated by the tap designer with its own command in its header (`make taps-check`
regenerates all 16 byte for byte). The designer judges a table on the model's pulse transfer with
the block parameters of every corner at both temperature ends (`make corners`), and searches its
codes for the whole stopband. The model gives each setting's pass gain and its worst rejection
over the whole stopband, every frequency from 0 to 200 MHz at least 50 MHz (40 MHz at 60 MHz)
from the centre and from its mirror, in the CI run of 2bd7e9a. The last column is the designer's
worst case over its corner sets, as the table's header gives it. `make stopband-transistors` has
not been run on this bank, which was generated again after the clock divider and the line reset;
on the previous bank (revision c7a29e4) every setting held the specification's 35 dB on the
transistors at its header's worst tone, from 36.2 dB (bp50) to 47.9 dB, with the model 6.3 dB
optimistic on bp50 (note "Model optimistic at the 50 MHz setting's alternation image"):

| setting | pass gain, tt | worst stopband, tt / slow / fast | designer's worst over the corner sets |
|---|---|---|---|
| lowpass | 0.823 | 45.1 / 44.8 / 44.9 dB | 44.7 dB at 120.7 MHz, fast -40 C |
| bp10 | 0.642 | 45.6 / 45.5 / 45.0 dB | 44.8 dB at 134.9 MHz, fast -40 C |
| bp20 | 0.602 | 42.8 / 42.5 / 42.7 dB | 42.4 dB at 92.7 MHz, fast -40 C |
| bp30 | 0.521 | 42.4 / 41.7 / 42.8 dB | 41.5 dB at 92.9 MHz, slow 85 C |
| bp40 | 0.601 | 44.0 / 44.0 / 43.6 dB | 43.2 dB at 172.6 MHz, fast -40 C |
| bp50 | 0.510 | 42.9 / 42.7 / 42.9 dB | 42.6 dB at 144.4 MHz, slow 85 C |
| bp60 | 0.508 | 43.0 / 41.9 / 42.1 dB | 41.6 dB at 190.8 MHz, slow 85 C |
| bp70 | 0.578 | 44.7 / 44.5 / 44.0 dB | 43.8 dB at 11 MHz, fast -40 C |
| bp80 | 0.616 | 44.5 / 44.3 / 44.2 dB | 44.0 dB at 19.9 MHz, fast -40 C |
| bp90 | 0.530 | 44.0 / 43.5 / 43.5 dB | 43.4 dB at 0 MHz, fast -40 C |
| bp100 | 0.575 | 45.4 / 44.8 / 44.9 dB | 44.6 dB at 165.4 MHz, fast -40 C |
| bp110 | 0.536 | 44.9 / 44.1 / 44.6 dB | 44.2 dB at 40.8 MHz, fast -40 C |
| bp120 | 0.522 | 43.1 / 43.0 / 43.0 dB | 42.8 dB at 21.9 MHz, slow 85 C |
| bp130 | 0.566 | 44.8 / 44.8 / 44.2 dB | 44.1 dB at 43.8 MHz, fast -40 C |
| bp140 | 0.553 | 42.2 / 42.2 / 41.3 dB | 41.5 dB at 49.2 MHz, fast -40 C |
| bp150 | 0.470 | 42.5 / 42.4 / 42.9 dB | 42.3 dB at 15.6 MHz, slow 85 C |

### Mismatch and crossed corners

| record | result | run | source |
|---|---|---|---|
| conductance DNL, 30 samples at slow | 0.356 LSB worst (the single unit's switch narrowed to 1.4 um; 0.321 LSB at 1.5 um) | `make dnl-slow` | extracted |
| conductance DNL, 30 samples, ss with low-resistance poly at -40 C | 0.452 LSB worst (1.4 um; 0.412 LSB at 1.5 um, 0.5002 at 1.3 um) | `make dnl-ss-low-res` | extracted |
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
| 7f4dc53 | 45 min 36 s | 329 CPU-minutes (19,567 s and 164 s) | the `becora` configuration's rows, 41.6 min |
| 2878aaf | 55 min 5 s, beside a sweep at the lowest priority | 305 CPU-minutes (18,165 s and 152 s) | the `becora` configuration's rows |
| 48601bf | 42 min 41 s | 305 CPU-minutes (18,153 s and 140 s) | the `becora` configuration's rows, 38.9 min |
| 4ae9896 | 44 min 38 s | 329 CPU-minutes (19,579 s and 157 s) | the `becora` configuration's rows, 40.8 min |
| 2bd7e9a | 1 h 23 min | 491 CPU-minutes (29,303 s and 186 s) | the `becora` configuration's rows |
| 1471322 | 61 min 19 s | 313 CPU-minutes (18,628 s and 138 s) | the `becora` configuration's rows, 58.6 min |

All are above the 30-minute aim and the 200 CPU-minutes that keep CI within its limit on a
two-core machine, and all but 48601bf and 4ae9896 above the 45-minute ceiling. The runs up to b308c14 ended
green with the same verdicts and figures (the power changed with its averaging in 543cd24),
7f4dc53 failed the sequencer bench, whose expected samples 2878aaf mended, and 48601bf ended in
SIGNOFF PASS for both configurations. 4ae9896, which changed the pending list and the lowpass
bench's code but no figure, printed every figure the same, with about 8 % more CPU time in all on
the same machine. The run of 543cd24 shortened every window run
but the first of each bench by 3 of its 46.5 clock cycles, and its transients still took 10 to
20 % more CPU time than the same ones in the earlier runs, on the same machine kind. A command's
time includes its wait for cores: in 7c2839a the cores went to the transients in the order of
request, which bounded the longest command at 35 minutes but left the port-written run that
asks last alone at the end, and from b308c14 the longest runs go first. In the run of b308c14
the largest transient of each whole-scanner command took 371 to 688 CPU-seconds.
From 7f4dc53 every tone takes one four-window run that holds both its phases, and `scan150` adds
its table's worst stopband tone, so the three window benches simulate 637 clock cycles a corner
against 667.5 before. Its largest transients took 528 to 763 CPU-seconds. In 48601bf the
lowpass bench added its table's worst stopband tone, one more four-window run a corner, and the
largest transient of each whole-scanner command took 490 to 723 CPU-seconds (248 for the power
run). 2bd7e9a added the clock divider, the line reset and `line_memory`, whose runs at tt and fast
at -40 C stop at their 30-minute limit. 1471322 has the same circuits and benches, and why
2bd7e9a took 178 CPU-minutes more was not examined.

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
| `clkp`, `clkn` | input | 400 MHz differential clock, 0.9 V common mode, 400 mVpp differential, 48 to 52 % duty cycle, edges up to 200 ps (10 to 90 %) |
| `vcm` | input | 0.55 V reset reference |
| `ibias` | input | 20 uA bias current sunk by the IP |
| `rst_n`, `run` | input | reset of the sequencer and the clock divider (active low), and scan enable |
| `tap_we`, `tap_addr[4:0]`, `tap_data[6:0]` | input | tap write port, sampled on the sampling edges while `run` is low |
| `vdda`, `vddd`, `vss` | supply | 1.8 V +- 10 % analog and logic supplies, ground |

A tap word holds the sign in bit 6 (1 for a negative tap) and the magnitude in bits 5 to 0.
The clock input is divided by two, and each 200 MHz cycle starts at every second rising
crossing of it. `rst_n` must rise at a falling crossing: the first cycle starts at the next
rising crossing, and those that start cycles are the sampling edges. `run` and the write port
change at the rising crossing between two sampling edges, and `run` is low at the first two
sampling edges after `rst_n` rises.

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
| `make timing` | the clock, phase, latch and buffer delays at slow and fast and both duty-cycle limits, written to `flow/clock_figures.tcl` for the flow's constraints |
| `make width-match` | `pulse_gap` with 30 mismatch samples at each corner, with the mean and spread of the A/B width difference |
| `make image-duty` | the 60 MHz setting's 140 MHz image at both duty-cycle limits with 200 ps edges, at every corner |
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
| `spice/` | one subcircuit a file: `cml_buffer`, `clock_divider`, `nonoverlap`, `rz_driver`, `rdac_pair`, `pingpong`, `sampler`, `output_buffer`, the sequencer interface `sequencer_io` and the top level `becora` |
| `layout/` | the Magic script of `rdac_pair`, its picture script, the output-balance and gate-load checkers, and the planted layout fault |
| `rtl/` | `sequencer.sv` and its `d_cosim` wrapper |
| `model/` | the real-number model of the signal path and its sweep testbench |
| `verif/` | the sequencer's self-checking testbench, its reset test and their runner |
| `flow/` | the OpenROAD flow of the sequencer with its constraints, the clock figures that `make timing` generates for them, and its synthesis and power estimate |
| `taps/` | the tap designer, its bank check and the generated tables |
| `benches/` | ngspice decks of the block benches and the whole-scanner bench |
| `becora/` | measurement code, the runner of the whole-scanner benches and the model's bench |
| `signoff/` | sign-off configurations (`becora` for the whole IP, `rdac_pair` for the drawn block), the locked limits and the pending list |
| `sweeps/` | the crossed-corner, model, timing, width-match and plot configurations, outside CI |
| `faults/` | planted circuit and logic faults |
| `tests/` | unit tests, with their own inputs in `tests/cases/` |
| `doc/` | datasheet and its plot script, design review, design notes and pictures |
