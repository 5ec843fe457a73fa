# Tap tables centred on the wrong unit conductance

The first tables were searched around g_LSB = 7e-3, the figure of the architecture's ideal
model. The first whole-scanner run at typical gave a 150 MHz passband gain of 0.41 where the
table predicted 0.68 times the pulse's sinc loss, which points to an in-circuit g_LSB near
5.5e-3. `c1_charge` agrees: 1.93 fC per unit for 75 mV at typical (25.7 fF), over the 4.6 pF
that integrates it (3.94 pF of MIM, both DAC output nodes, the read-out and reset junctions and
the wire estimates).

Centred on 7e-3, the -30 % end of the search spread is 4.9e-3, and the slow corner (higher R
and C, pulses 2.04 ns wide) gives about 4.4e-3, so the slow corner lay outside the spread that
the codes were searched over. The designer now uses 5.6e-3, and the spread of 3.9e-3 to 8.0e-3
holds both the slow corner and the fast one (about 7e-3). The ideal worst case over the spread
is 55.1 dB for the lowpass, 49.8 dB at 60 MHz and 50.1 dB at 150 MHz (`tests/test_taps.py`).

Once the RDAC pair was drawn, the in-circuit g_LSB fitted by the lowpass bench on the extracted
array fell to 3.41e-3 at slow, below that spread. The designer is now centred on 4.4e-3, the
extracted figure at typical, and the tables were regenerated. See `g-lsb-figures.md`.
