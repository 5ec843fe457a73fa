# Switch mismatch drawn once for a whole branch

The first `rdac_pair` gave each branch's transmission gates `m = 2^k`. ngspice draws the kit's
mismatch once for an instance, so a 32-unit switch carried the threshold spread of a single
unit. The first 30-sample `rdac_dnl` run at the slow corner gave 1.23 LSB for DAC B.

The kit scales its mismatch by the instance parameter `mult` (`1/sqrt(l*w*mult)`), which `m`
leaves at 1. Every multiplied device in `rdac_pair`, `pingpong` and `output_buffer` now carries
`mult` equal to its `m`. `rdac_dnl` with 30 samples then gave 0.056 LSB worst at typical and
0.46 LSB worst at the slow corner (`signoff sim signoff/becora.toml rdac_dnl`, schematic).

Each unit resistor stays its own instance, because a resistor unit is the thing that must
mismatch against its neighbours.
