source layout/lib.tcl
start_layout clock_gen

# UNIT CELLS
set mos_units {
    n015x042  sky130_fd_pr__nfet_01v8  0.42  0.15
    n015x084  sky130_fd_pr__nfet_01v8  0.84  0.15
    n015x1    sky130_fd_pr__nfet_01v8  1     0.15
    n05x042   sky130_fd_pr__nfet_01v8  0.42  0.5
    n3x042    sky130_fd_pr__nfet_01v8  0.42  3
    p015x084  sky130_fd_pr__pfet_01v8  0.84  0.15
    p015x168  sky130_fd_pr__pfet_01v8  1.68  0.15
    p015x2    sky130_fd_pr__pfet_01v8  2     0.15
    p05x084   sky130_fd_pr__pfet_01v8  0.84  0.5
    p3x084    sky130_fd_pr__pfet_01v8  0.84  3
}

# RDLY in two straight segments: every extra segment adds a head of about 0.9 kOhm.
set res_units {
    r40  40
}
build_units clock_gen $mos_units $res_units

build_mim clock_gen c12 12

# DEVICES
# name, unit, left terminal, gate, right terminal. Drain and source swap freely, so each
# device is turned to keep its outer nets on the side its partner in the column leaves free.
set mos_devices {
    MN1    n015x042  CKB    CLK    VSS
    MN2    n015x042  CK     CKB    VSS
    MN3    n015x042  CKR    CK     VSS
    MN4    n015x042  DLYB   DLY    VSS
    MN5    n015x042  DLYS   DLYB   VSS
    MNPB   n015x084  VSS    DLYS   XB_S
    MNPA   n015x084  XB_S   CK     XB
    MN6    n015x042  X      XB     VSS
    MN13   n05x042   F2A    PHI2   VSS
    MN14   n3x042    F2     F2A    VSS
    MN1B   n015x042  Y1     F2     VSS
    MN1A   n015x042  VSS    XB     Y1
    MN7    n015x084  PHI1B  Y1     VSS
    MN8    n015x1    PHI1   PHI1B  VSS
    MN9    n05x042   F1A    PHI1   VSS
    MN10   n3x042    F1     F1A    VSS
    MN2B   n015x042  Y2     F1     VSS
    MN2A   n015x042  VSS    X      Y2
    MN11   n015x084  PHI2B  Y2     VSS
    MN12   n015x084  PHI2   PHI2B  VSS
    MP1    p015x084  CKB    CLK    VDD
    MP2    p015x084  CK     CKB    VDD
    MP3    p015x084  CKR    CK     VDD
    MP4    p015x084  DLYB   DLY    VDD
    MP5    p015x084  DLYS   DLYB   VDD
    MPPB   p015x084  XB     DLYS   VDD
    MPPA   p015x084  VDD    CK     XB
    MP6    p015x084  X      XB     VDD
    MP13   p05x084   F2A    PHI2   VDD
    MP14   p3x084    F2     F2A    VDD
    MP1B   p015x168  Y1     F2     Y1_S
    MP1A   p015x168  Y1_S   XB     VDD
    MP7    p015x168  PHI1B  Y1     VDD
    MP8    p015x2    PHI1   PHI1B  VDD
    MP9    p05x084   F1A    PHI1   VDD
    MP10   p3x084    F1     F1A    VDD
    MP2B   p015x168  Y2     F1     Y2_S
    MP2A   p015x168  Y2_S   X      VDD
    MP11   p015x168  PHI2B  Y2     VDD
    MP12   p015x168  PHI2   PHI2B  VDD
}
define_devices $mos_devices

# Columns from left to right, each an nfet and a pfet on one gate. The PHI2 feedback inverters
# come first so that F2, which a long-L inverter drives, runs only two columns to its NOR.
set columns {
    {MN1 MP1} {MN2 MP2} {MN3 MP3} {MN4 MP4} {MN5 MP5} {MNPB MPPB} {MNPA MPPA} {MN6 MP6}
    {MN13 MP13} {MN14 MP14} {MN1B MP1B} {MN1A MP1A} {MN7 MP7} {MN8 MP8} {MN9 MP9} {MN10 MP10}
    {MN2B MP2B} {MN2A MP2A} {MN11 MP11} {MN12 MP12}
}

set res_segments 2
set ports {VDD VSS CLK PHI1 PHI1B PHI2 PHI2B}
set right_ports {PHI1 PHI1B PHI2 PHI2B}

# PLACEMENT
# The pfets stand on the VDD rail with their gate heads up, the nfets hang flipped from the VSS
# rail with their heads down, and the channel between them carries one metal3 track for each
# net. Gates cross the channel on metal1, drains and sources on metal2. RDLY and CDLY sit above
# the VSS rail, and DLY and CKR climb to them on metal4, the only layer over the nfets.
load clock_gen -silent

proc place_unit {cell x y flip} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    }
}

proc moved {rect ox oy flip} {
    lassign $rect x1 y1 x2 y2
    if {$flip} {
        return [list [expr {$ox + $x1}] [expr {$oy - $y2}] [expr {$ox + $x2}] [expr {$oy - $y1}]]
    }
    return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

proc via_stack {x y top} {
    via1 $x $y
    via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    if {$top > 3} {
        box values [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um \
            [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
        sky130::via3_draw
    }
}

# half width of a column, out to the edge of its jog vias
proc half_width {column} {
    set half 0
    foreach name $column {
        set unit [lindex $::device($name) 0]
        lassign $::geom($unit,gate) gx1 gy1 gx2 gy2
        set centre [expr {($gx1 + $gx2) / 2}]
        set half [expr {max($half, $centre - [lindex $::geom($unit,drain) 0] + 0.53)}]
        set half [expr {max($half, [lindex $::geom($unit,source) 2] - $centre + 0.53)}]
    }
    return $half
}

# column centres
set x 1.0
set previous 0
foreach column $columns {
    set half [half_width $column]
    set x [expr {$x + $previous + $half + 0.35}]
    lappend centres $x
    set previous $half
}
set row_left 0.0
set row_right [expr {$x + $previous + 0.6}]

# Every connection that a net makes in the channel: gate stacks and drain or source verticals.
# Each is net, x, kind, and for verticals the via's y at the device.
set hits {}
set device_rects {}
foreach column $columns xc $centres {
    foreach name $column {
        lassign $::device($name) unit left gate right
        set flip [string match n* $unit]
        lassign $::geom($unit,gate) gx1 gy1 gx2 gy2
        set ox [expr {$xc - ($gx1 + $gx2) / 2}]
        lappend device_rects [list $name $unit $ox $flip]
        lappend hits [list $gate $xc gate 0]
        foreach {net side} [list $left drain $right source] {
            if {$net in {VDD VSS}} continue
            lassign $::geom($unit,$side) sx1 sy1 sx2 sy2
            set vx [expr {$side eq "drain" ? $ox + $sx1 - 0.35 : $ox + $sx2 + 0.35}]
            lappend hits [list $net $vx $side $name]
        }
    }
}

# TRACKS
# Left-edge packing: a net takes the lowest track free over its span. Ports run to the edge.
set spans [dict create]
foreach hit $hits {
    lassign $hit net hx
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $hx)}] [expr {max($hi, $hx)}]]
    } else {
        dict set spans $net [list $hx $hx]
    }
}
foreach net $right_ports {
    dict set spans $net [list [lindex [dict get $spans $net] 0] $row_right]
}
dict set spans CLK [list $row_left [lindex [dict get $spans CLK] 1]]
set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
set track_ends {}
foreach item $order {
    set net [lindex $item 0]
    lassign [dict get $spans $net] lo hi
    set k 0
    while {$k < [llength $track_ends] && [lindex $track_ends $k] > $lo - 1.0} {incr k}
    if {$k == [llength $track_ends]} {lappend track_ends $hi} else {lset track_ends $k $hi}
    set track($net) $k
}
set pitch 0.75
set track_count [llength $track_ends]
proc track_y {net} {return [expr {0.55 + $::pitch * $::track($net)}]}
set channel_top [expr {0.55 + $pitch * ($track_count - 1) + 0.55}]

# DEVICES
# pfet heads end at y = 0, nfet heads start at the channel top
set p_low 0; set n_high 0; set nwell_top 0
foreach item $device_rects {
    lassign $item name unit ox flip
    lassign $::geom($unit,pad) px1 py1 px2 py2
    if {$flip} {
        set oy [expr {$channel_top + $py2}]
    } else {
        set oy [expr {-$py2}]
    }
    place_unit $::geom($unit,cell) $ox $oy $flip
    set origin($name) [list $ox $oy $flip]
    lassign [moved $::geom($unit,box) $ox $oy $flip] bx1 by1 bx2 by2
    if {$flip} {
        set n_high [expr {max($n_high, $by2)}]
    } else {
        set p_low [expr {min($p_low, $by1)}]
        set nwell_top [expr {max($nwell_top, $by2)}]
    }
}
set vdd_y [expr {$p_low - 0.5}]
set vss_y [expr {$n_high + 0.5}]

# RAILS AND TAPS
# Each rail sits on a tap strip contacted every 2 um, in one n-well with the pfets for VDD.
proc tap_strip {x1 x2 y type} {
    lassign [expr {$type eq "n" ? "nsd nsc" : "psd psc"}] diffusion contact
    rect $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}
rect metal1 $row_left [expr {$vdd_y - 0.3}] $row_right [expr {$vdd_y + 0.3}]
tap_strip [expr {$row_left + 0.3}] [expr {$row_right - 0.3}] $vdd_y n
rect nwell [expr {$row_left - 0.2}] [expr {$vdd_y - 0.5}] [expr {$row_right + 0.2}] [expr {$nwell_top + 0.2}]
rect metal1 $row_left [expr {$vss_y - 0.3}] $row_right [expr {$vss_y + 0.3}]
tap_strip [expr {$row_left + 0.3}] [expr {$row_right - 0.3}] $vss_y p

# TERMINALS
# Rail terminals run straight to their rail. The others jog out at the channel end of their
# stripe to a via, and a metal2 vertical takes them to their track.
foreach item $device_rects {
    set name [lindex $item 0]
    lassign $origin($name) ox oy flip
    lassign $::device($name) unit left gate right
    foreach {net side} [list $left drain $right source] {
        lassign [moved $::geom($unit,$side) $ox $oy $flip] sx1 sy1 sx2 sy2
        if {$net eq "VDD"} {
            rect metal1 $sx1 $vdd_y $sx2 [expr {$sy1 + 0.1}]
            continue
        }
        if {$net eq "VSS"} {
            rect metal1 $sx1 [expr {$sy2 - 0.1}] $sx2 $vss_y
            continue
        }
        set vy [expr {$flip ? $sy1 + 0.13 : $sy2 - 0.13}]
        if {$side eq "drain"} {
            set vx [expr {$sx1 - 0.35}]
            rect metal1 $vx [expr {$vy - 0.13}] $sx2 [expr {$vy + 0.13}]
        } else {
            set vx [expr {$sx2 + 0.35}]
            rect metal1 $sx1 [expr {$vy - 0.13}] $vx [expr {$vy + 0.13}]
        }
        via1 $vx $vy
        set ty [track_y $net]
        rect metal2 [expr {$vx - 0.13}] [expr {min($vy, $ty) - 0.13}] [expr {$vx + 0.13}] [expr {max($vy, $ty) + 0.13}]
        via2 [expr {$vx - 0.15}] [expr {$ty - 0.15}] [expr {$vx + 0.15}] [expr {$ty + 0.15}]
    }
}

# GATES
foreach column $columns xc $centres {
    set gate [lindex $::device([lindex $column 0]) 2]
    rect metal1 [expr {$xc - 0.13}] -0.2 [expr {$xc + 0.13}] [expr {$channel_top + 0.2}]
    set ty [track_y $gate]
    via1 $xc $ty
    via2 [expr {$xc - 0.15}] [expr {$ty - 0.15}] [expr {$xc + 0.15}] [expr {$ty + 0.15}]
    set gate_x($gate) $xc
}

# a track at least 0.8 um long, for the metal3 area rule
dict for {net span} $spans {
    lassign $span lo hi
    set middle [expr {($lo + $hi) / 2}]
    set lo [expr {min($lo, $middle - 0.2)}]
    set hi [expr {max($hi, $middle + 0.2)}]
    set ty [track_y $net]
    rect metal3 [expr {$lo - 0.2}] [expr {$ty - 0.175}] [expr {$hi + 0.2}] [expr {$ty + 0.175}]
}

# DELAY RESISTOR
# Segments lie across the block above the VSS rail, 1.6 um clear of its tap strip, joined
# end to end. CKR enters at the left end of the lowest one.
lassign $::geom(r40,box) bx1 by1 bx2 by2
lassign $::geom(r40,top) hx1 hy1 hx2 hy2
set res_pitch [expr {$bx2 - $bx1 + 0.48}]
set res_half [expr {$by2}]
set res_x [expr {$row_left + 1.0 + $res_half}]
set res_y0 [expr {$vss_y + 2.0}]
set head_in [expr {$hy1 + 0.4}]
for {set i 0} {$i < $res_segments} {incr i} {
    set y [expr {$res_y0 + $res_pitch * $i}]
    box values 0 0 0 0
    getcell $::geom(r40,cell) 90 child 0 0 parent [grid $res_x]um [grid $y]um
    if {$i > 0} {
        set end [expr {$i % 2 ? 1 : -1}]
        set ex1 [expr {$res_x + $end * $hy1}]
        set ex2 [expr {$res_x + $end * $hy2}]
        rect metal1 [expr {min($ex1, $ex2)}] [expr {$y - $res_pitch - 0.125}] \
            [expr {max($ex1, $ex2)}] [expr {$y + 0.125}]
    }
}
set ckr_head [list [expr {$res_x - $head_in}] $res_y0]
set last_end [expr {$res_segments % 2 ? 1 : -1}]
set dly_head [list [expr {$res_x + $last_end * $head_in}] [expr {$res_y0 + $res_pitch * ($res_segments - 1)}]]
set res_right [expr {$res_x + $res_half}]

# DELAY CAPACITOR
# CDLY stands right of RDLY. Its bottom plate drops to the VSS rail 2 um below the plates
# (capm.11 and capm.2b), its top plate is DLY on metal4.
lassign $::geom(c12,bottom) cbx1 cby1 cbx2 cby2
lassign $::geom(c12,top) ctx1 cty1 ctx2 cty2
set cap_x [expr {$res_right + 3.0 - $cbx1}]
set cap_y [expr {$vss_y + 2.5 - $cby1}]
place $::geom(c12,cell) $cap_x $cap_y
set drop_x [expr {$cap_x + $cbx1 + 1.0}]
rect metal3 [expr {$drop_x - 0.3}] [expr {$vss_y - 0.2}] [expr {$drop_x + 0.3}] [expr {$cap_y + $cby1 + 0.5}]
via2 [expr {$drop_x - 0.15}] [expr {$vss_y - 0.15}] [expr {$drop_x + 0.15}] [expr {$vss_y + 0.15}]
via1 $drop_x $vss_y

# DLY AND CKR RISERS
# Each leaves its track through a via3 at the device end, climbs on metal4 and runs along its
# resistor segment to the head.
lassign $ckr_head hx hy
set ckr_x [lindex [lsearch -inline -index 0 $hits CKR] 1]
set ty [track_y CKR]
via_stack $hx $hy 4
box values [grid [expr {$ckr_x - 0.16}]]um [grid [expr {$ty - 0.16}]]um \
    [grid [expr {$ckr_x + 0.16}]]um [grid [expr {$ty + 0.16}]]um
sky130::via3_draw
rect metal4 [expr {$ckr_x - 0.15}] $ty [expr {$ckr_x + 0.15}] [expr {$hy + 0.15}]
rect metal4 [expr {$hx - 0.15}] [expr {$hy - 0.15}] [expr {$ckr_x + 0.15}] [expr {$hy + 0.15}]

lassign $dly_head hx hy
set dly_x $gate_x(DLY)
set ty [track_y DLY]
via_stack $hx $hy 4
box values [grid [expr {$dly_x - 0.16}]]um [grid [expr {$ty - 0.16}]]um \
    [grid [expr {$dly_x + 0.16}]]um [grid [expr {$ty + 0.16}]]um
sky130::via3_draw
set join_x [expr {$res_right + 1.2}]
set plate_y [expr {$cap_y + $cty1 + 1.0}]
rect metal4 [expr {$dly_x - 0.15}] $ty [expr {$dly_x + 0.15}] [expr {$hy + 0.15}]
rect metal4 [expr {min($hx, $dly_x) - 0.15}] [expr {$hy - 0.15}] [expr {$join_x + 0.15}] [expr {$hy + 0.15}]
rect metal4 [expr {$join_x - 0.15}] [expr {$hy - 0.15}] [expr {$join_x + 0.15}] [expr {$plate_y + 0.4}]
rect metal4 [expr {$join_x - 0.15}] [expr {$plate_y - 0.4}] [expr {$cap_x + $ctx1 + 0.5}] [expr {$plate_y + 0.4}]

# PORTS
proc port_label {net layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net FreeSans 0.4um 0 0 0 c $layer
    port make
}
port_label VDD metal1 $row_left [expr {$vdd_y - 0.3}] [expr {$row_left + 1.0}] [expr {$vdd_y + 0.3}]
port_label VSS metal1 $row_left [expr {$vss_y - 0.3}] [expr {$row_left + 1.0}] [expr {$vss_y + 0.3}]
set ty [track_y CLK]
port_label CLK metal3 [expr {$row_left - 0.2}] [expr {$ty - 0.175}] [expr {$row_left + 0.6}] [expr {$ty + 0.175}]
foreach net $right_ports {
    set ty [track_y $net]
    port_label $net metal3 [expr {$row_right - 0.6}] [expr {$ty - 0.175}] [expr {$row_right + 0.2}] [expr {$ty + 0.175}]
}

# OUTPUT
select top cell
save clock_gen
gds write clock_gen
puts "clock_gen: $track_count tracks, rows [format %.1f $row_right] um long, resistor to [format %.1f $res_right] um"
quit -noprompt
