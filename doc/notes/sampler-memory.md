# Follower gates held at vcm between read-outs

The follower gates (gp, gn) are the node between the sampler's read-out gates and the output
buffer. They are now switched to `vcm` whenever neither cap set is read, so every read-out starts
from the same gate voltage, which is also the cap sets' reset level.

```
 c0p ──[ rd0 / rd0_b gate ]──┐
                             ├── gp ──► output_buffer
 c1p ──[ rd1 / rd1_b gate ]──┘   │
                                 └──[rd0_b]──[rd1_b]──[hold]── vcm

 hold = NOR(rd0, rd1)             the same stack is placed on gn
```

## Cause

Before the change, gp and gn floated between read-outs. They kept the last set's value, minus
whatever leaked through the open low-threshold gates, and about 1.6 % of that value was mixed into
the next set when its gate closed. A held sample therefore depended on the sample read before it
and on the start-up drift of the gates.

## Hold switches

Each stack has three `nfet_01v8` switches of 1/0.15 um in series. The two upper switches take the
inverted read lines directly, and the lower one takes `hold` from a NOR of rd0 and rd1 inside the
sampler. The stacks are open during every read-out, so they add no noise to the read-out path.

| edge | order | reason |
|---|---|---|
| read starts | the rd_b switch opens, then the read gate closes | rd0_b and rd1_b come from inv_2 and lead the buf_2 outputs rd0 and rd1 by one gate |
| read ends | the read gate opens, then `hold` closes the stack | the NOR pull-up is two 0.42 um PMOS in series, so `hold` rises about 90 ps after rd0 has fallen below 0.2 V at tt |

At the start of a read, the differential charge that flows through the stacks while a set holds
100 mV is below 0.06 uV at tt, slow and fast. That figure and the next come from the stacks'
device currents in scratch copies of the testbench below, which were not kept.
At the end of a read the set moves by about 8 uV more than with the floating gates, for the same
100 mV, as gp returns to `vcm` through the open gate. This happens after `out_valid` and before the
set's own reset, so it does not reach a sample. The stack is a few kilohms against about 0.1 pF
on each gate, well within the six idle cycles.

## Results

The `sampler_memory` testbench loads 1 mV into cap set 0 and +100 mV or -100 mV into cap set 1
through the select switches, reads set 1 for ten cycles, resets it for five, and reads set 0
sixteen cycles after set 1. The read lines come through the kit's buf_2 and inv_2 cells.
`memory_ppm` is the change of set 0's held output (averaged over cycles 6 to 9) between the two
runs, per volt of the previous sample. `readout_gain` is set 0's held output over its loaded value.

| corner | memory_ppm before | memory_ppm after | readout_gain before | readout_gain after |
|---|---|---|---|---|
| tt, 27 C | 12192 | 0.029 | 0.917 | 0.917 |
| tt, -40 C | | 0.003 | | 0.929 |
| tt, 85 C | | 0.022 | | 0.908 |
| slow, -40 C | 11241 | 0.91 | 0.912 | 0.912 |
| slow, 85 C | | 35.2 | | 0.904 |
| fast, 85 C | 14030 | 0.28 | 0.899 | 0.898 |
| fast, -40 C | | 0.0025 | | 0.924 |

Figures from `signoff sim signoff/becora.toml sampler_memory --corner CORNER --at temp=T`. The
before column was run on a copy of the project with the earlier sampler. The slow result at 85 C
was the same with `reltol=1e-6` and a 5 ps step.

The 35 ppm at slow and 85 C does not come from the sampler. The hold brings gp to within 11 uV of
`vcm` before the next read, but the follower output, with its lowest gm at that corner, still
carries 90 uV of the previous sample. The rest of its settling reaches the set through the
follower's gate-source capacitance when the read gate closes.

The noise estimate is unchanged, because the stacks are open during a read.

| corner at 85 C | noise_uv before | noise_uv after |
|---|---|---|
| tt | 62.08 | 62.08 |
| slow | 58.96 | 58.96 |
| fast | 65.41 | 65.40 |

Figures from `signoff sim signoff/becora.toml noise --corner CORNER --at temp=85`.
