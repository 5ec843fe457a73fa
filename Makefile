PYTHON ?= python3
CONFIG := signoff/becora.toml
CORNER ?= tt

.PHONY: all setup rtl layout taps test scan signoff sim crossed dnl-slow dnl-ss-low-res bandpass60-mismatch \
	taps-check corners model-wide model-mismatch logic flow timing width-match image-duty plots stopband-transistors clean

all: rtl layout

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy pytest

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# rdac_pair GDS from its Magic script, built here and never committed
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/rdac_pair.gds

build/layout/rdac_pair.gds: layout/rdac_pair.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/rdac_pair.tcl > build/layout/rdac_pair.log 2>&1 </dev/null
	test -s $@

# every committed tap table from its own header, or a check that each regenerates byte for byte
taps:
	$(PYTHON) -m taps.bank build

taps-check:
	$(PYTHON) -m taps.bank check --out build/taps/check

# block parameters of each corner at both temperature ends (and tt at 27 C) for the tap designer;
# the model bench simulates them on the drawn array, and taps/corners.txt is written from its runs
corners: rtl layout
	signoff sim $(CONFIG) model --corner tt --at temp=-40,27,85 -j 3 --out build/corners/tt
	signoff sim $(CONFIG) model --corner slow --at temp=-40,85 -j 2 --out build/corners/slow
	signoff sim $(CONFIG) model --corner fast --at temp=-40,85 -j 2 --out build/corners/fast
	$(PYTHON) -m taps.corners build/corners/tt build/corners/slow build/corners/fast

test:
	$(PYTHON) -m pytest

# the whole scanner at typical, tuned to 150 MHz
scan: setup rtl layout
	signoff sim $(CONFIG) scan150 --corner $(CORNER)

# one bench at one corner: make sim BENCH=lowpass CORNER=slow
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/rdac_pair.toml

# each block's shortest bench at the crossed corners, recorded in doc/notes/crossed-corners.md
CROSSED := sweeps/crossed.toml
CROSSED_CORNERS := ss_nominal_cold ff_low_supply_hot ff_high_rc_cold ff_high_rc_hot ss_low_rc_cold ss_low_rc_hot

crossed: rtl layout
	for corner in $(CROSSED_CORNERS); do \
	  for bench in pulse_gap c1_charge noise sampler_memory; do \
	    signoff sim $(CROSSED) $$bench --corner $$corner --out build/sweeps/crossed.$$bench.$$corner; \
	  done; \
	  signoff sim $(CROSSED) rdac_dnl --corner $$corner --samples 0 --out build/sweeps/crossed.rdac_dnl.$$corner; \
	done

# switch mismatch at the slow corner and at ss transistors with low-resistance poly
dnl-slow: layout
	signoff sim $(CONFIG) rdac_dnl --corner slow --samples 30

dnl-ss-low-res: layout
	signoff sim $(CROSSED) rdac_dnl --corner ss_low_rc_cold --samples 30

# the whole scanner at the 60 MHz setting with three mismatch samples, typical and fast
bandpass60-mismatch: rtl layout
	signoff sim $(CONFIG) bandpass60 --corner tt --samples 3 --out build/sweeps/bandpass60.tt.samples3
	signoff sim $(CONFIG) bandpass60 --corner fast --samples 3 --out build/sweeps/bandpass60.fast.samples3

# the sequencer's self-checking bench and reset test, its OpenROAD flow, and the clock and phase
# delays at slow and fast that its output constraints take
logic:
	verif/run.sh build/verif

flow:
	flow/run.sh build/flow

# clock and phase times at both corners and both limits of the input duty cycle, with the slowest
# input edge, written into flow/clock_figures.tcl for the sequencer's constraints
timing: layout
	for corner in slow fast; do for duty in 48 52; do \
	  signoff sim sweeps/timing.toml clock_delays --corner $$corner --at duty=0.$$duty --at tedge=200p \
	    --out build/sweeps/timing.$$corner.d$$duty || exit 1; \
	done; done
	$(PYTHON) -m flow.clock_figures $(foreach corner,slow fast,$(foreach duty,48 52,$(corner):$(duty)=build/sweeps/timing.$(corner).d$(duty)))

# pulse_gap under 30 mismatch samples at each corner, each at its own temperature, for the mean
# and spread of the DAC A and DAC B width difference
width-match: layout
	signoff sim sweeps/width_match.toml pulse_gap --corner tt --at temp=27 --samples 30 -j 4 --out build/sweeps/width_match.tt
	signoff sim sweeps/width_match.toml pulse_gap --corner slow --at temp=-40 --samples 30 -j 4 --out build/sweeps/width_match.slow
	signoff sim sweeps/width_match.toml pulse_gap --corner fast --at temp=85 --samples 30 -j 4 --out build/sweeps/width_match.fast

# the 60 MHz setting's 140 MHz image at both limits of the clock input's duty cycle, with its
# slowest edge, at every corner
image-duty: rtl layout
	signoff sim signoff/becora.toml bandpass60 --corner tt,slow,fast --at duty=0.48,0.52 --at tedge=200p -j 6 \
	  --out build/sweeps/image_duty

# the model at typical swept on to 800 MHz, and under the 30 rdac_dnl mismatch samples
model-wide: layout
	signoff sim sweeps/model.toml model_wide --corner tt --out build/sweeps/model_wide

model-mismatch: layout
	signoff sim $(CONFIG) rdac_dnl --corner tt --samples 0 --out build/sweeps/model_mismatch/nominal
	signoff sim $(CONFIG) rdac_dnl --corner tt --samples 30 --out build/sweeps/model_mismatch/samples
	signoff sim sweeps/model.toml model_mismatch --corner tt --out build/sweeps/model_mismatch/model

# every setting on the whole scanner at its table's worst stopband tone, corner and temperature,
# beside the model with block parameters of that corner; one setting at a time on two cores
STOPBAND := sweeps/stopband.toml
STOPBAND_SETTINGS := lowpass bp10 bp20 bp30 bp40 bp50 bp60 bp70 bp80 bp90 bp100 bp110 bp120 bp130 bp140 bp150
STOPBAND_SLOTS ?= 2

stopband-transistors: rtl layout
	rm -rf build/sweeps/stopband
	for setting in $(STOPBAND_SETTINGS); do \
	  set -- $$($(PYTHON) -m becora.window corner $$setting) && test $$# -eq 2 && \
	  BECORA_SLOTS=$(STOPBAND_SLOTS) signoff sim $(STOPBAND) stopband_$$setting --corner $$1 --at temp=$$2 -j 1 \
	    --out build/sweeps/stopband/$$setting || exit 1; \
	done
	$(PYTHON) -m becora.window summary build/sweeps/stopband $(STOPBAND_SETTINGS) > build/sweeps/stopband/summary.txt
	cat build/sweeps/stopband/summary.txt

# datasheet plots: switch-gate waveforms from their own bench, and the model's sweep with the
# rejection rows of a whole-IP sign-off run at typical
PLOT_RUN ?= build/signoff/becora

plots: layout
	signoff sim sweeps/plots.toml pulse_waveforms --corner tt --out build/plots/pulse_waveforms
	$(PYTHON) doc/plots.py pulses --waveforms build/plots/pulse_waveforms/spec/pulse_waveforms/tt/pulses.dat --out doc/switch_pulses.png
	$(PYTHON) doc/plots.py settings --sweep $(PLOT_RUN)/spec/model/tt/sweep.txt --values $(PLOT_RUN)/spec/values.csv --corner tt --out doc/settings_response.png

clean:
	rm -rf build
