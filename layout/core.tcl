# OUTPUT FOLDER
file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain core*.mag core*.gds core*.ext] {
    file delete $stale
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

# UNIT CELLS
# Every matched device is built from single-finger units of one cell, so units of one set
# differ only in place and wiring.
set mos_units {
    n20x4   sky130_fd_pr__nfet_01v8      4     20
    n20x2   sky130_fd_pr__nfet_01v8      2.2   20
    n20x18  sky130_fd_pr__nfet_01v8      18    20
    n2x6    sky130_fd_pr__nfet_01v8      6     2
    n2x4    sky130_fd_pr__nfet_01v8      4     2
    nl1x4   sky130_fd_pr__nfet_01v8_lvt  4     1
    n015x1  sky130_fd_pr__nfet_01v8      1     0.15
    p4x27   sky130_fd_pr__pfet_01v8      27    4
    p20x15  sky130_fd_pr__pfet_01v8      15    20
    p8x2    sky130_fd_pr__pfet_01v8      2     8
    p2x4    sky130_fd_pr__pfet_01v8      4     2
    p015x2  sky130_fd_pr__pfet_01v8      2     0.15
}

# Resistor segments, each drawn straight and chained by metal.
set res_units {
    r47  47.5
    r49  49
    r53  53.75
}

foreach {unit generator width length} $mos_units {
    set cell core_$unit
    load $cell -silent
    set params [dict merge [sky130::${generator}_defaults] \
        [list w $width l $length nf 1 m 1 guard 0 topc 1 botc 0]]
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
        if {$b >= $gy2 - 0.001} {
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
    set cell core_$unit
    load $cell -silent
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w 0.35 l $length nx 1 m 1 guard 0]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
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

# DEVICES
# name, unit, drain, gate, source (flattened core nets)
set mos_devices {
    M1S    p4x27   YS    VG     XS
    M1R    p4x27   YR    VG     XR
    MR     p4x27   VG    VG     XREP
    MBS    n20x4   NBS   IBIAS  VSS
    MBR    n20x4   NBR   IBIAS  VSS
    MBD    n20x4   IBIAS IBIAS  VSS
    MBP    n20x4   VBP   IBIAS  VSS
    MRS    n20x4   VG    IBIAS  VSS
    MCPS   n20x4   VCP   IBIAS  VSS
    MIS2   n20x4   NI2   IBIAS  VSS
    MIR2   n20x4   NJ2   IBIAS  VSS
    MNPD   n20x4   VRST  IBIAS  VSS
    MNKV   n20x2   VMID  IBIAS  VSS
    MCBS   n2x4    YS    VCN    UBS
    MCBR   n2x4    YR    VCN    UBR
    MCND   n2x4    VCN   VCN    NCN
    MICS2  n2x4    ISNK  VCN    NI2
    MIRC2  n2x4    FI    VCN    NJ2
    M2S    n20x18  N2S   YS     VSS
    MKS    n20x18  NKS   YS     VSS
    M2R    n20x18  N2R   YR     VSS
    MKR    n20x18  NKR   YR     VSS
    MIS1   n20x18  NI1   YR     VSS
    MIR1   n20x18  NJ1   YR     VSS
    MC2S   n2x6    XS    VCN    U2S
    MCKS   n2x6    INT   VCN    UKS
    MC2R   n2x6    XR    VCN    U2R
    MCKR   n2x6    FD    VCN    UKR
    MICS1  n2x6    ISNK  VCN    NI1
    MIRC1  n2x6    FI    VCN    NJ1
    MNRV   nl1x4   VGN   VGN    VMID
    MNFV   nl1x4   VDD   VGN    VRST
    MSN1   n015x1  INT   DSNK   ISNK
    MSN2   n015x1  VRST  DSNKB  ISNK
    MSA0   n015x1  N2S   SWAPN  U2S
    MSA1   n015x1  N2S   SWAPP  UKS
    MSB0   n015x1  NKS   SWAPN  UKS
    MSB1   n015x1  NKS   SWAPP  U2S
    MRA0   n015x1  N2R   SWAPN  U2R
    MRA1   n015x1  N2R   SWAPP  UKR
    MRB0   n015x1  NKR   SWAPN  UKR
    MRB1   n015x1  NKR   SWAPP  U2R
    MBS0   n015x1  NBS   SWAPN  UBS
    MBS1   n015x1  NBS   SWAPP  UBR
    MBR0   n015x1  NBR   SWAPN  UBR
    MBR1   n015x1  NBR   SWAPP  UBS
    MDN1   n015x1  SWAPN SWAP   VSS
    MDN2   n015x1  SWAPP SWAPN  VSS
    MF1    p20x15  PF1   FD     VDD
    MF2    p20x15  PF2   FD     VDD
    MI1    p20x15  PI1   FI     VDD
    MI2    p20x15  PI2   FI     VDD
    MPB    p8x2    VBP   VBP    VDD
    MPCN   p8x2    VCN   VBP    VDD
    MPRV   p8x2    VGN   VBP    VDD
    MFC1   p2x4    FD    VCP    UF1
    MFC2   p2x4    INT   VCP    UF2
    MIC1   p2x4    FI    VCP    SI1
    MIC2   p2x4    ISRC  VCP    SI2
    MCPD   p2x4    VCP   VCP    NCP
    MSP1   p015x2  INT   DSRCB  ISRC
    MSP2   p015x2  VRST  DSRC   ISRC
    MFA0   p015x2  UF1   SWAPP  PF1
    MFA1   p015x2  UF2   SWAPN  PF1
    MFB0   p015x2  UF2   SWAPP  PF2
    MFB1   p015x2  UF1   SWAPN  PF2
    MIA1   p015x2  SI1   SWAPP  PI1
    MIA2   p015x2  SI2   SWAPN  PI1
    MIB2   p015x2  SI2   SWAPP  PI2
    MIB1   p015x2  SI1   SWAPN  PI2
    MDP1   p015x2  SWAPN SWAP   VDD
    MDP2   p015x2  SWAPP SWAPN  VDD
}
foreach {name unit drain gate source} $mos_devices {
    set ::device($name) [list $unit $drain $gate $source]
}

# Resistor chains: unit, segments, first end, last end. A chain split in two halves shares a
# net that only the channel below it carries.
set res_chains {
    RV1a  r47  20  VDD    RV1MID
    RV2   r47  40  VREF   VSS
    RV1b  r47  20  RV1MID VREF
    RM1a  r47  20  VDD    RM1MID
    RM2   r47  40  VMID   VSS
    RM1b  r47  20  RM1MID VMID
    RREP  r49  8   XREP   VDD
    RCN   r53  8   VSS    NCN
    RCP   r53  11  NCP    VDD
}
foreach {name unit segments first last} $res_chains {
    set ::chain($name) [list $unit $segments $first $last]
}

# Wide wires: the input nodes carry the sensor currents and set the input resistance.
set ::wide {XS 2.0 XR 2.0 VDD 0.8 VSS 0.8}
set ::trunk_width {XS 3.0 XR 3.0 VDD 2.0 VSS 2.0}
set ports {VDD VSS IBIAS XS XR INT VREF VRST}

# Steering and swap controls leave their rows to the right and rise on risers of their own,
# away from every bias and signal wire, because each of their edges kicks charge into what
# they pass. The outputs of the swap driver leave its channel the same way.
set ::steering {DSNK DSNKB DSRC DSRCB}
set ::swap {SWAP SWAPN SWAPP}
set ::controls [concat $::steering $::swap]
set control_ports {DSNK DSNKB DSRC DSRCB SWAP}
set ::control_exits {}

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

# PLACEMENT
# Patterns are common-centroid: the units of every matched set share the centroid of their
# array, and single units of a matched pair sit mirrored about it or at its middle. Rows end
# in dummies. The steering and swap switches end their rows, so that their strips pass no
# gate strip but those of other controls, and the swap driver comes last. Each swap switch
# sits in the row of the cascode whose source it switches, which keeps the switched nets short.
# The two swap switches that play one part for the two sides of a pair sit mirrored about the
# middle of their group.
proc repeat {count list} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {lappend out {*}$list}
    return $out
}

load core -silent

set cascodes_6 [concat [repeat 4 {MC2S MCKS MC2R MCKR}] {MIRC1} [repeat 4 {MCKR MC2R MCKS MC2S}]]
set cascodes_4 [concat [repeat 4 {MCBS MCBR}] {MCND MIRC2} [repeat 4 {MCBR MCBS}]]
set followers [concat [repeat 4 {M1S M1R}] {MR} [repeat 4 {M1R M1S}]]
set flip_cascodes [concat [repeat 6 {MFC1 MFC2}] {MIC1 MCPD MIC1 MIC1} [repeat 6 {MFC2 MFC1}]]
set swap_cascodes {MBS0 MBS1 MRA0 MRA1 MSA0 MSA1 MSB1 MSB0 MRB1 MRB0 MBR1 MBR0}
set swap_flip {MIA1 MIA2 MFA0 MFA1 MFB1 MFB0 MFB0 MFB1 MFA1 MFA0 MIB2 MIB1}
set dividers [list \
    {r47 {RV1a RV2 RV1b}} \
    {r47 {RM1a RM2 RM1b}} \
    {r49 {RREP}} \
    {r53 {RCN RCP}}]

set blocks [list \
    n [list $dividers] \
    n [list \
        {{n20x4 {D MNPD MNPD MBP MBD MIS2 MRS MNPD MNPD D}}} \
        {{n20x4 {D MBS MBR MBS MBR MBR MBS MBR MBS D}}} \
        {{n20x4 {D MBR MBS MBR MBS MBS MBR MBS MBR D}}} \
        {{n20x4 {D MNPD D MCPS MIR2 MBD D D MNPD D}}}] \
    n [list \
        {{n20x18 {D M2S MKS M2R MKR D MKR M2R MKS M2S D}}} \
        {{n20x18 {D M2R MKR M2S MKS MIS1 MKS M2S MKR M2R D}}} \
        {{n20x18 {D MKS M2S MKR M2R MIR1 M2R MKR M2S MKS D}}} \
        {{n20x18 {D MKR M2R MKS M2S D M2S MKS M2R MKR D}}}] \
    n [list \
        [list [list n2x6 [concat D $cascodes_6 D]] [list n2x4 [concat D $cascodes_4 D]] \
            {n2x6 {D MICS1}} {n2x4 {MICS2}} {n015x1 {D MSN1 MSN2 D}} \
            [list n015x1 [concat D $swap_cascodes D]] {n015x1 {D MDN1 MDN2 D}}] \
        [list {nl1x4 {D MNFV MNFV MNFV MNFV MNFV MNFV MNRV MNFV MNFV MNFV MNFV MNFV MNFV D}} \
            {n20x2 {D MNKV D}}]] \
    p [list \
        {{p20x15 {D MF1 MF2 MF2 MF1 MF1 MF2 MF2 MF1 D}}} \
        {{p20x15 {D MF2 MF1 MF1 MF2 MF2 MF1 MF1 MF2 D}}} \
        [list [list p4x27 [concat D $followers D]] {p20x15 {D MI1 MI2 MI2 MI1 MI1 MI2 MI2 MI1 D}}] \
        [list {p8x2 {D MPB MPCN MPRV MPCN MPB D}} [list p2x4 [concat D $flip_cascodes D]] \
            {p2x4 {MIC2 MIC2 MIC2}} {p015x2 {D MSP1 MSP2 D}} [list p015x2 [concat D $swap_flip D]] \
            {p015x2 {D MDP1 MDP2 D}}]]]

set y 0.0
set ::block_edges {}
foreach {type rows} $blocks {
    set y [draw_block $y $rows $type]
}
set top [expr {$y + 2.0}]

# CONTROL ROUTES
# One metal3 riser a control, right of every block it passes. The swap risers sit innermost
# and 2 um from the steering ones. The sink controls start in a lower block, so their risers
# sit outermost and no steering exit crosses a riser of the other pair.
set lowest 1e9
foreach exit $::control_exits {
    set lowest [expr {min($lowest, [lindex $exit 2])}]
}
set riser_x 0.0
foreach edge $::block_edges {
    lassign $edge bottom block_top right
    if {$block_top > $lowest} {set riser_x [expr {max($riser_x, $right)}]}
}
set riser_x [expr {$riser_x + 2.0}]
foreach net {SWAPN SWAPP SWAP} {
    set riser($net) $riser_x
    set riser_x [expr {$riser_x + 0.9}]
}
set riser_x [expr {$riser_x + 1.5}]
foreach net {DSRCB DSRC DSNK DSNKB} {
    set riser($net) $riser_x
    set riser_x [expr {$riser_x + 0.9}]
}
set heights {}
foreach exit $::control_exits {
    lassign $exit net ex ey
    set rx $riser($net)
    rect metal2 [expr {$ex - 0.13}] [expr {$ey - 0.2}] [expr {$rx + 0.2}] [expr {$ey + 0.2}]
    via2 [expr {$rx - 0.15}] [expr {$ey - 0.15}] [expr {$rx + 0.15}] [expr {$ey + 0.15}]
    dict lappend heights $net $ey
}
dict for {net list} $heights {
    set lo [tcl::mathfunc::min {*}$list]
    set hi [tcl::mathfunc::max {*}$list]
    set rx $riser($net)
    if {$net ni $control_ports} {
        rect metal3 [expr {$rx - 0.2}] [expr {$lo - 0.2}] [expr {$rx + 0.2}] [expr {$hi + 0.2}]
        continue
    }
    rect metal3 [expr {$rx - 0.2}] [expr {$lo - 0.2}] [expr {$rx + 0.2}] $top
    box values [grid [expr {$rx - 0.2}]]um [grid [expr {$top - 1.0}]]um \
        [grid [expr {$rx + 0.2}]]um [grid $top]um
    label $net FreeSans 0.4um 0 0 0 c metal3
    port make
}

# TRUNKS
# One metal3 trunk a net, left of the blocks. A net with a single wire and no port needs none.
set count [dict create]
foreach request $::requests {
    dict incr count [lindex $request 0]
}
# The INT trunk goes outermost beside VSS, so that no other wire crosses it and VSS is its
# only neighbour.
set outer {VSS INT}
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

# PORTS
foreach net $ports {
    lassign $trunk($net) tx tw
    box values [grid [expr {$tx - $tw / 2}]]um [grid [expr {$top - 1.0}]]um \
        [grid [expr {$tx + $tw / 2}]]um [grid $top]um
    label $net FreeSans 0.4um 0 0 0 c metal3
    port make
}

# OUTPUT
select top cell
save core
gds write core
puts "core: [format %.1f [expr {0 - $channel_left}]] um of channel, top at [format %.1f $top] um"
quit -noprompt
