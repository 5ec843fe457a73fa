# Sequencer timing

Every output of the sequencer is taken by a transistor-level block, so each is constrained
against the edge at which that block takes it. Times are counted from the rising crossing of clkp and
clkn at the IP's pins that starts a half cycle, which is the virtual clock `reference` in
`flow/sequencer.sdc` (its falling edge is the rising crossing half a cycle on, since the 400 MHz
input is divided by two). The sequencer's own clock `clk` reaches its pin through the clock
receiver, the divider and a buf_1, which is its source latency, and the routed clock tree adds the rest. The output buffers (buf_2) and their
wires lie outside the routed design, so their delay is part of each output delay. The
co-simulation bridges are not in the routed design and take no part.

## Outputs

| output | launched at | taken by | latest arrival | earliest change |
|---|---|---|---|---|
| code_a | falling edge | rz_driver A latch, which closes when phase_b falls after the rising crossing | latch setup before it closes, and at slow also 0.5 ns before phase_a rises | after the previous closing edge, less the latch's own window |
| code_b | rising edge | rz_driver B latch, which closes when phase_a falls after the crossing half a cycle on | as for DAC A, against phase_b rising | as for DAC A |
| sel_a | rising edge, a cycle before its pulse | rz_driver A latch, whose break, line reset and make follow | as for code_a, and the select sequence plus 0.5 ns before phase_a rises | as for code_a |
| sel_b | falling edge, half a cycle before its latch opens | rz_driver B latch | as for code_b, and the select sequence plus 0.5 ns before phase_b rises | as for code_b |
| rst0, rst1 | rising edge | pingpong reset switches | before phase_a next rises, since a reset ends one cycle before its set's first pulse | the launching crossing, since no pulse reaches a set near its reset edges |
| rd0, rd1 | rising edge | sampler read gates | within the cycle, since the output buffer needs the next five cycles to settle | after DAC B's last pulse into the set has ended at its switch gates |
| out_valid | rising edge | output port | the next rising edge at a receiver clocked like the sequencer | the same receiver edge |

The 0.5 ns before the pulse is the code setup of the architecture's Budgets section, which
applies at the slow corner.

## Figures

`make timing` runs `signoff sim sweeps/timing.toml clock_delays` (deck `benches/clock_delays.sp`)
at slow and fast, each at both limits of the clock input's duty cycle (48 and 52 %) with 200 ps
edges, and writes every figure into `flow/clock_figures.tcl`, which the constraints read. The
deck drives the clock receiver from a 400 MHz, 400 mVpp source through 50 ohm, loads clk_dig with
the sequencer's buf_1 and the top level's wire estimate, and runs both switch drivers onto the
extracted RDAC pair with their select and line-reset loads. Edges are read at half the supply.
The latch window comes from a bisection on the data edge at the D pin of two code bits of DAC A
(one rising, one falling), which counts a bit as captured when it holds its new value 1 ns after
the close. Seven steps over 1.4 ns leave 11 ps of resolution. The read and reset buffers were
measured on their rising edge only. The select sequence runs from DAC A's select at the driver's
input, moved early in the open latch, to the new select's half-supply crossing.

The figures of the committed file follow, at 48 % (those at 52 % differ by at most 1 ps).

| deck figure | meaning | slow | fast |
|---|---|---|---|
| `clock_rise_ns`, `clock_fall_ns` | crossing to clk at the sequencer pin, rising and falling | 0.949, 0.767 | 0.611, 0.543 |
| `clock_rise_slew_ns`, `clock_fall_slew_ns` | 20 to 80 % transition of that clock | 0.157, 0.050 | 0.072, 0.036 |
| `close_a_ns` | rising crossing to the fall of rz_driver A's latch enable | 1.024 | 0.680 |
| `close_b_ns` | the same for rz_driver B, from the crossing half a cycle on | 1.024 | 0.680 |
| `pulse_a_start_ns`, `pulse_b_start_ns` | crossing to the rise of the DAC's own phase | 1.489, 1.489 | 0.916, 0.916 |
| `pulse_b_end_ns` | rising crossing to the fall of DAC B's branch 5 switch gate | 1.428 | 0.924 |
| `select_sequence_ns` | select at the driver's input to the new select's make | 1.574 | 0.845 |
| `latch_setup_rise_ns`, `latch_setup_fall_ns` | last capturing data edge before the close | 0.327, 0.156 | 0.149, 0.082 |
| `code_buffer_rise_ns`, `code_buffer_fall_ns` | buf_2 into a latch input and its wire | 0.184, 0.197 | 0.089, 0.086 |
| `read_buffer_rise_ns` | buf_2 into the sampler's read gates, inv_2 beside it | 0.408 | 0.201 |
| `reset_buffer_rise_ns` | buf_2 into two reset switch gates | 0.240 | 0.117 |

For DAC A the latest arrival at the latch is the smaller of `close_a_ns` less the larger setup
and `pulse_a_start_ns` less 0.5 ns at slow, and the output delay is the slower code buffer less
that time. The earliest change is `close_a_ns` less the smaller setup, and the minimum output
delay is the quicker buffer less it. DAC B uses the same rule on its own figures, against the
falling edge of `reference`. A select's latest arrival is further held to `pulse_a_start_ns` (or
`pulse_b_start_ns`) less `select_sequence_ns` and 0.5 ns, and `sel_b`'s times are taken from the
rising edge that follows its launch, half a cycle later than those of `code_b`. Reset, read and
out_valid follow the table above with their buffer figures. `rst_n` rises at the falling input
crossing before a sampling edge, 1.0 to 1.5 ns after the reference's falling edge.

The flow repairs both corners in one session, so there each figure takes its bound over the four
runs (latest arrivals from the larger output delay, earliest from the smaller, and the
source latency as an early and a late value). `flow/run.sh` then times the routed design once per
corner and duty-cycle limit with only that corner's Liberty and that run's figures loaded, with a 5 % derate on every cell and
wire delay. The slow corner is ss_n40C_1v60 and the fast one ff_100C_1v95, the kit's Liberty
nearest to the slow (1.62 V, -40 C) and fast (1.98 V, 85 C) corners of the specification.

## Registers

Every memory read starts from a register and ends in a rising-edge register, so no path holds an
increment and a read together, and none holds a read in half a period. The tap memories are
written on gated clocks, which reach them about 1.2 ns after the registers' clock at slow (the
clock gate and two buffer levels). Memory A is therefore read as an AND-OR of its words through a
one-hot select, in two halves registered apart, and the falling edge only takes their OR.

| register | edge | contents |
|---|---|---|
| `cycle_next` | rising | cycle that the next rising edge starts, 0 while idle and in the start cycle |
| `select_a` | rising | word of memory A that the next rising edge reads (one-hot), word 0 while idle |
| `read_low`, `read_high` | rising | selected word of memory A from words 0 to 7 and 8 to 15, zero in the half that holds no selected word |
| `sel_a`, `sel_b_ahead` | rising | set of DAC A's next pulse, a cycle ahead, and of DAC B's pulse in the following cycle |
| `code_b` | rising | memory B at `cycle_next` |
| `code_a`, `sel_b` | falling | OR of `read_low` and `read_high`, and `sel_b_ahead` |

`running` clears `code_a` and `sel_b` asynchronously, and `rst_n` reaches them through `running`.
Both therefore go idle on the rising edge that stops a run with no gate after their registers. The release
of that clear is timed as a recovery check against the falling edge. Every code changes on the same
edge and to the same value as in the structure that read memory A on the falling edge.

## Clock tree

The flow builds the clock tree with `-no_insertion_delay` (`CTS_ARGS` in `flow/config.mk`). By
default TritonCTS treats the two clock gates as macros, moves the registers onto a net of their
own behind one more buffer, and delays that net until it matches the latency through the gates
and their trees. In the first route this put four clkbuf_16 ahead of every register, about 1.2 ns
of the 1.9 ns that the tree added at the falling edge at slow. Without the balancing, the
registers and the gates share one tree of two levels (about 0.7 ns at slow), and the memories'
clocks arrive about 1.2 ns after the registers' clock. Every memory read is timed with that skew.
Note that `-delay_buffer_derate 0` does not stop the balancing in the OpenROAD release installed
here.

## Results

`flow/run.sh build/timing/flow5` printed the figures below. The route is clean, and setup and
hold are met at both corners.

| figure | slow | fast |
|---|---|---|
| setup slack | 0.166 ns | 1.481 ns |
| hold slack | 0.798 ns | 0.312 ns |
| routing and antenna violations | 0 | |

At slow the smallest setup slacks are those of DAC B's outputs and of the read of memory B into
`code_b` (about 0.17 to 0.19 ns). DAC A's outputs keep about 0.2 ns, the read of memory A about
1.2 ns and the falling-edge OR about 0.5 ns.

## Attempts

Each attempt ran the whole flow through `flow/run.sh`, on a machine shared with other work, so
wall times vary with its load. Slacks are in ns. Attempt 0 is the structure and flow that first
routed (`build/logic/flow`), whose wall time was not recorded. Its steps took 519 s.

| attempt | change | setup slow | setup fast | hold slow | hold fast | violations | wall time |
|---|---|---|---|---|---|---|---|
| 0 | none | -1.761 | 1.259 | 0.978 | 0.315 | 0 | |
| 1 | registered look-ahead address, memory A read on the rising edge, asynchronous clear of DAC A, `-delay_buffer_derate 0` | -0.805 | 1.439 | 0.962 | 0.313 | 0 | 5 min 9 s |
| 2 | as 1 with `-no_insertion_delay` in place of the derate | -0.359 | 1.531 | 0.886 | 0.316 | 0 | 4 min 55 s |
| 3 | as 2 with memory A read as an AND-OR through a one-hot select | -0.250 | 1.478 | 0.840 | 0.307 | 0 | 6 min 46 s |
| 4 | as 3 with the two halves of memory A registered apart | 0.166 | 1.481 | 0.798 | 0.312 | 0 | 6 min 2 s |
| 5 | as 4, with comments and alignment changed only | 0.166 | 1.481 | 0.798 | 0.312 | 0 | 7 min 34 s |

In attempt 1 the derate left the three delay buffers in place, and DAC A's outputs missed by up
to 0.81 ns. In attempt 2 those outputs passed, and the read of memory A through two levels of
mux4 missed by up to 0.36 ns against the late memory clock. In attempt 3 the AND-OR still ended in
a weak gate driving a long wire. The repair after the tree could not upsize it, because the
sky130hd platform allows only cells of the same footprint there (`MATCH_CELL_FOOTPRINT = 1`), and
the read missed by 0.25 ns. Registering the two halves apart removed one gate level from the read.

Each RTL change printed no failures in `verif/run.sh`. The power estimate of
`flow/sequencer_power.sh` rose from 0.717 mW to 0.829 mW with the added registers.
