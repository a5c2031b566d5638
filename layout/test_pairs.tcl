source layout/lib.tcl
start_layout test_pairs

# UNIT CELLS
set mos_units {
    ph18x20  sky130_fd_pr__pfet_01v8_hvt  20  0.18
    n015x1   sky130_fd_pr__nfet_01v8      1   0.15
    p015x2   sky130_fd_pr__pfet_01v8      2   0.15
}
build_units test_pairs $mos_units {}

build_resistor test_pairs r573 12.8 5.73

# DEVICES
# name, unit, drain, gate, source
set mos_devices {
    MSENSE          ph18x20  XS          SEL_EXT_N    SENSE
    MREF            ph18x20  XR          SEL_EXT_N    REF
    MZAS            ph18x20  XS          SEL_ZERO_N   ZA
    MZBR            ph18x20  XR          SEL_ZERO_N   ZB
    MZAR            ph18x20  XR          SEL_CROSS_N  ZA
    MZBS            ph18x20  XS          SEL_CROSS_N  ZB
    MGS             ph18x20  XS          SEL_GAIN_N   GS
    MGR             ph18x20  XR          SEL_GAIN_N   GR
    MPIZN           p015x2   ZERO_N      TEST_ZERO    VDD
    MNIZN           n015x1   ZERO_N      TEST_ZERO    VSS
    MPIZB           p015x2   ZERO_B      ZERO_N       VDD
    MNIZB           n015x1   ZERO_B      ZERO_N       VSS
    MPIGN           p015x2   GAIN_N      TEST_GAIN    VDD
    MNIGN           n015x1   GAIN_N      TEST_GAIN    VSS
    MPIGB           p015x2   GAIN_B      GAIN_N       VDD
    MNIGB           n015x1   GAIN_B      GAIN_N       VSS
    MPSEL_EXT_NA    p015x2   SEL_EXT_N   ZERO_N       VDD
    MPSEL_EXT_NB    p015x2   SEL_EXT_N   GAIN_N       VDD
    MNSEL_EXT_NA    n015x1   SEL_EXT_N   ZERO_N       SEL_EXT_M
    MNSEL_EXT_NB    n015x1   SEL_EXT_M   GAIN_N       VSS
    MPSEL_ZERO_NA   p015x2   SEL_ZERO_N  ZERO_B       VDD
    MPSEL_ZERO_NB   p015x2   SEL_ZERO_N  GAIN_N       VDD
    MNSEL_ZERO_NA   n015x1   SEL_ZERO_N  ZERO_B       SEL_ZERO_M
    MNSEL_ZERO_NB   n015x1   SEL_ZERO_M  GAIN_N       VSS
    MPSEL_CROSS_NA  p015x2   SEL_CROSS_N ZERO_B       VDD
    MPSEL_CROSS_NB  p015x2   SEL_CROSS_N GAIN_B       VDD
    MNSEL_CROSS_NA  n015x1   SEL_CROSS_N ZERO_B       SEL_CROSS_M
    MNSEL_CROSS_NB  n015x1   SEL_CROSS_M GAIN_B       VSS
    MPSEL_GAIN_NA   p015x2   SEL_GAIN_N  ZERO_N       VDD
    MPSEL_GAIN_NB   p015x2   SEL_GAIN_N  GAIN_B       VDD
    MNSEL_GAIN_NA   n015x1   SEL_GAIN_N  ZERO_N       SEL_GAIN_M
    MNSEL_GAIN_NB   n015x1   SEL_GAIN_M  GAIN_B       VSS
}
define_devices $mos_devices

# Wide wires: every select path carries a sensor current, and its ohms read as counts.
set ::wide {XS 3.0 XR 3.0 SENSE 2.0 REF 2.0 ZA 2.0 ZB 2.0 GS 2.0 GR 2.0 VDD 0.8}
set ::trunk_width {XS 3.0 XR 3.0 SENSE 3.0 REF 3.0 ZA 3.0 ZB 3.0 GS 3.0 GR 3.0 VDD 2.0 VSS 2.0}
set ports {XS XR SENSE REF TEST_ZERO TEST_GAIN VDD VSS}

# RESISTOR ROWS
# A row is a list of letters, one unit each, with a dummy (D) at both ends. Columns count from
# the first unit after the leading dummy.
proc place_resistors {row x0 y0 pattern} {
    lassign $::geom(r573,box) bx1 by1 bx2 by2
    set pitch $::geom(r573,pitch)
    set oy [expr {$y0 - $by1}]
    set ::row_y($row) $oy
    set ::row_top($row) [expr {$oy + $by2}]
    set column -1
    foreach letter $pattern {
        set ox [expr {$x0 + $pitch * ($column + 1) - $bx1}]
        place $::geom(r573,cell) $ox $oy
        set ::column($row,$column) $ox
        if {$letter ne "D"} {lappend ::members($row,$letter) $column}
        set ::last($row) $column
        incr column
    }
    return [expr {$x0 + $pitch * ($column + 1) - 0.48}]
}

# Each head carries two metal2 lanes, one for each string of the row: near lies on the body side
# of the head, far on the outer side.
proc lane_y {row side lane} {
    lassign $::geom(r573,$side) x1 y1 x2 y2
    if {($side eq "top") == ($lane eq "near")} {
        return [expr {$::row_y($row) + $y1 + 0.45}]
    }
    return [expr {$::row_y($row) + $y2 - 0.45}]
}

proc head_via {row column side lane} {
    set y [lane_y $row $side $lane]
    via1 $::column($row,$column) $y 0.5 4.0
    return $y
}

proc link {row side lane a b} {
    set y [head_via $row $a $side $lane]
    head_via $row $b $side $lane
    set x1 [expr {min($::column($row,$a), $::column($row,$b)) - 2.0}]
    set x2 [expr {max($::column($row,$a), $::column($row,$b)) + 2.0}]
    rect metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

proc opposite {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# Chains units in the order given, from the head named by entry, with links on alternate sides.
# Returns the side of the last unit's free head.
proc chain {row columns lane entry} {
    set side [opposite $entry]
    foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        link $row $side $lane $a $b
        set side [opposite $side]
    }
    return $side
}

# Ties both heads of the end dummies to the ring.
proc tie_dummies {row left right} {
    foreach column [list -1 $::last($row)] edge [list $left $right] {
        set x $::column($row,$column)
        foreach side {top bottom} {
            lassign $::geom(r573,$side) hx1 hy1 hx2 hy2
            set x1 [expr {min($edge, $x + $hx1 + 0.1)}]
            set x2 [expr {max($edge, $x + $hx2 - 0.1)}]
            rect metal1 $x1 [expr {$::row_y($row) + $hy1}] $x2 [expr {$::row_y($row) + $hy2}]
        }
    }
}

proc resistor_ring {left bottom right top} {
    draw_ring $left $bottom $right $top n
    via1 $left [expr {$bottom + 1.0}]
    request VSS [expr {$bottom + 1.0}] [expr {$left - 0.13}] [expr {$left + 0.13}] 0.4
}

# GAIN PAIR
# One row, both strings from their exits at the left end to VDD at the right end, where a rail
# takes VDD back to the trunk.
proc draw_gain_pair {y0 pattern} {
    set x0 5.0
    set right [place_resistors G $x0 [expr {$y0 + 2.5}] $pattern]
    set left [expr {$x0 - 2.4}]
    set ring_right [expr {$right + 2.5}]
    set ring_top [expr {$::row_top(G) + 2.5}]
    resistor_ring $left $y0 $ring_right $ring_top
    tie_dummies G $left $ring_right

    set rail_x [expr {$ring_right + 2.0}]
    set rail_y [expr {$ring_top + 2.0}]
    set lowest $rail_y
    foreach letter {S R} lane {near far} net {GS GR} {
        set columns $::members(G,$letter)
        set side [chain G $columns $lane bottom]
        set first [lindex $columns 0]
        set y [head_via G $first bottom $lane]
        request $net $y [expr {$x0 - 3.0}] [expr {$::column(G,$first) + 2.0}] 0.8
        set y [head_via G [lindex $columns end] $side $lane]
        rect metal2 [expr {$::column(G,[lindex $columns end]) - 2.0}] [expr {$y - 0.4}] \
            [expr {$rail_x + 0.5}] [expr {$y + 0.4}]
        set lowest [expr {min($lowest, $y)}]
    }
    rect metal2 [expr {$rail_x - 0.5}] [expr {$lowest - 0.4}] [expr {$rail_x + 0.5}] [expr {$rail_y + 1.0}]
    request VDD $rail_y [expr {$x0 - 3.0}] [expr {$rail_x + 0.5}] 2.0
    return [expr {$rail_y + 3.0}]
}

# ZERO PAIR
# Two rows, A and B alternating and swapped between the rows. Each string runs along one row,
# turns at the right end into the other row and comes back, so both start at VDD and end in the
# gap between the rows at the left end. The turn of A is metal1, that of B metal2, where they cross.
# In each row the string with more units takes the near lanes, which keeps the exits and turns
# on the gap side clear of the other string's links.
proc draw_zero_pair {y0 lower upper} {
    set x0 5.0
    set right [place_resistors Z2 $x0 [expr {$y0 + 2.5}] $lower]
    set gap_bottom $::row_top(Z2)
    set gap_top [expr {$gap_bottom + 4.5}]
    place_resistors Z1 $x0 $gap_top $upper
    set turn_y [expr {($gap_bottom + $gap_top) / 2}]
    set left [expr {$x0 - 2.4}]
    set ring_right [expr {$right + 2.5}]
    set ring_top [expr {$::row_top(Z1) + 2.5}]
    resistor_ring $left $y0 $ring_right $ring_top
    tie_dummies Z1 $left $ring_right
    tie_dummies Z2 $left $ring_right

    # string A, Z1 first
    set columns $::members(Z1,A)
    set y [head_via Z1 [lindex $columns 0] top near]
    request VDD $y [expr {$x0 - 3.0}] [expr {$::column(Z1,[lindex $columns 0]) + 2.0}] 0.8
    chain Z1 $columns near top
    set from $::column(Z1,[lindex $columns end])
    set columns [lreverse $::members(Z2,A)]
    set to $::column(Z2,[lindex $columns 0])
    lassign $::geom(r573,bottom) hx1 hy1 hx2 hy2
    rect metal1 [expr {$from - 1.0}] [expr {$turn_y - 0.4}] [expr {$from + 1.0}] \
        [expr {$::row_y(Z1) + $hy1 + 0.3}]
    rect metal1 [expr {min($from, $to) - 1.0}] [expr {$turn_y - 0.4}] \
        [expr {max($from, $to) + 1.0}] [expr {$turn_y + 0.4}]
    lassign $::geom(r573,top) hx1 hy1 hx2 hy2
    rect metal1 [expr {$to - 1.0}] [expr {$::row_y(Z2) + $hy2 - 0.3}] [expr {$to + 1.0}] \
        [expr {$turn_y + 0.4}]
    set side [chain Z2 $columns far top]
    set exit [lindex $columns end]
    set y [head_via Z2 $exit $side far]
    set track_y [expr {$gap_bottom + 1.25}]
    rect metal2 [expr {$::column(Z2,$exit) - 0.5}] [expr {$y - 0.3}] \
        [expr {$::column(Z2,$exit) + 0.5}] [expr {$track_y + 0.75}]
    request ZA $track_y [expr {$x0 - 3.0}] [expr {$::column(Z2,$exit) + 0.5}] 1.5

    # string B, Z2 first
    set columns $::members(Z2,B)
    set y [head_via Z2 [lindex $columns 0] bottom near]
    request VDD $y [expr {$x0 - 3.0}] [expr {$::column(Z2,[lindex $columns 0]) + 2.0}] 0.8
    set side [chain Z2 $columns near bottom]
    set from $::column(Z2,[lindex $columns end])
    set from_y [head_via Z2 [lindex $columns end] $side near]
    set columns [lreverse $::members(Z1,B)]
    set to $::column(Z1,[lindex $columns 0])
    set to_y [head_via Z1 [lindex $columns 0] bottom far]
    rect metal2 [expr {$from - 0.5}] [expr {$from_y - 0.3}] [expr {$from + 0.5}] [expr {$turn_y + 0.4}]
    rect metal2 [expr {min($from, $to) - 0.5}] [expr {$turn_y - 0.4}] \
        [expr {max($from, $to) + 0.5}] [expr {$turn_y + 0.4}]
    rect metal2 [expr {$to - 0.5}] [expr {$turn_y - 0.4}] [expr {$to + 0.5}] [expr {$to_y + 0.3}]
    set side [chain Z1 $columns far bottom]
    set exit [lindex $columns end]
    set y [head_via Z1 $exit $side far]
    set track_y [expr {$gap_top - 1.25}]
    rect metal2 [expr {$::column(Z1,$exit) - 0.5}] [expr {$track_y - 0.75}] \
        [expr {$::column(Z1,$exit) + 0.5}] [expr {$y + 0.3}]
    request ZB $track_y [expr {$x0 - 3.0}] [expr {$::column(Z1,$exit) + 0.5}] 1.5
    return [expr {$ring_top + 2.0}]
}

# PLACEMENT
# The gain row alternates S and R from both ends and puts S's extra unit at the middle (column
# 25). The pattern is not mirrored, but both strings have their centroid exactly there.
# The switch rows of XS and XR repeat each other and lie below the pairs, so that the pair exits
# reach them from above as the SENSE and REF trunks do. The zero paths then differ from the
# external ones by a fraction of an ohm. The decode p row shares the switches' n-well.

load test_pairs -silent

set gain_row [concat D [repeat 12 {S R}] {R S} [repeat 11 {S R}] {S S R} D]
set zero_upper [concat D [repeat 12 {A B}] A D]
set zero_lower [concat D [repeat 12 {B A}] B D]
set switches_xs [concat D [repeat 40 MSENSE] [repeat 40 MZAS] [repeat 40 MZBS] [repeat 40 MGS] D]
set switches_xr [concat D [repeat 40 MREF] [repeat 40 MZBR] [repeat 40 MZAR] [repeat 40 MGR] D]
set decode_n {D MNIZN MNIZB MNIGN MNIGB MNSEL_EXT_NA MNSEL_EXT_NB MNSEL_ZERO_NA MNSEL_ZERO_NB
    MNSEL_CROSS_NA MNSEL_CROSS_NB MNSEL_GAIN_NA MNSEL_GAIN_NB D}
set decode_p {D MPIZN MPIZB MPIGN MPIGB MPSEL_EXT_NA MPSEL_EXT_NB MPSEL_ZERO_NA MPSEL_ZERO_NB
    MPSEL_CROSS_NA MPSEL_CROSS_NB MPSEL_GAIN_NA MPSEL_GAIN_NB D}

set y 0.0
set y [draw_block $y [list [list [list n015x1 $decode_n]]] n]
set y [draw_block $y [list [list [list p015x2 $decode_p]] [list [list ph18x20 $switches_xs]] \
    [list [list ph18x20 $switches_xr]]] p]
set y [draw_gain_pair $y $gain_row]
set y [draw_zero_pair $y $zero_lower $zero_upper]
set top [expr {$y + 2.0}]

# TRUNKS AND PORTS
set channel_left [route_trunks $ports {VDD VSS} $top]

# OUTPUT
select top cell
save test_pairs
gds write test_pairs
puts "test_pairs: [format %.1f [expr {0 - $channel_left}]] um of channel, top at [format %.1f $top] um"
quit -noprompt
