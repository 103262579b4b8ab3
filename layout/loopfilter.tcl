# Planq loop filter layout

set out [file normalize build]
file mkdir $out/layout $out/gds
cd $out/layout

# grid and pitches, in microns
set unit 200
set pitch 0.7
set wire 0.38
set slot_offset 0.5
set grid 1.4
set row_base 0.0

# nmos and pmos slots alternate on the grid, so stubs from the two rows never meet
proc grid_up {x} {
    global grid row_base
    return [expr {$row_base + ceil(($x - $row_base) / $grid - 1e-6) * $grid}]
}
proc grid_near {x} {
    global grid row_base
    return [expr {$row_base + round(($x - $row_base) / $grid) * $grid}]
}

proc u {x} { global unit; return [expr {int(round($x * $unit))}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias with their landing pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}
proc via1_gate {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}
proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.38
    square via2 $x $y 0.28
}
proc via3 {x y} {
    square metal3 $x $y 0.38
    square metal4 $x $y 0.38
    square via3 $x $y 0.32
}

# read a generated device's contacts from its saved view
proc contacts {cell layers} {
    set found {}
    set current ""
    set scale 100.0
    set file [open $cell.mag]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> n d]} { set scale [expr {100.0 * $d / $n}] }
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {[lsearch -exact $layers $current] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 / $scale}] [expr {$y1 / $scale}] [expr {$x2 / $scale}] [expr {$y2 / $scale}]]
        }
    }
    close $file
    return $found
}

proc generate {device args} {
    global generated top
    set key "$device $args"
    if {[info exists generated($key)]} { return $generated($key) }
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    load $cell
    save $cell
    load $top
    set generated($key) $cell
    return $cell
}

# transistor geometry in the row frame, the channel above
proc mos_geometry {cell kind} {
    set diffc [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set strips {}
    foreach r [contacts $cell $diffc] {
        lassign $r x1 y1 x2 y2
        lappend strips [list [expr {($x1 + $x2) / 2}] $y1 $y2]
    }
    set strips [lsort -real -index 0 $strips]
    set merged {}
    foreach s $strips {
        if {[llength $merged] && abs([lindex $merged end 0] - [lindex $s 0]) < 0.01} {
            lset merged end 1 [expr {min([lindex $merged end 1], [lindex $s 1])}]
            lset merged end 2 [expr {max([lindex $merged end 2], [lindex $s 2])}]
        } else {
            lappend merged $s
        }
    }
    set low [lindex $merged 0 1]
    set high [lindex $merged 0 2]
    set near {}
    set far {}
    foreach r [contacts $cell polycont] {
        lassign $r x1 y1 x2 y2
        set pad [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        if {[lindex $pad 1] > $high} { lappend near $pad } else { lappend far $pad }
    }
    return [list $merged $near $far]
}

# place one transistor and return its pins as {net x y} at the slot
proc mos {kind name w l nf x line flip nets} {
    global slot_offset grid dry
    lassign $nets source gate drain
    set cell [generate sky130_fd_pr__[expr {$kind eq "n" ? "nfet" : "pfet"}]_01v8 \
        w [expr {$w / double($nf)}] l $l nf $nf guard 0 topc 1 botc 0]
    lassign [mos_geometry $cell $kind] strips near far
    set first [lindex $strips 0 0]
    set last [lindex $strips end 0]
    set x0 [expr {$x - $first + $slot_offset}]
    set sign [expr {$flip ? -1 : 1}]
    set yc [expr {$line - $sign * [lindex $strips 0 2]}]
    set orient [expr {$flip ? "v" : "0"}]

    set low [lindex $strips 0 1]
    set high [lindex $strips 0 2]
    set pins {}

    # source and drain bars
    if {[llength $strips] == 2} {
        set ys [expr {$low + 0.16}]
        set yd $ys
    } else {
        set ys [expr {$low + 0.16}]
        set yd [expr {$high - 0.16}]
    }
    set left [expr {$x0 + $first - $slot_offset}]
    set gx1 [expr {$x0 + [tcl::mathfunc::min {*}[lmap p $near {lindex $p 0}]] - 0.145}]
    set gx2 [expr {$x0 + [tcl::mathfunc::max {*}[lmap p $near {lindex $p 0}]] + 0.145}]
    set gx [expr {max($left + $grid, [grid_near [expr {($gx1 + $gx2) / 2}]])}]
    set right [expr {max([grid_up [expr {$x0 + $last + $slot_offset}]], $gx + $grid)}]
    if {$dry} { return [list {} [expr {$right + $grid}]] }
    box values [u $x0] [u $yc] [u $x0] [u $yc]
    getcell $cell $orient child 0 0 parent [u $x0] [u $yc]
    identify $name
    set index 0
    foreach s $strips {
        set sx [expr {$x0 + [lindex $s 0]}]
        if {$index % 2 == 0} {
            via1 $sx [expr {$yc + $sign * $ys}]
        } else {
            via1 $sx [expr {$yc + $sign * $yd}]
        }
        incr index
    }
    set last_source [expr {$x0 + [lindex $strips [expr {(([llength $strips] - 1) / 2) * 2}] 0]}]
    set first_drain [expr {$x0 + [lindex $strips 1 0]}]
    rect metal2 $left [expr {$yc + $sign * ($ys - 0.16)}] $last_source [expr {$yc + $sign * ($ys + 0.16)}]
    rect metal2 $first_drain [expr {$yc + $sign * ($yd - 0.16)}] $right [expr {$yc + $sign * ($yd + 0.16)}]
    via2 $left [expr {$yc + $sign * $ys}]
    via2 $right [expr {$yc + $sign * $yd}]
    lappend pins [list $source $left [expr {$yc + $sign * $ys}]]
    lappend pins [list $drain $right [expr {$yc + $sign * $yd}]]

    # gate bars, the far one tied round the source end
    set yg [lindex $near 0 1]
    set gx1 [expr {min($gx1, $gx - 0.16)}]
    set gx2 [expr {max($gx2, $gx + 0.16)}]
    rect metal1 $gx1 [expr {$yc + $sign * ($yg - 0.115)}] $gx2 [expr {$yc + $sign * ($yg + 0.115)}]
    if {[llength $far]} {
        set fx {}
        foreach p $far { lappend fx [lindex $p 0] }
        set yf [lindex $far 0 1]
        set link [expr {$x0 + $first - 0.36}]
        rect metal1 [expr {$link - 0.08}] [expr {$yc + $sign * ($yf - 0.115)}] [expr {$x0 + [tcl::mathfunc::max {*}$fx] + 0.145}] [expr {$yc + $sign * ($yf + 0.115)}]
        rect metal1 [expr {$link - 0.08}] [expr {$yc + $sign * ($yf - 0.115)}] [expr {$link + 0.08}] [expr {$yc + $sign * ($yg + 0.115)}]
        rect metal1 [expr {$link - 0.08}] [expr {$yc + $sign * ($yg - 0.115)}] $gx2 [expr {$yc + $sign * ($yg + 0.115)}]
    }
    via1_gate $gx [expr {$yc + $sign * $yg}]
    via2 $gx [expr {$yc + $sign * ($yg + 0.2)}]
    lappend pins [list $gate $gx [expr {$yc + $sign * ($yg + 0.2)}]]

    return [list $pins [expr {$right + $grid}]]
}

proc mos_depth {kind w l nf} {
    set cell [generate sky130_fd_pr__[expr {$kind eq "n" ? "nfet" : "pfet"}]_01v8 \
        w [expr {$w / double($nf)}] l $l nf $nf guard 0 topc 1 botc 0]
    lassign [mos_geometry $cell $kind] strips near far
    set depth [expr {[lindex $strips 0 2] - [lindex $strips 0 1] + 0.1}]
    if {[llength $far]} { set depth [expr {[lindex $strips 0 2] - [lindex $far 0 1] + 0.3}] }
    return $depth
}

# poly resistors stand upright, the far contact brought up beside the body
proc res_cell {w l} {
    set class [string map {. p} [format %.2f $w]]
    return [generate sky130_fd_pr__res_high_po_$class w $w l $l guard 0]
}

proc res_geometry {cell} {
    set ends [lsort -real -index 1 [contacts $cell xpolycontact]]
    lassign [lindex $ends 0] x1 y1 x2 y2
    set far [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {($x2 - $x1) / 2}]]
    lassign [lindex $ends end] x1 y1 x2 y2
    set near [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] $y2]
    return [list $near $far]
}

proc res_depth {w l} {
    lassign [res_geometry [res_cell $w $l]] near far
    return [expr {[lindex $near 2] - [lindex $far 1] + 2.0}]
}

proc res {name w l x line nets} {
    global pitch grid dry
    lassign $nets a b
    set cell [res_cell $w $l]
    lassign [res_geometry $cell] near far
    set half [lindex $far 2]
    set x0 [expr {[grid_up [expr {$x + $half + 0.3}]] - [lindex $near 0]}]
    set yc [expr {$line - [lindex $near 2]}]
    if {$dry} {
        return [list {} [expr {[grid_up [expr {$x0 + [lindex $near 0] + $half + 0.6}]] + $grid}]]
    }
    box values [u $x0] [u $yc] [u $x0] [u $yc]
    getcell $cell child 0 0 parent [u $x0] [u $yc]
    identify $name

    set xn [expr {$x0 + [lindex $near 0]}]
    set yn [expr {$yc + [lindex $near 1]}]
    via1 $xn $yn
    via2 $xn $yn
    set yf [expr {$yc + [lindex $far 1]}]
    set slot [grid_up [expr {$xn + $half + 0.6}]]
    via1 $xn $yf
    rect metal2 $xn [expr {$yf - 0.16}] $slot [expr {$yf + 0.16}]
    via2 $slot $yf
    return [list [list [list $a $xn $yn] [list $b $slot $yf]] [expr {$slot + $grid}]]
}

# capacitors hang from their top edge, both plates brought up on metal4
proc cap_geometry {cell} {
    set plate [lindex [contacts $cell mimcapcontact] 0]
    set column [contacts $cell via3]
    set outline [contacts $cell metal3]
    set x1 1e9; set x2 -1e9; set top -1e9; set bottom 1e9
    foreach r $outline {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set bottom [expr {min($bottom, [lindex $r 1])}]
        set top [expr {max($top, [lindex $r 3])}]
    }
    set cx1 1e9; set cx2 -1e9; set ctop -1e9
    foreach r $column {
        set cx1 [expr {min($cx1, [lindex $r 0])}]
        set cx2 [expr {max($cx2, [lindex $r 2])}]
        set ctop [expr {max($ctop, [lindex $r 3])}]
    }
    return [list $plate [list [expr {($cx1 + $cx2) / 2}] $ctop] [list $x1 $bottom $x2 $top]]
}

proc cap {name w l x line nets} {
    lassign $nets top_net bottom_net
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    lassign [cap_geometry $cell] plate column outline
    set x0 [expr {$x - [lindex $outline 0]}]
    set yc [expr {$line - [lindex $outline 3]}]
    box values [u $x0] [u $yc] [u $x0] [u $yc]
    getcell $cell child 0 0 parent [u $x0] [u $yc]
    identify $name
    lassign $plate px1 py1 px2 py2
    set pins [list [list $top_net [expr {$x0 + ($px1 + $px2) / 2}] [expr {$yc + $py2}]] \
        [list $bottom_net [expr {$x0 + [lindex $column 0]}] [expr {$yc + [lindex $column 1]}]]]
    return [list $pins [expr {$x0 + [lindex $outline 2] + 2.0}]]
}

proc cap_height {w l} {
    lassign [cap_geometry [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l]] plate column outline
    return [expr {[lindex $outline 3] - [lindex $outline 1]}]
}

# substrate and well ties along a row
proc tap_rail {kind x1 x2 y {inset 0.2}} {
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.08}] [expr {$y - 0.17}] [expr {$x2 - 0.08}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.2}] [expr {$x2 - 0.05}] [expr {$y + 0.2}]
}

proc tap_ring {kind x1 y1 x2 y2} {
    tap_rail $kind [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y1 0.6
    tap_rail $kind [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y2 0.6
    foreach x [list $x1 $x2] {
        set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
        set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
        rect $diff [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
        rect locali [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
        rect metal1 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    }
}

# one band: nmos row, routing channel, pmos row
proc row_nets {specs} {
    set nets {}
    foreach spec $specs {
        switch [lindex $spec 0] {
            n - p { lappend nets {*}[lrange $spec 5 7] }
            r { lappend nets {*}[lrange $spec 4 5] }
        }
    }
    return $nets
}

proc place_row {kind specs x line} {
    global row_base
    set row_base $x
    set pins {}
    foreach spec $specs {
        switch [lindex $spec 0] {
            n - p {
                lassign $spec type name w l nf source gate drain
                lassign [mos $type $name $w $l $nf $x $line [expr {$type eq "p"}] [list $source $gate $drain]] found x
            }
            r {
                lassign $spec type name w l a b
                lassign [res $name $w $l $x $line [list $a $b]] found x
            }
            gap {
                set x [grid_up [expr {$x + [lindex $spec 1]}]]
                set found {}
            }
        }
        lappend pins {*}$found
    }
    return [list $pins $x]
}

# the width of a row, by placing it without drawing
proc row_width {kind specs} {
    global dry
    set dry 1
    lassign [place_row $kind $specs 0.0 0.0] pins end
    set dry 0
    return $end
}

proc row_depth {specs} {
    set depth 0.5
    foreach spec $specs {
        switch [lindex $spec 0] {
            n - p { set d [mos_depth [lindex $spec 0] {*}[lrange $spec 2 4]] }
            r { set d [res_depth {*}[lrange $spec 2 3]] }
            default { set d 0 }
        }
        set depth [expr {max($depth, $d)}]
    }
    return $depth
}

proc allocate {nets} {
    set order {}
    foreach net $nets {
        if {[lsearch -exact $order $net] < 0} { lappend order $net }
    }
    return $order
}

proc track_width {net} { return [expr {$net in {vdd vss} ? 1.08 : 0.38}] }

# Quiet nets run between grounded shields, in every channel and on their risers:
# - the virtual grounds, which integrate any charge coupled into them. Cs's plates, railed by the
#   pump while the reference is stopped high, coupled 15 and 20 fF into them without shields.
# - Cs's plates, which s2 reached with 16 fF on one side only.
# - the common-mode feedback's high-impedance nodes and its references: cmc, the refresh
#   capacitors' plates, vbp, vcm and vin. phi1 reached cmc with 17 fF and phi2 one refresh plate
#   with 18 fF, which moved the outputs' common mode 0.12 V between the phases at tt.
# The two sides of the network keep their own edges, so that their lengths mirror each other.
set quiet {vgp vgn pp pn cmc vbp vcm vin xcm_ptop xcm_pbot xcm_ntop xcm_nbot}
set quiet_sides {vgp left vgn right pp left pn right}
set dry 0

# tracks from the bottom of a channel; a quiet net gets a shield slot on each side, two quiet
# nets side by side share one, and the shields come back as {{quiet nets} y} pairs
proc channel {order y0} {
    global pitch quiet
    set y [expr {$y0 + 0.2}]
    set tracks {}
    set shields {}
    set slots {}
    foreach net $order {
        if {$net in $quiet} {
            if {[llength $slots] && [lindex $slots end 0] eq "shield"} {
                lset slots end 1 [concat [lindex $slots end 1] $net]
            } else {
                lappend slots [list shield $net]
            }
            lappend slots [list track $net] [list shield $net]
        } else {
            lappend slots [list track $net]
        }
    }
    foreach slot $slots {
        lassign $slot kind net
        set w [expr {$kind eq "track" ? [track_width $net] : 0.38}]
        set y [expr {$y + $w / 2}]
        if {$kind eq "track"} { dict set tracks $net $y } else { lappend shields [list $net $y] }
        set y [expr {$y + $w / 2 + $pitch - 0.38}]
    }
    return [list $tracks [expr {$y + 0.2}] $shields]
}

proc stubs {pins tracks stub_layer} {
    global wire routes
    foreach pin $pins {
        lassign $pin net x y
        set ty [dict get $tracks $net]
        rect $stub_layer [expr {$x - $wire / 2}] $y [expr {$x + $wire / 2}] $ty
        via3 $x $ty
        dict lappend routes $net [list $x $ty]
    }
}

# A band starts at x0, or is centred on axis when one is given.
proc band {y0 nspecs pspecs x0 {guard 0} {axis ""}} {
    global track_list shield_list
    set edge [expr {$guard ? 1.5 : 0.0}]
    if {$axis ne ""} { set x0 [expr {$axis - [band_width $nspecs $pspecs $guard] / 2}] }
    set order [allocate [concat vss [row_nets $nspecs] [row_nets $pspecs] vdd]]

    # nmos row over its substrate rail
    set rail_n [expr {$y0 + 0.3 + $edge}]
    set line_n [expr {$rail_n + 0.6 + [row_depth $nspecs]}]
    lassign [place_row n $nspecs [expr {$x0 + 1.4 + $edge}] $line_n] pins_n end_n

    # channel
    lassign [channel $order [expr {$line_n + 0.6 + $edge}]] tracks top shields
    foreach shield $shields { lappend shield_list [list metal4 {*}$shield] }
    set line_p [expr {$top + 0.6 + $edge}]

    # pmos row under its well rail
    lassign [place_row p $pspecs [expr {$x0 + 2.1 + $edge}] $line_p] pins_p end_p
    set depth_p [row_depth $pspecs]
    set rail_p [expr {$line_p + $depth_p + 0.6}]
    set end [expr {max($end_n, $end_p) + $edge}]

    # rails and wells
    tap_rail n $x0 $end $rail_n
    via1 [expr {$x0 + 0.3}] $rail_n
    via2 [expr {$x0 + 0.3}] $rail_n
    lappend pins_n [list vss [expr {$x0 + 0.3}] $rail_n]
    if {[llength $pspecs]} {
        rect nwell [expr {$x0 - 0.9 - $edge}] [expr {$line_p - 1.0 - $edge}] [expr {$end + 0.9 + $edge}] [expr {$rail_p + 0.6 + $edge}]
        tap_rail p $x0 $end $rail_p
        via1 [expr {$x0 + 0.3}] $rail_p
        via2 [expr {$x0 + 0.3}] $rail_p
        lappend pins_p [list vdd [expr {$x0 + 0.3}] $rail_p]
    }
    if {$guard} {
        tap_ring n [expr {$x0 - 0.6}] $rail_n [expr {$end + 0.6}] [expr {$line_n + 1.3}]
        if {[llength $pspecs]} {
            tap_ring p [expr {$x0 - 0.6}] [expr {$line_p - 1.3}] [expr {$end + 0.6}] $rail_p
        }
    }

    stubs [concat $pins_n $pins_p] $tracks metal3
    lappend track_list [list metal4 $tracks]
    return [expr {[llength $pspecs] ? $rail_p + 0.6 + $edge : $top}]
}

# the width of a band from x0 to its end
proc band_width {nspecs pspecs {guard 0}} {
    set edge [expr {$guard ? 1.5 : 0.0}]
    set end_n [expr {1.4 + $edge + [row_width n $nspecs]}]
    set end_p [expr {[llength $pspecs] ? 2.1 + $edge + [row_width p $pspecs] : 0.0}]
    return [expr {max($end_n, $end_p) + $edge}]
}

# a row of capacitors under a channel on metal3, from x0 or centred on axis
proc cap_band {y0 specs x0 {axis ""}} {
    global wire routes track_list shield_list
    set height 0
    set order {}
    foreach spec $specs {
        if {[lindex $spec 0] ne "c"} continue
        set height [expr {max($height, [cap_height {*}[lrange $spec 2 3]])}]
        lappend order {*}[lrange $spec 4 5]
    }
    set line [expr {$y0 + 1.6 + $height}]
    set x [expr {$x0 + 1.0}]
    if {$axis ne ""} {
        set width -2.0
        foreach spec $specs {
            if {[lindex $spec 0] eq "gap"} { set width [expr {$width + [lindex $spec 1]}]; continue }
            lassign [cap_geometry [generate sky130_fd_pr__cap_mim_m3_1 w [lindex $spec 2] l [lindex $spec 3]]] plate column outline
            set width [expr {$width + [lindex $outline 2] - [lindex $outline 0] + 2.0}]
        }
        set x [expr {$axis - $width / 2}]
    }
    set pins {}
    foreach spec $specs {
        if {[lindex $spec 0] eq "gap"} { set x [expr {$x + [lindex $spec 1]}]; continue }
        lassign $spec type name w l top bottom
        lassign [cap $name $w $l $x $line [list $top $bottom]] found x
        lappend pins {*}$found
    }
    lassign [channel [allocate $order] [expr {$line + 1.6}]] tracks top shields
    foreach shield $shields { lappend shield_list [list metal3 {*}$shield] }
    foreach pin $pins {
        lassign $pin net x y
        set ty [dict get $tracks $net]
        rect metal4 [expr {$x - $wire / 2}] $y [expr {$x + $wire / 2}] $ty
        via3 $x $ty
        dict lappend routes $net [list $x $ty]
    }
    lappend track_list [list metal3 $tracks]
    return $top
}

# tracks, and risers on metal2 in the side margins for nets that leave their band
# A riser goes to the side nearer its net's stubs, so the two halves of the network mirror each other.
proc finish {ports x_left y_top} {
    global routes track_list shield_list quiet quiet_sides
    set spans {}
    set x_right -1e9
    dict for {net points} $routes {
        foreach point $points {
            lassign $point x y
            set x_right [expr {max($x_right, $x)}]
            set key [list $net $y]
            if {[dict exists $spans $key]} {
                lassign [dict get $spans $key] lo hi
                dict set spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set spans $key [list $x $x]
            }
        }
    }
    set x_right [expr {$x_right + 2.0}]
    set middle [expr {($x_left + $x_right) / 2}]
    set layer_of {}
    foreach entry $track_list {
        lassign $entry layer tracks
        dict for {net y} $tracks { dict set layer_of [list $net $y] $layer }
    }
    set bands {}
    dict for {key span} $spans { dict lappend bands [lindex $key 0] [lindex $key 1] }

    # choose each riser's side and place it, a quiet net's between two shield risers
    set risers {}
    set shield_risers {}
    set left $x_left
    set right $x_right
    # The quiet nets' risers come first, next to the blocks, each side of the network on its own
    # edge, so that the two sides run mirrored lengths beside their shields.
    set order $quiet
    foreach net [dict keys $bands] { if {$net ni $quiet} { lappend order $net } }
    foreach net $order {
        set ys [dict get $bands $net]
        if {[llength $ys] < 2 && [lsearch -exact $ports $net] < 0} continue
        set xs [lmap point [dict get $routes $net] {lindex $point 0}]
        set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set sides [expr {$net in {vdd vss} ? {left right} : ($mean < $middle ? "left" : "right")}]
        if {[dict exists $quiet_sides $net]} { set sides [dict get $quiet_sides $net] }
        set w [expr {$net in {vdd vss} ? 3.0 : 0.38}]
        set kinds [expr {$net in $quiet ? {shield riser shield} : {riser}}]
        foreach side $sides {
            foreach kind $kinds {
                if {$side eq "left"} {
                    set x [expr {$left - $w / 2}]
                    set left [expr {$x - $w / 2 - 1.0}]
                } else {
                    set x [expr {$right + $w / 2}]
                    set right [expr {$x + $w / 2 + 1.0}]
                }
                if {$kind eq "riser"} { dict lappend risers $net $x } else { dict lappend shield_risers $net $x }
            }
        }
    }

    # tracks, joined to their risers
    dict for {key span} $spans {
        lassign $key net y
        lassign $span lo hi
        set layer [dict get $layer_of $key]
        if {[dict exists $risers $net]} {
            foreach rx [dict get $risers $net] {
                set lo [expr {min($lo, $rx)}]
                set hi [expr {max($hi, $rx)}]
                if {$layer eq "metal4"} { via3 $rx $y }
                via2 $rx $y
                if {$layer eq "metal4"} { square metal3 $rx $y 0.5 }
            }
        }
        set w [track_width $net]
        if {$hi - $lo < 1.0} { set hi [expr {$lo + 1.0}] }
        rect $layer [expr {$lo - 0.19}] [expr {$y - $w / 2}] [expr {$hi + 0.19}] [expr {$y + $w / 2}]
    }

    # shields along each quiet track, past its risers, tied to the nearest vss riser and to the
    # quiet net's shield risers
    set grounds [dict get $risers vss]
    set reach {}
    foreach shield $shield_list {
        lassign $shield layer nets y
        set lo 1e9
        set hi -1e9
        dict for {key span} $spans {
            if {[lindex $key 0] ni $nets} continue
            set lo [expr {min($lo, [lindex $span 0])}]
            set hi [expr {max($hi, [lindex $span 1])}]
        }
        set ties {}
        set xs {}
        foreach net $nets {
            lappend ties {*}[dict get $shield_risers $net]
            lappend xs {*}[dict get $risers $net]
        }
        foreach rx [concat $xs $ties] {
            set lo [expr {min($lo, $rx)}]
            set hi [expr {max($hi, $rx)}]
        }
        # a vss riser under the shield, or else the nearest one
        set ground ""
        foreach gx $grounds {
            set distance [expr {$gx < $lo ? $lo - $gx : ($gx > $hi ? $gx - $hi : 0.0)}]
            if {$ground eq "" || $distance < $nearest} { set ground $gx; set nearest $distance }
        }
        set lo [expr {min($lo, $ground)}]
        set hi [expr {max($hi, $ground)}]
        rect $layer [expr {$lo - 0.19}] [expr {$y - 0.19}] [expr {$hi + 0.19}] [expr {$y + 0.19}]
        foreach rx [concat [list $ground] $ties] {
            if {$layer eq "metal4"} { via3 $rx $y; square metal3 $rx $y 0.5 }
            via2 $rx $y
        }
        foreach net $nets { dict lappend reach $net $y }
    }
    dict for {net xs} $shield_risers {
        set ys [dict get $reach $net]
        foreach rx $xs {
            rect metal2 [expr {$rx - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {$rx + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
        }
    }

    # risers, the ports labelled at the top edge
    dict for {net xs} $risers {
        set ys [dict get $bands $net]
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        set port [expr {[lsearch -exact $ports $net] >= 0}]
        if {$port} { set hi $y_top }
        set w [expr {$net in {vdd vss} ? 3.0 : 0.38}]
        foreach rx $xs {
            rect metal2 [expr {$rx - $w / 2}] [expr {$lo - 0.19}] [expr {$rx + $w / 2}] $hi
        }
        if {$port} {
            set rx [lindex $xs 0]
            box values [u [expr {$rx - $w / 2}]] [u [expr {$hi - 0.4}]] [u [expr {$rx + $w / 2}]] [u $hi]
            label $net n metal2
            port make
        }
    }
}

# logic: the phase generator in a band of its own, then control decode, pump steering and preset taps
set logic_n {
    {n xph_xi0_mn 1 0.15 1 vss ref xph_refb} {n xph_xi1_mn 1 0.15 1 vss xph_refb xph_refi}
    {n xph_xn1_mna 0.5 0.15 1 vss xph_refb xph_r1} {n xph_xn1_mnb 0.5 0.15 1 vss xph_d2 xph_r1}
    {n xph_xn2_mna 0.5 0.15 1 vss xph_refi xph_r2} {n xph_xn2_mnb 0.5 0.15 1 vss xph_d1 xph_r2}
    {n xph_xd1a_mn 0.5 0.15 1 vss xph_r1 xph_d1a} {n xph_xd1b_mn 0.5 0.15 1 vss xph_d1a xph_d1}
    {n xph_xd2a_mn 0.5 0.15 1 vss xph_r2 xph_d2a} {n xph_xd2b_mn 0.5 0.15 1 vss xph_d2a xph_d2}
    {n xph_xc1_mna 1 0.15 1 xph_xc1_mid xph_r1 phi1b} {n xph_xc1_mnb 1 0.15 1 vss prbn xph_xc1_mid}
    {n xph_xb1b_mn 1 0.15 1 vss phi1b phi1}
    {n xph_xc2_mna 1 0.15 1 xph_xc2_mid xph_r2 phi2b} {n xph_xc2_mnb 1 0.15 1 vss prbn xph_xc2_mid}
    {n xph_xb2b_mn 1 0.15 1 vss phi2b phi2}
    {n xph_xg1_mna 1 0.15 1 xph_xg1_mid xph_r1 xph_g1b} {n xph_xg1_mnb 1 0.15 1 vss run xph_xg1_mid}
    {n xph_xg2_mna 1 0.15 1 xph_xg2_mid xph_r2 xph_g2b} {n xph_xg2_mnb 1 0.15 1 vss run xph_xg2_mid}
    {n xph_xs1a_mn 2 0.15 1 vss xph_g1b s1} {n xph_xs1b_mn 2 0.15 1 vss s1 s1b}
    {n xph_xs2a_mn 2 0.15 1 vss xph_g2b xph_s2i} {n xph_xs2b_mn 5 0.15 1 vss xph_s2i s2b}
    {n xph_xs2c_mn 10 0.15 2 vss s2b s2}
    {n xd1_mna 0.5 0.15 1 vss preset1 pre_n} {n xd1_mnb 0.5 0.15 1 vss preset0 pre_n}
    {n xd2_mn 0.5 0.15 1 vss pre_n prb}
    {n xd3_mna 0.5 0.15 1 vss prb run} {n xd3_mnb 0.5 0.15 1 vss hold run}
    {n xd4_mn 0.5 0.15 1 vss run blk}
    {n xd5_mn 0.5 0.15 1 vss prb prbn}
    {n xd6_mn 1 0.15 1 vss prbn prs}
    {n xd7_mn 1 0.15 1 vss prs prsb}
    {n xd8_mn 0.5 0.15 1 vss hold holdb}
    {n xd9_mn 0.5 0.15 1 vss holdb hl}
    {n xd10_mn 0.5 0.15 1 vss hl hlb}
    {n xd11_mn 0.5 0.15 1 vss preset1 p1b}
    {n xd12_mn 0.5 0.15 1 vss p1b p1}
    {n xd13_mn 0.5 0.15 1 vss p1 p1n}
    {n xu1_mna 1 0.15 1 xu1_mid up upn} {n xu1_mnb 1 0.15 1 vss run xu1_mid}
    {n xu2_mn 0.5 0.15 1 vss upn upg}
    {n xu3_mn 0.5 0.15 1 vss upg upgb}
    {n xv1_mna 1 0.15 1 xv1_mid dn dnn} {n xv1_mnb 1 0.15 1 vss run xv1_mid}
    {n xv2_mn 0.5 0.15 1 vss dnn dng}
    {n xv3_mn 0.5 0.15 1 vss dng dngb}
    {n xw1_mna 0.5 0.15 1 vss upg dmp} {n xw1_mnb 0.5 0.15 1 vss dng dmp}
    {n xw2_mn 0.5 0.15 1 vss dmp dmpb}
    {n xm1_mn 4 0.15 1 setn p1n pmid} {n xm2_mn 4 0.15 1 setn p1 plo}
    {n xm3_mn 4 0.15 1 setp p1n pmid} {n xm4_mn 4 0.15 1 setp p1 phi}
    {n xlp_xsb 10 0.15 2 vss prs xlp_bot}
}
set logic_p {
    {p xph_xi0_mp 2 0.15 1 vdd ref xph_refb} {p xph_xi1_mp 2 0.15 1 vdd xph_refb xph_refi}
    {p xph_xn1_mpa 2 0.15 1 vdd xph_refb xph_xn1_mid} {p xph_xn1_mpb 2 0.15 1 xph_xn1_mid xph_d2 xph_r1}
    {p xph_xn2_mpa 2 0.15 1 vdd xph_refi xph_xn2_mid} {p xph_xn2_mpb 2 0.15 1 xph_xn2_mid xph_d1 xph_r2}
    {p xph_xd1a_mp 1 0.15 1 vdd xph_r1 xph_d1a} {p xph_xd1b_mp 1 0.15 1 vdd xph_d1a xph_d1}
    {p xph_xd2a_mp 1 0.15 1 vdd xph_r2 xph_d2a} {p xph_xd2b_mp 1 0.15 1 vdd xph_d2a xph_d2}
    {p xph_xc1_mpa 1 0.15 1 vdd xph_r1 phi1b} {p xph_xc1_mpb 1 0.15 1 vdd prbn phi1b}
    {p xph_xb1b_mp 2 0.15 1 vdd phi1b phi1}
    {p xph_xc2_mpa 1 0.15 1 vdd xph_r2 phi2b} {p xph_xc2_mpb 1 0.15 1 vdd prbn phi2b}
    {p xph_xb2b_mp 2 0.15 1 vdd phi2b phi2}
    {p xph_xg1_mpa 1 0.15 1 vdd xph_r1 xph_g1b} {p xph_xg1_mpb 1 0.15 1 vdd run xph_g1b}
    {p xph_xg2_mpa 1 0.15 1 vdd xph_r2 xph_g2b} {p xph_xg2_mpb 1 0.15 1 vdd run xph_g2b}
    {p xph_xs1a_mp 4 0.15 1 vdd xph_g1b s1} {p xph_xs1b_mp 4 0.15 1 vdd s1 s1b}
    {p xph_xs2a_mp 4 0.15 1 vdd xph_g2b xph_s2i} {p xph_xs2b_mp 10 0.15 2 vdd xph_s2i s2b}
    {p xph_xs2c_mp 20 0.15 4 vdd s2b s2}
    {p xd1_mpa 2 0.15 1 vdd preset1 xd1_mid} {p xd1_mpb 2 0.15 1 xd1_mid preset0 pre_n}
    {p xd2_mp 1 0.15 1 vdd pre_n prb}
    {p xd3_mpa 2 0.15 1 vdd prb xd3_mid} {p xd3_mpb 2 0.15 1 xd3_mid hold run}
    {p xd4_mp 1 0.15 1 vdd run blk}
    {p xd5_mp 1 0.15 1 vdd prb prbn}
    {p xd6_mp 2 0.15 1 vdd prbn prs}
    {p xd7_mp 2 0.15 1 vdd prs prsb}
    {p xd8_mp 1 0.15 1 vdd hold holdb}
    {p xd9_mp 1 0.15 1 vdd holdb hl}
    {p xd10_mp 1 0.15 1 vdd hl hlb}
    {p xd11_mp 1 0.15 1 vdd preset1 p1b}
    {p xd12_mp 1 0.15 1 vdd p1b p1}
    {p xd13_mp 1 0.15 1 vdd p1 p1n}
    {p xu1_mpa 1 0.15 1 vdd up upn} {p xu1_mpb 1 0.15 1 vdd run upn}
    {p xu2_mp 1 0.15 1 vdd upn upg}
    {p xu3_mp 1 0.15 1 vdd upg upgb}
    {p xv1_mpa 1 0.15 1 vdd dn dnn} {p xv1_mpb 1 0.15 1 vdd run dnn}
    {p xv2_mp 1 0.15 1 vdd dnn dng}
    {p xv3_mp 1 0.15 1 vdd dng dngb}
    {p xw1_mpa 2 0.15 1 vdd upg xw1_mid} {p xw1_mpb 2 0.15 1 xw1_mid dng dmp}
    {p xw2_mp 1 0.15 1 vdd dmp dmpb}
    {p xm1_mp 8 0.15 2 setn p1 pmid} {p xm2_mp 8 0.15 2 setn p1n plo}
    {p xm3_mp 8 0.15 2 setp p1 pmid} {p xm4_mp 8 0.15 2 setp p1n phi}
    {p xlp_xst 25 0.15 5 vdd prsb xlp_top}
}

# pump: sink and replica units interleaved, source mirror as ABBA
set pump_n {
    {n xpu_dummy_a 1.03 2 1 vss vss vss}
    {n xpu_xmd 4.12 2 4 vss ib_pump ib_pump}
    {n xpu_xmn0_a 2.06 2 2 vss ib_pump xpu_ns} {n xpu_xmr0_a 2.06 2 2 vss ib_pump xpu_pd}
    {n xpu_xmn3 4.12 2 4 xpu_sn3 ib_pump xpu_ns} {n xpu_xmr3 4.12 2 4 xpu_sr3 ib_pump xpu_pd}
    {n xpu_xmn2 2.06 2 2 xpu_sn2 ib_pump xpu_ns} {n xpu_xmr2 2.06 2 2 xpu_sr2 ib_pump xpu_pd}
    {n xpu_xmn1 1.03 2 1 xpu_sn1 ib_pump xpu_ns} {n xpu_xmr1 1.03 2 1 xpu_sr1 ib_pump xpu_pd}
    {n xpu_xmr0_b 2.06 2 2 vss ib_pump xpu_pd} {n xpu_xmn0_b 2.06 2 2 vss ib_pump xpu_ns}
    {n xpu_dummy_b 1.03 2 1 vss vss vss}
    {n xpu_xsn1 1 0.15 1 vss icp0 xpu_sn1} {n xpu_xsr1 1 0.15 1 vss icp0 xpu_sr1}
    {n xpu_xsn2 1 0.15 1 vss icp1 xpu_sn2} {n xpu_xsr2 1 0.15 1 vss icp1 xpu_sr2}
    {n xpu_xsn3 1 0.15 1 vss icp2 xpu_sn3} {n xpu_xsr3 1 0.15 1 vss icp2 xpu_sr3}
    {n xpu_xsun 0.5 0.15 1 xpu_ns upg pn} {n xpu_xsdn 0.5 0.15 1 xpu_ns dng pp}
    {n xpu_xsxn 0.5 0.15 1 xpu_ns dmp vin}
}
set pump_p {
    {p xpu_dummy_c 4 2 1 vdd vdd vdd}
    {p xpu_xmpd_a 4 2 1 vdd xpu_pd xpu_pd} {p xpu_xmps_a 4 2 1 vdd xpu_pd xpu_ps}
    {p xpu_xmps_b 4 2 1 vdd xpu_pd xpu_ps} {p xpu_xmpd_b 4 2 1 vdd xpu_pd xpu_pd}
    {p xpu_dummy_d 4 2 1 vdd vdd vdd}
    {p xpu_xsup 0.5 0.15 1 xpu_ps upgb pp} {p xpu_xsdp 0.5 0.15 1 xpu_ps dngb pn}
    {p xpu_xsxp 0.5 0.15 1 xpu_ps dmpb vin}
}

set phase_n [lsearch -all -inline -glob $logic_n "? xph_*"]
set phase_p [lsearch -all -inline -glob $logic_p "? xph_*"]
set control_n [lsearch -all -inline -not -glob $logic_n "? xph_*"]
set control_p [lsearch -all -inline -not -glob $logic_p "? xph_*"]

# switches: the two network sides mirrored about the common-mode feedback
# The network's switches are single nfets at vin. Only the preset tap on out is still a transmission gate.
# Cs's transfer gate is drawn p | middle, middle | vg, so that Cs's pin lies away from the virtual ground's.
proc side_n {s p vg x set out} {
    return [list \
        [list n ${s}_xt1 8 0.15 2 $p s2 ${s}_middle] [list n ${s}_xt1b 8 0.15 2 ${s}_middle s2 $vg] \
        [list n ${s}_xt1c 1 0.15 1 vin s2b ${s}_middle] [list n ${s}_xt2 8 0.15 2 $vg s2 ${s}_r] \
        [list n ${s}_xt3 0.5 0.15 1 $vg s2 ${s}_a] [list n ${s}_xt4 4 0.15 1 $x s1 ${s}_r] \
        [list n ${s}_xt5 0.5 0.15 1 vin s1 ${s}_a] [list n ${s}_xt6 1 0.15 1 vin hl $p] \
        [list n ${s}_xt10 1 0.15 1 vin prs $p] [list n ${s}_xt11 1 0.15 1 vin prs ${s}_r] \
        [list n ${s}_xt7 1 0.15 1 vin prs $vg] [list n ${s}_xt8 2 0.15 1 vin prs $x] \
        [list n ${s}_xt9_mn 4 0.15 1 $set prs $out]]
}
proc side_p {s p vg x set out} {
    return [list [list p ${s}_xt9_mp 8 0.15 2 $set prsb $out]]
}
set cmfb_n {
    {n xcm_xs1n 1.5 0.15 1 vcm phi2 xcm_ptop} {n xcm_xs3n 1.5 0.15 1 vbp phi2 xcm_pbot}
    {n xcm_xs5n 1.5 0.15 1 vcn phi1 xcm_ptop} {n xcm_xs7n 1.5 0.15 1 cmc phi1 xcm_pbot}
    {n xcm_xkp 0.5 20 1 vcm vdd vcn} {n xcm_xkcs 0.42 0.15 1 vbp holdb xcm_kmid} {n xcm_xkc 0.5 20 1 xcm_kmid vdd cmc}
    {n xcp_mn 1 0.15 1 vbp prs cmc} {n xcm_xkn 0.5 20 1 vcm vdd vcp}
    {n xcm_xs8n 1.5 0.15 1 cmc phi1 xcm_nbot} {n xcm_xs6n 1.5 0.15 1 vcp phi1 xcm_ntop}
    {n xcm_xs4n 1.5 0.15 1 vbp phi2 xcm_nbot} {n xcm_xs2n 1.5 0.15 1 vcm phi2 xcm_ntop}
}
set cmfb_p {
    {p xcm_xs1p 3 0.15 1 vcm phi2b xcm_ptop} {p xcm_xs3p 3 0.15 1 vbp phi2b xcm_pbot}
    {p xcm_xs5p 3 0.15 1 vcn phi1b xcm_ptop} {p xcm_xs7p 3 0.15 1 cmc phi1b xcm_pbot}
    {p xcp_mp 2 0.15 1 vbp prsb cmc}
    {p xcm_xs8p 3 0.15 1 cmc phi1b xcm_nbot} {p xcm_xs6p 3 0.15 1 vcp phi1b xcm_ntop}
    {p xcm_xs4p 3 0.15 1 vbp phi2b xcm_nbot} {p xcm_xs2p 3 0.15 1 vcm phi2b xcm_ntop}
}
set switch_n [concat [side_n xsp pp vgp xp setp vcn] $cmfb_n [lreverse [side_n xsn pn vgn xn setn vcp]]]
set switch_p [concat [side_p xsp pp vgp xp setp vcn] $cmfb_p [lreverse [side_p xsn pn vgn xn setn vcp]]]

# op amp: pmos input quads in common centroid between the tail halves, cascodes and sources interleaved
# The mirrors, cascodes and top sources have odd unit counts, so each b half carries the extra finger.
set quad_a {{xm1a xop_foldn vgn} {xm2a xop_foldp vgp} {xm1b xop_mirrorp vgn} {xm2b xop_mirrorn vgp}}
set input {}
foreach group {0 1 2 3 4 5} {
    set order [expr {$group % 2 ? [lreverse $quad_a] : $quad_a}]
    foreach device $order {
        lassign $device name drain gate
        lappend input [list p xop_${name}_$group 30 0.3 5 xop_tail $gate $drain]
    }
}
set ota_n {
    {n xop_dummy_a 2 0.25 1 vss vss vss}
    {n xop_xm3a_a 44 0.25 22 vss xop_mirrorp xop_foldp} {n xop_xm3b_a 14 0.25 7 vss xop_mirrorp xop_mirrorp}
    {n xop_xm4b_a 14 0.25 7 vss xop_mirrorn xop_mirrorn} {n xop_xm4a_a 44 0.25 22 vss xop_mirrorn xop_foldn}
    {n xop_xm4a_b 46 0.25 23 vss xop_mirrorn xop_foldn} {n xop_xm4b_b 16 0.25 8 vss xop_mirrorn xop_mirrorn}
    {n xop_xm3b_b 16 0.25 8 vss xop_mirrorp xop_mirrorp} {n xop_xm3a_b 46 0.25 23 vss xop_mirrorp xop_foldp}
    {n xop_dummy_b 2 0.25 1 vss vss vss}
    {n xop_xm5p_a 35 0.3 7 xop_foldp xop_ncasc vcn} {n xop_xm5n_a 35 0.3 7 xop_foldn xop_ncasc vcp}
    {n xop_xm5n_b 40 0.3 8 xop_foldn xop_ncasc vcp} {n xop_xm5p_b 40 0.3 8 xop_foldp xop_ncasc vcn}
    {n xop_xmref 4 1 1 vss ib_amp ib_amp} {n xop_xmleg 20 1 5 vss ib_amp xop_ptail}
    {n xop_xmpsink 4 1 1 vss ib_amp xop_pcasc}
    {n xop_xmndio 2 0.3 1 xop_nmid xop_ncasc xop_ncasc} {n xop_xmnbot 1 2 1 vss xop_ncasc xop_nmid}
    {n xop_xmr3b 2 0.25 1 vss xop_rmirror xop_rmirror} {n xop_xmr3a 6 0.25 3 vss xop_rmirror xop_rfold}
    {n xop_xmr5 5 0.3 1 xop_rfold xop_ncasc vbp}
}
set ota_p [concat {
    {p xop_dummy_c 6 0.3 1 vdd vdd vdd}
    {p xop_xmtail_a 360 1 30 vdd xop_ptail xop_tail}
} $input {
    {p xop_xmtail_b 360 1 30 vdd xop_ptail xop_tail}
    {p xop_dummy_d 6 0.3 1 vdd vdd vdd}
    {p xop_xm6p_a 70 0.4 7 xop_srcp xop_pcasc vcn} {p xop_xm6n_a 70 0.4 7 xop_srcn xop_pcasc vcp}
    {p xop_xm6n_b 80 0.4 8 xop_srcn xop_pcasc vcp} {p xop_xm6p_b 80 0.4 8 xop_srcp xop_pcasc vcn}
    {p xop_xm7p_a 42 0.5 7 vdd cmc xop_srcp} {p xop_xm7n_a 42 0.5 7 vdd cmc xop_srcn}
    {p xop_xm7n_b 48 0.5 8 vdd cmc xop_srcn} {p xop_xm7p_b 48 0.5 8 vdd cmc xop_srcp}
    {p xop_xmtdio 48 1 4 vdd xop_ptail xop_ptail} {p xop_xmnsrc 12 1 1 vdd xop_ptail xop_ncasc}
    {p xop_xmrtail 24 1 2 vdd xop_ptail xop_rtail}
    {p xop_xmr1p 6 0.3 1 xop_rtail vgn xop_rmirror} {p xop_xmr1n 6 0.3 1 xop_rtail vgp xop_rmirror}
    {p xop_xmr2p 6 0.3 1 xop_rtail vgn xop_rfold} {p xop_xmr2n 6 0.3 1 xop_rtail vgp xop_rfold}
    {p xop_xmr6 10 0.4 1 xop_rsrc xop_pcasc vbp} {p xop_xmr7 6 0.5 1 vdd vbp xop_rsrc}
    {p xop_xmptop 1 1 1 vdd xop_pcasc xop_pmid} {p xop_xmpdio 4 0.4 1 xop_pmid xop_pcasc xop_pcasc}
}]

# common-mode and preset ladders
set ladder_n {
    {r xla_xr0 1.41 36 vss vin} {r xla_xr1 1.41 31.2 vin xla_t1} {r xla_xr2 1.41 67.2 xla_t1 vcm}
    {r xla_xr3 1.41 52.8 vcm xla_t2} {r xla_xr4 1.41 52.8 xla_t2 vdd}
    {r xlp_xr1 5.73 36.7 xlp_bot xlp_t1} {r xlp_xr2 5.73 10 xlp_t1 plo}
    {r xlp_xr3 5.73 15.8 plo pmid} {r xlp_xr4 5.73 15.8 pmid phi}
    {r xlp_xr5 5.73 10 phi xlp_t2} {r xlp_xr6 5.73 23.3 xlp_t2 xlp_top}
}

# capacitors: Cz in three rows, Cs beside Cr, the sides mirrored
proc cz_row {row} {
    set specs {}
    foreach k {0 1 2 3 4} { lappend specs [list c xsp_xcz_${row}$k 30 30 xp vcn] }
    lappend specs {gap 2}
    foreach k {0 1 2 3 4} { lappend specs [list c xsn_xcz_${row}$k 30 30 xn vcp] }
    return $specs
}
set network_caps {
    {c xsp_xcp 24.3 24.3 vgp vcn} {c xsp_xcs 24.3 24.3 pp vss} {c xsp_xcr 24.3 24.3 xsp_r vss}
    {gap 2}
    {c xsn_xcr 24.3 24.3 xsn_r vss} {c xsn_xcs 24.3 24.3 pn vss} {c xsn_xcp 24.3 24.3 vgn vcp}
}
set small_caps {
    {c xsp_xca 9.85 9.85 xsp_a vss}
    {c xla_xc1_0 20 20 vcm vss} {c xla_xc1_1 20 20 vcm vss} {c xla_xc1_2 20 20 vcm vss}
    {c xla_xc2_0 20 20 vin vss} {c xla_xc2_1 20 20 vin vss} {c xla_xc2_2 20 20 vin vss}
    {c xop_xcvbp 22 22 vdd vbp} {c xcm_xcvcm 22 22 vcm vss}
    {c xop_xcpcasc 10 10 vdd xop_pcasc} {c xop_xcncasc 10 10 xop_ncasc vss}
    {c xcm_xcsp 7 7 vcn cmc} {c xcm_xcrp 7 7 xcm_ptop xcm_pbot}
    {c xcm_xcrn 7 7 xcm_ntop xcm_nbot} {c xcm_xcsn 7 7 vcp cmc}
    {c xsn_xca 9.85 9.85 xsn_a vss}
}

# draw
set top loopfilter
cellname create $top
load $top
set routes {}
set track_list {}
set shield_list {}
set x0 60.0
set y 0.0
puts "loopfilter: ladders"
set y [band $y $ladder_n {} $x0]
puts "loopfilter: phase generator"
set y [band [expr {$y + 1.0}] $phase_n $phase_p $x0]
puts "loopfilter: control logic"
set y [band [expr {$y + 1.0}] $control_n $control_p $x0]
puts "loopfilter: pump"
set y [band [expr {$y + 1.0}] $pump_n $pump_p $x0]
# The switches, mirrored about the common-mode feedback, and the network's capacitors, mirrored
# about their gap, are centred on the op amp's band, the widest, so that the two sides of the
# network and their risers on the two edges mirror each other.
set axis [expr {$x0 + [band_width $ota_n $ota_p 1] / 2}]
puts "loopfilter: switches"
set y [band [expr {$y + 1.0}] $switch_n $switch_p $x0 0 $axis]
puts "loopfilter: op amp"
set y [band [expr {$y + 1.0}] $ota_n $ota_p $x0 1]
puts "loopfilter: capacitors"
set y [cap_band [expr {$y + 1.0}] $network_caps $x0 $axis]
set y [cap_band [expr {$y + 1.0}] $small_caps $x0]
foreach row {0 1 2} { set y [cap_band [expr {$y + 1.0}] [cz_row $row] $x0] }
set ports {vdd vss ref up dn icp2 icp1 icp0 preset1 preset0 hold ib_pump ib_amp vcp vcn}
finish $ports [expr {$x0 - 1.0}] [expr {$y + 1.0}]

# write
select top cell
save $top
gds write $out/gds/$top.gds
lassign [box values] x1 y1 x2 y2
puts [format "loopfilter: %.1f x %.1f um, written to %s" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] $out/gds/$top.gds]
quit -noprompt
