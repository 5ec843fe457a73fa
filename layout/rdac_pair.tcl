drc off
units internal
snap internal
set pitch 4.0
set columns 126
set half_gap 36.2
set track_pitch 0.5
set gate_pitch 1.3

# device cells
proc device_cell {device changes} {
    set params [sky130::${device}_defaults]
    foreach {key value} $changes {dict set params $key $value}
    box values 0 0 0 0
    magic::gencell sky130::$device scratch {*}$params
    set cell [lindex [cellname list children rdac_draw] end]
    select cell scratch
    delete
    return $cell
}

cellname create rdac_draw
load rdac_draw
# switch widths of each group: 1.3 um nmos and 0.65 um pmos per unit. The single unit takes
# 1.4 um, because its narrow nmos conducts less per unit near cut-off, and a pmos of the least
# width, which keeps its c1 down (see spice/rdac_pair.spice)
array set nfet_w {1 1.4 2 2.6 4 5.2}
array set pfet_w {1 0.42 2 1.3 4 2.6}
foreach units {1 2 4} {
    set nfet($units) [device_cell sky130_fd_pr__nfet_01v8_lvt [list w $nfet_w($units) l 0.15 guard 0 topc 0 botc 1 viadrn 0]]
    set nfet_top_gate($units) [device_cell sky130_fd_pr__nfet_01v8_lvt [list w $nfet_w($units) l 0.15 guard 0 topc 1 botc 0 viadrn 0]]
    set pfet($units) [device_cell sky130_fd_pr__pfet_01v8_lvt [list w $pfet_w($units) l 0.35 guard 0 topc 0 botc 1 viadrn 0]]
}
set resistor [device_cell sky130_fd_pr__res_high_po_0p35 {w 0.35 l 100 guard 0 vias 0}]
set dummy_resistor [device_cell sky130_fd_pr__res_high_po_0p35 {w 0.35 l 100 guard 0}]
set short_resistor [device_cell sky130_fd_pr__res_high_po_0p35 {w 0.35 l 4 guard 0}]

# switch rows
# Every nfet ends just below the substrate tap and the resistor heads, and
# its pfet sits 1.2 um under it, so the c1 wiring of a group grows with its
# unit count. The nwell steps up under the shorter switch sets.
set nfet_top 11.855
set resistor_bottom [expr {$nfet_top + 1.6}]
set resistor_centre [expr {$resistor_bottom + 52.08}]
set lift [expr {$resistor_centre - 59.38}]

# drawing in one half, the other half is its point reflection
set reflect 0
proc at {x y} {
    global reflect half_gap
    set y [expr {$y + $half_gap}]
    if {$reflect} {return [list [expr {-$x}] [expr {-$y}]]}
    return [list $x $y]
}

# magic's internal unit is 5 nm
proc grid {microns} {
    return [expr {round($microns * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] ax1 ay1
    lassign [at $x2 $y2] ax2 ay2
    draw $layer $ax1 $ay1 $ax2 $ay2
}

proc draw {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [grid $left] [grid $bottom] [grid $right] [grid $top]
    paint $layer
}

proc place {cell x y {mirror 0}} {
    global reflect
    lassign [at $x $y] ax ay
    box values 0 0 0 0
    set orientation [lindex {0 180 h v} [expr {$reflect + 2 * $mirror}]]
    getcell $cell $orientation child 0 0 parent [grid $ax] [grid $ay]
}

# via1 and via2 with their metal, centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Dummy columns go in before columns 62 to 64, so that no output runs
# close beside another output of a neighbouring group.
set spacers {62 63 64}
proc column_x {column} {
    global pitch spacers columns
    set frame $column
    foreach spacer $spacers {
        if {$column >= $spacer} {incr frame}
    }
    set middle [expr {($columns + [llength $spacers] - 1) / 2.0}]
    return [expr {($frame - $middle - 0.5) * $pitch}]
}

# placement map
# Row 0 holds 30 groups of four columns, two pairs and two single units,
# and row 1 is its point reflection. Branches 3 to 5 keep their (dac, side)
# in the reflection. Branches 0 to 2 swap sides there, so that the p and n
# partners of each dac mirror each other through the centre. The ruler
# sequence spreads branches 3 to 5 along the row and the four (dac, side)
# groups take turns.
set turns {ap bn an bp}
set blocks {}
set slot 0
for {set start 0} {$start < $columns} {} {
    if {$start == 56} {
        lappend blocks {56 4 ap 2} {60 2 ap 1} {62 1 ap 0} {63 1 bp 0} {64 2 bn 1} {66 4 bn 2}
        set start 70
        continue
    }
    set group [lindex $turns [expr {$slot % 4}]]
    set round [expr {$slot / 4 + 1}]
    set zeros 0
    while {$round % 2 == 0} {set round [expr {$round / 2}]; incr zeros}
    lappend blocks [list $start 4 $group [expr {5 - $zeros}]]
    incr slot
    incr start 4
}

proc partner {group branch} {
    if {$branch > 2} {return $group}
    return [string map {p n n p} $group]
}

# schematic instance names, so that benches can probe each c1
foreach row {0 1} {
    foreach block $blocks {
        lassign $block start units group branch
        if {$row == 1} {set group [partner $group $branch]}
        if {![info exists used($group$branch)]} {set used($group$branch) 0}
        set name($row,$start) x$group${branch}_$used($group$branch)
        incr used($group$branch)
    }
}

# centroids from the array centre, weighted by units
foreach group {ap an bp bn} {
    for {set branch 0} {$branch < 6} {incr branch} {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        foreach row {0 1} {
            foreach block $blocks {
                lassign $block start units label
                if {$row == 1} {set label [partner $label $branch]}
                if {$label ne $group || [lindex $block 3] != $branch} continue
                set x [expr {[column_x $start] + 2.0 * $units}]
                set y [expr {$half_gap + $resistor_centre}]
                if {$row == 1} {
                    set x [expr {-$x}]
                    set y [expr {-$y}]
                }
                set sum_x [expr {$sum_x + $units * $x}]
                set sum_y [expr {$sum_y + $units * $y}]
                incr count $units
            }
        }
        puts [format "centroid %s%d units %2d offset x %7.3f um y %7.3f um" \
            $group $branch $count [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
}

# channel tracks
# Every output track lies between two vss shields and above all gate
# lines, so each output sees the same neighbours and the same gate stub
# crossings. Row 1 takes the outputs in reverse order, which evens out
# what little reaches them through the outer shields.
# Both rows share one set of gate tracks in the middle of the channel, at
# a wide pitch and with every gate two tracks from its complement.
set outputs {dap dan dbp dbn}
set gates {}
for {set branch 0} {$branch < 6} {incr branch} {
    foreach dac {a b} {
        lappend gates ${dac}_s$branch ${dac}_x$branch ${dac}_s${branch}_b ${dac}_x${branch}_b
    }
}
set order(0) $outputs
set order(1) [lreverse $outputs]
set shields {0 2 4 6 8}
foreach row {0 1} {
    set index 1
    foreach net $order($row) {
        set track($row,$net) $index
        incr index 2
    }
}
set index 0
foreach net $gates {
    set gate_level($net) [expr {(([llength $gates] - 1) / 2.0 - $index) * $gate_pitch}]
    incr index
}
proc track_y {net {row ""}} {
    global track track_pitch reflect gate_level half_gap
    if {$row eq ""} {set row $reflect}
    if {[info exists gate_level($net)]} {
        if {$row} {return [expr {-$gate_level($net) - $half_gap}]}
        return [expr {$gate_level($net) - $half_gap}]
    }
    return [expr {-0.55 - $track_pitch * $track($row,$net)}]
}
proc index_y {index} {
    global track_pitch
    return [expr {-0.55 - $track_pitch * $index}]
}
set output_bottom [expr {[index_y 7] - 0.17}]

# group of units, x0 is its left edge
proc group {x0 units dac side branch instance} {
    global nfet nfet_w nfet_top_gate pfet pfet_w resistor nfet_top resistor_bottom resistor_centre lift riser_x reflect
    set gate_s ${dac}_s$branch
    set gate_x ${dac}_x$branch
    if {$side eq "p"} {
        set straight d${dac}p
        set crossed d${dac}n
        set input [expr {112.25 + $lift}]
    } else {
        set straight d${dac}n
        set crossed d${dac}p
        set input [expr {112.95 + $lift}]
    }

    set xc [expr {$x0 + 2.0 * $units}]
    set nfet_bottom [expr {$nfet_top - $nfet_w($units)}]
    set pfet_top [expr {$nfet_bottom - 1.2}]
    set pfet_bottom [expr {$pfet_top - $pfet_w($units)}]
    set yp [expr {$pfet_top - $pfet_w($units) / 2.0 - 0.18}]

    # the straight and crossed switches of each type share their c1
    # diffusion, which cuts the junction on c1
    place $nfet($units) [expr {$xc - 0.27}] [expr {$nfet_top - $nfet_w($units) / 2.0 - 0.155}] 1
    place $nfet_top_gate($units) [expr {$xc + 0.27}] [expr {$nfet_top - $nfet_w($units) / 2.0 + 0.155}]
    place $pfet($units) [expr {$xc - 0.32}] $yp 1
    place $pfet($units) [expr {$xc + 0.32}] $yp
    rect nwell $x0 1.1 [expr {$x0 + 4.0 * $units}] [expr {$pfet_top + 0.395}]

    # c1 stays on local interconnect to keep its capacitance down. The
    # straight nmos is contacted below and the crossed one above, so the
    # shared strip runs down to the pmos past the one and up to the
    # resistor heads past the other.
    rect locali [expr {$xc - 0.085}] [expr {$pfet_top - 0.15}] [expr {$xc + 0.235}] [expr {$pfet_top + 0.02}]
    rect locali [expr {$xc + 0.065}] [expr {$pfet_top - 0.15}] [expr {$xc + 0.235}] [expr {$nfet_bottom + 0.15}]
    rect locali [expr {$xc - 0.235}] [expr {$nfet_top - 0.15}] [expr {$xc - 0.065}] [expr {$resistor_bottom + 0.3}]
    if {$units == 1} {
        rect locali [expr {$xc - 0.235}] [expr {$resistor_bottom - 0.1}] [expr {$xc + 0.085}] [expr {$resistor_bottom + 0.3}]
    } else {
        rect locali [expr {$x0 + 1.915}] [expr {$resistor_bottom + 0.05}] [expr {$x0 + 4.0 * $units - 1.915}] [expr {$resistor_bottom + 0.22}]
    }
    lappend riser_x($reflect) [expr {$xc - 0.15}]
    lassign [at [expr {$xc + 0.15}] [expr {$pfet_top + 0.6}]] x y
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label ${instance}_c1 c locali

    # resistors with their heads on the c1 bus and input risers
    for {set unit 0} {$unit < $units} {incr unit} {
        set xr [expr {$x0 + 4.0 * $unit + 2.0}]
        place $resistor $xr $resistor_centre
        rect viali [expr {$xr - 0.09}] [expr {109.5 + $lift}] [expr {$xr + 0.09}] [expr {111.3 + $lift}]
        rect metal1 [expr {$xr - 0.125}] [expr {109.44 + $lift}] [expr {$xr + 0.125}] [expr {111.36 + $lift}]
        rect metal1 [expr {$xr - 0.16}] [expr {111.1 + $lift}] [expr {$xr + 0.16}] [expr {$input + 0.13}]
        via1 $xr $input
    }

    # straight and crossed outputs
    set yv [expr {$pfet_top + 0.6}]
    foreach {link strip_n strip_p net} [list -1.66 -0.5 -0.64 $straight 1.66 0.5 0.64 $crossed] {
        set xl [expr {$xc + $link}]
        rect metal1 [expr {$xl - 0.15}] $pfet_bottom [expr {$xl + 0.15}] [expr {$nfet_bottom + 0.6}]
        rect metal1 [expr {$xl - 0.15}] [expr {$nfet_bottom + 0.3}] [expr {$xc + $strip_n}] [expr {$nfet_bottom + 0.6}]
        rect metal1 [expr {$xl - 0.15}] $pfet_bottom [expr {$xc + $strip_p}] [expr {$pfet_bottom + 0.3}]
        via1 $xl $yv
        rect metal2 [expr {$xl - 0.15}] [expr {$yv - 0.2}] [expr {$xl + 0.15}] [expr {$yv + 0.2}]
        via2 $xl $yv
        output_stub $xl $yv $net
    }

    # Stubs fan out on metal2 under the row to offsets that their negatives
    # do not meet, because the point reflected row drops its own stubs into
    # the same channel at the same columns. Every gate also lands well away
    # from its complement. Order: s, x, s_b, x_b.
    if {$units == 4} {
        set spread {-6.7 0.55 2.5 1.05 5.3 2.05 -3.9 1.55}
    } else {
        set spread {-2.35 1.55 3.3 2.05 -0.32 {} 0.96 1.05}
    }

    # nmos gates, jogged on metal2 to their own stubs
    foreach {xg xs yg net} [list -0.27 -0.96 [expr {$nfet_bottom - 0.275}] $gate_s 0.27 0.96 [expr {$nfet_top + 0.275}] $gate_x] {target level} [lrange $spread 0 3] {
        set xg [expr {$xc + $xg}]
        set xs [expr {$xc + $xs}]
        via1 $xg $yg
        rect metal2 [expr {min($xg, $xs) - 0.16}] [expr {$yg - 0.14}] [expr {max($xg, $xs) + 0.16}] [expr {$yg + 0.14}]
        via2 $xs $yg
        stub $xs $yg $net [expr {$xc + $target}] $level
    }

    # pmos gates
    set yg [expr {$pfet_bottom - 0.32}]
    foreach {xg net} [list -0.32 ${gate_s}_b 0.32 ${gate_x}_b] {target level} [lrange $spread 4 7] {
        set xg [expr {$xc + $xg}]
        via1 $xg $yg
        via2 $xg $yg
        stub $xg $yg $net [expr {$xc + $target}] $level
    }
}

# metal3 stub from a group down to its own track, jogged on metal2 at level
proc stub {x y net target level} {
    if {$level ne ""} {
        rect metal3 [expr {$x - 0.165}] $level [expr {$x + 0.165}] $y
        via2 $x $level
        rect metal2 [expr {min($x, $target) - 0.185}] [expr {$level - 0.14}] [expr {max($x, $target) + 0.185}] [expr {$level + 0.14}]
        via2 $target $level
        set x $target
        set y $level
    }
    set yt [track_y $net]
    rect metal3 [expr {$x - 0.165}] [expr {$yt - 0.165}] [expr {$x + 0.165}] $y
    via2 $x $yt
}

# the metal3 pad is drawn tall to meet the minimum area
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Output stubs run on metal4 down to one common end, so that they cross
# the other outputs' tracks two layers apart and all have the same length.
proc output_stub {x y net} {
    global output_bottom stub_x
    lappend stub_x $x
    set yt [track_y $net]
    via3 $x $y
    rect metal4 [expr {$x - 0.17}] $output_bottom [expr {$x + 0.17}] $y
    via3 $x $yt
    via2 $x $yt
}

# dummies tied to vss, full length beside the rows and short at the resistor ends
proc end_dummy {x0} {
    global short_resistor lift
    place $short_resistor [expr {$x0 + 2.0}] [expr {117.98 + $lift}]
    rect metal1 [expr {$x0 + 1.875}] [expr {113.93 + $lift}] [expr {$x0 + 2.125}] [expr {122.85 + $lift}]
}

proc side_dummy {x0} {
    global dummy_resistor resistor_bottom resistor_centre lift
    place $dummy_resistor [expr {$x0 + 2.0}] $resistor_centre
    rect metal1 [expr {$x0 + 1.875}] [expr {$resistor_bottom + 0.03}] [expr {$x0 + 2.125}] [expr {114.0 + $lift}]
}

# one half of the array
set frames {}
set dummies {}
for {set column -1} {$column <= $columns} {incr column} {
    lappend frames [column_x $column]
}
foreach spacer $spacers {
    lappend dummies [expr {[column_x $spacer] - $pitch}]
}
set frames [lsort -real [concat $frames $dummies]]
set left [lindex $frames 0]
set right [expr {[lindex $frames end] + $pitch}]
proc half {row} {
    global blocks name columns pitch left right outputs gates reflect lift resistor_bottom riser_x frames dummies nfet_top nfet_w stub_x
    set reflect $row
    set riser_x($row) {}
    foreach x0 $frames {
        end_dummy $x0
        if {$x0 == $left || $x0 + $pitch == $right || $x0 in $dummies} {side_dummy $x0}
    }
    set stub_x {}
    foreach block $blocks {
        lassign $block start units group branch
        if {$row == 1} {set group [partner $group $branch]}
        set x0 [column_x $start]
        group $x0 $units [string index $group 0] [string index $group 1] $branch $name($row,$start)
    }

    # vss metal4 between output stubs of neighbouring groups
    # The two stubs of one group are 3.32 um apart and belong to one dac,
    # and every dac has the same groups, so they are left unshielded.
    set shield_bottom [index_y 8]
    set stub_top [expr {$nfet_top - $nfet_w(1) - 1.2 + 0.6 + 0.17}]
    set previous ""
    foreach x [lsort -real $stub_x] {
        if {$previous ne "" && $x - $previous > 3.4 && $x - $previous < 7.0} {
            set middle [expr {($x + $previous) / 2.0}]
            rect metal4 [expr {$middle - 0.17}] $shield_bottom [expr {$middle + 0.17}] $stub_top
            via3 $middle $shield_bottom
            via2 $middle $shield_bottom
        }
        set previous $x
    }

    # substrate and well rails
    rect psubdiff $left 0.25 $right 0.75
    rect psubdiffcont $left 0.33 $right 0.67
    rect viali [expr {$left + 0.1}] 0.41 [expr {$right - 0.1}] 0.59
    rect metal1 $left 0.3 $right 0.7
    set tap [expr {$resistor_bottom - 1.0}]
    rect psubdiff $left $tap $right [expr {$tap + 0.42}]
    rect metal1 $left [expr {$tap + 0.06}] $right [expr {$tap + 0.36}]
    # tap contacts between the c1 risers
    foreach x0 [lrange $frames 0 end-1] {
        set pieces [list [expr {$x0 + 2.45}] [expr {$x0 + 5.55}]]
        foreach xr $riser_x($row) {
            lassign $pieces a b
            if {$xr > $a && $xr < $b} {set pieces [list $a [expr {$xr - 0.255}] [expr {$xr + 0.255}] $b]}
        }
        foreach {a b} $pieces {
            rect psubdiffcont [expr {$a + 0.05}] [expr {$tap + 0.08}] [expr {$b - 0.05}] [expr {$tap + 0.34}]
            rect locali $a $tap $b [expr {$tap + 0.42}]
            rect viali [expr {$a + 0.1}] [expr {$tap + 0.12}] [expr {$b - 0.1}] [expr {$tap + 0.3}]
        }
    }
    rect nwell [expr {$left - 0.5}] 1.1 [expr {$right + 0.5}] 3.9
    rect nsubdiff $left 1.3 $right 1.8
    rect nsubdiffcont $left 1.38 $right 1.72
    rect viali [expr {$left + 0.1}] 1.46 [expr {$right - 0.1}] 1.64
    rect metal1 $left 1.35 $right 1.75
    set top [expr {122.6 + $lift}]
    rect psubdiff $left $top $right [expr {$top + 0.5}]
    rect psubdiffcont $left [expr {$top + 0.08}] $right [expr {$top + 0.42}]
    rect viali [expr {$left + 0.1}] [expr {$top + 0.16}] [expr {$right - 0.1}] [expr {$top + 0.34}]
    rect metal1 $left [expr {$top + 0.05}] $right [expr {$top + 0.45}]

    # channel and input tracks
    set channel $outputs
    if {$row == 0} {set channel [concat $outputs $gates]}
    foreach net $channel {
        set y [track_y $net]
        rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    rect metal2 $left [expr {112.1 + $lift}] $right [expr {112.4 + $lift}]
    rect metal2 $left [expr {112.8 + $lift}] $right [expr {113.1 + $lift}]
}

half 0
half 1
set reflect 0

# spines to the port labels, dac a on the left and dac b on the right
proc label_on {net layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $net c $layer
    port make
}

proc spine_pad {x y edge} {
    draw metal2 $x [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
    draw metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    draw metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

set spine_left(a) [expr {$left - 1.0}]
set spine_left(b) [expr {$right + 1.0}]
set spine_step(a) -0.7
set spine_step(b) 0.7
set side_edge(a) $left
set side_edge(b) $right

# output spines on both sides between vss spines, in reverse order on the
# right, so that every output has the same port wiring
set side_order(a) $outputs
set side_order(b) [lreverse $outputs]
set output_top [expr {$half_gap + [index_y 1] + 0.165}]
set shield_top [expr {$half_gap + [index_y 0] + 0.165}]
foreach dac {a b} {
    set shield_x($dac) {}
    for {set slot 0} {$slot < 9} {incr slot} {
        set x [expr {$spine_left($dac) + $spine_step($dac) * $slot}]
        if {$slot % 2 == 0} {
            lappend shield_x($dac) $x
            draw metal3 [expr {$x - 0.17}] [expr {-$shield_top}] [expr {$x + 0.17}] $shield_top
            continue
        }
        set net [lindex $side_order($dac) [expr {$slot / 2}]]
        spine_pad $x [expr {$half_gap + [track_y $net 0]}] $side_edge($dac)
        spine_pad $x [expr {-$half_gap - [track_y $net 1]}] $side_edge($dac)
        draw metal3 [expr {$x - 0.17}] [expr {-$output_top}] [expr {$x + 0.17}] $output_top
        if {[string index $net 1] eq $dac} {label_on $net metal3 $x 0}
    }
    set spine_count($dac) 9
}

# gate ports in one column, dac a on the left and dac b on the right
foreach net $gates {
    set dac [string index $net 0]
    set x [expr {$spine_left($dac) + $spine_step($dac) * $spine_count($dac)}]
    set y $gate_level($net)
    spine_pad $x $y $side_edge($dac)
    draw metal3 [expr {$x - 0.17}] [expr {$y - 0.4}] [expr {$x + 0.17}] [expr {$y + 0.4}]
    label_on $net metal3 $x $y
}
foreach dac {a b} {incr spine_count($dac)}

# input spines on both sides
foreach dac {a b} {
    set edge [expr {$dac eq "a" ? $left : $right}]
    foreach net {inp inn} y [list [expr {$half_gap + 112.25 + $lift}] [expr {$half_gap + 112.95 + $lift}]] {
        set x [expr {$spine_left($dac) + $spine_step($dac) * $spine_count($dac)}]
        incr spine_count($dac)
        foreach yy [list $y [expr {-$y}]] {
            draw metal2 [expr {$x + 0.2 * $spine_step($dac) / abs($spine_step($dac))}] [expr {$yy - 0.15}] $edge [expr {$yy + 0.15}]
            draw via2 [expr {$x - 0.14}] [expr {$yy - 0.14}] [expr {$x + 0.14}] [expr {$yy + 0.14}]
        }
        draw metal3 [expr {$x - 0.17}] [expr {-$y - 0.165}] [expr {$x + 0.17}] [expr {$y + 0.165}]
        if {$dac eq "a"} {label_on $net metal3 $x 0}
    }
}

# supply spines on metal1
set vss_x [expr {$spine_left(a) + $spine_step(a) * $spine_count(a) - 1.0}]
set vdda_x [expr {$spine_left(b) + $spine_step(b) * $spine_count(b) + 1.0}]
foreach y [list 0.5 [expr {$resistor_bottom - 0.79}] [expr {122.85 + $lift}]] {
    set yy [expr {$half_gap + $y}]
    foreach sign {1 -1} {
        draw metal1 $vss_x [expr {$sign * $yy - 0.2}] $left [expr {$sign * $yy + 0.2}]
    }
}
set yy [expr {$half_gap + 1.55}]
foreach sign {1 -1} {
    draw metal1 $right [expr {$sign * $yy - 0.2}] $vdda_x [expr {$sign * $yy + 0.2}]
}
set top [expr {$half_gap + 123.05 + $lift}]
draw metal1 [expr {$vss_x - 1.0}] [expr {-$top}] $vss_x $top
draw metal1 $vdda_x [expr {-$top}] [expr {$vdda_x + 1.0}] $top
label_on vss metal1 [expr {$vss_x - 0.5}] 0
label_on vdda metal1 [expr {$vdda_x + 0.5}] 0

# shield tracks, tied to the vss spine on the left
set shield_right [expr {[lindex $shield_x(b) end] + 0.2}]
foreach index $shields {
    foreach sign {1 -1} {
        set y [expr {$sign * ($half_gap + [index_y $index])}]
        draw metal2 [expr {$vss_x - 0.66}] [expr {$y - 0.15}] $shield_right [expr {$y + 0.15}]
        foreach x [concat $shield_x(a) $shield_x(b)] {
            draw metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
            draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        draw via1 [expr {$vss_x - 0.63}] [expr {$y - 0.13}] [expr {$vss_x - 0.37}] [expr {$y + 0.13}]
    }
}

# Magic refuses diffusion that partly overlaps between subcells, so the
# shared switch diffusions are written as one flat cell
flatten rdac_pair
load rdac_pair
select top cell
lassign [box size] width height
puts [format "array %.2f um by %.2f um" [expr {$width / 200.0}] [expr {$height / 200.0}]]
file mkdir build/layout
gds write build/layout/rdac_pair.gds
quit -noprompt
