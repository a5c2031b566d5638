# OUTPUT FOLDER
# Each block writes into build/layout, under names that start with its own.
proc start_layout {name} {
    file mkdir build/layout
    cd build/layout
    foreach stale [glob -nocomplain $name*.mag $name*.gds $name*.ext] {
        file delete $stale
    }
}

# GEOMETRY HELPERS
# Coordinates are in um and snap to the 5 nm grid.
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y {height 0.26} {width 0.26}} {
    box values [grid [expr {$x - $width / 2}]]um [grid [expr {$y - $height / 2}]]um \
        [grid [expr {$x + $width / 2}]]um [grid [expr {$y + $height / 2}]]um
    sky130::via1_draw
}

proc via2 {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::via2_draw
}

proc bound {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Rectangles of a saved cell, by layer, in um.
proc mag_rects {name} {
    set scale 0.01
    set layer ""
    set rects [dict create]
    set file [open $name.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $file
    return $rects
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

proc repeat {count list} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {lappend out {*}$list}
    return $out
}

# UNIT CELLS
# Every matched device is built from single-finger units of one cell, so units of one set
# differ only in place and wiring. Transistor units are name, generator, width and length;
# resistor units are name and length of one straight 0.35 um segment.
# A gate contact at the bottom turns a unit to face a row above it upside down.
proc build_units {prefix mos_units res_units {contact top}} {
    set top [expr {$contact eq "top"}]
    foreach {unit generator width length} $mos_units {
        set cell ${prefix}_$unit
        load $cell -silent
        set params [dict merge [sky130::${generator}_defaults] \
            [list w $width l $length nf 1 m 1 guard 0 topc $top botc [expr {!$top}]]]
        sky130::${generator}_draw $params
        save $cell
        set rects [mag_rects $cell]
        set all {}
        set gate {}
        dict for {layer list} $rects {
            if {$layer eq "checkpaint"} continue
            lappend all {*}$list
            if {[regexp {^[np]mos} $layer]} {lappend gate {*}$list}
        }
        lassign [bound $gate] gx1 gy1 gx2 gy2
        set pad {}; set drain {}; set source {}
        foreach r [dict get $rects metal1] {
            lassign $r a b c d
            if {($top && $b >= $gy2 - 0.001) || (!$top && $d <= $gy1 + 0.001)} {
                lappend pad $r
            } elseif {$c <= $gx1 + 0.001} {
                lappend drain $r
            } else {
                lappend source $r
            }
        }
        set ::geom($unit,cell) $cell
        set ::geom($unit,kind) mos
        set ::geom($unit,box) [bound $all]
        set ::geom($unit,gate) [list $gx1 $gy1 $gx2 $gy2]
        set ::geom($unit,pad) [bound $pad]
        set ::geom($unit,drain) [bound $drain]
        set ::geom($unit,source) [bound $source]
        set ::geom($unit,pitch) [expr {[lindex $::geom($unit,box) 2] - [lindex $::geom($unit,box) 0] + 0.5}]
    }

    foreach {unit length} $res_units {
        build_resistor $prefix $unit $length
    }
}

# One straight res_high_po segment of the kit's width given (0.35 or 5.73 um).
proc build_resistor {prefix unit length {width 0.35}} {
    set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    set cell ${prefix}_$unit
    load $cell -silent
    set params [dict merge [${generator}_defaults] [list w $width l $length nx 1 m 1 guard 0]]
    ${generator}_draw $params
    save $cell
    set rects [mag_rects $cell]
    set all {}
    dict for {layer list} $rects {
        if {$layer ne "checkpaint"} {lappend all {*}$list}
    }
    set top {}; set bottom {}
    foreach r [dict get $rects metal1] {
        if {[lindex $r 1] > 0} {lappend top $r} else {lappend bottom $r}
    }
    set ::geom($unit,cell) $cell
    set ::geom($unit,kind) res
    set ::geom($unit,box) [bound $all]
    set ::geom($unit,top) [bound $top]
    set ::geom($unit,bottom) [bound $bottom]
    # 0.48 um between bodies, the generator's own spacing
    set ::geom($unit,pitch) [expr {[lindex $::geom($unit,box) 2] - [lindex $::geom($unit,box) 0] + 0.48}]
}

# One square MIM unit, its top-plate contact and bottom plate recorded.
proc build_mim {prefix unit side} {
    set cell ${prefix}_$unit
    load $cell -silent
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side nx 1 ny 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    save $cell
    set rects [mag_rects $cell]
    set ::geom($unit,cell) $cell
    set ::geom($unit,top) [bound [dict get $rects mimcapcontact]]
    set ::geom($unit,bottom) [bound [dict get $rects metal3]]
}

# Devices as name, unit, drain, gate, source, for draw_row.
proc define_devices {list} {
    foreach {name unit drain gate source} $list {
        set ::device($name) [list $unit $drain $gate $source]
    }
}

# ROUTING STATE
# A block script may widen nets (::wide in rows, ::trunk_width in the trunk channel) and name
# control nets that leave their rows to the right instead of to the trunks.
set ::wide {}
set ::trunk_width {}
set ::steering {}
set ::swap {}
set ::controls {}
set ::control_exits {}
set ::block_edges {}

proc track_width {net} {
    if {[dict exists $::wide $net]} {return [dict get $::wide $net]}
    return 0.4
}

# Wires waiting for the trunk channel: net, y, near and far x, width.
set ::requests {}
proc request {net y near far width} {
    lappend ::requests [list $net $y $near $far $width]
}

# ROWS
# A row holds groups side by side, each group the slots of one unit cell. From the bottom:
# the channel of drain and source tracks (metal2), the devices, then one metal1 strip for
# each gate net. Drain and source stripes run down to their tracks, gates rise through
# metal2 stubs to their strips. Dummies tie every terminal to the rail.
# A stripe from a device terminal down to its net's track, and the via onto it.
proc drop_to_track {net x1 x2 top} {
    upvar track track reach reach
    set x [expr {($x1 + $x2) / 2}]
    set y $track($net)
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$top + 0.2}]
    via1 $x $y [expr {[track_width $net] - 0.1}]
    lassign $reach($net) lo hi
    set reach($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}

proc slot_nets {slot rail} {
    if {$slot eq "D"} {return [list $rail $rail $rail]}
    lassign $::device($slot) unit drain gate source
    return [list $drain $gate $source]
}

proc draw_row {x0 y0 groups rail} {
    # channel nets in order of first use
    set nets {}
    foreach group $groups {
        lassign $group unit slots
        if {$::geom($unit,kind) eq "res"} {
            foreach name $slots {
                lassign $::chain($name) chain_unit count first last
                foreach net [list $first $last] {
                    if {$net ni $nets} {lappend nets $net}
                }
            }
        } else {
            foreach slot $slots {
                lassign [slot_nets $slot $rail] drain gate source
                foreach net [list $drain $source] {
                    if {$net ni $nets} {lappend nets $net}
                }
            }
        }
    }
    # INT runs between the rail and a rail shield track, away from the bias tracks
    if {"INT" in $nets} {
        set rest [lsearch -all -inline -not -regexp $nets {^(INT|VDD|VSS)$}]
        set nets [concat [lsearch -all -inline -regexp $nets {^(VDD|VSS)$}] INT SHIELD $rest]
    }
    set y [expr {$y0 + 0.3}]
    foreach net $nets {
        set width [track_width $net]
        set track($net) [expr {$y + $width / 2}]
        set reach($net) [list 1e9 -1e9]
        set y [expr {$y + $width + 0.4}]
    }
    set base [expr {$y + 0.6}]

    # devices
    set x $x0
    set pads {}
    set pad_top $base
    foreach group $groups {
        lassign $group unit slots
        set pitch $::geom($unit,pitch)
        lassign $::geom($unit,box) bx1 by1 bx2 by2
        if {$::geom($unit,kind) eq "res"} {
            lassign $::geom($unit,bottom) mx1 my1 mx2 my2
            set oy [expr {$base - $my1}]
            foreach name $slots {
                lassign $::chain($name) chain_unit count first last
                set heads {}
                for {set i 0} {$i < $count} {incr i} {
                    set ox [expr {$x + $pitch * $i - $bx1}]
                    place $::geom($unit,cell) $ox $oy
                    lappend heads $ox
                }
                lassign $::geom($unit,top) tx1 ty1 tx2 ty2
                for {set i 0} {$i < $count - 1} {incr i} {
                    set left [lindex $heads $i]
                    set right [lindex $heads [expr {$i + 1}]]
                    if {$i % 2 == 0} {
                        rect metal1 [expr {$left + $tx1}] [expr {$oy + $ty2 - 0.3}] \
                            [expr {$right + $tx2}] [expr {$oy + $ty2}]
                    } else {
                        rect metal1 [expr {$left + $mx1}] [expr {$oy + $my1}] \
                            [expr {$right + $mx2}] [expr {$oy + $my1 + 0.3}]
                    }
                }
                set head [lindex $heads 0]
                drop_to_track $first [expr {$head + $mx1}] [expr {$head + $mx2}] [expr {$oy + $my1}]
                set head [lindex $heads end]
                if {$count % 2 == 0} {
                    drop_to_track $last [expr {$head + $mx1}] [expr {$head + $mx2}] [expr {$oy + $my1}]
                } else {
                    # An odd chain ends at the top, so its stripe comes down beside the last body.
                    rect metal1 [expr {$head + $tx1}] [expr {$oy + $ty2 - 0.3}] \
                        [expr {$head + $tx2 + 0.475}] [expr {$oy + $ty2}]
                    drop_to_track $last [expr {$head + $tx2 + 0.175}] [expr {$head + $tx2 + 0.475}] \
                        [expr {$oy + $ty2 - 0.2}]
                }
                set x [expr {$x + $pitch * $count + 1.0}]
            }
            set pad_top [expr {max($pad_top, $oy + [lindex $::geom($unit,top) 3])}]
            set x [expr {$x + 1.0}]
            continue
        }
        lassign $::geom($unit,gate) gx1 gy1 gx2 gy2
        set oy [expr {$base - $gy1}]
        foreach slot $slots {
            set ox [expr {$x + $pitch / 2 - ($bx1 + $bx2) / 2}]
            place $::geom($unit,cell) $ox $oy
            lassign [slot_nets $slot $rail] drain gate source
            foreach {net side} [list $drain drain $source source] {
                lassign $::geom($unit,$side) sx1 sy1 sx2 sy2
                drop_to_track $net [expr {$ox + $sx1}] [expr {$ox + $sx2}] [expr {$oy + $sy1}]
            }
            # short dummies: both stripes land on one track, so join their vias
            lassign $::geom($unit,drain) dx1 dy1 dx2 dy2
            lassign $::geom($unit,source) sx1 sy1 sx2 sy2
            if {$drain eq $source && $sx1 - $dx2 < 0.6} {
                set ty $track($drain)
                set half [expr {[track_width $drain] / 2 - 0.05}]
                rect metal1 [expr {$ox + $dx1}] [expr {$ty - $half}] [expr {$ox + $sx2}] [expr {$ty + $half}]
            }
            lassign $::geom($unit,pad) px1 py1 px2 py2
            set px [expr {$ox + ($px1 + $px2) / 2}]
            set py [expr {$oy + ($py1 + $py2) / 2}]
            via1 $px $py
            lappend pads [list $gate $px $py]
            set pad_top [expr {max($pad_top, $oy + $py2)}]
            set x [expr {$x + $pitch}]
        }
        set x [expr {$x + 2.0}]
    }

    # tracks
    if {"INT" in $nets} {set reach(SHIELD) $reach(INT)}
    foreach net $nets {
        lassign $reach($net) lo hi
        set width [track_width $net]
        set ty $track($net)
        if {$net eq "SHIELD"} {set net $rail}
        if {$net in $::controls} {
            rect metal2 [expr {$lo - 0.2}] [expr {$ty - $width / 2}] $x [expr {$ty + $width / 2}]
            lappend ::control_exits [list $net $x $ty]
            continue
        }
        request $net $ty [expr {$lo - 0.2}] [expr {$hi + 0.2}] $width
    }

    # gate strips
    set gates {}
    foreach pad $pads {
        set net [lindex $pad 0]
        if {$net ni $gates} {lappend gates $net}
    }
    set y [expr {$pad_top + 0.6}]
    set exit_x [expr {$x0 - 1.0}]
    set previous ""
    foreach net $gates {
        # one spare pitch between steering and swap strips, whose exits run side by side
        if {$previous in $::steering && $net in $::swap} {set y [expr {$y + 0.7}]}
        set previous $net
        set strip($net) $y
        set far($net) $exit_x
        set near($net) 1e9
        set y [expr {$y + 0.7}]
    }
    foreach pad $pads {
        lassign $pad net px py
        set sy $strip($net)
        rect metal2 [expr {$px - 0.13}] [expr {$py - 0.13}] [expr {$px + 0.13}] [expr {$sy + 0.13}]
        via1 $px $sy
        set far($net) [expr {max($far($net), $px)}]
        set near($net) [expr {min($near($net), $px)}]
    }
    foreach net $gates {
        set sy $strip($net)
        if {$net in $::controls} {
            # control strips run right, to the risers
            rect metal1 [expr {$near($net) - 0.2}] [expr {$sy - 0.15}] [expr {$x + 0.2}] [expr {$sy + 0.15}]
            via1 $x $sy
            lappend ::control_exits [list $net $x $sy]
            continue
        }
        rect metal1 [expr {$exit_x - 0.2}] [expr {$sy - 0.15}] [expr {$far($net) + 0.2}] [expr {$sy + 0.15}]
        via1 $exit_x $sy
        request $net $sy [expr {$exit_x - 0.13}] [expr {$exit_x + 0.13}] 0.4
    }
    if {$pads ne {}} {
        lappend ::taps [expr {$base - 0.6}] [expr {$pad_top + 0.45}]
    }
    return [list [expr {$y + 0.4}] $x]
}

# GUARD RINGS
# A closed tap ring under continuous local interconnect and metal1, contacted every 2 um.
# Fully contacted sides would become thousands of resistors in the RC extraction.
proc draw_ring {left bottom right top type} {
    lassign [expr {$type eq "p" ? "nsd nsc" : "psd psc"}] diffusion contact
    set sides [list \
        [list $left $bottom $right $bottom] [list $left $top $right $top] \
        [list $left $bottom $left $top] [list $right $bottom $right $top]]
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        rect $diffusion [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
        set length [expr {max($x2 - $x1, $y2 - $y1)}]
        set count [expr {int($length / 2.0)}]
        for {set i 1} {$i < $count} {incr i} {
            set x [grid [expr {$x1 + ($x2 - $x1) * $i / double($count)}]]
            set y [grid [expr {$y1 + ($y2 - $y1) * $i / double($count)}]]
            rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# BLOCKS
# A block stacks rows inside one guard ring: a p-tap ring around nfets and resistors, an
# n-tap ring in one n-well around pfets.
proc draw_block {y0 rows type} {
    set x0 5.0
    set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
    set ::taps {}
    set y [expr {$y0 + 2.5}]
    set right $x0
    foreach row $rows {
        lassign [draw_row $x0 $y $row $rail] y row_right
        set right [expr {max($right, $row_right)}]
        set y [expr {$y + 0.6}]
    }
    set top [expr {$y + 1.2}]
    set left [expr {$x0 - 2.4}]
    set right [expr {$right + 0.5}]

    draw_ring $left $y0 $right $top $type

    # Tap islands below and above every row of transistors keep each diffusion within the
    # 15 um latch-up reach of a tap. Islands, not strips, because a long contacted strip
    # becomes thousands of resistors in the RC extraction.
    lassign [expr {$type eq "p" ? "nsd nsc" : "psd psc"}] diffusion contact
    foreach ty $::taps {
        for {set tx [expr {$left + 3.0}]} {$tx < $right - 1.0} {set tx [expr {$tx + 10.0}]} {
            rect $diffusion [expr {$tx - 0.42}] [expr {$ty - 0.085}] [expr {$tx + 0.42}] [expr {$ty + 0.085}]
            rect li [expr {$tx - 0.38}] [expr {$ty - 0.085}] [expr {$tx + 0.38}] [expr {$ty + 0.085}]
            rect $contact [expr {$tx - 0.3}] [expr {$ty - 0.085}] [expr {$tx + 0.3}] [expr {$ty + 0.085}]
        }
    }

    if {$type eq "p"} {
        rect nwell [expr {$left - 0.6}] [expr {$y0 - 0.6}] [expr {$right + 0.6}] [expr {$top + 0.6}]
    }
    via1 $left [expr {$y0 + 1.0}]
    request $rail [expr {$y0 + 1.0}] [expr {$left - 0.13}] [expr {$left + 0.13}] 0.4
    lappend ::block_edges [list $y0 $top $right]
    return [expr {$top + 2.0}]
}

# TRUNKS AND PORTS
# One metal3 trunk a net, left of the blocks. A net with a single wire and no port needs none.
# The nets in outer go outermost, in that order; ports get a label at the top edge. Returns the
# left edge of the channel.
proc route_trunks {ports outer top} {
    set count [dict create]
    foreach request $::requests {
        dict incr count [lindex $request 0]
    }
    set trunks {}
    foreach net $ports {
        if {$net ni $outer} {lappend trunks $net}
    }
    foreach net [lsort [dict keys $count]] {
        if {$net ni $trunks && $net ni $outer && [dict get $count $net] > 1} {lappend trunks $net}
    }
    lappend trunks {*}$outer
    set x 0.0
    foreach net $trunks {
        set width 0.4
        if {[dict exists $::trunk_width $net]} {set width [dict get $::trunk_width $net]}
        set x [expr {$x - 0.5 - $width}]
        set trunk($net) [list [expr {$x + $width / 2}] $width 1e9 -1e9]
    }
    set channel_left [expr {$x - 2.0}]

    foreach request $::requests {
        lassign $request net y near far width
        if {![info exists trunk($net)]} {
            rect metal2 $near [expr {$y - $width / 2}] $far [expr {$y + $width / 2}]
            continue
        }
        lassign $trunk($net) tx tw lo hi
        rect metal2 [expr {$tx - $tw / 2}] [expr {$y - $width / 2}] $far [expr {$y + $width / 2}]
        via2 [expr {$tx - $tw / 2 + 0.05}] [expr {$y - $width / 2 + 0.05}] \
            [expr {$tx + $tw / 2 - 0.05}] [expr {$y + $width / 2 - 0.05}]
        set trunk($net) [list $tx $tw [expr {min($lo, $y - $width / 2)}] [expr {max($hi, $y + $width / 2)}]]
    }
    foreach net $trunks {
        lassign $trunk($net) tx tw lo hi
        if {$net in $ports} {set hi $top}
        rect metal3 [expr {$tx - $tw / 2}] $lo [expr {$tx + $tw / 2}] $hi
    }

    # ports
    foreach net $ports {
        lassign $trunk($net) tx tw
        box values [grid [expr {$tx - $tw / 2}]]um [grid [expr {$top - 1.0}]]um \
            [grid [expr {$tx + $tw / 2}]]um [grid $top]um
        label $net FreeSans 0.4um 0 0 0 c metal3
        port make
    }
    return $channel_left
}
