# R_unit C1 at both temperature ends

During the off time, the C1 node of each RDAC unit is recharged to the input through R_unit. The
design review (DR4) therefore keeps R_unit C1 of every unit at or below 0.6 ns. The kit's
`res_high_po` has a positive temperature coefficient, so R_unit rises by 6.3 % from -40 to 85 C
while C1 rises by less than 1 %. The rows `c1_recharge` and `extracted_c1_recharge` were judged
at each corner's own temperature, which left the slow corner judged cold only. Both rows, and the
two branch-scaling rows that come from the same bench, now carry `at = {temp = [-40, 85]}`.

## The array before the change

At revision 6869031 the single unit of branch 0 had a 1.5 um NMOS and a 0.65 um PMOS, and every
other unit 1.3 um and 0.65 um. The figures were printed by

    signoff sim signoff/becora.toml c1_charge --corner tt,slow,fast --at temp=-40,85 -j 2 --out build/try/c1_before

on the extracted array. C1 is given per unit, and the worst unit is the single unit at every
corner. "Code 1 over half code 2" is the charge of one pulse at code 1 over half that at code 2.

| corner | temperature | R_unit | C1 mean | C1 least, most | R_unit C1 worst | R_unit C1 of the mean unit | branch ratio | code 1 over half code 2 |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 97.6 kohm | 4.561 fF | 4.553, 4.928 fF | 0.481 ns | 0.445 ns | 0.924 | 1.014 |
| tt | 85 C | 103.8 kohm | 4.600 fF | 4.591, 4.971 fF | 0.516 ns | 0.478 ns | 0.924 | 1.015 |
| slow | -40 C | 107.5 kohm | 5.091 fF | 5.082, 5.476 fF | 0.589 ns | 0.547 ns | 0.928 | 1.013 |
| slow | 85 C | 114.3 kohm | 5.135 fF | 5.126, 5.525 fF | 0.632 ns | 0.587 ns | 0.928 | 1.016 |
| fast | -40 C | 86.1 kohm | 4.046 fF | 4.039, 4.393 fF | 0.378 ns | 0.348 ns | 0.920 | 1.010 |
| fast | 85 C | 91.6 kohm | 4.079 fF | 4.071, 4.429 fF | 0.406 ns | 0.374 ns | 0.920 | 1.014 |

`c1_recharge` failed at slow and 85 C. The units of the four-unit groups stay at 0.586 ns there,
and those of the two-unit group at 0.590 ns.

## Where the single unit's C1 comes from

The table splits C1 at slow and 85 C. The wiring capacitors and the devices' junction areas and
perimeters were read from the extracted netlist of the run above. Each device was then simulated
alone at 20 MHz with its C1 terminal at 0.625 V, its gate off and its other terminal at 0.55 V,
in a scratch deck that is not kept. The parts add up to the bench's C1 within 0.01 fF.

| part | single unit, 1.5 / 0.65 um | single unit, 1.4 / 0.42 um | per unit of a four-unit group |
|---|---|---|---|
| resistor end (half the body of `res_high_po`) | 2.17 fF | 2.17 fF | 2.17 fF |
| NMOS pair, junction and overlap | 1.75 fF | 1.63 fF | 1.52 fF |
| PMOS pair, junction and overlap | 0.39 fF | 0.27 fF | 0.36 fF |
| wiring to vss | 0.66 fF | 0.66 fF | 0.67 fF |
| wiring to the DAC outputs | 0.35 fF | 0.31 fF | 0.29 fF |
| wiring to the gate lines | 0.17 fF | 0.16 fF | 0.08 fF |
| wiring to vdda and to other C1 nodes | 0.04 fF | 0.04 fF | 0.03 fF |
| total | 5.53 fF | 5.24 fF | 5.13 fF |

The single unit carried 0.40 fF more than a unit of a group. Its NMOS, wider per unit than the
groups' 1.3 um, gave 0.23 fF of it, and wiring gave 0.14 fF. The wiring excess comes from parts
of the switch set that do not scale with its width, chiefly the gate contacts beside the C1 strip,
which a group shares among four units.

## Mends judged

Three kinds of mend were weighed. R_unit was left alone, because it sets the tap mapping and the
series-resistance budget (DR10).

A tighter shared NMOS diffusion would cut C1 in every unit. The straight and crossed NMOS of a
switch set share a C1 diffusion 0.39 um long between their gates, and one shared contact needs
only 0.29 um, which would save about 0.09 fF per NMOS at 1.5 um. Below the present 0.54 um gate
pitch, the C1 strip in local interconnect can no longer keep 0.17 um from both the other gate's
contact and the outer source contact. C1 would then have to leave through metal 1 and return to
local interconnect before the substrate tap rail, which adds capacitance of its own. This was
worked out on the device generator's geometry and was not drawn.

The wiring excess sits in the gate contacts and the output straps beside the devices, which are
drawn alike in every group. No change was found that removes it without redrawing the switch set,
and none was drawn.

Narrower single-unit switches were simulated. Each trial changed the single unit's widths in the
schematic and the drawing together and was run on the extracted array with

    signoff sim signoff/becora.toml c1_charge --corner slow --at temp=85 -j 1 --out build/try/NAME
    signoff sim sweeps/crossed.toml rdac_dnl --corner ss_low_rc_cold --samples 30 -j 2 --out build/try/NAME

where the second is `make dnl-ss-low-res` with its own output folder.

| single unit NMOS / PMOS | C1 of branch 0, slow, 85 C | R_unit C1 worst, slow, 85 C | branch ratio, slow, 85 C | DNL at ss_low_rc_cold, worst of 30 (sample) | mean and standard deviation of the 30 |
|---|---|---|---|---|---|
| 1.5 / 0.65 um (before) | 5.525 fF | 0.632 ns | 0.928 | 0.412 LSB (16) | 0.283, 0.061 LSB |
| 1.5 / 0.42 um | 5.367 fF | 0.614 ns | 0.956 | 0.533 LSB (2) | 0.293, 0.070 LSB |
| 1.4 / 0.42 um (chosen) | 5.231 fF | 0.598 ns | 0.980 | 0.452 LSB (21) | 0.335, 0.063 LSB |
| 1.35 / 0.42 um | 5.163 fF | 0.590 ns | 0.993 | 0.518 LSB (13) | 0.318, 0.082 LSB |

C1 falls by 1.36 fF per micrometre of NMOS width and by 0.69 fF per micrometre of PMOS width,
counting both switches of the unit and the wiring that moves with them. Of the four designs, only
1.4 / 0.42 um meets both R_unit C1 and the 0.5 LSB of `dac_dnl` at the crossed corner. The worst of 30 samples
moves by up to 0.12 LSB between neighbouring designs while the means move by 0.05 LSB at most,
because a different geometry draws a different mismatch. The 1.5 / 0.42 um design has a lower
mean than the chosen one and still failed in one sample.

The mix of widths was also checked without mismatch, with `--samples 0` at ss_low_rc_cold, for
designs whose C1 is close to 5.23 fF at slow and 85 C. Their C1 was estimated from the slopes
above and was not simulated.

| single unit NMOS / PMOS | estimated C1, slow, 85 C | switch_ohm | dnl_lsb |
|---|---|---|---|
| 1.5 / 0.65 um (before) | 5.53 fF (simulated) | 15.8 kohm | 0.161 LSB |
| 1.4 / 0.42 um | 5.23 fF (simulated) | 18.6 kohm | 0.188 LSB |
| 1.35 / 0.52 um | 5.23 fF | 19.0 kohm | 0.191 LSB |
| 1.3 / 0.63 um | 5.24 fF | 19.1 kohm | 0.193 LSB |
| 1.2 / 0.9 um | 5.29 fF | 19.0 kohm | 0.192 LSB |

At one C1 every mix gives the same switch resistance within 3 %, so the two devices buy about the
same conductance per femtofarad at this corner. The cut in C1 costs switch conductance, and
1.4 / 0.42 um loses the least.

## The array after the change

The single unit now has a 1.4 um NMOS and a 0.42 um PMOS, the kit's least width. Every other unit
is unchanged. The same `c1_charge` command, with `--out build/try/c1`, gave:

| corner | temperature | R_unit | C1 mean | C1 least, most | R_unit C1 worst | R_unit C1 of the mean unit | branch ratio | code 1 over half code 2 |
|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 97.6 kohm | 4.557 fF | 4.553, 4.659 fF | 0.455 ns | 0.445 ns | 0.978 | 1.004 |
| tt | 85 C | 103.8 kohm | 4.595 fF | 4.591, 4.696 fF | 0.488 ns | 0.477 ns | 0.978 | 1.003 |
| slow | -40 C | 107.5 kohm | 5.086 fF | 5.082, 5.188 fF | 0.558 ns | 0.547 ns | 0.980 | 1.000 |
| slow | 85 C | 114.3 kohm | 5.130 fF | 5.126, 5.231 fF | 0.598 ns | 0.587 ns | 0.980 | 1.003 |
| fast | -40 C | 86.1 kohm | 4.042 fF | 4.039, 4.142 fF | 0.357 ns | 0.348 ns | 0.976 | 1.001 |
| fast | 85 C | 91.6 kohm | 4.075 fF | 4.071, 4.173 fF | 0.382 ns | 0.373 ns | 0.976 | 1.004 |

Both recharge rows and both branch-scaling rows hold at every corner at -40 and 85 C. The single
unit's charge per pulse is now within 0.4 % of half the two-unit branch's, against 1.0 to 1.6 %
before.

| check | command | result |
|---|---|---|
| DNL at typical, 30 samples | `signoff sim signoff/becora.toml rdac_dnl --corner tt --samples 30 -j 2 --out build/try/dnl` | 0.0415 LSB worst (sample 4), single-unit switch 2.23 to 2.87 kohm |
| DNL at ss_low_rc_cold, 30 samples | as `make dnl-ss-low-res`, `--out build/try/dnl_ss_low_res` | 0.452 LSB worst (sample 21), single-unit switch 12.7 to 30.4 kohm |
| DNL at slow, 30 samples | as `make dnl-slow`, `--out build/try/dnl_slow` | 0.356 LSB worst (sample 21), single-unit switch 12.7 to 30.3 kohm |
| DRC, LVS, extraction, every row and the planted layout fault | `signoff run signoff/rdac_pair.toml -j 2` | SIGNOFF PASS: DRC clean, LVS 524 devices and 56 ports match, every row met, the fault caught by LVS |

## Open

R_unit C1 keeps only 0.3 % to its limit at slow and 85 C, against an aim of 0.59 ns. The units of
the groups sit at 0.586 to 0.590 ns there, so more margin needs C1 cut in every unit, which the
tighter shared NMOS diffusion above would give. The DNL at ss_low_rc_cold keeps 0.05 LSB to its
limit, and the single unit's switch at the slow corner, already over the 3 % of DR2, rises
further (note "Unit switch resistance at mid-supply, slow corner").

The gate lines of branch 0 now carry smaller devices, and C1 of the single unit is lower.
`signoff sim signoff/becora.toml pulse_gap --corner tt -j 2` on this array gave a 309.8 ps and
350.8 ps gap at -40 and 85 C, no stray pulse and a width mismatch of 40.6 ps (sample 6 of 10),
the figures that the CI run of revision e83450e printed for the array before. The whole-scanner
benches were not run.
