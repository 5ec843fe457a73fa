# Unit switch resistance at mid-supply, slow corner

Each RDAC unit reaches its output through a transmission gate of a low-threshold NMOS
1.3/0.15 um and a low-threshold PMOS 0.65/0.35 um. Units sit in groups of one, two and four, and
each group has one gate whose widths are scaled by its unit count. The single unit's gate is
sized apart, as described below. The design review (DR2) keeps the unit switch at or below 3 % of
R_unit at mid-supply at every corner, so that switch mismatch stays out of the conductance DNL,
and DR4 keeps R_unit C1 at or below 0.6 ns, which the rows now judge at -40 and 85 C at every
corner.
The switch meets 3 % at typical (2.58 kohm against 100.5 kohm, 2.6 %) and misses it at slow.

## DNL at the slow corner and with low-resistance poly

Both runs are `rdac_dnl` on the schematic at commit e6e8749 with 30 mismatch samples. The second
corner combines ss transistors, 1.62 V and -40 C with low resistors and capacitors, which gives
the largest switch share of all corners. Both ran with `-j 3` and their own `--out` folders
under `build/sweeps/`.

| run | corner | dnl_lsb worst | dnl_lsb mean, standard deviation | switch_ohm | r_unit_ohm | share of R_unit |
|---|---|---|---|---|---|---|
| `signoff sim signoff/becora.toml rdac_dnl --corner slow --samples 30` | slow | 0.331 (sample 4) | 0.256, 0.042 | 11.8 to 29.2 kohm | 106.6 to 108.0 kohm | 11.0 to 27.2 % |
| `signoff sim sweeps/crossed.toml rdac_dnl --corner ss_low_rc_cold --samples 30` | ss_low_rc_cold | 0.417 (sample 4) | 0.325, 0.054 | 11.8 to 29.2 kohm | 79.9 to 80.9 kohm | 14.7 to 36.3 % |

Both meet the 0.5 LSB of the `dac_dnl` row, which is judged at typical, with 0.08 LSB left at
the crossed corner. Without mismatch the DNL is already 0.150 LSB at slow and 0.192 LSB at
ss_low_rc_cold (`--samples 0`). The one-unit group's 1.3 um NMOS conducts far less per unit of
width near cut-off than the 5.2 um NMOS of a four-unit group. A sweep of one gate at the slow
corner gave 18.4 kohm for the one-unit gate (NMOS 1.3 um, PMOS 0.65 um) and 2.43 kohm for the
four-unit gate (5.2 um and 2.6 um), which is 9.7 kohm per unit, so the branches do not scale
with their unit counts. That sweep was a scratch deck in a copy of the project and is not kept.

## DNL on the drawn array

The same two make targets, run after `rdac_pair` took its drawn layout in `signoff/becora.toml`,
simulate the extracted array.

| run | corner | dnl_lsb worst, 30 samples | switch_ohm | source |
|---|---|---|---|---|
| `make dnl-slow` | slow | 0.395 (sample 26) | 15.0 to 31.6 kohm | extracted |
| `make dnl-ss-low-res` | ss_low_rc_cold | 0.5002 (sample 26) | 15.1 to 31.6 kohm | extracted |

The crossed corner missed the 0.5 LSB of the `dac_dnl` row in one sample of 30.

## The single unit's switch widened

Matching a four-unit group's conductance per unit would need about 2.5 um on the single unit's
NMOS, and its C1, which sets the worst R_unit C1 of the array, allows less. Widening it part of
the way was tried in a copy of the project, schematic and drawing together, each drawing DRC and
LVS clean (`signoff run signoff/rdac_pair.toml --only drc,lvs,pex`), then on the extracted array:

| single unit's NMOS | DNL, 30 samples, `make dnl-ss-low-res` | R_unit C1 at slow, `c1_charge` | branch 0 C1 at slow | C1 branch ratio at slow |
|---|---|---|---|---|
| 1.3 um (as it was) | 0.5002 LSB | 0.560 ns | 5.21 fF | 0.976 |
| 1.6 um | 0.4305 LSB | 0.603 ns, over the 0.6 ns of `c1_recharge` | 5.61 fF | 0.906 |
| 1.5 um | 0.4124 LSB | 0.589 ns | 5.48 fF | 0.928 |

The single unit's NMOS is now 1.5 um (revision 7c3ad80). On the project itself, `make
dnl-ss-low-res` gives 0.4124 LSB (sample 16) and `make dnl-slow` 0.3214 LSB (sample 16), with
the single unit's switch at 9.6 to 22.2 kohm at slow against 15.0 to 31.6 kohm before. R_unit C1
keeps 2 % to its limit at slow and -40 C, and the branch ratio 0.028 to its 0.9. The two-unit and
four-unit groups keep 1.3 um per unit.

## The single unit narrowed for 85 C

Once the recharge rows were judged at 85 C as well, the 1.5 um NMOS gave R_unit C1 of 0.632 ns at
slow and 85 C, because R_unit is 6.3 % higher there. The single unit now has a 1.4 um NMOS and a
0.42 um PMOS. The trials, the split of C1 and the figures at every corner are in the note "R_unit
C1 at both temperature ends". On the extracted array, with each run in its own output folder:

| run | before (1.5 / 0.65 um) | after (1.4 / 0.42 um) |
|---|---|---|
| R_unit C1, worst of every corner at -40 and 85 C, `c1_charge` | 0.632 ns (slow, 85 C) | 0.598 ns (slow, 85 C) |
| C1 branch ratio, least | 0.920 (fast, 85 C) | 0.976 (fast, -40 C) |
| `make dnl-ss-low-res`, worst of 30 | 0.4124 LSB (sample 16) | 0.4519 LSB (sample 21) |
| `make dnl-slow`, worst of 30 | 0.3214 LSB (sample 16, revision 7c3ad80) | 0.3564 LSB (sample 21) |
| single unit's switch at slow, 30 samples | 9.6 to 22.2 kohm (revision 7c3ad80) | 12.7 to 30.3 kohm (12 to 28 % of R_unit) |

The cut in C1 costs switch conductance, so both DNL records keep less margin than with the
1.5 um NMOS. At typical the single unit's switch is 2.23 to 2.87 kohm over 30 samples (`rdac_dnl`
at tt), under 3 % of R_unit.

## Cause

At ss and -40 C, mid-supply leaves 0.81 V of gate drive on each device, and the source sits at
0.81 V above the NMOS body and below the PMOS body. The body effect lifts both thresholds close
to that drive, so both devices are near cut-off. The PMOS is worse, so the NMOS carries most of
the current, and the threshold mismatch of a device with so little overdrive gives the wide
spread above.

## Attempts

Each attempt resized only `spice/rdac_pair.spice` in a copy of the project, with widths scaled
by the group's unit count and junction areas and perimeters scaled with them. The runs were
`signoff sim signoff/becora.toml rdac_dnl --corner slow --samples 0`, the same with `--samples
30`, and `signoff sim signoff/becora.toml c1_charge --corner slow`, all on the schematic. The
low-threshold PMOS is already at the kit's least length of 0.35 um, so it could only be made
wider.

| design | NMOS per unit | PMOS per unit | switch_ohm at 0.81 V | share, 30 samples | C1 per unit | R_unit C1 | charge per unit and volt | DNL, no mismatch | DNL, 30 samples |
|---|---|---|---|---|---|---|---|---|---|
| present | 1.3/0.15 | 0.65/0.35 | 18.97 kohm (17.6 %) | 11.0 to 27.2 % | 4.65 fF | 0.500 ns | 24.1 fF | 0.150 | 0.168 to 0.331 |
| 1, wider NMOS | 5.2/0.15 | 0.65/0.35 | 2.73 kohm (2.5 %) | 2.0 to 3.2 % | 10.18 fF | 1.094 ns | 29.7 fF | 0.004 | 0.017 to 0.059 |
| 2, wider PMOS | 1.3/0.15 | 5.2/0.35 | 8.04 kohm (7.5 %) | 6.0 to 8.9 % | 8.45 fF | 0.908 ns | 27.8 fF | 0.045 | 0.056 to 0.121 |
| 3, both wider | 5.2/0.15 | 2.6/0.35 | 2.50 kohm (2.3 %) | 1.9 to 2.9 % | 11.81 fF | 1.269 ns | 31.3 fF | 0.003 | 0.017 to 0.055 |

R_unit is 107.5 kohm at slow without mismatch in every design. The C1 branch ratio stays between
0.984 and 0.994.

**Attempt 1** makes the NMOS four times wider. The switch meets 3 % without mismatch and in 28
of 30 samples (worst 3.2 %), and the worst DNL falls to less than a fifth. C1 more than doubles,
and R_unit C1 reaches 1.09 ns against 0.6 ns, so it fails DR4.

**Attempt 2** makes the PMOS eight times wider. Its threshold at -40 C leaves it almost no
overdrive, so the switch only falls to 7.5 % while C1 rises by 3.8 fF. It meets neither budget.

**Attempt 3** widens both. The switch meets 3 % in all 30 samples (worst 2.9 %), but R_unit C1
is 1.27 ns, more than twice the budget, and the unit charge per pulse rises by 30 % at slow, so
the tap tables' g_LSB would have to move with it.

None of the three meets 3 % at slow while holding R_unit C1 at or below 0.6 ns. R_unit C1 at
slow leaves 0.93 fF for C1 to grow, and the attempts show about 0.7 fF per micrometre of added
NMOS width and 0.4 fF per micrometre of PMOS width, counting the straight and the crossed gate
of a unit. That allows about 0.65 um more on each NMOS, while 3 % needs about 3.9 um more. The
gate is therefore left as it is. The DNL row still holds at slow and at ss_low_rc_cold, and the
slow-corner switch share stays on the pending list.
