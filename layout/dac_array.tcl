# dac_array: common-centroid NMOS mirror array, drawn from the PDK's sg13_hv_nmos generator
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dac_array.tcl

file mkdir build/layout
cd build/layout

# Magic's load reads a cell saved by an earlier run and would draw over it, so start clean.
file delete {*}[glob -nocomplain *.mag]

# Grid
set pitch_x 11.0
set pitch_y 27.5
set cols 8
set rows 8

# Row section, relative to a cell's centre
set bar_lo -12.0
set bar_hi -7.0
set rail_lo 6.9
set rail_hi 7.4
set track_lo 7.6
set track_step 2.0
set track_w 1.5

# Side spines
set vss_left {-26.0 -20.0}
set g_spine {-18.0 -17.0}
set vss_right {95.0 101.0}
set spine_x0 103.0
set spine_gap 0.6

# Return collector over the middle columns, under the 30 um slit limit
set return_x {26.5 50.5}

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# Vias get their metals 0.06 um larger on every side, which covers the endcap rules.
array set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}}

proc rect {layer x1 y1 x2 y2} {
    if {[info exists ::via_metals($layer)]} {
        foreach metal $::via_metals($layer) {
            rect $metal [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        }
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# Devices
proc device {name params} {
    load $name
    box values 0 0 0 0
    sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] \
        {l 0.6 nf 10 guard 0 viagate 0 doports 0} $params]
    save $name
}

# Every device keeps ten fingers of 0.6 um on one diffusion, so the cells look alike to
# the process. The reference cell draws its gates one by one, so that its two middle
# fingers take gref and the eight around them are dummies.
device dac_array_unit {w 12 conn_gates 1}
device dac_array_ref {w 12 conn_gates 0}
device dac_array_pair {w 5.6 m 2 poverlap 1 conn_gates 1}
device dac_array_strand {w 5.6 conn_gates 1 topc 1 botc 0}
device dac_array_spare {w 5.6 conn_gates 1 topc 0 botc 1}

# Group 0 cell: one strand over a dummy strand
load dac_array_single
box values 0 3.295um 0 3.295um
getcell dac_array_strand child 0 0
box values 0 -3.295um 0 -3.295um
getcell dac_array_spare child 0 0
save dac_array_single

load dac_array

proc xc {col} { return [expr {$col * $::pitch_x}] }
proc yc {row} { return [expr {$row * $::pitch_y}] }
proc contact_x {col j} { return [expr {[xc $col] - 4.9 + 0.98 * $j}] }
proc finger_x {col i} { return [expr {[xc $col] - 4.41 + 0.98 * $i}] }
proc track_y {row t} { return [expr {[yc $row] + $::track_lo + $::track_step * $t}] }

proc place {cell col row} {
    box values [snap [xc $col]]um [snap [yc $row]]um [snap [xc $col]]um [snap [yc $row]]um
    getcell $cell child 0 0
}

# Floorplan, bottom row first: group number of a unit, R for the reference, A/B for the
# replica copies (column 0 and 7 hold group 4, columns 1 and 6 the smaller groups)
set plan {
    {A4 A2 4 3 3 4 B0 B4}
    {A4 A2 4 4 4 4 B1 B4}
    {A4 A3 2 4 4 2 B3 B4}
    {A4 A3 3 1 1 3 B3 B4}
    {A4 A3 3 R 0 3 B3 B4}
    {A4 A3 2 4 4 2 B3 B4}
    {A4 A1 4 4 4 4 B2 B4}
    {A4 A0 4 3 3 4 B2 B4}
}

# Channel tracks: the row whose channel carries each net
set tracks {
    0 {d4 d3 ka4 kb0}
    1 {d4 ka2 kb1}
    2 {d2 d4}
    3 {d3 d1}
    4 {d3 d0 dref gref}
    5 {d2 d4 ka3 kb3}
    6 {d4 ka1 kb4}
    7 {d4 d3 ka0 kb2}
}
foreach {row nets} $tracks {
    set t 0
    foreach net $nets { set track($row,$net) $t; incr t }
}

proc track {row net} {
    set y [track_y $row $::track($row,$net)]
    return [list $y [expr {$y + $::track_w}]]
}

# Drain and gate risers up to a channel track
proc riser {x row net {w 0.3}} {
    lassign [track $row $net] lo hi
    rect m2 [expr {$x - $w / 2}] [expr {[yc $row] + 5.0}] [expr {$x + $w / 2}] $hi
    rect via2 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
}

# Source column down into the row's bar
proc sink {x row} {
    set y [yc $row]
    rect m2 [expr {$x - 0.15}] [expr {$y + $::bar_hi - 0.1}] [expr {$x + 0.15}] [expr {$y - 5.7}]
}

proc dummy_cell {col row} {
    place dac_array_unit $col $row
    set y [yc $row]
    for {set j 0} {$j <= 10} {incr j} { sink [contact_x $col $j] $row }
    rect m1 [expr {[xc $col] - 4.5}] [expr {$y + $::bar_hi}] [expr {[xc $col] + 4.5}] [expr {$y - 6.14}]
}

proc gate_bridge {col row bottom} {
    set y [yc $row]
    rect m1 [expr {[xc $col] - 4.5}] [expr {$y + $bottom}] [expr {[xc $col] + 4.5}] [expr {$y + $::rail_lo + 0.1}]
}

proc unit_cell {col row net} {
    place dac_array_unit $col $row
    gate_bridge $col $row 6.14
    for {set j 0} {$j <= 10} {incr j 2} { riser [contact_x $col $j] $row $net }
    for {set j 1} {$j <= 9} {incr j 2} { sink [contact_x $col $j] $row }
}

# Reference: fingers 4 and 5 between sources at contacts 4 and 6, drain at contact 5
proc ref_cell {col row} {
    place dac_array_ref $col $row
    set x [xc $col]
    set y [yc $row]

    # gref from the two middle top pads
    rect m1 [expr {$x - 0.77}] [expr {$y + 6.14}] [expr {$x + 0.77}] [expr {$y + 6.30}]
    rect via1 [expr {$x - 0.75}] [expr {$y + 6.30}] [expr {$x - 0.45}] [expr {$y + 6.60}]
    lassign [track $row gref] lo hi
    rect m2 [expr {$x - 0.75}] [expr {$y + 6.30}] [expr {$x - 0.45}] $hi
    rect via2 [expr {$x - 0.75}] $lo [expr {$x - 0.45}] $hi
    riser $x $row dref

    # dummy fingers: gates, drains and sources on the bar
    rect m1 [expr {$x - 4.69}] [expr {$y + 6.14}] [expr {$x - 1.19}] [expr {$y + 6.30}]
    rect m1 [expr {$x + 1.19}] [expr {$y + 6.14}] [expr {$x + 4.69}] [expr {$y + 6.30}]
    rect m1 [expr {$x - 0.77}] [expr {$y - 6.30}] [expr {$x + 0.77}] [expr {$y - 6.14}]
    rect m1 [expr {$x - 4.69}] [expr {$y + $::bar_hi}] [expr {$x - 1.19}] [expr {$y - 6.14}]
    rect m1 [expr {$x + 1.19}] [expr {$y + $::bar_hi}] [expr {$x + 4.69}] [expr {$y - 6.14}]
    foreach j {0 1 2 3 7 8 9 10} { sink [contact_x $col $j] $row }

    # The reference's own source line leaves on a Metal3 pad over the bar and climbs to the
    # tap point on the return collector (see tap_stack), so the units' bar drop does not
    # reach its source.
    foreach j {4 6} {
        set cx [contact_x $col $j]
        rect m2 [expr {$cx - 0.15}] [expr {$y - 6.65}] [expr {$cx + 0.15}] [expr {$y - 5.7}]
        rect via2 [expr {$cx - 0.15}] [expr {$y - 6.65}] [expr {$cx + 0.15}] [expr {$y - 6.35}]
    }
    rect m3 [expr {$x - 1.13}] [expr {$y - 9.0}] [expr {$x + 1.13}] [expr {$y - 6.35}]
}

# Tap point: the reference's source line climbs from its Metal3 pad to TopMetal1 through a
# hole in the collector's Metal5, 1 um clear of it for the wide-metal spacing, so that it
# joins the return only there.
proc tap_box {col row} {
    set x [xc $col]
    set y [yc $row]
    return [list [expr {$x - 0.9}] [expr {$y - 8.8}] [expr {$x + 0.9}] [expr {$y - 7.0}]]
}

proc tap_stack {col row} {
    foreach via {via3 via4 via5} { rect $via {*}[tap_box $col $row] }
}

# Replica pair: two strands of ten series gates sharing the middle gate contact row. Node j
# is contact j, from the top (ka/kb) at contact 0 to vss at contact 10.
proc pair_cell {col row} {
    place dac_array_pair $col $row
    set y [yc $row]
    gate_bridge $col $row 5.96
    for {set j 0} {$j <= 10} {incr j} {
        set cx [contact_x $col $j]
        rect m2 [expr {$cx - 0.1}] [expr {$y - 5.8}] [expr {$cx + 0.1}] [expr {$y + 5.8}]
    }
    sink [contact_x $col 10] $row
}

# Group 0 copy: one strand over a dummy strand
proc single_cell {col row net} {
    place dac_array_single $col $row
    set y [yc $row]
    gate_bridge $col $row 6.14
    riser [contact_x $col 0] $row $net
    for {set j 0} {$j <= 10} {incr j} { sink [contact_x $col $j] $row }
    set cx [contact_x $col 10]
    rect m2 [expr {$cx - 0.1}] [expr {$y - 0.5}] [expr {$cx + 0.1}] [expr {$y + 0.5}]
    rect m1 [expr {[xc $col] - 4.5}] [expr {$y + $::bar_hi}] [expr {[xc $col] + 4.5}] [expr {$y - 6.14}]
}

# Node straps on Metal4 over a block of pairs, down to each pair through Metal3
proc strap {col rows nodes {top_row ""} {net ""}} {
    set lo [yc [lindex $rows 0]]
    set hi [yc [lindex $rows end]]
    foreach j $nodes {
        set cx [contact_x $col $j]
        foreach row $rows {
            set y [yc $row]
            rect m3 [expr {$cx - 0.21}] [expr {$y - 0.41}] [expr {$cx + 0.21}] [expr {$y + 0.51}]
            rect via2 [expr {$cx - 0.15}] [expr {$y - 0.35}] [expr {$cx + 0.15}] [expr {$y - 0.05}]
            rect via3 [expr {$cx - 0.15}] [expr {$y + 0.15}] [expr {$cx + 0.15}] [expr {$y + 0.45}]
        }
        set top [expr {$hi + 0.45}]
        if {$j == 0 && $top_row ne ""} {
            lassign [track $top_row $net] tlo thi
            if {$thi > $top} { set top $thi }
            if {$tlo - 0.1 < $lo} { set lo [expr {$tlo - 0.1}] }
            rect via3 [expr {$cx - 0.15}] $tlo [expr {$cx + 0.15}] $thi
        }
        rect m4 [expr {$cx - 0.15}] [expr {$lo - 0.35}] [expr {$cx + 0.15}] $top
    }
}

# Cells
for {set row 0} {$row < $rows} {incr row} {
    set line [lindex $plan $row]
    for {set col 0} {$col < $cols} {incr col} {
        set kind [lindex $line $col]
        switch -glob $kind {
            R {
                ref_cell $col $row
                set ref_at [list $col $row]
            }
            [AB]0 {
                set copy [expr {$kind eq "A0" ? "ka0" : "kb0"}]
                single_cell $col $row $copy
            }
            [AB]? { pair_cell $col $row }
            default { unit_cell $col $row d$kind }
        }
    }
}

# Dummy ring
for {set col -1} {$col <= $cols} {incr col} {
    dummy_cell $col -1
    dummy_cell $col $rows
}
for {set row 0} {$row < $rows} {incr row} {
    dummy_cell -1 $row
    dummy_cell $cols $row
}

# Replica blocks: group 4 fills a column, the smaller groups share one
set all_nodes {0 1 2 3 4 5 6 7 8 9}
set inner_nodes {1 2 3 4 5 6 7 8 9}
strap 0 {0 1 2 3 4 5 6 7} $all_nodes 0 ka4
strap 7 {0 1 2 3 4 5 6 7} $all_nodes 6 kb4
strap 1 {2 3 4 5} $all_nodes 5 ka3
strap 6 {2 3 4 5} $all_nodes 5 kb3
strap 1 {0 1} $all_nodes 1 ka2
strap 6 {6 7} $all_nodes 7 kb2
riser [contact_x 1 0] 6 ka1
riser [contact_x 6 0] 1 kb1

# Source bars with their taps, one under every row, fed from both spines
set bar_x0 [lindex $vss_left 0]
set bar_x1 [lindex $vss_right 1]
set ring_x0 [expr {[xc -1] - 5.05}]
set ring_x1 [expr {[xc $cols] + 5.05}]
for {set row -1} {$row <= $rows} {incr row} {
    set y [yc $row]
    rect via1 $bar_x0 [expr {$y + $bar_lo}] $bar_x1 [expr {$y + $bar_hi}]
    rect hvpsd $ring_x0 [expr {$y + $bar_hi - 0.75}] $ring_x1 [expr {$y + $bar_hi - 0.25}]
    rect hvpsc [expr {$ring_x0 + 0.1}] [expr {$y + $bar_hi - 0.65}] [expr {$ring_x1 - 0.1}] [expr {$y + $bar_hi - 0.35}]
}
set spine_lo [expr {[yc -1] + $bar_lo}]
set spine_hi [expr {[yc $rows] + $bar_hi}]
rect via1 [lindex $vss_left 0] $spine_lo [lindex $vss_left 1] $spine_hi
rect via1 [lindex $vss_right 0] $spine_lo [lindex $vss_right 1] $spine_hi

# Return collector
# Metal5 and TopMetal1 over the middle columns take each row's bar current straight up to
# the tap point at the reference, so no unit's return runs the length of a spine.
lassign $return_x ret_x0 ret_x1
set ret_lo [expr {[yc 0] + $bar_lo}]
set ret_hi [expr {[yc [expr {$rows - 1}]] + $bar_hi}]
lassign [tap_box {*}$ref_at] tap_x0 tap_y0 tap_x1 tap_y1
set hole_x0 [expr {$tap_x0 - 1.06}]
set hole_y0 [expr {$tap_y0 - 1.06}]
set hole_x1 [expr {$tap_x1 + 1.06}]
set hole_y1 [expr {$tap_y1 + 1.06}]
rect m6 $ret_x0 $ret_lo $ret_x1 $ret_hi
rect m5 $ret_x0 $ret_lo $ret_x1 $hole_y0
rect m5 $ret_x0 $hole_y1 $ret_x1 $ret_hi
rect m5 $ret_x0 $hole_y0 $hole_x0 $hole_y1
rect m5 $hole_x1 $hole_y0 $ret_x1 $hole_y1

# Bar via stacks
for {set row 0} {$row < $rows} {incr row} {
    set y [yc $row]
    set lo [expr {$y + $bar_lo + 0.1}]
    set hi [expr {$y + $bar_hi - 0.1}]
    set spans [list [list [expr {$ret_x0 + 0.5}] [expr {$ret_x1 - 0.5}]]]
    if {$row == [lindex $ref_at 1]} {
        set spans [list [list [expr {$ret_x0 + 0.5}] [expr {$hole_x0 - 0.6}]] \
            [list [expr {$hole_x1 + 0.6}] [expr {$ret_x1 - 0.5}]]]
    }
    foreach span $spans {
        lassign $span sx0 sx1
        foreach via {via2 via3 via4 via5} { rect $via $sx0 $lo $sx1 $hi }
    }
}
tap_stack {*}$ref_at

# Gate rails: one per row into the g spine. Reference and dummy cells are not bridged.
set rail_x1 [expr {[xc [expr {$cols - 1}]] + 5.05}]
for {set row 0} {$row < $rows} {incr row} {
    set y [yc $row]
    rect m1 [lindex $g_spine 0] [expr {$y + $rail_lo}] $rail_x1 [expr {$y + $rail_hi}]
    rect via1 [lindex $g_spine 0] [expr {$y + $rail_lo}] [lindex $g_spine 1] [expr {$y + $rail_hi}]
    rect via2 [lindex $g_spine 0] [expr {$y + $rail_lo}] [lindex $g_spine 1] [expr {$y + $rail_hi}]
    rect via3 [lindex $g_spine 0] [expr {$y + $rail_lo}] [lindex $g_spine 1] [expr {$y + $rail_hi}]
}
set g_lo [expr {[yc 0] + $rail_lo}]
set g_hi [expr {[yc [expr {$rows - 1}]] + $track_lo + 4 * $track_step}]
rect m4 [lindex $g_spine 0] $g_lo [lindex $g_spine 1] $g_hi

# Drain spines on Metal4, widths by current
set spines {d4 6.0 d3 3.0 d2 1.5 d1 1.0 d0 1.0 dref 1.0
    ka4 0.6 ka3 0.6 ka2 0.6 ka1 0.6 ka0 0.6 kb4 0.6 kb3 0.6 kb2 0.6 kb1 0.6 kb0 0.6}
set x $spine_x0
foreach {net w} $spines {
    set spine($net) [list $x [expr {$x + $w}]]
    set x [expr {$x + $w + $spine_gap}]
}
set array_x1 $x

# Tracks from the first riser to the net's spine (gref to the left edge)
set track_y0 [track_y 0 0]
set track_y1 [expr {[track_y [expr {$rows - 1}] 3] + $track_w}]
foreach {row nets} $tracks {
    foreach net $nets {
        lassign [track $row $net] lo hi
        if {$net eq "gref"} {
            rect m3 $bar_x0 $lo [expr {[xc 3] - 0.45}] $hi
            continue
        }
        set first $cols
        set line [lindex $plan $row]
        for {set col 0} {$col < $cols} {incr col} {
            set kind [lindex $line $col]
            if {"d$kind" eq $net || ($kind eq "R" && $net eq "dref")} {
                set first [expr {min($first, $col)}]
            }
        }
        switch -glob $net {
            ka* { set first [expr {[string index $net 2] == 4 ? 0 : 1}] }
            kb* { set first [expr {[string index $net 2] == 4 ? 7 : 6}] }
        }
        lassign $spine($net) sx0 sx1
        rect m3 [expr {[contact_x $first 0] - 0.3}] $lo $sx1 $hi
        rect via3 $sx0 $lo $sx1 $hi
    }
}
foreach net [dict keys $spines] {
    lassign $spine($net) sx0 sx1
    rect m4 $sx0 $track_y0 $sx1 $track_y1
}

# Ports
set top_y [expr {[yc $rows] + $bar_hi}]
foreach net [dict keys $spines] {
    lassign $spine($net) sx0 sx1
    pin $net metal4 $sx0 [expr {$track_y1 - 1.0}] $sx1 $track_y1
}
pin g metal4 {*}[lindex $g_spine 0] [expr {$g_hi - 1.0}] [lindex $g_spine 1] $g_hi
lassign [track 4 gref] lo hi
pin gref metal3 $bar_x0 $lo [expr {$bar_x0 + 1.0}] $hi
pin vss metal6 {*}[tap_box {*}$ref_at]

save dac_array
gds write dac_array.gds
quit -noprompt
