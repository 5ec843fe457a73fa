# Sequencer timing

Every output of the sequencer is taken by a transistor-level block, so each is constrained
against the edge at which that block takes it. Times are counted from the crossing of clkp and
clkn at the IP's pins, which is the virtual clock `reference` in `flow/sequencer.sdc`. The
sequencer's own clock `clk` reaches its pin through the clock receiver and a buf_1, which is its
source latency, and the routed clock tree adds the rest. The output buffers (buf_2) and their
wires lie outside the routed design, so their delay is part of each output delay. The
co-simulation bridges are not in the routed design and take no part.

## Outputs

| output | launched at | taken by | latest arrival | earliest change |
|---|---|---|---|---|
| code_a, sel_a | falling edge | rz_driver A latch, which closes when phase_b falls after the rising crossing | latch setup before it closes, and at slow also 0.5 ns before phase_a rises | after the previous closing edge, less the latch's own window |
| code_b, sel_b | rising edge | rz_driver B latch, which closes when phase_a falls after the falling crossing | as for DAC A, against phase_b rising | as for DAC A |
| rst0, rst1 | rising edge | pingpong reset switches | before phase_a next rises, since a reset ends one cycle before its set's first pulse | the launching crossing, since no pulse reaches a set near its reset edges |
| rd0, rd1 | rising edge | sampler read gates | within the cycle, since the output buffer needs the next five cycles to settle | after DAC B's last pulse into the set has ended at its switch gates |
| out_valid | rising edge | output port | the next rising edge at a receiver clocked like the sequencer | the same receiver edge |

The 0.5 ns before the pulse is the code setup of the architecture's Budgets section, which
applies at the slow corner.

## Figures

Every figure below was printed by `signoff sim sweeps/timing.toml clock_delays --corner slow`
and `--corner fast` (deck `benches/clock_delays.sp`). The deck drives the clock receiver from a
200 MHz, 400 mVpp source through 50 ohm, loads clk_dig with the sequencer's buf_1 and the top
level's wire estimate, and runs both switch drivers onto the extracted RDAC pair. Edges are read at
half the supply. The latch window comes from a bisection on the data edge at the D pin of two code
bits of DAC A (one rising, one falling), which counts a bit as captured when it holds its new value
1 ns after the close. Seven steps over 1.4 ns leave 11 ps of resolution. The read and reset buffers
were measured on their rising edge only.

| deck figure | meaning | slow | fast |
|---|---|---|---|
| `clock_rise_ns`, `clock_fall_ns` | crossing to clk at the sequencer pin, rising and falling | 0.684, 0.627 | 0.474, 0.460 |
| `clock_rise_slew_ns`, `clock_fall_slew_ns` | 20 to 80 % transition of that clock | 0.157, 0.050 | 0.072, 0.036 |
| `close_a_ns` | rising crossing to the fall of rz_driver A's latch enable | 0.890 | 0.606 |
| `close_b_ns` | falling crossing to the fall of rz_driver B's latch enable | 0.890 | 0.606 |
| `pulse_a_start_ns`, `pulse_b_start_ns` | crossing to the rise of the DAC's own phase | 1.354, 1.354 | 0.842, 0.842 |
| `pulse_b_end_ns` | rising crossing to the fall of DAC B's branch 5 switch gate | 1.294 | 0.850 |
| `latch_setup_rise_ns`, `latch_setup_fall_ns` | last capturing data edge before the close | 0.327, 0.156 | 0.149, 0.082 |
| `code_buffer_rise_ns`, `code_buffer_fall_ns` | buf_2 into a latch input and its wire | 0.184, 0.197 | 0.089, 0.086 |
| `read_buffer_rise_ns` | buf_2 into the sampler's read gates, inv_2 beside it | 0.408 | 0.201 |
| `reset_buffer_rise_ns` | buf_2 into two reset switch gates | 0.240 | 0.117 |

The figures are typed into the corner table of `flow/sequencer.sdc`. For DAC A the latest arrival
at the latch is the smaller of `close_a_ns` less the larger setup and `pulse_a_start_ns` less
0.5 ns at slow, and the output delay is the slower code buffer less that time. The earliest change
is `close_a_ns` less the smaller setup, and the minimum output delay is the quicker buffer less it.
DAC B uses the same rule on its own figures, against the falling edge of `reference`. Reset, read
and out_valid follow the table above with their buffer figures.

The flow repairs both corners in one session, so there each figure takes its bound over the two
corners (latest arrivals from the larger output delay, earliest from the smaller, and the
source latency as an early and a late value). `flow/run.sh` then times the routed design once per
corner with only that corner's Liberty and figures loaded, with a 5 % derate on every cell and
wire delay. The slow corner is ss_n40C_1v60 and the fast one ff_100C_1v95, the kit's Liberty
nearest to the slow (1.62 V, -40 C) and fast (1.98 V, 85 C) corners of the specification.

## Results

`flow/run.sh build/logic/flow` printed the figures below. The route is clean, and hold is met at
both corners.

| figure | slow | fast |
|---|---|---|
| setup slack | -1.761 ns | 1.259 ns |
| hold slack | 0.978 ns | 0.315 ns |
| routing and antenna violations | 0 | |

The slow corner misses setup on three groups of paths, and no constraint can recover them:

| endpoint | slack | path |
|---|---|---|
| code_a_held (falling edge) | -1.76 ns | cycle counter, next-address increment and the 16-word read of memory A in half a period |
| code_a, sel_a (outputs) | -1.25 ns | 2.5 ns clock latency at the falling edge (0.63 ns of it before the pin), clock to Q and the output wire, against rz_driver A's close |
| code_b (rising edge) | -0.97 ns | next-address increment and the 16-word read of memory B in one period |

At ss, 1.6 V and -40 C a register's clock to Q is about 1.2 ns and the clock tree about 1.9 ns, so
the half-period read of memory A and a code launched on the falling edge do not fit. Closing them
takes a change of the sequencer's structure (for example a read address counted one cycle ahead,
and code_a launched from a register a full cycle before its latch closes), which was not made here
because it changes the cycle timing that the co-simulated benches rely on.
