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

Every figure below is from the schematic: transistors with junction areas and estimated wire
loads, the sequencer co-simulated behind kit standard cells, and no layout yet. They were printed
by `signoff run signoff/becora.toml` (the run of `.ci/run` on this revision), where each bench
runs at tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 85 C, low
R and C). Rejection figures are the worse of the two cap sets. No figure comes from the model or
an extracted layout yet.

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| lowpass, 2 MHz against 100 MHz | >= 35 dB | 64.7 dB | 61.4 dB | 51.5 dB | `lowpass` |
| 60 MHz setting, 60 MHz against 100 MHz | >= 30 dB | 51.5 dB | 48.2 dB | 46.8 dB | `bandpass60` |
| 60 MHz setting, 60 MHz against its 140 MHz image | >= 35 dB | 44.2 dB | 48.0 dB | 39.5 dB | `bandpass60` |
| 150 MHz setting, 150 MHz against 100 MHz | >= 35 dB | 48.4 dB | 44.8 dB | 43.3 dB | `scan150` |
| pulse gap at the switch gates, -40 C / 85 C | >= 150 ps | 285 / 330 ps | 446 / 489 ps | 191 / 226 ps | `pulse_gap` |
| output noise at 85 C, estimate from .noise plus kT/C | <= 80 uV | 62.1 uV | 59.0 uV | 65.4 uV | `noise` |
| conductance DNL, worst of 30 mismatch samples | <= 0.5 LSB | 0.056 LSB | | | `rdac_dnl` |
| power at 400 MS/s | <= 10 mW | 3.23 mW | | | `power` |
| least V_SD of the follower current sources, full-scale tone | >= 0.2 V | 0.59 V | 0.24 V | 1.18 V | `lowpass` |

The power figure holds 1.43 mW from `vdda`, 1.09 mW from `vddd` (clock converters, drivers and
standard cells) and 0.71 mW for the sequencer, estimated by OpenSTA from its synthesized netlist
and the activity of the same workload, without a clock tree. The DNL at the slow corner, run by
`make dnl-slow`, is 0.46 LSB worst of 30 samples. The 140 MHz image, the two cap sets' agreement
and the reset of each set while running are rows of the project's own, beside the
specification's. Open items, at any corner, stand in `signoff/pending`, which CI prints.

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
rises, one lead-in cycle precedes the first window, and `out_valid` is asserted for cycles 6 to 9
of each window that reads a cap set holding a complete window, so the first valid sample
follows two windows after the start.

## Tools and commands

The project needs ngspice (with XSPICE and `d_cosim`), Icarus Verilog, Yosys with `read_slang`,
OpenSTA (`sta`), Magic, Netgen and KLayout, Python 3 with numpy and pytest, the sky130A kit under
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
| `make taps` | the tap designer, which rewrites the committed tables |
| `make crossed` | each block's shortest bench at the crossed corners of `sweeps/crossed.toml` |
| `make dnl-slow`, `make dnl-ss-low-res` | `rdac_dnl` with 30 mismatch samples at the slow corner and with ss transistors on low-resistance poly |
| `make bandpass60-mismatch` | the whole scanner at 60 MHz with three mismatch samples at typical and fast |

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: `cml_buffer`, `nonoverlap`, `rz_driver`, `rdac_pair`, `pingpong`, `sampler`, `output_buffer`, the sequencer interface `sequencer_io` and the top level `becora` |
| `layout/` | the Magic script of `rdac_pair`, its picture script, the output-balance and gate-load checkers, and the planted layout fault |
| `rtl/` | `sequencer.sv` and its `d_cosim` wrapper |
| `taps/` | the tap designer and its generated tables |
| `benches/` | ngspice decks of the block benches and the whole-scanner bench |
| `becora/` | measurement code and the runner of the whole-scanner benches |
| `flow/` | synthesis and power estimate of the sequencer |
| `signoff/` | sign-off configurations (`becora` for the whole IP, `rdac_pair` for the drawn block), the locked limits and the pending list |
| `sweeps/` | the crossed-corner configuration, outside CI |
| `faults/` | planted circuit faults |
| `tests/` | unit tests, with their own inputs in `tests/cases/` |
| `doc/` | design review, design notes and the layout picture |
