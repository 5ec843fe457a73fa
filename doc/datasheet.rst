Becora datasheet
================

Becora is a programmable spectrum-scanning filter for the sensing path of a cognitive-radio
receiver. It is designed at transistor level on SKY130 (sky130A, 1.8 V devices) and tunes its
passband anywhere from 0 to 150 MHz.

The filter is a sampled, linear, periodically time-varying RC filter. A differential input is
integrated onto a 4 pF capacitor per side through a resistor DAC whose conductance changes at
every tap, and the capacitor is read once per window. Each output sample is therefore one 32-tap
FIR response of the input, and the harmonics of the time variation alias back onto the sampled
output. The taps are a lowpass window, or a lowpass window multiplied by a sampled sine, which
moves the passband to the frequency of that sine.

Two time-interleaved resistor DACs (A and B) run at 200 MHz each, half a period apart, for
400 MS/s of taps. DAC A plays the even taps and DAC B the odd ones. Each DAC conducts only during
its own switch pulse of about 2.2 ns and is fully open between pulses (return-to-infinity
switching). The junction capacitance C1 between each unit resistor and its switches is then
recharged to the input before every pulse and acts as a linear conductance in parallel with the
unit, so it scales the taps without bending the impulse response. A window of 32 taps lasts
80 ns, so samples leave at 12.5 MS/s.

The technique and the tap equation follow "Design of a 0-3 GHz Spectrum Scanner Using Sampled
Linear and Periodically Time Varying Circuit" (J. Yang, M.S. thesis, UCLA, 2018), chapters 2 to
4. A tap weight follows from the charge balance on the integrating capacitor C:

.. math::

   h[k] = \frac{1}{R[k] C} \prod_{n > k} \left( 1 - \frac{T_P}{R[n] C} \right)

R[k] is the DAC resistance at tap k in series with the source and the select switch, and T_P is
the switch pulse width. C1 raises each unit's conductance by about C1/T_P.

Block diagram
-------------

::

    clkp/clkn -> cml_buffer -> clock_divider -> nonoverlap -> phase_a -> rz_driver A --+
      400 MHz                  |                          -> phase_b -> rz_driver B --+ switch gates
                               +-> clk_dig -> sequencer -> codes, selects ------------+
                                      |
    inp/inn -> rdac_pair (A, B: 2 x 63 units a side, drawn) -> pingpong (2 cap sets, 4 pF a side)
                                      +- rd, rst -> sampler -> output_buffer -> outp/outn (1 pF ADC)

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Block
     - Function
     - Simulated as
   * - ``cml_buffer``
     - Differential 400 MHz clock receiver with its tail from ``ibias``, and two matched
       CML-to-CMOS converters that give ``clk2x`` and ``clk2x_b``
     - schematic
   * - ``clock_divider``
     - Differential master-slave divider by two, clocked only by the rising edge of ``clk2x``,
       giving ``clk``, ``clk_b`` and ``clk_dig`` at 200 MHz with equal high times whatever the
       input's duty cycle. ``rst_n`` holds ``clk`` low
     - schematic
   * - ``nonoverlap``
     - Cross-coupled NAND non-overlap generator giving ``phase_a`` and ``phase_b``
     - schematic
   * - ``rz_driver``
     - One per DAC. Latches the DAC's code and cap-set select while the other DAC's phase is
       high, gates every code bit and the sign with its own phase, and drives the 24 switch-gate
       lines
     - schematic
   * - ``rdac_pair``
     - Two DACs of six binary branches (1 to 32 units of ``res_high_po_0p35``, about 100 kohm)
       per side, with a straight and a crossed transmission-gate set per group of units, chosen
       by the sign bit
     - drawn layout, extracted with capacitance only
   * - ``pingpong``
     - Select switches onto two cap sets of 4 pF ``cap_mim_m3_1`` per side, their resets to
       ``vcm``, and line-reset switches that take each DAC output line to ``vcm`` while its
       select changes
     - schematic
   * - ``sampler``
     - Read-out gates from the resting cap set to the follower gates, which are held at
       ``vcm`` between read-outs
     - schematic
   * - ``output_buffer``
     - PMOS source followers with 5 pF of MIM on each output, into the 1 pF ADC load
     - schematic
   * - ``sequencer``
     - Tap memories, window counter and the select, reset, read-out and ``out_valid`` signals
     - SystemVerilog, co-simulated in ngspice behind kit standard cells

The switch-gate pulses of both DACs at typical are shown below. The figure was drawn by
``doc/plots.py`` from the bench ``benches/pulse_waveforms.sp`` (clock path, both drivers and the
extracted RDAC pair as the load of ``pulse_gap``, with every code held at +63), run at tt and
27 C by ``signoff sim sweeps/plots.toml pulse_waveforms --corner tt`` on the circuits of
revision e83450e. Its source is extracted. The gap marked in it is the least one between the
branch 5 NMOS gates at half supply within the two cycles shown (341 ps). The bench itself prints 339.1 ps over cycles 2
to 4 (``branch5_gap_ps``). The ``pulse_gap`` row is judged on branches 0 and 5 at -40 and
85 C.

.. figure:: switch_pulses.png
   :width: 800

   Clock and switch-gate pulses of DAC A and DAC B at tt and 27 C (extracted). The time axis
   starts 10 ns into the transient.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Least
     - Typical
     - Greatest
   * - Supplies ``vdda`` and ``vddd``
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Input common mode
     -
     - 0.55 V
     -
   * - Input swing, differential full scale
     -
     -
     - 300 mVpp
   * - Clock input frequency
     -
     - 400 MHz
     -
   * - Clock input swing, differential
     -
     - 400 mVpp
     -
   * - Clock input common mode
     -
     - 0.9 V
     -
   * - Clock input duty cycle
     - 48 %
     - 50 %
     - 52 %
   * - Clock input edge time, 10 to 90 %
     -
     - 80 ps
     - 200 ps
   * - Bias current sunk at ``ibias``
     -
     - 20 uA
     -
   * - Reset reference ``vcm``
     -
     - 0.55 V
     -
   * - Source resistance of the signal and clock inputs, per side
     -
     - 50 ohm
     -
   * - ADC load, per output
     -
     - 1 pF
     -

Every figure in this datasheet is taken at one of three corners. A row whose bench sets its own
temperature gives that temperature beside its figure.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Transistors
     - Supplies
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - nominal
   * - slow
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast
     - ff
     - 1.98 V
     - 85 C
     - low

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - Differential signal, 0.55 V common mode, 300 mVpp differential full scale
   * - ``outp``, ``outn``
     - output
     - Held differential sample into the ADC, 1 pF per side
   * - ``out_valid``
     - output
     - High while the held sample is settled
   * - ``clkp``, ``clkn``
     - input
     - 400 MHz differential clock, 0.9 V common mode, 400 mVpp differential
   * - ``vcm``
     - input
     - 0.55 V reset reference
   * - ``ibias``
     - input
     - 20 uA bias current sunk by the IP
   * - ``rst_n``
     - input
     - Reset of the sequencer and the clock divider, active low
   * - ``run``
     - input
     - Scan enable
   * - ``tap_we``, ``tap_addr[4:0]``, ``tap_data[6:0]``
     - input
     - Tap write port, sampled on the rising clock while ``run`` is low
   * - ``vdda``, ``vddd``, ``vss``
     - supply
     - 1.8 V analog and logic supplies, and ground

Clock input and reset
---------------------

The clock input runs at the tap rate of 400 MHz. The divider takes only its rising crossings, so
each 200 MHz cycle of the scanner is two input periods long. DAC A conducts in the first of them
and DAC B in the second, and their pulses are equally wide at any duty cycle within the operating
conditions (the project row ``pulse_width_duty``).

While ``rst_n`` is low the divider holds ``clk`` low and the sequencer is reset. ``rst_n`` must
rise at a falling crossing of the clock input. The first cycle then starts at the next rising
crossing, and every second rising crossing after it starts a cycle. These are the sampling edges
of the sequencer. ``run`` and the write port must change at the rising crossing between two
sampling edges, half a cycle away from both.

While the divider holds ``clk`` low, ``phase_b`` stays high, and DAC B conducts with whatever
code its latch held at power-up while both cap sets are held at ``vcm``. ``run`` must therefore
be low at the first two sampling edges after ``rst_n`` rises, so that the cap sets' resets clear
what DAC B left on them.

Tap word and write port
-----------------------

A setting is 32 signed taps, written one word per 200 MHz cycle through the write port. The port
is sampled on the sampling edges. Writes are taken only while ``run`` is low and are ignored
while it is high, so a setting can never change within a scan.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - ``tap_data`` bits
     - Meaning
   * - 6
     - Sign, 1 for a negative tap (the crossed switch set conducts)
   * - 5 to 0
     - Magnitude, 0 to 63 units

Address k writes tap k. Even addresses fill the memory of DAC A and odd ones that of DAC B, each
16 words of 7 bits. The memories' clock is gated, so their registers clock only on writes.

Window timing
-------------

While ``run`` is low both cap sets are held at ``vcm``. After ``run`` rises, one start cycle
precedes the first window. A window lasts 16 clock cycles. In cycle c of a window DAC A plays
tap 2c and DAC B tap 2c + 1 into the integrating cap set, while the other set rests.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycles of the window
     - Resting cap set
   * - 0 to 9
     - Connected to the output buffer by the sampler
   * - 6 to 9
     - ``out_valid`` is high, after the buffer has settled to 0.1 %
   * - 10 to 14
     - Reset to ``vcm``
   * - 15
     - Idle, one cycle before its next window

The two sets swap at every window. ``out_valid`` rises only for a set that has integrated a
complete window, so the first valid sample is held in cycles 6 to 9 of the second window after
the start cycle. The select switches of DAC A change between its tap 30 and tap 0, and those
of DAC B between its tap 31 and tap 1. Each ``rz_driver`` relatches its select with its code
while the other DAC's phase is high, so neither select moves while current flows, whatever the
delay of the logic.

Results
-------

The figures below were printed by ``signoff run`` in the CI run of revision 1471322 on a clean
clone (``bash .ci/run``), unless a row names another run. Its circuits, tap tables and benches
are those of revision 2bd7e9a. In the source column, "extracted" means a bench with the drawn
RDAC pair in it, extracted with capacitance only, and "schematic" a bench without it, whose
blocks carry junction areas and estimated wire loads. "Model" means the real-number model with
block parameters simulated at the same corner. Rejection figures are the worse of the two cap
sets, each tone's phasor taken from one four-window run that holds it at 0 and at 90 degrees.

.. list-table:: Runs
   :header-rows: 1
   :widths: 22 58 20

   * - Run
     - What was run
     - Revision
   * - CI 7f4dc53
     - ``bash .ci/run`` on a clean clone, which runs ``signoff run`` on ``signoff/becora.toml``
       (SIGNOFF FAIL: ``sequencer_bench`` failed, because its expected samples still followed
       the first-order pulse, and with it the planted logic fault; ``model_agreement`` failed
       at slow, on the pending list) and ``signoff/rdac_pair.toml`` (SIGNOFF PASS)
     - 7f4dc53
   * - CI 2878aaf
     - the same, after the sequencer bench's expected samples were given the exponential pulse:
       SIGNOFF OPEN for ``signoff/becora.toml``, with ``model_agreement`` alone failing, on the
       pending list, every other row and the three planted faults met, every figure the same as
       CI 7f4dc53 but the sequencer bench's, and SIGNOFF PASS for ``signoff/rdac_pair.toml``
     - 2878aaf
   * - CI 48601bf
     - the same, after the ``lowpass`` bench added its table's worst stopband tone (76.6 MHz)
       and took ``model_agreement`` there: SIGNOFF PASS for both configurations, every row and
       the three planted faults of ``signoff/becora.toml`` met, every figure the same as CI
       2878aaf but ``model_agreement`` and the new ``lowpass_stopband``
     - 48601bf
   * - CI 2bd7e9a
     - the same, with the 400 MHz clock input and its divider, the line reset, the selects
       launched half a cycle earlier and the bank generated again: SIGNOFF FAIL for
       ``signoff/becora.toml``, where ``window_memory`` had no value at tt and fast at -40 C
       (both ``line_memory`` runs stopped in their operating points, on the pending list) and
       every other row was met, and SIGNOFF PASS for ``signoff/rdac_pair.toml``, in 1 h 23 min
       on eight cores and 491 CPU-minutes
     - 2bd7e9a
   * - CI 1471322
     - the same circuits, tap tables and benches as CI 2bd7e9a: SIGNOFF OPEN for
       ``signoff/becora.toml``, where ``window_memory`` alone had no value, at tt and fast at
       -40 C (both ``line_memory`` runs stopped at the 30-minute limit, on the pending list),
       and every other row and the three planted faults were met, and SIGNOFF PASS for
       ``signoff/rdac_pair.toml``, in 61 min 19 s on eight cores and 313 CPU-minutes
     - 1471322
   * - make width-match
     - ``pulse_gap`` with 30 mismatch samples at tt (27 C) and slow (-40 C), 10 ps steps; fast
       not run (design note "Clock divider")
     - 060b9ad
   * - make image-duty
     - ``bandpass60`` at 48 and 52 % input duty cycle with 200 ps edges, tt and slow on
       revision 060b9ad, fast again on ef3f2ab (design note "Clock divider")
     - ef3f2ab
   * - make timing, make flow
     - ``clock_delays`` at slow and fast at both duty limits into ``flow/clock_figures.tcl``,
       and the sequencer's flow timed on it
     - 23ab5bc
   * - make dnl-slow, make dnl-ss-low-res
     - ``rdac_dnl`` with 30 mismatch samples on the drawn array at slow, and with ss transistors
       on low-resistance poly at 1.62 V and -40 C, with the single unit's switch at 1.4 um
     - 91feab2
   * - make bandpass60-mismatch
     - ``bandpass60`` with three mismatch samples at tt and at fast on the drawn array, each
       sample with a run with no input whose held offset is taken off, two runs a tone and the
       earlier bank
     - 0c4d8c9
   * - make crossed
     - each block's shortest bench at six crossed corners, schematic
     - e6e8749

The make targets' records name their own revisions. ``make crossed`` and ``make
bandpass60-mismatch`` ran before the single unit's switch was changed and before the bank was
searched again, and were not run again.

Specification rows
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 24 10 11 11 11 10 13 10

   * - Row and figure
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Bench
     - Run
   * - ``lowpass_rejection``, lowpass setting, 2 MHz against 100 MHz
     - >= 35 dB
     - 46.0 dB
     - 46.3 dB
     - 45.3 dB
     - extracted
     - ``lowpass``
     - CI 1471322
   * - ``bandpass60_rejection``, 60 MHz setting, 60 MHz against 100 MHz
     - >= 30 dB
     - 46.9 dB
     - 48.9 dB
     - 50.3 dB
     - extracted
     - ``bandpass60``
     - CI 1471322
   * - ``scan_typical``, 150 MHz setting, 150 MHz against 100 MHz
     - >= 35 dB
     - 46.4 dB
     - not judged
     - not judged
     - extracted
     - ``scan150``
     - CI 1471322
   * - ``scan_corners``, the same figure at every corner
     - >= 35 dB
     - 46.4 dB
     - 46.3 dB
     - 53.1 dB
     - extracted
     - ``scan150``
     - CI 1471322
   * - ``dac_dnl``, conductance DNL, worst of 30 mismatch samples
     - <= 0.5 LSB
     - 0.042 LSB
     - not judged
     - not judged
     - extracted
     - ``rdac_dnl``
     - CI 1471322
   * - ``pulse_gap``, gap between the two DACs' switch pulses, -40 C / 85 C
     - >= 150 ps
     - 314 / 353 ps
     - 495 / 520 ps
     - 209 / 242 ps
     - extracted
     - ``pulse_gap``
     - CI 1471322
   * - ``output_noise``, differential output noise at 85 C, estimate from .noise plus kT/C
     - <= 80 uV
     - 62.1 uV
     - 59.0 uV
     - 65.4 uV
     - schematic
     - ``noise``
     - CI 1471322
   * - ``power``, at 400 MS/s
     - <= 10 mW
     - 4.07 mW
     - not judged
     - not judged
     - extracted
     - ``power``
     - CI 1471322
   * - ``model_agreement``, model against transistors on the lowpass stopband rejection, 2 MHz
       against its table's worst stopband frequency (120.7 MHz)
     - <= 3 dB
     - 0.14 dB
     - 1.95 dB
     - 0.31 dB
     - model and extracted
     - ``lowpass``
     - CI 1471322

The specification states power at the typical corner, and ``scan_typical`` shows the whole
scanner at typical alone, so neither is judged at slow or fast. ``dac_dnl`` is a mismatch row
run at typical. Its slow-corner record is under `Mismatch and crossed corners`_. The noise figure
is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a
transient.

``model_agreement`` compares model and transistors at the lowpass table's worst stopband
frequency, the floor of its stopband. The ``lowpass`` bench also prints the two at its 100 MHz
tone, where they differ by 0.45, 0.24 and 0.27 dB at tt, slow and fast (transistors 46.02, 46.31
and 45.27 dB, model 45.57, 46.07 and 44.99 dB, CI 2bd7e9a). That difference is not held. On the
earlier bank the 100 MHz tone lay 15 dB under the floor, the two differed by up to 5.79 dB, and
one run at slow that held the tone at one phase for six windows moved a cap set's held residue
by up to 150 uV between windows that saw the same input, about 1/1000 of the tone and the size
of the transient's relative tolerance (design note "Model against transistors at the fast
corner").

.. list-table:: Stretch rows, printed and gating nothing
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Row and figure
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Run
   * - ``model_stopband``, worst stopband rejection of every setting over 0 to 200 MHz
     - >= 45 dB
     - 42.2 dB
     - 41.7 dB
     - 41.3 dB
     - model
     - CI 1471322
   * - ``model_h3_image``, image of the third LO harmonic, worst setting where it is an image
     - <= -30 dBc
     - -43.3 dBc
     - -42.8 dBc
     - -40.4 dBc
     - model
     - CI 1471322

Project rows
~~~~~~~~~~~~

These rows are the project's own, held beside the specification's in ``signoff/becora.toml``.

.. list-table::
   :header-rows: 1
   :widths: 24 10 11 11 11 10 13 10

   * - Row and figure
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Bench
     - Run
   * - ``bandpass60_image``, 60 MHz setting, 60 MHz against its 140 MHz image
     - >= 35 dB
     - 48.7 dB
     - 47.8 dB
     - 46.2 dB
     - extracted
     - ``bandpass60``
     - CI 1471322
   * - ``pulse_stray``, switch-gate pulses outside their own phase, -40 C / 85 C
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - extracted
     - ``pulse_gap``
     - CI 1471322
   * - ``pulse_width_duty``, DAC A and B pulse-width difference at 48 % and 52 % input duty
       cycle with 200 ps edges, nominal devices, worse of the two
     - <= 46 ps
     - 0.70 ps
     - 0.61 ps
     - 0.51 ps
     - extracted
     - ``pulse_gap``
     - CI 1471322
   * - ``pulse_width_match``, DAC A and B pulse-width difference, worst of 10 mismatch samples
     - <= 46 ps
     - 25.2 ps
     - not judged
     - not judged
     - extracted
     - ``pulse_gap``
     - CI 1471322
   * - ``lowpass_sets``, passband agreement of the two cap sets, lowpass setting
     - <= 10 %
     - 0.65 %
     - 0.16 %
     - 0.91 %
     - extracted
     - ``lowpass``
     - CI 1471322
   * - ``scan_sets``, the same at the 150 MHz setting
     - <= 10 %
     - 0.50 %
     - 0.25 %
     - 1.01 %
     - extracted
     - ``scan150``
     - CI 1471322
   * - ``lowpass_reset``, residue of each cap set's reset while running, lowpass setting
     - <= 1 mV
     - below 0.05 uV
     - 0.1 uV
     - 0.3 uV
     - extracted
     - ``lowpass``
     - CI 1471322
   * - ``scan_reset``, the same at the 150 MHz setting
     - <= 1 mV
     - below 0.05 uV
     - 0.1 uV
     - 0.1 uV
     - extracted
     - ``scan150``
     - CI 1471322
   * - ``window_memory``, change of a fresh window's held cap-set voltage per volt of the
       sample before it, through the DAC output lines, -40 C / 85 C
     - <= 0.1 %
     - not finished / 0.038 %
     - 0.009 / 0.019 %
     - not finished / 0.053 %
     - extracted
     - ``line_memory``
     - CI 1471322
   * - ``readout_memory``, change of a held sample per volt of the one before it, -40 C / 85 C
     - <= 100 ppm
     - 0.003 / 0.022 ppm
     - 0.91 / 35.2 ppm
     - 0.003 / 0.28 ppm
     - schematic
     - ``sampler_memory``
     - CI 1471322
   * - ``c1_recharge``, R_unit C1 of the worst unit, -40 C / 85 C
     - <= 0.6 ns
     - 0.455 / 0.487 ns
     - 0.558 / 0.598 ns
     - 0.357 / 0.382 ns
     - extracted
     - ``c1_charge``
     - CI 1471322
   * - ``c1_branch_scaling``, C1 of branch 5 over 32 times that of branch 0, -40 C / 85 C
     - 0.9 to 1.1
     - 0.978 / 0.978
     - 0.980 / 0.980
     - 0.976 / 0.976
     - extracted
     - ``c1_charge``
     - CI 1471322
   * - ``lowpass_stopband``, lowpass setting, 2 MHz against its table's worst stopband frequency
       (120.7 MHz)
     - >= 35 dB
     - 45.2 dB
     - 47.4 dB
     - 45.2 dB
     - extracted
     - ``lowpass``
     - CI 1471322
   * - ``scan_stopband``, 150 MHz setting, 150 MHz against its table's worst stopband frequency
       (15.6 MHz)
     - >= 35 dB
     - 40.2 dB
     - 38.9 dB
     - 41.8 dB
     - extracted
     - ``scan150``
     - CI 1471322
   * - ``settings_stopband``, worst rejection over the whole stopband of every setting
     - >= 40 dB
     - 42.2 dB
     - 41.7 dB
     - 41.3 dB
     - model
     - ``model``
     - CI 1471322
   * - Least V_SD of the follower current sources with a full-scale tone, printed and held by
       no row
     - >= 0.2 V
     - 0.80 V
     - 0.41 V
     - 1.18 V
     - extracted
     - ``lowpass``
     - CI 1471322

The limit of ``pulse_width_match`` is the difference at which the image that the widths alone
cause stays 6 dB above the 35 dB of ``bandpass60_image``. The headroom limit is a budget of the
architecture.

Mismatch and crossed corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 36 40 12 12

   * - Record
     - Result
     - Run
     - Source
   * - Conductance DNL, 30 samples at slow
     - 0.356 LSB worst (revision 91feab2); 0.321 LSB with the single unit's NMOS at 1.5 um
     - make dnl-slow
     - extracted
   * - Conductance DNL, 30 samples, ss transistors on low-resistance poly at 1.62 V and -40 C
     - 0.452 LSB worst (revision 91feab2, single unit's NMOS 1.4 um and PMOS 0.42 um); 0.412
       LSB at 1.5 um and 0.65 um, 0.5002 LSB at 1.3 um and 0.65 um
     - make dnl-ss-low-res
     - extracted
   * - 60 MHz setting, 60 MHz against 100 MHz, 3 samples, each set's held offset taken off
     - 48.2 to 50.7 dB at tt, 47.6 to 52.6 dB at fast, against 30 dB
     - make bandpass60-mismatch
     - extracted
   * - 60 MHz setting, 60 MHz against its 140 MHz image, 3 samples, offset taken off
     - 39.8 to 44.6 dB at tt, 39.3 to 43.7 dB at fast, against the 35 dB of the nominal row
     - make bandpass60-mismatch
     - extracted

Under mismatch the held output carries a differential offset from the followers and the
sampler. It differs between the two cap sets and stays the same from window to window. In the
three samples at tt and the three at fast of ``make bandpass60-mismatch`` (revision 0c4d8c9,
extracted) it was 384 to 1172 uV on the larger set. The slow corner was not run. Stopband
responses are a few hundred microvolts, and a 100 MHz tone falls on DC of the 12.5 MS/s
output, so the offset must be measured with no input and taken off each set's samples before a
rejection or a band power is formed. Left in, it took the 60 MHz setting's 60 MHz against
100 MHz down to 34.3 dB and its 140 MHz image to 33.1 dB in the bench's first mismatch records
(revision 8faa1a6, design note "Whole scanner under mismatch"). The window benches take it off
for every mismatch sample, and every rejection figure under mismatch in this datasheet is taken
that way.

Each block's shortest bench was also run at six corners that cross the locked pairings of
process, supply, temperature and passives (``make crossed``, schematic). Every row held at every
crossed corner. The worst figures are below, with their full tables in the design note "Crossed
corners".

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 36

   * - Figure
     - Worst
     - Limit
     - Corner
   * - Pulse gap
     - 191.9 ps
     - >= 150 ps
     - ff, 1.98 V, -40 C, high R and C
   * - R_unit C1
     - 0.508 ns
     - <= 0.6 ns
     - ff, 1.98 V, 85 C, high R and C
   * - Output noise at 85 C
     - 65.6 uV
     - <= 80 uV
     - ss, 1.62 V, low R and C
   * - Read-out memory
     - 38.0 ppm
     - <= 100 ppm
     - ss, 1.62 V, 85 C, nominal R and C
   * - Unit switch at mid-supply, share of R_unit
     - 23.6 %
     - 3 %, design review DR2
     - ss, 1.62 V, -40 C, low R and C
   * - Select switch at mid-supply
     - 46.2 ohm
     - 40 ohm, design review DR10
     - ss, 1.62 V, 85 C, low R and C

The two switch figures are budgets of the design review, not rows, and both are missed. The unit
switch also misses 3 % at the locked slow corner (12 to 28 % over 30 samples, make dnl-slow at
revision 91feab2). Three recorded attempts reach 3 % only with R_unit C1 of 0.9 to 1.3 ns
against 0.6 ns, so the switch stays near its least size. The single unit's NMOS is 1.4 um in
place of 1.3 um, for the DNL, and its PMOS 0.42 um, so that R_unit C1 holds 0.6 ns at slow and
85 C (design notes "Unit switch resistance at mid-supply, slow corner" and "R_unit C1 at both
temperature ends").

The drawn RDAC pair
-------------------

The pair is drawn in Magic by ``layout/rdac_pair.tcl`` as two rows of 126 unit columns at a 4 um
pitch, the second row the point reflection of the first, with dummy columns at the row ends and
at the centre and short dummies at the resistor ends. Each branch's units sit in groups of four
with their own switch set beside them (branch 1 as a pair, branch 0 single, its NMOS 1.4 um
and its PMOS 0.42 um wide), and the groups of DAC A, DAC B and every branch are placed about one centroid. The DAC
outputs run between vss shields on tracks that are alike for all four, and both rows share one
set of gate tracks. The GDS is built by ``make layout`` and is not committed.

The figures below are from ``signoff run signoff/rdac_pair.toml`` in CI 7f4dc53, which ended in
SIGNOFF PASS. Every figure comes from the drawn layout, and the electrical ones from its extracted
netlist.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - DRC, KLayout deck and Magic
     - clean
     -
     -
   * - LVS
     - match, 524 devices
     -
     -
   * - Area
     - 181,080 um2 (546.8 x 330.9 um)
     -
     -
   * - C1 per unit, mean (least to most, the most on the single unit)
     - 4.56 (4.55 to 4.66) fF at -40 C
     - 5.09 (5.08 to 5.19) fF
     - 4.07 (4.07 to 4.17) fF
   * - R_unit
     - 97.6 kohm at -40 C
     - 107.5 kohm
     - 91.6 kohm
   * - ``extracted_output_balance``, largest difference between the four outputs' capacitances
       (limit 3 fF)
     - 0.91 fF
     -
     -
   * - ``extracted_output_cross_coupling``, largest coupling between a DAC A and a DAC B output
       (limit 2 fF)
     - 1.80 fF
     -
     -
   * - ``extracted_c1_recharge`` (limit 0.6 ns) and ``extracted_c1_branch_scaling`` (0.9 to 1.1)
     - 0.455 / 0.487 ns, 0.978 at -40 / 85 C
     - 0.558 / 0.598 ns, 0.980
     - 0.357 / 0.382 ns, 0.976

The two capacitance rows read the extracted netlist, which no corner changes, so they are judged
at tt only.

.. figure:: rdac_pair_layout.png
   :width: 800

   The drawn RDAC pair, rendered from ``build/layout/rdac_pair.gds`` by ``layout/png.py``.

Settings bank
-------------

The bank holds a lowpass setting and a bandpass setting every 10 MHz from 10 to 150 MHz. Each
table is 32 signed codes, generated by the tap designer in ``taps/`` and committed beside it. The
designer judges a table by the model's own pulse transfer (C1 shared at the pulse start,
exponential settling through the branch and the series resistance, the input weighted over the
pulse) on the block parameters of tt at 27 C and of every corner at -40 and 85 C, each also at
0.97 and 1.03 times its unit conductance. Those parameters are simulated on the drawn array by
``make corners`` and kept in ``taps/corners.txt``. The codes are searched for the best worst case
over the whole stopband with the nominal passband gain held at 0.5 or more.

The stopband of a setting is every frequency from 0 to 200 MHz at least its guard band (50 MHz,
40 MHz for the 60 MHz setting) from its centre and from its mirror at minus the centre. The worst
stopband is the pass tone (2 MHz for the lowpass, the centre for a bandpass) against the largest
tone of the stopband, for the worse cap set. The figures per corner come from the model with the
block parameters of that corner on the extracted array, printed by the ``model`` bench of CI
2bd7e9a. The designer's column is its worst case over its corner sets, as each table's header gives
it. The last column is for the whole scanner with the extracted RDAC at that frequency, corner
and temperature (``make stopband-transistors``). It has not been run on this bank, which was
generated again after the clock divider and the line reset. On the previous bank (revision
c7a29e4) every setting held the specification's 35 dB there on the transistors, from 36.2 dB
(50 MHz setting) to 47.9 dB, and the model was 6.3 dB optimistic on the 50 MHz setting at
151.4 MHz (design notes "Both phases in one window run" and "Model optimistic at the 50 MHz
setting's alternation image"). The pass gain includes the
read-out gain.

.. list-table::
   :header-rows: 1
   :widths: 8 6 14 6 6 6 8 8 8 17 13

   * - Setting
     - Centre
     - Stopband (MHz)
     - Pass gain, tt
     - Pass gain, slow
     - Pass gain, fast
     - Worst stopband, tt
     - Worst stopband, slow
     - Worst stopband, fast
     - Designer's worst over the corner sets
     - Transistors there (model)
   * - lowpass
     - 0
     - 50 to 200
     - 0.823
     - 0.765
     - 0.841
     - 45.1 dB
     - 44.8 dB
     - 44.9 dB
     - 44.7 dB at 120.7 MHz, fast -40 C
     - not run
   * - bp10
     - 10 MHz
     - 60 to 200
     - 0.642
     - 0.576
     - 0.678
     - 45.6 dB
     - 45.5 dB
     - 45.0 dB
     - 44.8 dB at 134.9 MHz, fast -40 C
     - not run
   * - bp20
     - 20 MHz
     - 70 to 200
     - 0.602
     - 0.547
     - 0.627
     - 42.8 dB
     - 42.5 dB
     - 42.7 dB
     - 42.4 dB at 92.7 MHz, fast -40 C
     - not run
   * - bp30
     - 30 MHz
     - 80 to 200
     - 0.521
     - 0.458
     - 0.559
     - 42.4 dB
     - 41.7 dB
     - 42.8 dB
     - 41.5 dB at 92.9 MHz, slow 85 C
     - not run
   * - bp40
     - 40 MHz
     - 90 to 200
     - 0.601
     - 0.544
     - 0.629
     - 44.0 dB
     - 44.0 dB
     - 43.6 dB
     - 43.2 dB at 172.6 MHz, fast -40 C
     - not run
   * - bp50
     - 50 MHz
     - 0 and 100 to 200
     - 0.510
     - 0.452
     - 0.546
     - 42.9 dB
     - 42.7 dB
     - 42.9 dB
     - 42.6 dB at 144.4 MHz, slow 85 C
     - not run
   * - bp60
     - 60 MHz
     - 0 to 20 and 100 to 200
     - 0.508
     - 0.450
     - 0.544
     - 43.0 dB
     - 41.9 dB
     - 42.1 dB
     - 41.6 dB at 190.8 MHz, slow 85 C
     - not run
   * - bp70
     - 70 MHz
     - 0 to 20 and 120 to 200
     - 0.578
     - 0.527
     - 0.604
     - 44.7 dB
     - 44.5 dB
     - 44.0 dB
     - 43.8 dB at 11 MHz, fast -40 C
     - not run
   * - bp80
     - 80 MHz
     - 0 to 30 and 130 to 200
     - 0.616
     - 0.584
     - 0.622
     - 44.5 dB
     - 44.3 dB
     - 44.2 dB
     - 44.0 dB at 19.9 MHz, fast -40 C
     - not run
   * - bp90
     - 90 MHz
     - 0 to 40 and 140 to 200
     - 0.530
     - 0.482
     - 0.557
     - 44.0 dB
     - 43.5 dB
     - 43.5 dB
     - 43.4 dB at 0 MHz, fast -40 C
     - not run
   * - bp100
     - 100 MHz
     - 0 to 50 and 150 to 200
     - 0.575
     - 0.566
     - 0.567
     - 45.4 dB
     - 44.8 dB
     - 44.9 dB
     - 44.6 dB at 165.4 MHz, fast -40 C
     - not run
   * - bp110
     - 110 MHz
     - 0 to 60 and 160 to 200
     - 0.536
     - 0.497
     - 0.555
     - 44.9 dB
     - 44.1 dB
     - 44.6 dB
     - 44.2 dB at 40.8 MHz, fast -40 C
     - not run
   * - bp120
     - 120 MHz
     - 0 to 70 and 170 to 200
     - 0.522
     - 0.481
     - 0.543
     - 43.1 dB
     - 43.0 dB
     - 43.0 dB
     - 42.8 dB at 21.9 MHz, slow 85 C
     - not run
   * - bp130
     - 130 MHz
     - 0 to 80 and 180 to 200
     - 0.566
     - 0.552
     - 0.563
     - 44.8 dB
     - 44.8 dB
     - 44.2 dB
     - 44.1 dB at 43.8 MHz, fast -40 C
     - not run
   * - bp140
     - 140 MHz
     - 0 to 90 and 190 to 200
     - 0.553
     - 0.542
     - 0.549
     - 42.2 dB
     - 42.2 dB
     - 41.3 dB
     - 41.5 dB at 49.2 MHz, fast -40 C
     - not run
   * - bp150
     - 150 MHz
     - 0 to 100 and 200
     - 0.470
     - 0.445
     - 0.481
     - 42.5 dB
     - 42.4 dB
     - 42.9 dB
     - 42.3 dB at 15.6 MHz, slow 85 C
     - not run

The third LO harmonic of a bandpass setting is judged at three times its centre. The 400 MS/s tap
rate folds it onto the frequency in the third column, where the taps reject it like any stopband
tone, except where that frequency lies inside the guard band of the centre or of its mirror. There
the taps promise nothing and the pulse's own response attenuates it alone. That happens for the
10, 20, 90, 100 and 110 MHz settings, and the 100 MHz setting's harmonic at 300 MHz folds onto its
own centre (-5.9 to -9.2 dBc). The stretch figure of -30 dBc is taken over the other ten settings
(-41.2 dBc worst, at slow), and the model bench prints the worst folded figure beside it
(``h3_folded_dbc``). Same runs as above.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 12 12 12

   * - Setting
     - LO third harmonic
     - Folds to
     - Figure, tt
     - Figure, slow
     - Figure, fast
   * - bp10
     - 30 MHz
     - 30 MHz, inside the guard band
     - -12.7 dBc
     - -13.1 dBc
     - -12.0 dBc
   * - bp20
     - 60 MHz
     - 60 MHz, inside the guard band
     - -36.9 dBc
     - -37.9 dBc
     - -35.4 dBc
   * - bp30
     - 90 MHz
     - 90 MHz
     - -44.2 dBc
     - -41.2 dBc
     - -42.7 dBc
   * - bp40
     - 120 MHz
     - 120 MHz
     - -52.1 dBc
     - -48.3 dBc
     - -45.0 dBc
   * - bp50
     - 150 MHz
     - 150 MHz
     - -44.8 dBc
     - -42.8 dBc
     - -45.6 dBc
   * - bp60
     - 180 MHz
     - 180 MHz
     - -76.7 dBc
     - -48.8 dBc
     - -50.1 dBc
   * - bp70
     - 210 MHz
     - 190 MHz
     - -46.8 dBc
     - -62.8 dBc
     - -41.9 dBc
   * - bp80
     - 240 MHz
     - 160 MHz
     - -43.1 dBc
     - -45.5 dBc
     - -41.3 dBc
   * - bp90
     - 270 MHz
     - 130 MHz, inside the guard band
     - -42.4 dBc
     - -44.5 dBc
     - -40.3 dBc
   * - bp100
     - 300 MHz
     - 100 MHz, inside the guard band
     - -8.2 dBc
     - -5.9 dBc
     - -9.2 dBc
   * - bp110
     - 330 MHz
     - 70 MHz, inside the guard band
     - -42.8 dBc
     - -43.7 dBc
     - -42.0 dBc
   * - bp120
     - 360 MHz
     - 40 MHz
     - -47.5 dBc
     - -48.3 dBc
     - -46.0 dBc
   * - bp130
     - 390 MHz
     - 10 MHz
     - -44.0 dBc
     - -45.9 dBc
     - -42.5 dBc
   * - bp140
     - 420 MHz
     - 20 MHz
     - -45.3 dBc
     - -47.0 dBc
     - -43.5 dBc
   * - bp150
     - 450 MHz
     - 50 MHz
     - -46.9 dBc
     - -47.9 dBc
     - -45.4 dBc

The plot below shows each setting's response from the model, relative to its own pass gain, with
the transistor points of the three whole-scanner benches at tt in the colour of their setting. A
pass point lies at 0 dB by definition, and a stop point at minus the bench's rejection. The plot
was drawn by ``make plots PLOT_RUN=...`` (``doc/plots.py settings``) from the ``model`` bench's
sweep at tt and the ``values.csv`` of the CI run of 7f4dc53. That run had the bank as it stood
before the clock divider, and the plot has not been drawn again for the present bank.

.. figure:: settings_response.png
   :width: 800

   Response of every setting from the model at tt (worse cap set), with the pass and stop tones
   of the extracted benches at tt.

Logic
-----

The sequencer is ``rtl/sequencer.sv``. It holds the two tap memories, counts cycles and windows,
and drives the DAC codes and the cap-set controls. In ngspice it runs under ``d_cosim``
(Icarus), and its outputs reach the analog blocks through kit standard-cell buffers on
``vddd``. Code A changes on the falling clock edge and code B on the rising one, and each
``rz_driver`` latches them again, so the hand-over between taps is ordered by the transistors.
Each select leaves half a cycle before its driver's latch opens (``sel_a`` on the rising edge,
``sel_b`` on the falling edge), because the driver's break, line reset and make must end before
the DAC's own pulse.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - 200 MHz clock (``clk_dig`` from ``clock_divider``)
   * - ``rst_n``, ``run``
     - input
     - Reset, active low, and scan enable
   * - ``tap_we``, ``tap_addr[4:0]``, ``tap_data[6:0]``
     - input
     - Write port
   * - ``code_a[6:0]``, ``code_b[6:0]``
     - output
     - Sign and magnitude of the next tap of DAC A and DAC B, zero while not running
   * - ``sel_a``, ``sel_b``
     - output
     - Cap set that each DAC integrates onto
   * - ``rst0``, ``rst1``
     - output
     - Reset of cap set 0 and cap set 1, high while ``run`` is low
   * - ``rd0``, ``rd1``
     - output
     - Read-out of cap set 0 and cap set 1
   * - ``out_valid``
     - output
     - The held sample is settled

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Row and figure
     - Limit
     - Result
     - Source
     - Run
   * - ``sequencer_bench``, failed checks of the self-checking bench and unknown outputs after
       reset, in Icarus
     - 0
     - 0
     - RTL
     - CI 2bd7e9a
   * - ``sequencer_setup_slack``, worst setup slack at slow and fast, each at 48 and 52 % input
       duty cycle, with a 5 % derate, routed
     - >= 0 ns
     - 0.145 ns (slow, ``code_b``)
     - flow
     - CI 2bd7e9a
   * - ``sequencer_hold_slack``, worst hold slack at slow and fast, each at 48 and 52 % input duty
       cycle, with a 5 % derate, routed
     - >= 0 ns
     - 0.306 ns (fast)
     - flow
     - CI 2bd7e9a
   * - ``sequencer_route``, routing and DRC violations left by the stock flow
     - 0
     - 0
     - flow
     - CI 2bd7e9a

Power
-----

Power is taken at tt by the ``power`` bench, the whole scanner running the 150 MHz setting at
400 MS/s on the extracted RDAC pair, in CI 1471322, averaged over the last 32 cycles of the
run (two windows, a whole period of both cap sets).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Power
     - Source
   * - ``vdda``, the analog blocks
     - 1.62 mW
     - extracted
   * - ``vddd``, clock converters, switch drivers and standard cells
     - 1.61 mW
     - extracted
   * - Sequencer, estimated by OpenSTA from its synthesized netlist and the activity of the
       same workload, without a clock tree
     - 0.84 mW
     - synthesized netlist
   * - Total (limit 10 mW)
     - 4.07 mW
     -

The co-simulated sequencer draws nothing in ngspice, which is why its share is estimated
separately. The estimate holds no clock tree.

Open items
----------

The items below are open in ``signoff/pending``, which CI prints. No release can be cut while
one of them stands, except a row that analysis and three recorded attempts show out of reach.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - ``dr9:duty_cycle_mismatch``
     - The budget's aim is pulse widths of DAC A and DAC B equal within 10 ps. With the clock
       divider they differ by 0.1 to 1.9 ps on nominal devices, but 30 mismatch samples at tt
       (``make width-match``) give a standard deviation of 12.3 ps and a worst of 26.7 ps. The
       duty cycle that ``pulse_gap`` prints no longer measures the widths.
   * - ``e7:width_match_slow``
     - At slow and -40 C, 29 mismatch samples of ``pulse_gap`` give 4.4 +- 25.8 ps of width
       difference, bounds of -72.8 and 81.7 ps at three standard deviations against 46 ps, and
       a worst sample of 61.1 ps (about 37.9 dB of 140 MHz image from the widths alone). The
       spread arises in ``nonoverlap`` and the drivers, and no matching change is built yet. The
       fast corner was not run.
   * - ``becora:spec:window_memory``
     - The ``line_memory`` runs at tt and fast at -40 C stopped at their 30-minute limit in CI
       2bd7e9a and in CI 1471322. In 2bd7e9a the run at tt was still in its operating point,
       after source stepping failed. The other four points read 0.009 to 0.053 % against 0.1 %.
   * - ``dr10:select_switch_ss``
     - The select switch is 46.2 ohm with ss transistors at 1.62 V and 85 C (``make crossed``),
       against 40 ohm.
   * - ``dr2:unit_switch_slow``
     - The single unit's switch is 12.7 to 30.3 kohm (12 to 28 % of R_unit) at mid-supply at
       slow, against 3 %.
   * - ``ci:window_transient``
     - A whole-scanner transient holds both phases of a tone in four windows, 75.5 clock cycles
       (108.5 for the port-written run). In CI 2bd7e9a the largest of each command took 619 to
       656 CPU-seconds against 210, and CI 1471322 took 61 min 19 s and 313 CPU-minutes against
       the 45-minute ceiling.
   * - ``model:dac_timing``
     - The model is 6.3 dB optimistic on the 50 MHz setting at its worst stopband tone (151.4
       MHz, slow, 85 C: 36.2 dB on the transistors, 42.5 dB in the model), where the two DACs'
       responses cancel. Runs of each DAC's taps alone put about 25 ps more timing difference
       between the DACs' pulses on the transistors than in the model. A window run there put
       B's phase 29 ps wider and its centre 12 ps later than A's, which neither the model's
       pulse deck nor ``pulse_gap`` shows (design note "Model optimistic at the 50 MHz
       setting's alternation image"). All of it was measured before the clock divider and was
       not run again.
   * - ``second_spice_fault``
     - The specification asks for two planted faults in circuits. One sits in a SPICE block
       (``sampler_hold_inverted``). The one that moves a figure of the model
       (``rdac_branch_units``) patches the layout script, so a second fault in a SPICE block is
       not yet built.

CI e83450e took 46 min 31 s on eight cores and 338 CPU-minutes, CI 9000cb8 48 min 49 s and
329 CPU-minutes, CI 543cd24, with shorter window runs, 53 min 29 s and 394 CPU-minutes (the
same transients took 10 to 20 % more CPU time than in the earlier runs, on the same machine
kind), CI 7c2839a, with the cores handed out in the order of request, 55 min 4 s and 380
CPU-minutes, and CI b308c14, with the longest runs first, 49 min 55 s and 375 CPU-minutes, each
with the same verdicts and figures. CI 7f4dc53, with one four-window run a tone and the stopband
tone on ``scan150``, took 45 min 36 s and 329 CPU-minutes, and CI 2878aaf, beside a sweep at the
lowest priority, 55 min 5 s and 305 CPU-minutes. All are above the 30-minute aim, the
45-minute ceiling and the 200 CPU-minutes that keep CI within its limit on a two-core machine.
CI 48601bf, with the lowpass bench's worst stopband tone added, took 42 min 41 s and 305
CPU-minutes (18,153 s user, 140 s system), and CI 4ae9896, with every figure the same, 44 min
38 s and 329 CPU-minutes, both under the 45-minute ceiling and still above the 30-minute aim and
the 200 CPU-minutes. The 43 whole-scanner transients that the locked rows
define need about 235 CPU-minutes alone at the rates measured on an idle core (design note
"Whole-scanner transient too slow"), so the 200 CPU-minutes are out of reach for these benches.
