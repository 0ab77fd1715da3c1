
set top ft_vsdg
snap internal
drc off
cellname create $top
load $top

proc um {value} { return [expr {int(round($value * 200.0))}] }

set track_pitch [um 1.6]
set spine_pitch [um 3.0]
set clearance [um 0.8]
set device_gap [um 1.5]

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# device cells and their terminals

proc read_rects {file} {
    set rects [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $rects
}

proc center {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# cell, bounding box and terminals {role x y direction}
proc device_cell {kind params} {
    global top device_cells
    set key "$kind $params"
    if {[info exists device_cells($key)]} { return $device_cells($key) }
    set cell [magic::gencell_makecell sky130::$kind {*}$params]
    load $cell
    save $cell
    load $top
    set rects [read_rects $cell.mag]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} { continue }
        foreach rect $list {
            set x1 [expr {min($x1, [lindex $rect 0])}]
            set y1 [expr {min($y1, [lindex $rect 1])}]
            set x2 [expr {max($x2, [lindex $rect 2])}]
            set y2 [expr {max($y2, [lindex $rect 3])}]
        }
    }
    set terminals {}
    if {[string match *fet* $kind]} {
        set contacts {}
        foreach layer {ndiffc pdiffc} {
            if {[dict exists $rects $layer]} { set contacts [concat $contacts [dict get $rects $layer]] }
        }
        set contacts [lsort -integer -index 0 $contacts]
        lassign [center [lindex $contacts 0]] dx dy
        lassign [center [lindex $contacts 1]] sx sy
        lappend terminals [list D $dx $dy down] [list S $sx $sy down]
        set gate [lindex [dict get $rects polycont] 0]
        lappend terminals [list G [lindex [center $gate] 0] [expr {[lindex $gate 3] + [um 0.13]}] up]
        set ring [lindex [lsort -integer -index 0 [dict get $rects metal1]] 0]
        lappend terminals [list B [expr {[lindex $ring 0] + [um 0.115]}] $dy down]
    } elseif {[string match *res* $kind]} {
        set ends [lsort -integer -index 1 [dict get $rects xpolycontact]]
        lassign [center [lindex $ends 0]] ax ay
        lassign [center [lindex $ends 1]] bx by
        lappend terminals [list A $ax $ay down] [list Z $bx $by up]
        set ring [lindex [lsort -integer -index 0 [dict get $rects metal1]] 0]
        lappend terminals [list B [expr {[lindex $ring 0] + [um 0.115]}] $ay down]
    } else {
        set plate [lindex [dict get $rects mimcapcontact] 0]
        lappend terminals [list T [lindex [center $plate] 0] [expr {[lindex $plate 3] - [um 1]}] up]
        set strip [lindex [dict get $rects via3] 0]
        lappend terminals [list M [lindex [center $strip] 0] [expr {[lindex $strip 1] + [um 0.5]}] down]
    }
    set device_cells($key) [list $cell [list $x1 $y1 $x2 $y2] $terminals]
    return $device_cells($key)
}

proc nfet {w l} { return [list sky130_fd_pr__nfet_01v8 [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 100]] }
proc pfet {w l} { return [list sky130_fd_pr__pfet_01v8 [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 100]] }
proc lvt {w l} { return [list sky130_fd_pr__pfet_01v8_lvt [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 100]] }
proc mim {w l} { return [list sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] }
proc poly {l} { return [list sky130_fd_pr__res_high_po_1p41 [list w 1.41 l $l guard 1 viagl 100]] }

# row entries
# Every device keeps the schematic's single finger, because the models bin on finger width.
set rows {}
set row {}
proc add {device nets {at ""} {flip 0}} {
    global row
    lappend row [list $device $nets $at $flip]
}
proc end_row {{align center}} {
    global rows row row_align
    lappend rows $row
    lappend row_align $align
    set row {}
}
proc mos {d g s b} { return [list D $d G $g S $s B $b] }

# ramp columns
# Each column is a translated copy of the others, spines included, so that the ramp
# nodes carry the same wiring.
set pitch 72
set ramps {m ra rampm vgr vcr a ra rampa vgr vcr b rb rampb vgr vcr d rb rampd vdd vdd}
add [mim 14 14] {T vss M vss} 0
set column 1
foreach {name rel ramp gate cascode} $ramps {
    add [mim 14 14] [list T $ramp M vss] [expr {$column * $pitch}]
    set ramp_spine($ramp) [expr {$column * $pitch - 1.5}]
    incr column
}
add [mim 14 14] {T vss M vss} [expr {$column * $pitch}]
end_row

add [pfet 8 1] [mos vdd vdd vdd vdd] 0
set column 1
foreach {name rel ramp gate cascode} $ramps {
    add [pfet 8 1] [mos src$name $gate vdd vdd] [expr {$column * $pitch}]
    add [pfet 8 0.5] [mos $ramp $cascode src$name vdd]
    incr column
}
add [pfet 8 1] [mos vdd vdd vdd vdd] [expr {$column * $pitch}]
end_row

set column 1
foreach {name rel ramp gate cascode} $ramps {
    add [nfet 2 0.15] [mos $ramp rst$name vss vss] [expr {$column * $pitch}]
    add [pfet 2 0.15] [mos rst$name $rel vdd vdd]
    add [nfet 1 0.15] [mos rst$name $rel vss vss]
    incr column
}
end_row

# comparators
# The sense inverter and the second buffer are flipped, so that each stage meets the
# next one in a single channel.
set column 1
foreach {name plus minus} {m rampm vth a rampa vtha b rampb vthb} {
    add [lvt 24 0.35] [mos fp$name $plus tail$name tail$name] [expr {$column * $pitch}]
    add [lvt 24 0.35] [mos fm$name $minus tail$name tail$name]
    add [pfet 60 1] [mos tail$name vbp vdd vdd]
    add [nfet 28 1] [mos fp$name vbn vss vss]
    add [nfet 28 1] [mos fm$name vbn vss vss]
    set ramp_spine(fp$name) [expr {$column * $pitch - 3.0}]
    set ramp_spine(fm$name) [expr {$column * $pitch - 4.5}]
    incr column
}
end_row

set column 1
foreach {name out} {m tck a fa b fb} {
    add [nfet 3 0.5] [mos dio$name vcn fp$name vss] [expr {$column * $pitch}]
    add [pfet 4 0.5] [mos dio$name dio$name vdd vdd]
    add [pfet 4 0.5] [mos o$name dio$name vdd vdd]
    add [nfet 3 0.5] [mos o$name vcn fm$name vss]
    add [nfet 0.5 0.15] [mos o$name pwrb vss vss]
    add [nfet 1 0.15] [mos clps$name ob$name o$name vss]
    add [pfet 0.84 0.5] [mos ob$name o$name vdd vdd] "" 1
    add [nfet 0.84 0.5] [mos ob$name o$name vss vss] "" 1
    add [pfet 2 0.18] [mos clps$name pwrb vdd vdd]
    add [pfet 1 0.18] [mos ob2$name ob$name vdd vdd]
    add [nfet 0.5 0.15] [mos ob2$name ob$name vss vss]
    add [pfet 1 0.18] [mos ob3$name ob2$name vdd vdd] "" 1
    add [nfet 0.5 0.15] [mos ob3$name ob2$name vss vss] "" 1
    add [pfet 4 0.18] [mos $out ob3$name vdd vdd]
    add [nfet 2 0.15] [mos $out ob3$name vss vss]
    incr column
}
end_row

# threshold loads and base currents
add [poly 41] {A vss Z vss B vss}
add [poly 41] {A vss Z vth B vss}
add [poly 41] {A vss Z vtha B vss}
add [poly 41] {A vss Z vthb B vss}
add [poly 41] {A vss Z vss B vss}
foreach {base out} {b vth ba vtha bb vthb} {
    add [pfet 20 1] [mos $base vbp vdd vdd]
    add [pfet 20 0.5] [mos $out vcp $base vdd]
}
end_row

# group steering
# It sits beside the threshold loads to keep vth and vtha short.
foreach group {0 1 2 3 4 5 6} width {0.5 1 2 4 8 16 32} switch {0.42 0.42 0.42 0.42 0.5 1 2} {
    add [pfet $width 0.15] [mos g$group vbc s$group vdd]
    add [nfet $switch 0.15] [mos g$group q$group vth vss]
    add [pfet [expr {2 * $switch}] 0.15] [mos g$group xb$group vth vdd]
    add [nfet $switch 0.15] [mos g$group xb$group vss vss]
}
end_row bottom

foreach group {0 1 2 3 4 5 6 7} width {0.5 1 2 4 8 16 32 0.5} switch {0.42 0.42 0.42 0.42 0.5 1 2 0.42} {
    add [pfet $width 0.15] [mos ga$group vbc sa$group vdd]
    add [nfet $switch 0.15] [mos ga$group vdd vtha vss]
    add [pfet [expr {2 * $switch}] 0.15] [mos ga$group vss vtha vdd]
    add [nfet $switch 0.15] [mos ga$group vss vss vss]
}
end_row bottom

# code latch
add [pfet 4 0.25] [mos latb lat vdd vdd]
add [nfet 2 0.15] [mos latb lat vss vss]
add [pfet 4 0.25] [mos latt latb vdd vdd]
add [nfet 2 0.15] [mos latt latb vss vss]
end_row
foreach bit {0 1 2 3 4 5 6} {
    add [nfet 0.42 0.15] [mos x$bit latt d$bit vss]
    add [pfet 0.42 0.25] [mos x$bit latb d$bit vdd]
    add [pfet 0.42 0.25] [mos xb$bit x$bit vdd vdd]
    add [pfet 0.42 0.25] [mos xb$bit pwr vdd vdd]
    add [nfet 0.42 0.15] [mos xb$bit x$bit n$bit vss]
    add [nfet 0.42 0.15] [mos n$bit pwr vss vss]
    add [pfet 0.42 0.25] [mos xf$bit xb$bit vdd vdd]
    add [nfet 0.42 0.15] [mos xf$bit xb$bit vss vss]
    add [nfet 0.42 0.15] [mos x$bit latb xf$bit vss]
    add [pfet 0.42 0.25] [mos x$bit latt xf$bit vdd]
    add [pfet 1 0.25] [mos q$bit xb$bit vdd vdd]
    add [nfet 0.5 0.15] [mos q$bit xb$bit vss vss]
    end_row
}

# unit array
# Opposite sites are dealt from the centre outward to the group furthest behind its share.
set columns 32
set lines 8
set groups {}
foreach count {2 4 8 16 32 64} bit {1 2 3 4 5 6} {
    lappend groups s$bit [expr {$count / 2}] sa$bit [expr {$count / 2}]
}
set pairs {}
for {set i 0} {$i < $lines} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        if {$i * $columns + $j < ($lines - 1 - $i) * $columns + ($columns - 1 - $j)} {
            lappend pairs [list [expr {hypot(($i - ($lines - 1) / 2.0) * 1.4, $j - ($columns - 1) / 2.0)}] $i $j]
        }
    }
}
set pairs [lsort -real -index 0 $pairs]
set singles {s0 sa0 sa7 vdd}
foreach pair [lrange $pairs 0 1] {
    lassign $pair radius i j
    set site($i,$j) [lindex $singles 0]
    set site([expr {$lines - 1 - $i}],[expr {$columns - 1 - $j}]) [lindex $singles 1]
    set singles [lrange $singles 2 end]
}
foreach {net count} $groups { set dealt($net) 0 }
foreach pair [lrange $pairs 2 end] {
    lassign $pair radius i j
    set best ""
    set best_share 2.0
    foreach {net count} $groups {
        set share [expr {double($dealt($net)) / $count}]
        if {$share < $best_share} { set best $net; set best_share $share }
    }
    incr dealt($best)
    set site($i,$j) $best
    set site([expr {$lines - 1 - $i}],[expr {$columns - 1 - $j}]) $best
}
for {set i -1} {$i <= $lines} {incr i} {
    for {set j -1} {$j <= $columns} {incr j} {
        if {[info exists site($i,$j)] && $site($i,$j) ne "vdd"} {
            add [pfet 1 2] [mos $site($i,$j) vbu vdd vdd]
        } else {
            add [pfet 1 2] [mos vdd vdd vdd vdd]
        }
    }
    end_row
}

# placement
# A row aligned at the bottom keeps the lower drops short beside a tall device.
set placed {}
set row_index 0
foreach row $rows {
    set cells {}
    set bottom 0
    foreach entry $row {
        lassign $entry device nets at flip
        lassign [device_cell {*}$device] cell bbox terminals
        if {$flip} {
            set bbox [list [lindex $bbox 0] [expr {-[lindex $bbox 3]}] [lindex $bbox 2] [expr {-[lindex $bbox 1]}]]
            set terminals [lmap terminal $terminals {
                lassign $terminal role tx ty direction
                list $role $tx [expr {-$ty}] [expr {$direction eq "up" ? "down" : "up"}]
            }]
        }
        set bottom [expr {min($bottom, [lindex $bbox 1])}]
        lappend cells [list $cell $bbox $terminals]
    }
    set x 0
    set low 0
    set high 0
    set gap $clearance
    set items {}
    set after_tall 0
    foreach entry $row placed_cell $cells {
        lassign $entry device nets at flip
        lassign $placed_cell cell bbox terminals
        set shift [expr {[lindex $row_align $row_index] eq "bottom" ? $bottom - [lindex $bbox 1] : 0}]
        if {$at ne ""} { set x [expr {max($x, [um $at])}] }
        if {[lindex $device 0] eq "sky130_fd_pr__cap_mim_m3_1"} { set gap [um 1.8] }
        set low [expr {min($low, [lindex $bbox 1] + $shift)}]
        set high [expr {max($high, [lindex $bbox 3] + $shift)}]
        set origin [expr {$x - [lindex $bbox 0]}]
        set drops {}
        foreach terminal $terminals {
            lassign $terminal role tx ty direction
            set net [dict get $nets $role]
            lappend drops [list $net $direction [expr {$origin + $tx}] [expr {$ty + $shift}]]
            dict set reached $net $row_index 1
        }
        lappend items [list $device $cell $origin $drops $flip $shift]
        # a tall gate beside a small device's drops couples to them, so keep it further off
        set tall [expr {[lindex $bbox 3] - [lindex $bbox 1] > [um 10]}]
        set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + ($tall || $after_tall ? 3 : 1) * $device_gap}]
        set after_tall $tall
    }
    lappend placed [list $items $low $high $gap $x]
    incr row_index
}

# spines inside the rows
set quiet {vss vdd vbp vbn vcn vcp vbu vbc pwr pwrb}
set supply {vss vdd pwr pwrb}
set row_index 0
foreach entry $placed {
    foreach item [lindex $entry 0] {
        foreach drop [lindex $item 3] {
            lassign $drop net direction px
            dict lappend stub_x $net $px
            dict set directions $net $row_index $direction 1
        }
    }
    incr row_index
}
set inner_x [dict create]
set used_x [dict create]
proc span_rows {net} {
    global reached
    set rows_of [lsort -integer [dict keys [dict get $reached $net]]]
    set span {}
    for {set r [lindex $rows_of 0]} {$r <= [lindex $rows_of end]} {incr r} { lappend span $r }
    return $span
}
proc claim {net x} {
    global inner_x used_x
    dict set inner_x $net $x
    foreach r [span_rows $net] { dict lappend used_x $r $x }
}
proc free {net x} {
    global used_x spine_pitch
    foreach r [span_rows $net] {
        if {![dict exists $used_x $r]} { continue }
        foreach u [dict get $used_x $r] {
            if {abs($u - $x) < $spine_pitch} { return 0 }
        }
    }
    return 1
}
foreach net [lsort [array names ramp_spine]] { claim $net [um $ramp_spine($net)] }
foreach net [lsort [dict keys $reached]] {
    if {$net in $quiet || [dict exists $inner_x $net]} { continue }
    set rows_of [lsort -integer [dict keys [dict get $reached $net]]]
    set count [llength $rows_of]
    if {[lindex $rows_of end] - [lindex $rows_of 0] > 4} { continue }
    if {$count == 1 && [dict size [dict get $directions $net [lindex $rows_of 0]]] < 2} { continue }
    set sx [tcl::mathfunc::min {*}[dict get $stub_x $net]]
    while {![free $net $sx]} { incr sx $spine_pitch }
    claim $net $sx
}

set row_index 0
foreach entry $placed {
    lassign $entry items low high gap
    set reach [dict create]
    foreach item $items {
        foreach drop [lindex $item 3] {
            lassign $drop net direction px
            dict lappend reach $net [list $direction $px]
        }
    }
    set inner [dict create]
    dict for {net list} $reach {
        if {[dict exists $inner_x $net]} { dict set inner $net [dict get $inner_x $net] }
    }
    # track levels
    # Biases run outermost behind a supply, because a logic edge coupled into vbc or vbu
    # disturbs every unit.
    set levels [dict create down {} up {}]
    foreach direction {down up} {
        set spans {}
        dict for {net list} $reach {
            set xs [lmap d $list {expr {[lindex $d 0] eq $direction ? [lindex $d 1] : [continue]}}]
            if {![llength $xs]} { continue }
            set left [tcl::mathfunc::min {*}$xs]
            set right [tcl::mathfunc::max {*}$xs]
            if {[dict size [dict get $reached $net]] > 1 && ![dict exists $inner $net]} {
                set left -1000000000
            } elseif {[dict exists $inner $net]} {
                set left [expr {min($left, [dict get $inner $net])}]
                set right [expr {max($right, [dict get $inner $net])}]
            }
            lappend spans [list $net $left $right [expr {$net in $quiet}]]
        }
        set globals [lsort -index 0 [lmap s $spans {expr {[lindex $s 1] < -100000000 ? $s : [continue]}}]]
        set loud [lmap s $globals {expr {[lindex $s 0] in $quiet ? [continue] : $s}}]
        set supplies [lmap s $globals {expr {[lindex $s 0] in $supply ? $s : [continue]}}]
        set biases [lmap s $globals {expr {[lindex $s 0] in $quiet && [lindex $s 0] ni $supply ? $s : [continue]}}]
        set order {}
        foreach span $loud {
            lappend order $span
            if {[llength $supplies] > 1} { lappend order [lindex $supplies 0]; set supplies [lrange $supplies 1 end] }
        }
        set order [concat $order $supplies $biases]
        if {$direction eq "down"} { set order [lreverse $order] }
        # local tracks nearest the devices
        set ends {}
        set local {}
        foreach span [lsort -integer -index 1 [lmap s $spans {expr {[lindex $s 1] < -100000000 ? [continue] : $s}}]] {
            lassign $span net left right
            set level -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] < $left - [um 1]} { set level $k; break }
            }
            if {$level < 0} {
                set level [llength $ends]
                lappend ends $right
            } else {
                lset ends $level $right
            }
            lappend local $net $level
            dict set row_spans $row_index $direction $net [list $left $right]
        }
        set count [expr {[llength $ends] + [llength $order]}]
        foreach {net level} $local {
            if {$direction eq "down"} { set level [expr {$count - 1 - $level}] }
            dict set row_levels $row_index $direction $net $level
        }
        set level [expr {$direction eq "down" ? 0 : [llength $ends]}]
        foreach span $order {
            dict set row_levels $row_index $direction [lindex $span 0] $level
            dict set row_spans $row_index $direction [lindex $span 0] [lrange $span 1 2]
            incr level
        }
        set ends [lrepeat $count 0]
        dict set levels $direction [llength $ends]
    }
    lappend row_inner $inner
    lappend row_level_count $levels
    incr row_index
}

# channel heights
set y 0
set row_index 0
foreach entry $placed {
    lassign $entry items low high gap
    set below [dict get [lindex $row_level_count $row_index] down]
    set above [dict get [lindex $row_level_count $row_index] up]
    set center [expr {$y + $clearance + $gap + max($below - 1, 0) * $track_pitch - $low}]
    set ceiling [expr {$center + $high + $gap}]
    foreach direction {down up} base [list [expr {$y + $clearance}] $ceiling] {
        if {![dict exists $row_levels $row_index $direction]} { continue }
        dict for {net level} [dict get $row_levels $row_index $direction] {
            set ty [expr {$base + $level * $track_pitch}]
            dict set track_y $row_index $direction $net $ty
            if {[dict exists $inner_x $net]} {
                dict lappend inner_spans $net $ty
            } elseif {[dict size [dict get $reached $net]] > 1} {
                dict lappend net_spans $net $ty
            }
        }
    }
    lappend centers $center
    set y [expr {$ceiling + max($above - 1, 0) * $track_pitch + $clearance}]
    incr row_index
}

# spines on the left
# Signals, supplies and biases take separate columns, for the same reason as the tracks.
set intervals {}
dict for {net list} $net_spans {
    set group [expr {$net in $supply ? 1 : ($net in $quiet ? 2 : 0)}]
    lappend intervals [list $net [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] $group]
}
set column_ends {}
set first 0
foreach group {0 1 2} {
    set first [llength $column_ends]
    foreach interval [lsort -integer -index 1 [lmap i $intervals {expr {[lindex $i 3] == $group ? $i : [continue]}}]] {
        lassign $interval net low high
        set column -1
        for {set c $first} {$c < [llength $column_ends]} {incr c} {
            if {[lindex $column_ends $c] < $low - [um 2]} { set column $c; break }
        }
        if {$column < 0} {
            set column [llength $column_ends]
            lappend column_ends $high
        } else {
            lset column_ends $column $high
        }
        set spine($net) [expr {-[um 3] - $column * $spine_pitch}]
        set spine_span($net) [list $low $high]
    }
}

# devices, drops, tracks and spines
set label_done [dict create]
set row_index 0
foreach entry $placed {
    lassign $entry items low high gap
    set center [lindex $centers $row_index]
    set inner [lindex $row_inner $row_index]
    foreach item $items {
        lassign $item device cell origin drops flip shift
        box values $origin [expr {$center + $shift}] $origin [expr {$center + $shift}]
        if {$flip} { getcell $cell v child 0 0 } else { getcell $cell child 0 0 }
        foreach drop $drops {
            lassign $drop net direction px ty
            set py [expr {$center + $ty}]
            set ty [dict get $track_y $row_index $direction $net]
            set sign [expr {$direction eq "down" ? -1 : 1}]
            if {[lindex $device 0] eq "sky130_fd_pr__cap_mim_m3_1"} {
                paint_box metal4 [expr {$px - 40}] $py [expr {$px + 40}] [expr {$ty + $sign * 42}]
                paint_box via3 [expr {$px - 32}] [expr {$ty - 32}] [expr {$px + 32}] [expr {$ty + 32}]
            } else {
                paint_box metal1 [expr {$px - 26}] [expr {$py - 32}] [expr {$px + 26}] [expr {$py + 32}]
                paint_box metal2 [expr {$px - 26}] [expr {$py - $sign * 32}] [expr {$px + 26}] [expr {$ty + $sign * 37}]
                paint_box via1 [expr {$px - 26}] [expr {$py - 26}] [expr {$px + 26}] [expr {$py + 26}]
                paint_box metal2 [expr {$px - 28}] [expr {$ty - 37}] [expr {$px + 28}] [expr {$ty + 37}]
                paint_box via2 [expr {$px - 28}] [expr {$ty - 28}] [expr {$px + 28}] [expr {$ty + 28}]
            }
        }
    }
    foreach direction {down up} {
        if {![dict exists $row_spans $row_index $direction]} { continue }
        dict for {net span} [dict get $row_spans $row_index $direction] {
            set ty [dict get $track_y $row_index $direction $net]
            lassign $span left right
            if {[info exists spine($net)]} {
                set left $spine($net)
                set sx $spine($net)
                paint_box via3 [expr {$sx - 32}] [expr {$ty - 32}] [expr {$sx + 32}] [expr {$ty + 32}]
            }
            paint_box metal3 [expr {$left - 60}] [expr {$ty - 40}] [expr {$right + 60}] [expr {$ty + 40}]
            if {![info exists spine($net)] && ![dict exists $label_done $net]} {
                dict set label_done $net [list metal3 [expr {$right + 40}] $ty]
            }
        }
    }
    incr row_index
}
dict for {net list} $inner_spans {
    set sx [dict get $inner_x $net]
    set low [tcl::mathfunc::min {*}$list]
    set high [tcl::mathfunc::max {*}$list]
    if {$high > $low} {
        paint_box metal4 [expr {$sx - 40}] [expr {$low - 50}] [expr {$sx + 40}] [expr {$high + 50}]
        foreach ty $list {
            paint_box via3 [expr {$sx - 32}] [expr {$ty - 32}] [expr {$sx + 32}] [expr {$ty + 32}]
        }
    }
}
foreach net [array names spine] {
    lassign $spine_span($net) low high
    set sx $spine($net)
    paint_box metal4 [expr {$sx - 40}] [expr {$low - 50}] [expr {$sx + 40}] [expr {$high + 50}]
    dict set label_done $net [list metal4 $sx [expr {$low + 100}]]
}

# ports and the nets that benches probe
set ports {vdd vss pwr pwrb ra rb lat d0 d1 d2 d3 d4 d5 d6 vgr vcr tck fa fb vbn vcn vbp vcp vbu vbc}
set index 1
foreach net [concat $ports {rampm rampa rampb vth vtha vthb}] {
    lassign [dict get $label_done $net] layer lx ly
    box values $lx $ly $lx $ly
    label $net c $layer
    if {$net in $ports} {
        port make $index
        incr index
    }
}

select top cell
box values {*}[box values]
save $top
gds write $top
puts "layout: [llength $placed] rows, [llength $column_ends] spine columns"
quit -noprompt
