PYTHON ?= python3
CONFIG := signoff/becora.toml
CORNER ?= tt

.PHONY: all setup rtl taps test scan signoff sim dnl-slow clean

all: rtl

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

taps:
	$(PYTHON) -m taps.design

test:
	$(PYTHON) -m pytest

# the whole scanner at typical, tuned to 150 MHz
scan: setup rtl
	signoff sim $(CONFIG) scan150 --corner $(CORNER)

# one bench at one corner: make sim BENCH=lowpass CORNER=slow
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

# switch mismatch at the slow corner, recorded in doc/notes
dnl-slow:
	signoff sim $(CONFIG) rdac_dnl --corner slow --samples 30

clean:
	rm -rf build
