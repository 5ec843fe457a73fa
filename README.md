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
 inp/inn -> rdac_pair (A, B: 2 x 63 units a side + mixer gates) -> pingpong (2 cap sets, 4 pF a side)
                                   +- rd, rst -> sampler -> output_buffer -> outp/outn (1 pF ADC)
```

## Results

Every figure below is from the schematic (transistor level with junction areas and estimated
wire loads, no layout yet) and was printed by `signoff sim signoff/becora.toml BENCH --corner CORNER`
for the bench named. Rejection figures are the worse of the two cap sets.

| figure | value | limit | corner | bench |
|---|---|---|---|---|
| 150 MHz setting, 150 MHz against 100 MHz | 48.4 dB | >= 35 dB | tt | `scan150` |
| lowpass, 2 MHz against 100 MHz | 64.7 dB | >= 35 dB | tt | `lowpass` |
| 60 MHz setting, 60 MHz against 100 MHz | 51.5 dB | >= 30 dB | tt | `bandpass60` |
| 60 MHz setting, 60 MHz against its 140 MHz image | 44.2 dB | >= 35 dB | tt | `bandpass60` |
| conductance DNL, worst of 30 mismatch samples | 0.056 LSB | <= 0.5 LSB | tt | `rdac_dnl` |
| output noise at 85 C (estimate, .noise plus kT/C) | 62.1 uV | <= 80 uV | tt | `noise` |
| power at 400 MS/s, sequencer from its synthesized netlist | 3.27 mW | <= 10 mW | tt | `power` |
| pulse gap at the switch gates | see `pulse_gap` | >= 150 ps | all | `pulse_gap` |

The slow and fast corners are run by `signoff run signoff/becora.toml`; what is still open at any
corner stands in `signoff/pending`, which CI prints. No figure comes from the model or an extracted
layout yet.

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
OpenSTA (`sta`), Python 3 with numpy and pytest, the sky130A kit under `$PDK_ROOT`, and the
sign-off command `signoff`. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure is on the pending list.

Set up a fresh machine and run the main job, the whole scanner at typical tuned to 150 MHz
(it prints its rejection):

    make scan

Run the tests, the same as CI (unit tests, then `signoff run` on every configuration):

    bash .ci/run

Other targets: `make taps` regenerates the tap tables, `make sim BENCH=lowpass CORNER=slow`
runs one bench at one corner, `make dnl-slow` runs the DNL bench at the slow corner.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file: `cml_buffer`, `nonoverlap`, `rz_driver`, `rdac_pair`, `pingpong`, `sampler`, `output_buffer`, the sequencer interface `sequencer_io` and the top level `becora` |
| `rtl/` | `sequencer.sv` and its `d_cosim` wrapper |
| `taps/` | the tap designer and its generated tables |
| `benches/` | ngspice decks of the block benches and the whole-scanner bench |
| `becora/` | measurement code and the runner of the whole-scanner benches |
| `flow/` | synthesis and power estimate of the sequencer |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
