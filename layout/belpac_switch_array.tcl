# belpac switch array layout

# set device sizes, total width in um
set thin_w 88
set thin_l 0.15
set thin_nf 16
set cascode_w 324
set cascode_l 0.5
set cascode_nf 18
set cascode_rows 2
set mim_w 30
set mim_l 30
set mim_columns 8
set mim_rows 14
set chain_mim_columns 2

# list enable cell columns, pfet width and fingers then nfet
# Columns hold M1 and M2, M3 and M6, M4 and M5, M7 and M8, M9 and M10, each pair on one gate.
set enable_columns {
    {0.84 1 0.42 1}
    {12 2 3 1}
    {12 2 3 1}
    {10 2 5 1}
    {42 4 22 2}
}

# set row order and branch lines
set row_order {8 4 9 2 10 5 11 1 12 6 13 3 14 7 15}
set branch_lines {en0 en1 en2 en3}
set unit_pitch 15.5
set column_gap 0.4

# split the n-well between the NOR on vdd and the taper on vdrain
# Wells on different supplies keep 1.27 um apart. Every other unit is mirrored, so neighbours share a well and the row needs one gap a unit.
set well_gap 1.3
set taper_first 3

# set channel track heights
set channel 6.0
set y_rf 1.2
set y_shield 2.05
set y_track 2.1
set y_line {en0 2.8 en1 3.6 en2 4.4 en3 5.2}

# make the output folder
set out build/layout
file mkdir $out

# paint rectangles in um
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layers x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    foreach layer $layers {paint $layer}
}

# paint vias with their metal overlaps
proc contact {vias x1 y1 x2 y2} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach via $vias {
        foreach metal [dict get $metals $via] {
            set dx [expr {$metal in {m3 m4} ? 0.03 : 0}]
            set dy [expr {$metal eq "m5" ? 0 : 0.06}]
            rect $metal [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }
    }
    rect $vias $x1 $y1 $x2 $y2
}

# stack vias on a centred box
proc stack {vias x y {w 0.34} {h 0.34}} {
    contact $vias [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# measure a layer's extent in the loaded cell
proc selected {type x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area $type
    return [lmap v [select bbox] {expr {$v / 200.0}}]
}

# draw a device and join its gate heads
# Every finger is contacted at each gate row (min_allc 0), and where the heads crowd a poly bar merges them.
proc device {kind w l nf contact ring args} {
    set cell [magic::gencell_makecell sky130::$kind w [expr {double($w) / $nf}] l $l nf $nf \
        min_allc 0 {*}$args]
    load $cell
    lassign [selected $contact -500 -500 500 500] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [expr {$x1 + 0.085 + $i * $pitch}]}
    set geometry [dict create cell $cell xs $xs low $y1 high $y2 \
        ring [selected $ring -500 -500 500 500]]
    foreach {side key lower upper} {top topc 0 500 bottom botc -500 0} {
        if {![dict get $args $key]} continue
        lassign [selected pc -500 $lower 500 $upper] hx1 hy1 hx2 hy2
        if {$nf > 1 && $l < 0.26} {
            rect poly [expr {$hx1 - 0.08}] [expr {$hy1 - 0.08}] [expr {$hx2 + 0.08}] [expr {$hy2 + 0.08}]
        }
        rect li [expr {$hx1 - 0.08}] $hy1 [expr {$hx2 + 0.08}] $hy2
        rect m1 [expr {$hx1 - 0.06}] [expr {$hy1 - 0.03}] [expr {$hx2 + 0.06}] [expr {$hy2 + 0.03}]
        dict set geometry $side [list $hx1 [expr {($hy1 + $hy2) / 2}] $hx2]
    }
    return $geometry
}

# place a device by first strip and gate row
proc place {name geometry x y {row ""}} {
    upvar #0 $name device
    set device $geometry
    set ref [expr {$row eq "" ? [dict get $device low] : [lindex [dict get $device $row] 1]}]
    dict set device dx [expr {$x - [lindex [dict get $device xs] 0]}]
    dict set device dy [expr {$y - $ref}]
    getcell [dict get $device cell] child 0 0 parent [um [dict get $device dx]] [um [dict get $device dy]]
}

# read placed coordinates
proc strip {name i} {
    upvar #0 $name device
    return [expr {[lindex [dict get $device xs] $i] + [dict get $device dx]}]
}
proc span {name} {
    upvar #0 $name device
    set dy [dict get $device dy]
    return [list [expr {[dict get $device low] + $dy}] [expr {[dict get $device high] + $dy}]]
}
proc gate {name side} {
    upvar #0 $name device
    lassign [dict get $device $side] x1 y x2
    set dx [dict get $device dx]
    return [list [expr {$x1 + $dx}] [expr {$y + [dict get $device dy]}] [expr {$x2 + $dx}]]
}
proc ring {name} {
    upvar #0 $name device
    lassign [dict get $device ring] x1 y1 x2 y2
    set dx [dict get $device dx]
    set dy [dict get $device dy]
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# extend a gate row to x
proc gate_to {name side x} {
    lassign [gate $name $side] x1 y x2
    rect m1 [expr {min($x - 0.13, $x1)}] [expr {$y - 0.115}] [expr {max($x + 0.13, $x2)}] [expr {$y + 0.115}]
    return $y
}

# drop vias along strips
proc along {name strips vias {width 0.26} {y1 ""} {y2 ""}} {
    lassign [span $name] low high
    if {$y1 eq ""} {set y1 $low}
    if {$y2 eq ""} {set y2 $high}
    set centre [expr {($y1 + $y2) / 2}]
    set y1 [expr {min($y1, $centre - 0.21)}]
    set y2 [expr {max($y2, $centre + 0.21)}]
    foreach i $strips {
        set x [strip $name $i]
        contact $vias [expr {$x - $width / 2}] [expr {$y1 + 0.06}] [expr {$x + $width / 2}] [expr {$y2 - 0.06}]
    }
}

# strap strips to a ring side
proc strap {name strips y} {
    lassign [span $name] low high
    foreach i $strips {
        set x [strip $name $i]
        rect m1 [expr {$x - 0.115}] [expr {$y > $high ? $high : $low}] [expr {$x + 0.115}] $y
    }
}

# list every other strip
proc indices {from to} {
    set list {}
    for {set i $from} {$i <= $to} {incr i 2} {lappend list $i}
    return $list
}

# draw the devices
puts "drawing devices"
set thin [device sky130_fd_pr__nfet_01v8 $thin_w $thin_l $thin_nf ndc psc \
    topc 1 botc 1 viagl 100 viagr 0]
set fingers [expr {$cascode_nf / $cascode_rows}]
set cascode [device sky130_fd_pr__nfet_g5v0d10v5 [expr {$cascode_w / $cascode_rows}] $cascode_l \
    $fingers mvndc mvpsc topc 1 botc 1 viagl 100 viagr 0]
set pfets {}
set nfets {}
foreach column $enable_columns {
    lassign $column pw pnf nw nnf
    lappend pfets [device sky130_fd_pr__pfet_01v8 $pw 0.15 $pnf pdc nsc topc 0 botc 1 viagt 100]
    lappend nfets [device sky130_fd_pr__nfet_01v8 $nw 0.15 $nnf ndc psc topc 1 botc 0 viagb 100]
}

# start the unit cell
puts "drawing one unit"
cellname create belpac_switch_array_unit
load belpac_switch_array_unit

# place enable columns across the channel
set x 0.6
set columns {}
foreach pfet $pfets nfet $nfets {
    set offset 0
    set extent 0
    foreach geometry [list $pfet $nfet] {
        set first [lindex [dict get $geometry xs] 0]
        lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
        set offset [expr {max($offset, $first - $rx1)}]
        set extent [expr {max($extent, $rx2 - $first)}]
    }
    if {[llength $columns] == $taper_first} {set x [expr {$x + $well_gap}]}
    set column [expr {$x + $offset}]
    place p[llength $columns] $pfet $column $channel bottom
    place n[llength $columns] $nfet $column 0 top
    lappend columns $column
    set x [expr {$column + $extent + $column_gap}]
}

# link gates down the channel
foreach column $columns k {0 1 2 3 4} {
    gate_to p$k bottom $column
    gate_to n$k top $column
    rect m1 [expr {$column - 0.13}] 0 [expr {$column + 0.13}] $channel
}

# run column outputs down the channel
foreach k {0 1 2 3 4} column $columns {
    set low [lindex [span n$k] 0]
    set high [lindex [span p$k] 1]
    if {$k == 1} {set high [expr {$y_track + 0.15}]}
    if {$k == 2} {set high [expr {$high - 1.5}]}
    rect m2 [expr {$column + 0.31}] $low [expr {$column + 0.61}] $high
    along n$k 1 via1
}
along p0 1 via1
along p2 1 via1 0.26 "" [expr {[lindex [span p2] 1] - 1.5}]
along p3 1 via1
along p4 {1 3} via1

# route en_b, nor and mid tracks
foreach {from to} {0 1 1 3 3 4} {
    set x2 [lindex $columns $to]
    rect m2 [expr {[lindex $columns $from] + 0.31}] [expr {$y_track - 0.15}] $x2 [expr {$y_track + 0.15}]
    stack via1 $x2 $y_track 0.3 0.3
}

# join the NOR pull-up stack
set y_norp [expr {[lindex [span p2] 1] - 0.6}]
rect m2 [strip p1 1] [expr {$y_norp - 0.15}] [strip p2 2] [expr {$y_norp + 0.15}]
foreach {name i} {p1 1 p2 0 p2 2} {stack via1 [strip $name $i] $y_norp 0.26 0.4}

# join the last inverter's drains
set y_join [expr {[lindex [span p4] 1] - 0.3}]
rect m2 [strip p4 1] [expr {$y_join - 0.15}] [strip p4 3] [expr {$y_join + 0.15}]

# tap rf onto the NOR input
stack {via1 via2} [lindex $columns 2] $y_rf 0.3 0.3

# tie sources and rings to supplies
# The NOR's rings stay under the split between the vdd and vdrain bands, and the first taper ring rises to the vdrain band on first metal.
set vdd_top 0
set vss_bottom 0
set well_low $channel
set nor_top 0
foreach k {0 1 2 3 4} {
    lassign [ring p$k] rx1 ry1 rx2 ry2
    set vdd_top [expr {max($vdd_top, $ry2)}]
    set well_low [expr {min($well_low, $ry1)}]
    if {$k < $taper_first} {set nor_top [expr {max($nor_top, $ry2)}]}
}
set y_split [expr {$nor_top + 0.45}]
# The vdrain band above the split keeps room for its ties even where the taper is no taller than the NOR.
set vdd_top [expr {max($vdd_top, $y_split + 1.5)}]
foreach k {0 1 2 3 4} sources {{0} {0 2} {} {0 2} {0 2 4}} {
    lassign [ring p$k] rx1 ry1 rx2 ry2
    strap p$k $sources [expr {$ry2 - 0.085}]
    set y_tie [expr {$ry2 - 0.085}]
    if {$k >= $taper_first && $y_tie < $y_split + 0.6} {
        set y_tie [expr {$y_split + 0.8}]
        rect m1 [expr {$rx1 + 0.05}] [expr {$ry2 - 0.17}] [expr {$rx1 + 0.35}] [expr {$y_tie + 0.2}]
    }
    stack {via1 via2} [expr {$rx1 + 0.2}] $y_tie
}
foreach k {0 1 2 3 4} sources {{0} {0} {0} {0} {0 2}} {
    lassign [ring n$k] rx1 ry1 rx2 ry2
    strap n$k $sources [expr {$ry1 + 0.085}]
    stack {via1 via2} [expr {$rx1 + 0.18}] [expr {$ry1 + 0.085}] 0.36 0.6
    set vss_bottom [expr {min($vss_bottom, $ry1)}]
}
lassign [ring p[expr {$taper_first - 1}]] - - nor_right
lassign [ring p$taper_first] taper_left
lassign [ring p4] - - taper_right
rect nwell 0 [expr {$well_low - 0.2}] [expr {$nor_right + 0.2}] [expr {$vdd_top + 0.2}]
rect nwell [expr {$taper_left - 0.2}] [expr {$well_low - 0.2}] $unit_pitch [expr {$vdd_top + 0.2}]
set unit_bottom [expr {$vss_bottom - 0.5}]

# place the thin switch and feed its gate
set x_gate [expr {[lindex $columns 4] + 0.46}]
set thin_span [expr {[lindex [dict get $thin xs] end] - [lindex [dict get $thin xs] 0]}]
lassign [dict get $thin ring] rx1 ry1 rx2 ry2
place switch $thin [expr {$x_gate - 0.75 - $thin_span}] [expr {$vdd_top + 1.2 + [dict get $thin low] - $ry1}]
set y_gate_low [gate_to switch bottom [expr {$x_gate + 0.15}]]
set y_gate_high [gate_to switch top [expr {$x_gate + 0.15}]]
rect m2 [expr {$x_gate - 0.15}] [lindex [span p4] 1] [expr {$x_gate + 0.15}] [expr {$y_gate_high + 0.15}]
stack via1 $x_gate $y_gate_low 0.3 0.3
stack via1 $x_gate $y_gate_high 0.3 0.3

# take thin sources to ground from both ends, drains up
lassign [span switch] low high
along switch [indices 0 $thin_nf] {via1 via2} 0.28 $low [expr {$low + 0.6}]
along switch [indices 0 $thin_nf] {via1 via2} 0.28 [expr {$high - 0.6}] $high
along switch [indices 1 $thin_nf] via1
lassign [ring switch] sx1 sy1 sx2 sy2
stack {via1 via2} [expr {$sx1 + 0.085}] [expr {($sy1 + $sy2) / 2}] 0.3 [expr {$sy2 - $sy1 - 1.5}]
set y_mid [expr {$sy2 + 0.9}]
foreach i [indices 1 $thin_nf] {
    set xs [strip switch $i]
    rect m2 [expr {$xs - 0.13}] [lindex [span switch] 0] [expr {$xs + 0.13}] $y_mid
}

# stack the cascode rows
lassign [dict get $cascode ring] cx1 cy1 cx2 cy2
set cascode_span [expr {[lindex [dict get $cascode xs] end] - [lindex [dict get $cascode xs] 0]}]
set x [expr {($sx1 + $sx2 - $cascode_span) / 2}]
set y [expr {$y_mid + 0.9 + [dict get $cascode low] - $cy1}]
set cascodes {}
for {set row 0} {$row < $cascode_rows} {incr row} {
    place cascode$row $cascode $x $y
    lappend cascodes cascode$row
    set y [expr {$y + $cy2 - $cy1 + 0.4}]
}
set cascode_top [lindex [ring [lindex $cascodes end]] 3]

# feed every gate row from vcas risers on third and fourth metal
# Each row lands on a pad of several cuts per via, which keeps the vias well under the gate poly's own resistance.
set x_vcas [expr {[lindex [ring cascode0] 2] + 1.0}]
set vcas_pad_w 1.2
set vcas_pad_h 0.6
set vcas_rows {}
foreach name $cascodes {
    foreach side {bottom top} {
        set y_vcas_top [gate_to $name $side [expr {$x_vcas + $vcas_pad_w / 2 - 0.13}]]
        contact {via1 via2 via3} [expr {$x_vcas - $vcas_pad_w / 2}] [expr {$y_vcas_top - $vcas_pad_h / 2}] \
            [expr {$x_vcas + $vcas_pad_w / 2}] [expr {$y_vcas_top + $vcas_pad_h / 2}]
        lappend vcas_rows $y_vcas_top
    }
}
rect m3 [expr {$x_vcas - 0.3}] [expr {$sy1 + 1.0}] [expr {$x_vcas + 0.3}] [expr {$y_vcas_top + 0.2}]
contact via3 [expr {$x_vcas - 0.2}] [expr {$sy1 + 1.2}] [expr {$x_vcas + 0.2}] [expr {$sy2 - 1.0}]

# tie the cascode rings to the thin ring on first metal
set x_tie [expr {[lindex [ring cascode0] 0] + 0.085}]
rect m1 [expr {$x_tie - 0.125}] [expr {$sy2 - 0.5}] [expr {$x_tie + 0.125}] [expr {$cascode_top - 1.0}]

# join each unit's middle node on second metal
foreach name $cascodes {along $name [indices 0 $fingers] via1}
set drain_high [lindex [span [lindex $cascodes end]] 1]
foreach i [indices 0 $fingers] {
    set xs [strip cascode0 $i]
    rect m2 [expr {$xs - 0.13}] [expr {$y_mid - 0.25}] [expr {$xs + 0.13}] $drain_high
}
set mid_x1 [expr {min([strip switch 1], [strip cascode0 0]) - 0.13}]
set mid_x2 [expr {max([strip switch [expr {$thin_nf - 1}]], [strip cascode0 $fingers]) + 0.13}]
rect m2 $mid_x1 [expr {$y_mid - 0.25}] $mid_x2 [expr {$y_mid + 0.25}]

# lift the drain strips only at their ends
# Over the diffusion a drain strip keeps only the first metal that the generator draws. Second metal on both sides of each gap nearly doubles the drain's coupling to the middle node.
set drain_strips [indices 1 $fingers]
foreach name $cascodes {
    lassign [span $name] low high
    along $name $drain_strips {via1 via2} 0.28 $low [expr {$low + 0.6}]
    along $name $drain_strips {via1 via2} 0.28 [expr {$high - 0.6}] $high
}

# land the drain ends on fourth metal bars
set landings [list [expr {[lindex [ring cascode0] 1] + 0.35}]]
for {set row 1} {$row < $cascode_rows} {incr row} {
    set below [lindex [ring cascode[expr {$row - 1}]] 3]
    set above [lindex [ring cascode$row] 1]
    lappend landings [expr {($below + $above) / 2}]
}
lappend landings [expr {$cascode_top - 0.35}]
set bar_x1 [expr {[strip cascode0 [lindex $drain_strips 0]] - 0.6}]
set bar_x2 [expr {[strip cascode0 [lindex $drain_strips end]] + 0.6}]
foreach y $landings {
    foreach i $drain_strips {
        set xs [strip cascode0 $i]
        contact via3 [expr {$xs - 0.16}] [expr {$y - 0.55}] [expr {$xs + 0.16}] [expr {$y + 0.55}]
    }
    rect m4 $bar_x1 [expr {$y - 0.65}] $bar_x2 [expr {$y + 0.65}]
    contact via4 [expr {$bar_x1 + 0.05}] [expr {$y - 0.65}] [expr {$bar_x2 - 0.05}] [expr {$y + 0.65}]
}
foreach i $drain_strips {
    set xs [strip cascode0 $i]
    foreach name $cascodes landing [lrange $landings 0 end-1] next [lrange $landings 1 end] {
        lassign [span $name] low high
        rect m3 [expr {$xs - 0.19}] [expr {$landing - 0.6}] [expr {$xs + 0.19}] [expr {$low + 0.6}]
        rect m3 [expr {$xs - 0.19}] [expr {$high - 0.6}] [expr {$xs + 0.19}] [expr {$next + 0.6}]
    }
}

# lay the drain bus on the top edge
set bus_low [expr {[lindex $landings 0] - 0.8}]
set bus_high [expr {[lindex $landings end] + 0.8}]
rect m5 0 $bus_low $unit_pitch $bus_high
set ground_top [expr {$bus_low - 2.6}]

# run lines and bands across the unit
rect m3 0 [expr {$y_rf - 0.3}] $unit_pitch [expr {$y_rf + 0.3}]

# shield the RF line from the enable lines with a grounded line
# Without it the en0 line beside the RF line coupled 13 fF into rf_drive, and each en0 edge kicked the NOR bias.
rect m3 0 [expr {$y_shield - 0.2}] $unit_pitch [expr {$y_shield + 0.2}]
rect m2 0.2 0.1 0.5 [expr {$y_shield + 0.15}]
stack via2 0.35 $y_shield 0.3 0.28
stack via2 0.35 0.25 0.3 0.3
foreach {name y} $y_line {rect m3 0 [expr {$y - 0.25}] $unit_pitch [expr {$y + 0.25}]}
rect m3 0 [expr {$channel - 0.1}] $unit_pitch [expr {$y_split - 0.2}]
rect m3 0 [expr {$y_split + 0.2}] $unit_pitch [expr {$vdd_top + 0.3}]
set band_x1 [expr {$sx1 + 0.085 - 0.18}]
set band_x2 [expr {$x_vcas - 0.7}]
rect m3 $band_x1 [expr {$sy1 - 0.3}] $band_x2 [expr {$sy2 + 0.3}]

# spread ground under the enable cells for the MIM's bottom plate
set x_sheet [expr {[lindex [ring n4] 0] - 0.3}]
rect m3 0 $unit_bottom $x_sheet 0.5
rect m3 0 $unit_bottom $unit_pitch [expr {$vss_bottom + 0.6}]

# lay vcas on fourth metal from the MIM up to the riser
# The fourth metal under the enable cells and beside the thin switch carries vcas, so the ground islands are cut out of it.
set island_enable [list 1.0 [expr {$unit_bottom + 4.0}] 5.0 [expr {$unit_bottom + 8.0}]]
set island_thin [list [expr {$band_x1 + 0.3}] [expr {$sy1 - 0.1}] [expr {$band_x2 - 0.3}] [expr {$sy2 + 0.1}]]
set vcas_top [expr {[lindex $landings 0] - 1.65}]
rect m4 0 $unit_bottom $unit_pitch $vcas_top
rect m4 [expr {$x_vcas - $vcas_pad_w / 2 - 0.03}] [expr {$vcas_top - 0.5}] \
    [expr {$x_vcas + $vcas_pad_w / 2 + 0.03}] [expr {$y_vcas_top + $vcas_pad_h / 2 + 0.06}]
foreach island [list $island_enable $island_thin] {
    lassign $island x1 y1 x2 y2
    box values [um [expr {$x1 - 0.5}]] [um [expr {$y1 - 0.5}]] [um [expr {$x2 + 0.5}]] [um [expr {$y2 + 0.5}]]
    erase m4
    contact via3 $x1 $y1 $x2 $y2
    contact via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$x2 - 0.1}] [expr {min($y2 - 0.2, $ground_top - 0.15)}]
}

# cover enable and thin with ground
rect m5 0 $unit_bottom $unit_pitch $ground_top

# place units and tap their enable lines
puts "placing [llength $row_order] units"
cellname create belpac_switch_array
load belpac_switch_array
set units [llength $row_order]
set length [expr {$units * $unit_pitch}]
proc unit_x {slot x} {
    set x0 [expr {$slot * $::unit_pitch}]
    return [expr {$slot % 2 ? $x0 + $::unit_pitch - $x : $x0 + $x}]
}
foreach unit $row_order slot [lsearch -all $row_order *] {
    if {$slot % 2} {
        getcell belpac_switch_array_unit h child 0 0 parent [um [unit_x $slot 0]] 0um
    } else {
        getcell belpac_switch_array_unit child 0 0 parent [um [unit_x $slot 0]] 0um
    }
    set line [lindex $branch_lines [expr {int(log($unit) / log(2))}]]
    stack {via1 via2} [unit_x $slot [lindex $columns 0]] [dict get $y_line $line] 0.3 0.3
}

# add the vcas MIM below the enable cells
puts "drawing the vcas MIM"
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l \
    nx $mim_columns ny $mim_rows]
load $mim
lassign [selected mimcc -5000 -5000 5000 5000] mx1 my1 mx2 my2
lassign [selected m3 -5000 -5000 5000 5000] bx1 by1 bx2 by2
lassign [selected m4 -5000 -5000 5000 5000] fx1 fy1 fx2 fy2
load belpac_switch_array
set mim_dx [expr {$length / 2 - ($bx1 + $bx2) / 2}]
set mim_dy [expr {$unit_bottom - 4.5 - $fy2}]
getcell $mim child 0 0 parent [um $mim_dx] [um $mim_dy]
set mim_left [expr {$bx1 + $mim_dx}]
set mim_right [expr {$bx2 + $mim_dx}]
set mim_bottom [expr {$by1 + $mim_dy}]
rect m3 0 [expr {$by2 + $mim_dy - 0.5}] $length [expr {$unit_bottom + 0.3}]

# join top plates to the fifth metal
# Vias to the fifth metal sit between the MIM rows, because Magic cannot stack a via4 on a MIM contact.
set plate_w [expr {$mim_w - 0.4}]
set plate_l [expr {$mim_l - 0.4}]
set pitch_x [expr {($mx2 - $mx1 - $plate_w) / max(1, $mim_columns - 1)}]
set pitch_y [expr {($my2 - $my1 - $plate_l) / max(1, $mim_rows - 1)}]
for {set i 0} {$i < $mim_columns} {incr i} {
    set px [expr {$mx1 + $mim_dx + $i * $pitch_x}]
    rect m4 $px [expr {$my1 + $mim_dy}] [expr {$px + $plate_w}] [expr {$my2 + $mim_dy}]
    for {set j 1} {$j < $mim_rows} {incr j} {
        set py [expr {$my1 + $mim_dy + $j * $pitch_y}]
        rect via4 [expr {$px + 0.5}] [expr {$py - $pitch_y + $plate_l + 0.05}] \
            [expr {$px + $plate_w - 0.5}] [expr {$py - 0.05}]
    }
}
set plate_top [expr {$unit_bottom - 1.6}]
rect m5 $mim_left $mim_bottom $mim_right $plate_top

# drop the plate onto the vcas sheet above the MIM
# The MIM's own fourth metal along its top edge is its bottom plate, so the sheet stops short of it.
rect m4 0 [expr {$fy2 + $mim_dy + 0.4}] $length $unit_bottom
contact via4 0.5 [expr {$fy2 + $mim_dy + 0.6}] [expr {$length - 0.5}] [expr {$plate_top - 0.3}]

# add the chain supply's MIM left of the vcas MIM
# Its top plates leave on fourth metal to the left, because the generator's bottom-plate contact lines its right and top edges.
puts "drawing the vdrain MIM"
set chain_mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l \
    nx $chain_mim_columns ny $mim_rows]
load $chain_mim
lassign [selected mimcc -5000 -5000 5000 5000] cx1 cy1 cx2 cy2
lassign [selected m3 -5000 -5000 5000 5000] dx1 dy1 dx2 dy2
load belpac_switch_array
set chain_dx [expr {$mim_left - 3.0 - $dx2}]
getcell $chain_mim child 0 0 parent [um $chain_dx] [um $mim_dy]
set chain_left [expr {$dx1 + $chain_dx}]
set x_strap [expr {$chain_left - 4.0}]
rect m3 $chain_left [expr {$dy2 + $mim_dy - 0.5}] $mim_left [expr {$unit_bottom + 0.3}]

# join its columns on fifth metal, as for the vcas MIM
set chain_pitch_x [expr {($cx2 - $cx1 - $plate_w) / max(1, $chain_mim_columns - 1)}]
for {set i 0} {$i < $chain_mim_columns} {incr i} {
    set px [expr {$cx1 + $chain_dx + $i * $chain_pitch_x}]
    rect m4 $px [expr {$cy1 + $mim_dy}] [expr {$px + $plate_w}] [expr {$cy2 + $mim_dy}]
    for {set j 1} {$j < $mim_rows} {incr j} {
        set py [expr {$cy1 + $mim_dy + $j * $pitch_y}]
        rect via4 [expr {$px + 0.5}] [expr {$py - $pitch_y + $plate_l + 0.05}] \
            [expr {$px + $plate_w - 0.5}] [expr {$py - 0.05}]
    }
}
rect m5 $chain_left $mim_bottom [expr {$dx2 + $chain_dx}] [expr {$cy2 + $mim_dy}]
rect m4 $x_strap [expr {$cy1 + $mim_dy}] [expr {$cx1 + $chain_dx + 0.5}] [expr {$cy2 + $mim_dy}]

# climb to the vdrain band at the row's left end
rect m4 $x_strap [expr {$cy1 + $mim_dy}] [expr {$x_strap + 3.0}] [expr {$vdd_top + 0.3}]
rect m4 $x_strap [expr {$y_split + 0.2}] -0.4 [expr {$vdd_top + 0.3}]
rect m3 $x_strap [expr {$y_split + 0.2}] 0 [expr {$vdd_top + 0.3}]
contact via3 [expr {$x_strap + 0.3}] [expr {$y_split + 0.5}] -0.7 [expr {$vdd_top}]

# label ports on patches of metal
proc port {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
port rf metal3 0.5 $y_rf
foreach {name y} $y_line {port $name metal3 0.5 $y}
port vdd metal3 0.5 [expr {($channel + $y_split) / 2}]
port vdrain metal3 0.5 [expr {($y_split + $vdd_top) / 2}]
port vss metal5 [expr {$length / 2}] [expr {$ground_top - 0.25}]
port drain metal5 [expr {$length / 2}] [expr {$bus_high - 0.25}]
port vcas metal5 [expr {$length / 2}] [expr {$plate_top - 0.25}]

# label each unit's middle node
foreach unit $row_order slot [lsearch -all $row_order *] {
    port mid${unit} metal2 [unit_x $slot [expr {($mid_x1 + $mid_x2) / 2}]] $y_mid
}

# read the kit's high-end sheet and contact resistances
# The tech file lists typical, high and low variants, and the largest is the high end.
proc kit_high {pattern} {
    set tech [open $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set values [lmap {- value} [regexp -all -inline -line $pattern [read $tech]] {set value}]
    close $tech
    if {[llength $values] < 2} {error "no corner values for $pattern in the tech file"}
    return [expr {[tcl::mathfunc::max {*}$values] / 1000.0}]
}
proc sheet {layer} {
    return [kit_high "^\\s*resist \\($layer\\)/\\w+\\s+(\\d+)"]
}
proc cut_ohm {via} {
    return [kit_high "^\\s*contact $via\\s+(\\d+)"]
}

# count the cuts that fill a via box, by the kit's border, size and spacing
proc cuts {w h border size space} {
    set across [expr {int(($w - 2 * $border + $space) / ($size + $space) + 1e-6)}]
    set down [expr {int(($h - 2 * $border + $space) / ($size + $space) + 1e-6)}]
    return [expr {max(1, $across) * max(1, $down)}]
}
set half [expr {($units - 1) / 2 * $unit_pitch}]

# take the drain bus from the row's centre port to the farthest unit
set drain_squares [expr {$half / ($bus_high - $bus_low)}]
set drain_ohm [expr {[sheet allm5] * $drain_squares}]

# take the source return likewise on the fifth metal
set source_squares [expr {$half / ($ground_top - $unit_bottom)}]
set source_ohm [expr {[sheet allm5] * $source_squares}]

# take the vcas plate likewise, then its fourth metal up to the risers
# The plate counts no taller than the run it feeds, since current spreads about that far.
# Under the enable cells the sheet loses the ground islands, and beside the thin switch only the two gaps are left.
lassign $island_enable ex1 ey1 ex2 ey2
lassign $island_thin tx1 ty1 tx2 ty2
set enable_width [expr {$units * ($unit_pitch - ($ex2 - $ex1 + 1.0))}]
set thin_width [expr {$units * ($unit_pitch - ($tx2 - $tx1 + 1.0))}]
set vcas_sheet_ohm [expr {[sheet allm5] * $half / min($plate_top - $mim_bottom, $half) \
    + [sheet allm4] * (($ty1 - 0.5 - $unit_bottom) / $enable_width + ($sy2 - 1.0 - $ty1 + 0.5) / $thin_width)}]

# add each unit's riser and gate-row vias, the units in parallel
# The fourth-metal riser runs from the sheet to the mean gate row, and the rows sit in parallel at its end.
set pad_w [expr {$vcas_pad_w}]
set pad_h [expr {max($vcas_pad_h, 0.4)}]
set row_ohm [expr {[cut_ohm m2c] / [cuts $pad_w $pad_h 0.055 0.15 0.17] \
    + [cut_ohm m3c] / [cuts $pad_w $pad_h 0.04 0.2 0.2] + [cut_ohm via3] / [cuts $pad_w $pad_h 0.06 0.2 0.2]}]
set riser_length [expr {[tcl::mathop::+ {*}$vcas_rows] / [llength $vcas_rows] - $vcas_top}]
set riser_ohm [expr {[sheet allm4] * $riser_length / $pad_w + $row_ohm / [llength $vcas_rows]}]
set vcas_ohm [expr {$vcas_sheet_ohm + $riser_ohm / $units}]

# estimate gate resistance per unit
# A finger fed at both ends gives a twelfth of its poly, and each gate bar adds a sixth of its first metal.
set poly [sheet allpolynonres]
set bar [expr {[sheet allm1] / 0.23 / 6}]
set thin_gate_ohm [expr {$poly * $thin_w / $thin_nf / $thin_l / 12 / $thin_nf + $bar * $thin_span / 2}]
set cascode_gate_ohm [expr {$poly * $cascode_w / $cascode_nf / $cascode_l / 12 / $cascode_nf \
    + $bar * $cascode_span / 2 / $cascode_rows}]

foreach {name value} [list drain_bus_squares $drain_squares source_return_squares $source_squares \
        drain_bus_ohm $drain_ohm source_return_ohm $source_ohm \
        vcas_sheet_ohm $vcas_sheet_ohm vcas_unit_riser_ohm $riser_ohm vcas_line_ohm $vcas_ohm thin_gate_ohm $thin_gate_ohm cascode_gate_ohm $cascode_gate_ohm \
        width_um [expr {max($mim_right, $length) - min($x_strap, 0)}] height_um [expr {$bus_high - $mim_bottom}]] {
    puts [format "%s = %.4g" $name $value]
}

# write the core
puts "writing $out/belpac_switch_array.gds"
gds write $out/belpac_switch_array.gds
quit -noprompt
