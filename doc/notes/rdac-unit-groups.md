# Unit switches in groups of four

The first `rdac_pair` had one switch set per branch, scaled by 2^k, with the branch's units
joined on one C1 net. Drawn as a common-centroid array, that net must reach units spread over
the whole array, so its wire would not scale with the unit count and the weights would depend on
the code. The switches therefore sit beside the units they serve, each group of units with its
own C1 node.

A switch set beside every unit was tried first. It gives 1,008 switch transistors, and ngspice
copies the kit's binned model cards into every transistor instance, so netlist expansion grew
from 16 s to 88 s and parsing from 4 s to 19 s per run. The transient itself slowed by a factor
of 2.1. A preloaded window run took 282 CPU-seconds at typical (lowpass bench, eight runs on
eight cores), over the 210 s that keeps CI within its budget, and every block bench that
loads `rdac_pair` (pulse_gap, rdac_dnl, c1_charge) grew by the same fixed cost.

Each branch now holds its units in groups of four (branch 1 as one pair, branch 0 as a single
unit), and each group has one switch set of four unit widths beside its four resistors. Every
C1 node stays local to its group, and its capacitance scales with the group's units. The
simulated device count falls to 272 switch transistors. On a 60 ns slice of a window run,
expansion and parsing took 45 s against 108 s, and the transient 27 s against 41 s.

| switch sets | switch transistors | expansion and parsing | 60 ns of transient |
|---|---|---|---|
| one per branch (first circuit) | 96 | 21 s | 19 s |
| one per unit | 1,008 | 108 s | 41 s |
| one per group of four units | 272 | 45 s | 27 s |

Figures from ngspice's `rusage` on the same window deck at typical, schematic, run while other
simulations shared the machine.
