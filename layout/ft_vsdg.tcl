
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
    if {$kind eq "output"} {
        set device_cells($key) [output_cell {*}$params]
        return $device_cells($key)
    }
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
        # drain and source drops leave from the strip's lower end, nearest their channel
        set contacts [lsort -integer -index 0 $contacts]
        set dx [lindex [center [lindex $contacts 0]] 0]
        set sx [lindex [center [lindex $contacts 1]] 0]
        set dy [expr {[lindex $contacts 0 1] + 32}]
        set sy $dy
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

# a transistor without guard ring: its cell, diffusion box, gate contact and strip centres
proc bare_fet {kind w l contact} {
    global top
    set cell [magic::gencell_makecell sky130::$kind w $w l $l nf 1 guard 0 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]]
    load $cell
    save $cell
    load $top
    set rects [read_rects $cell.mag]
    set diff {}
    foreach layer {ndiff pdiff ndiffc pdiffc nmos pmos} {
        if {[dict exists $rects $layer]} { set diff [concat $diff [dict get $rects $layer]] }
    }
    set y1 [tcl::mathfunc::min {*}[lmap r $diff {lindex $r 1}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $diff {lindex $r 3}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $diff {lindex $r 2}]]
    set strips {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $rects $layer]} { set strips [dict get $rects $layer] }
    }
    set strips [lsort -integer -index 0 $strips]
    set left [lindex [center [lindex $strips 0]] 0]
    set right [lindex [center [lindex $strips 1]] 0]
    return [list $cell $y1 $y2 $x2 $left $right]
}

# output side of a comparator: load and cascode, power-down switch, clamp follower and the chain
# The devices share one well tap and one substrate tap, and o, ob, ob2 and ob3 stay inside in
# metal1 and metal2 between the rows, because a channel track and drops for each of these nets
# put the extracted t0 over 4 ns.
proc output_cell {load off clamp stages} {
    global top
    set name ft_vsdg_output
    set gap 120

    # columns: load over cascode, the switch and the clamp alone in the lower row, one inverter each
    set columns {}
    set x 0
    set previous 0
    foreach devices [concat [list $load [list {} $off] [list {} $clamp]] $stages] {
        lassign $devices pfet nfet
        set p [expr {[llength $pfet] ? [bare_fet sky130_fd_pr__pfet_01v8 {*}$pfet bottom] : {}}]
        set n [bare_fet sky130_fd_pr__nfet_01v8 {*}$nfet top]
        set half [lindex $n 3]
        if {[llength $p]} { set half [expr {max($half, [lindex $p 3])}] }
        if {[llength $columns]} { set x [expr {$x + $previous + $gap + $half}] }
        lappend columns [list $x $p $n]
        set previous $half
    }
    set pheight 0
    set nheight 0
    foreach column $columns {
        lassign $column x p n
        if {[llength $p]} { set pheight [expr {max($pheight, [lindex $p 2] - [lindex $p 1])}] }
        set nheight [expr {max($nheight, [lindex $n 2] - [lindex $n 1])}]
    }

    # heights from the lower row's top edge, then centred on the row like the kit's devices
    set middle 240
    set nrail [expr {$middle + $pheight + 70}]
    set prail [expr {-$nheight - 104}]
    set low [expr {$prail - 6}]
    set high [expr {$nrail + 70}]
    set shift [expr {-($low + $high) / 2}]
    foreach var {middle nrail prail low high} { set $var [expr {[set $var] + $shift}] }
    set ntop $shift
    set link [expr {$ntop + 120}]
    set lower [expr {$ntop + 70}]
    set upper [expr {$ntop + 170}]
    set rail_left [expr {[lindex $columns 0 0] - 220}]
    set rail_right [expr {$x + $previous + 200}]

    cellname create $name
    load $name

    # devices, with the sources of the chain on the rails
    set drains {}
    set strips {}
    foreach column $columns index [lsearch -all $columns *] {
        lassign $column x p n
        lassign $n ncell ny1 ny2 nx2 nleft nright
        box values $x [expr {$ntop - $ny2}] $x [expr {$ntop - $ny2}]
        getcell $ncell child 0 0
        set nmid [expr {$ntop - ($ny2 - $ny1) / 2}]
        set nbottom [expr {$ntop - $ny2 + $ny1}]
        lappend strips [list [expr {$x + $nleft}] [expr {$x + $nright}] $nmid $nbottom]
        if {$index != 0 && $index != 2} {
            paint_box metal1 [expr {$x + $nleft - 23}] [expr {$prail + 14}] [expr {$x + $nleft + 23}] [expr {$nbottom + 10}]
        }
        if {![llength $p]} { continue }
        lassign $p pcell py1 py2 px2 pleft pright
        box values $x [expr {$middle - $py1}] $x [expr {$middle - $py1}]
        getcell $pcell child 0 0
        set drain [expr {$x + ($pright + $nright) / 2}]
        set pmid [expr {$middle + ($py2 - $py1) / 2}]
        foreach y [list $pmid $nmid] {
            paint_box metal1 [expr {$drain - 26}] [expr {$y - 32}] [expr {$drain + 26}] [expr {$y + 32}]
            paint_box via1 [expr {$drain - 26}] [expr {$y - 26}] [expr {$drain + 26}] [expr {$y + 26}]
        }
        paint_box metal2 [expr {$drain - 26}] [expr {$nmid - 32}] [expr {$drain + 26}] [expr {$pmid + 32}]
        paint_box metal1 [expr {$x + $pleft - 23}] [expr {$middle + $py2 - $py1 - 10}] [expr {$x + $pleft + 23}] [expr {$nrail + 20}]
        lappend drains [list $drain $pmid]
    }
    lassign [lindex $strips 0] load_source load_drain load_mid
    lassign [lindex $strips 1] off_source off_drain off_mid
    lassign [lindex $strips 2] clamp_source clamp_drain clamp_mid
    lassign [lmap column $columns {lindex $column 0}] load_x off_x clamp_x

    # the cascode's gate leaves on the left, clear of its source and drain
    paint_box metal1 [expr {$load_x - 196}] [expr {$ntop + 32}] $load_x [expr {$ntop + 78}]

    # o: cascode drain, switch drain and clamp source, then over the empty upper row to the
    # first gate, so that it stays clear of ob, whose coupling the first inverter multiplies
    set joint [expr {($off_drain + $clamp_source) / 2}]
    set over [expr {$middle + 200}]
    set sense [expr {[lindex $columns 3 0] - 150}]
    paint_box metal1 [expr {$off_drain - 23}] [expr {$off_mid - 32}] [expr {$clamp_source + 23}] [expr {$off_mid + 32}]
    paint_box via1 [expr {$joint - 26}] [expr {$off_mid - 26}] [expr {$joint + 26}] [expr {$off_mid + 26}]
    paint_box metal2 [expr {$joint - 26}] [expr {$off_mid - 32}] [expr {$joint + 26}] [expr {$over + 26}]
    paint_box metal2 [expr {[lindex $drains 0 0] - 26}] [expr {$upper - 26}] $joint [expr {$upper + 26}]
    paint_box metal2 [expr {$joint - 26}] [expr {$over - 26}] [expr {$sense + 26}] [expr {$over + 26}]
    paint_box metal2 [expr {$sense - 26}] [expr {$upper - 32}] [expr {$sense + 26}] [expr {$over + 26}]
    paint_box metal1 [expr {$sense - 26}] [expr {$upper - 32}] [lindex $columns 3 0] [expr {$upper + 32}]
    paint_box metal1 [expr {[lindex $columns 3 0] - 29}] [expr {$ntop + 70}] [expr {[lindex $columns 3 0] + 29}] [expr {$middle - 70}]
    paint_box via1 [expr {$sense - 26}] [expr {$upper - 26}] [expr {$sense + 26}] [expr {$upper + 26}]

    # each later gate is reached left of its own drain, since the two lie closer than metal2 spacing
    foreach column [lrange $columns 4 end] drain [lrange $drains 1 end-1] {
        set x [expr {[lindex $column 0] - 60}]
        paint_box metal2 [expr {[lindex $drain 0] - 26}] [expr {$link - 26}] [expr {$x + 32}] [expr {$link + 26}]
        paint_box metal1 [expr {$x - 26}] [expr {$ntop + 70}] [lindex $column 0] [expr {$middle - 70}]
        paint_box via1 [expr {$x - 26}] [expr {$link - 26}] [expr {$x + 26}] [expr {$link + 26}]
    }
    paint_box metal1 [expr {$off_x - 26}] [expr {$lower - 32}] [expr {$off_x + 26}] [expr {$lower + 32}]

    # ob: first drain back to the clamp's gate at the lower level
    set first [lindex $drains 1 0]
    paint_box metal2 [expr {$clamp_x - 32}] [expr {$lower - 26}] $first [expr {$lower + 26}]
    paint_box metal1 [expr {$clamp_x - 26}] [expr {$lower - 32}] [expr {$clamp_x + 26}] [expr {$lower + 32}]
    paint_box via1 [expr {$clamp_x - 26}] [expr {$lower - 26}] [expr {$clamp_x + 26}] [expr {$lower + 26}]

    # rails over their taps
    foreach {kind contact y} [list nsubdiff nsubdiffcont $nrail psubdiff psubdiffcont $prail] {
        paint_box $kind $rail_left $y $rail_right [expr {$y + 34}]
        paint_box $contact [expr {$rail_left + 96}] $y [expr {$rail_right - 96}] [expr {$y + 34}]
        paint_box locali $rail_left $y $rail_right [expr {$y + 34}]
        paint_box viali [expr {$rail_left + 108}] $y [expr {$rail_right - 108}] [expr {$y + 34}]
        paint_box metal1 [expr {$rail_left + 96}] [expr {$y - 6}] [expr {$rail_right - 96}] [expr {$y + 40}]
    }
    paint_box nwell [expr {$rail_left - 36}] [expr {$middle - 100}] [expr {$rail_right + 36}] $high
    save $name
    load $top

    set terminals {}
    lappend terminals [list G [expr {$load_x - 20}] [expr {$middle - 64}] up]
    lappend terminals [list V [expr {$load_x - 170}] [expr {$ntop + 55}] down]
    lappend terminals [list F $load_source $load_mid down]
    lappend terminals [list E $off_x $lower down]
    lappend terminals [list C $clamp_drain $clamp_mid down]
    lappend terminals [list Y {*}[lindex $drains end] up]
    lappend terminals [list P [expr {$rail_right - 140}] [expr {$nrail + 17}] up]
    lappend terminals [list N [expr {$rail_right - 140}] [expr {$prail + 17}] down]
    return [list $name [list [expr {$rail_left - 36}] $low [expr {$rail_right + 36}] $high] $terminals]
}

proc nfet {w l} { return [list sky130_fd_pr__nfet_01v8 [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 100]] }
proc pfet {w l} { return [list sky130_fd_pr__pfet_01v8 [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 100]] }
proc lvt {w l} { return [list sky130_fd_pr__pfet_01v8_lvt [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 100]] }
proc mim {w l} { return [list sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] }
proc output {load off clamp stages} { return [list output [list $load $off $clamp $stages]] }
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
end_row bottom

# Mcp and Mcls are flipped, because the output cell sends vcn and pwrb down and a bias that
# serves one row in both channels would get two tracks with no spine between them.
set column 1
foreach {name out} {m tck a fa b fb} {
    add [nfet 3 0.5] [mos dio$name vcn fp$name vss] [expr {$column * $pitch}] 1
    add [pfet 4 0.5] [mos dio$name dio$name vdd vdd]
    add [output {{4 0.5} {3 0.5}} {0.5 0.15} {1 0.15} {{{0.42 0.25} {0.42 0.25}} {{1 0.18} {0.5 0.15}} {{1 0.18} {0.5 0.15}} {{4 0.18} {2 0.15}}}] \
        [list G dio$name V vcn F fm$name E pwrb C clps$name Y $out P vdd N vss]
    add [pfet 2 0.18] [mos clps$name pwrb vdd vdd] "" 1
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
        # A channel with no supply of its own gets a vss track between its signals and biases,
        # since xb6 beside vbc kicked replica A at every step to code 64.
        if {![llength $supplies] && [llength $loud] && [llength $biases]} {
            set supplies [list [list vss -1000000000 [tcl::mathfunc::max {*}[lmap span $loud {lindex $span 2}]] 1]]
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
