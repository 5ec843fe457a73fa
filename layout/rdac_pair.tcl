drc off
units internal
snap internal
set pitch 4.0
set columns 126
set half_gap 26.5
set track_pitch 0.5

# device cells
proc device_cell {device changes} {
    set params [sky130::${device}_defaults]
    foreach {key value} $changes {dict set params $key $value}
    box values 0 0 0 0
    magic::gencell sky130::$device scratch {*}$params
    set cell [lindex [cellname list children rdac_pair] end]
    select cell scratch
    delete
    return $cell
}

cellname create rdac_pair
load rdac_pair
set nfet [device_cell sky130_fd_pr__nfet_01v8_lvt {w 1.3 l 0.15 guard 0 topc 0 botc 1 viadrn 0}]
set pfet [device_cell sky130_fd_pr__pfet_01v8_lvt {w 0.65 l 0.35 guard 0 topc 0 botc 1 viadrn 0}]
set resistor [device_cell sky130_fd_pr__res_high_po_0p35 {w 0.35 l 100 guard 0 vias 0}]
set dummy_resistor [device_cell sky130_fd_pr__res_high_po_0p35 {w 0.35 l 100 guard 0}]
set short_resistor [device_cell sky130_fd_pr__res_high_po_0p35 {w 0.35 l 4 guard 0}]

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

# placement map
# Row 0 is filled left to right with pairs, and the partner of every pair
# sits at the point reflection in row 1. The ruler sequence spreads each
# branch along the row and the four (dac, side) groups take turns.
set turns {ap bn an bp}
set pair 0
for {set column 0} {$column < $columns} {incr column} {
    if {$column == 62 || $column == 63} continue
    set group [lindex $turns [expr {$pair % 4}]]
    set index [expr {$pair / 4 + 1}]
    set zeros 0
    while {$index % 2 == 0} {set index [expr {$index / 2}]; incr zeros}
    set branch [expr {5 - $zeros}]
    set slot(0,$column) [list $group $branch]
    set slot(1,[expr {$columns - 1 - $column}]) [list $group $branch]
    incr pair
}
set slot(0,62) {ap 0}
set slot(1,63) {an 0}
set slot(0,63) {bp 0}
set slot(1,62) {bn 0}

# schematic instance names, so that benches can probe each c1
foreach row {0 1} {
    for {set column 0} {$column < $columns} {incr column} {
        lassign $slot($row,$column) group branch
        if {![info exists used($group$branch)]} {set used($group$branch) 0}
        set name($row,$column) x$group${branch}_$used($group$branch)
        incr used($group$branch)
    }
}

# group centroids from the array centre
set resistor_centre 59.38
foreach group {ap an bp bn} {
    for {set branch 0} {$branch < 6} {incr branch} {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        foreach key [array names slot] {
            if {$slot($key) ne [list $group $branch]} continue
            lassign [split $key ,] row column
            set x [expr {($column - 63) * $pitch + 2.0}]
            set y [expr {$half_gap + $resistor_centre}]
            if {$row == 1} {
                set x [expr {-(($columns - 1 - $column) - 63) * $pitch - 2.0}]
                set y [expr {-$y}]
            }
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
            incr count
        }
        puts [format "centroid %s%d units %2d offset x %7.3f um y %7.3f um" \
            $group $branch $count [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
}

# channel tracks, outputs nearest the units
set nets {dap dan dbp dbn}
for {set branch 0} {$branch < 6} {incr branch} {
    foreach dac {a b} {
        lappend nets ${dac}_s$branch ${dac}_s${branch}_b ${dac}_x$branch ${dac}_x${branch}_b
    }
}
set track_index 0
foreach net $nets {
    set track($net) $track_index
    incr track_index
}
proc track_y {net} {
    global track track_pitch
    return [expr {-0.55 - $track_pitch * $track($net)}]
}

# unit, x0 is its left edge
proc unit {x0 dac side branch instance} {
    global nfet pfet resistor
    set gate_s ${dac}_s$branch
    set gate_x ${dac}_x$branch
    if {$side eq "p"} {
        set straight d${dac}p
        set crossed d${dac}n
        set input 112.25
    } else {
        set straight d${dac}n
        set crossed d${dac}p
        set input 112.95
    }

    place $nfet [expr {$x0 + 1.0}] 5.2 1
    place $nfet [expr {$x0 + 3.0}] 5.2
    place $pfet [expr {$x0 + 1.0}] 3.0 1
    place $pfet [expr {$x0 + 3.0}] 3.0
    place $resistor [expr {$x0 + 2.0}] 59.38

    # c1 stays on local interconnect to keep its capacitance down, so the
    # devices are drawn with no metal 1 on their c1 strips
    rect locali [expr {$x0 + 1.135}] 5.855 [expr {$x0 + 2.865}] 6.025
    rect locali [expr {$x0 + 1.235}] 3.355 [expr {$x0 + 2.765}] 3.525
    rect locali [expr {$x0 + 1.915}] 3.355 [expr {$x0 + 2.085}] 7.6
    lassign [at [expr {$x0 + 2.0}] 4.5] x y
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label ${instance}_c1 c locali

    # input riser
    rect viali [expr {$x0 + 1.91}] 109.5 [expr {$x0 + 2.09}] 111.3
    rect metal1 [expr {$x0 + 1.875}] 109.44 [expr {$x0 + 2.125}] 111.36
    rect metal1 [expr {$x0 + 1.84}] 111.1 [expr {$x0 + 2.16}] [expr {$input + 0.13}]
    via1 [expr {$x0 + 2.0}] $input

    # straight and crossed outputs
    foreach {link strip_n strip_p net} [list 0.34 0.895 0.795 $straight 3.66 3.105 3.205 $crossed] {
        set xl [expr {$x0 + $link}]
        rect metal1 [expr {$xl - 0.15}] 2.855 [expr {$xl + 0.15}] 5.3
        rect metal1 [expr {$xl - 0.15}] 5.0 [expr {$x0 + $strip_n}] 5.3
        rect metal1 [expr {$xl - 0.15}] 2.855 [expr {$x0 + $strip_p}] 3.505
        via1 $xl 4.2
        rect metal2 [expr {$xl - 0.15}] 4.0 [expr {$xl + 0.15}] 4.4
        via2 $xl 4.2
        stub $xl 4.2 $net
    }

    # nmos gates
    foreach {xg net} [list 1.0 $gate_s 3.0 $gate_x] {
        set xg [expr {$x0 + $xg}]
        rect metal1 [expr {$xg - 0.17}] 4.3 [expr {$xg + 0.17}] 4.56
        via1 $xg 4.43
        rect metal2 [expr {$xg - 0.16}] 4.245 [expr {$xg + 0.16}] 4.615
        via2 $xg 4.43
        stub $xg 4.43 $net
    }

    # pmos gates, jogged on metal2 to their own stubs
    foreach {xg xs net} [list 1.0 1.67 ${gate_s}_b 3.0 2.33 ${gate_x}_b] {
        set xg [expr {$x0 + $xg}]
        set xs [expr {$x0 + $xs}]
        rect metal1 [expr {$xg - 0.17}] 2.405 [expr {$xg + 0.17}] 2.665
        via1 $xg 2.535
        rect metal2 [expr {min($xg, $xs) - 0.185}] 2.395 [expr {max($xg, $xs) + 0.185}] 2.675
        via2 $xs 2.535
        stub $xs 2.535 $net
    }
}

# metal3 stub from a unit down to its own track
proc stub {x y net} {
    set yt [track_y $net]
    rect metal3 [expr {$x - 0.165}] [expr {$yt - 0.165}] [expr {$x + 0.165}] $y
    via2 $x $yt
}

# dummies tied to vss, full length beside the rows and short at the resistor ends
proc end_dummy {x0} {
    global short_resistor
    place $short_resistor [expr {$x0 + 2.0}] 117.98
    rect metal1 [expr {$x0 + 1.875}] 113.93 [expr {$x0 + 2.125}] 122.85
}

proc side_dummy {x0} {
    global dummy_resistor
    place $dummy_resistor [expr {$x0 + 2.0}] 59.38
    rect metal1 [expr {$x0 + 1.875}] 7.33 [expr {$x0 + 2.125}] 114.0
}

# one half of the array
set left [expr {-64 * $pitch}]
set right [expr {64 * $pitch}]
proc half {row} {
    global slot name columns pitch left right nets reflect
    set reflect $row
    for {set column -1} {$column <= $columns} {incr column} {
        set x0 [expr {($column - 63) * $pitch}]
        end_dummy $x0
        if {$column < 0 || $column >= $columns} {
            side_dummy $x0
            continue
        }
        set key [expr {$row == 0 ? "0,$column" : "1,[expr {$columns - 1 - $column}]"}]
        lassign $slot($key) group branch
        unit $x0 [string index $group 0] [string index $group 1] $branch $name($key)
    }

    # substrate and well rails
    rect psubdiff $left 0.25 $right 0.75
    rect psubdiffcont $left 0.33 $right 0.67
    rect viali $left 0.41 $right 0.59
    rect metal1 $left 0.3 $right 0.7
    rect psubdiff $left 6.3 $right 6.72
    rect metal1 $left 6.36 $right 6.66
    for {set column -1} {$column < $columns} {incr column} {
        set x0 [expr {($column - 63) * $pitch}]
        rect psubdiffcont [expr {$x0 + 2.45}] 6.38 [expr {$x0 + 5.55}] 6.64
        rect locali [expr {$x0 + 2.4}] 6.3 [expr {$x0 + 5.6}] 6.72
        rect viali [expr {$x0 + 2.5}] 6.42 [expr {$x0 + 5.5}] 6.6
    }
    rect nwell [expr {$left - 0.5}] 1.1 [expr {$right + 0.5}] 3.9
    rect nsubdiff $left 1.3 $right 1.8
    rect nsubdiffcont $left 1.38 $right 1.72
    rect viali $left 1.46 $right 1.64
    rect metal1 $left 1.35 $right 1.75
    rect psubdiff $left 122.6 $right 123.1
    rect psubdiffcont $left 122.68 $right 123.02
    rect viali $left 122.76 $right 122.94
    rect metal1 $left 122.65 $right 123.05

    # channel and input tracks
    foreach net $nets {
        set y [track_y $net]
        rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    rect metal2 $left 112.1 $right 112.4
    rect metal2 $left 112.8 $right 113.1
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

set spine_left(a) [expr {$left - 1.0}]
set spine_left(b) [expr {$right + 1.0}]
set spine_step(a) -0.7
set spine_step(b) 0.7
set spine_count(a) 0
set spine_count(b) 0
foreach net $nets {
    set dac [expr {[string index $net 0] eq "d" ? [string index $net 1] : [string index $net 0]}]
    set x [expr {$spine_left($dac) + $spine_step($dac) * $spine_count($dac)}]
    incr spine_count($dac)
    set y [expr {$half_gap + [track_y $net]}]
    set edge [expr {$dac eq "a" ? $left : $right}]
    foreach yy [list $y [expr {-$y}]] {
        draw metal2 $x [expr {$yy - 0.15}] $edge [expr {$yy + 0.15}]
        draw metal2 [expr {$x - 0.2}] [expr {$yy - 0.15}] [expr {$x + 0.2}] [expr {$yy + 0.15}]
        draw metal2 [expr {$x - 0.185}] [expr {$yy - 0.14}] [expr {$x + 0.185}] [expr {$yy + 0.14}]
        draw via2 [expr {$x - 0.14}] [expr {$yy - 0.14}] [expr {$x + 0.14}] [expr {$yy + 0.14}]
    }
    draw metal3 [expr {$x - 0.17}] [expr {-$y - 0.165}] [expr {$x + 0.17}] [expr {$y + 0.165}]
    label_on $net metal3 $x 0
}

# input spines on both sides
foreach dac {a b} {
    set edge [expr {$dac eq "a" ? $left : $right}]
    foreach net {inp inn} y [list [expr {$half_gap + 112.25}] [expr {$half_gap + 112.95}]] {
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
foreach y {0.5 6.51 122.85} {
    set yy [expr {$half_gap + $y}]
    foreach sign {1 -1} {
        draw metal1 $vss_x [expr {$sign * $yy - 0.2}] $left [expr {$sign * $yy + 0.2}]
    }
}
set yy [expr {$half_gap + 1.55}]
foreach sign {1 -1} {
    draw metal1 $right [expr {$sign * $yy - 0.2}] $vdda_x [expr {$sign * $yy + 0.2}]
}
set top [expr {$half_gap + 123.05}]
draw metal1 [expr {$vss_x - 1.0}] [expr {-$top}] $vss_x $top
draw metal1 $vdda_x [expr {-$top}] [expr {$vdda_x + 1.0}] $top
label_on vss metal1 [expr {$vss_x - 0.5}] 0
label_on vdda metal1 [expr {$vdda_x + 0.5}] 0

select top cell
lassign [box size] width height
puts [format "array %.2f um by %.2f um" [expr {$width / 200.0}] [expr {$height / 200.0}]]
file mkdir build/layout
gds write build/layout/rdac_pair.gds
quit -noprompt
