source layout/lib.tcl
start_layout comparator

# UNIT CELLS
set mos_units {
    n05    sky130_fd_pr__nfet_01v8  0.5   0.15
    nin    sky130_fd_pr__nfet_01v8  0.5   0.3
    n42    sky130_fd_pr__nfet_01v8  0.42  0.15
    n84    sky130_fd_pr__nfet_01v8  0.84  0.15
    n1     sky130_fd_pr__nfet_01v8  1     0.15
    n168   sky130_fd_pr__nfet_01v8  1.68  0.15
    n42l5  sky130_fd_pr__nfet_01v8  0.42  0.5
    p42    sky130_fd_pr__pfet_01v8  0.42  0.15
    p84    sky130_fd_pr__pfet_01v8  0.84  0.15
    p168   sky130_fd_pr__pfet_01v8  1.68  0.15
    p2     sky130_fd_pr__pfet_01v8  2     0.15
    p84l5  sky130_fd_pr__pfet_01v8  0.84  0.5
}
build_units comparator $mos_units {}

# The reference capacitor, from the kit's generator like the units.
load comparator_mim -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw \
    [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 31 l 31}]
save comparator_mim
set mim_rects [mag_rects comparator_mim]
set mim_box [bound [dict get $mim_rects metal3]]
set mim_top [bound [dict get $mim_rects metal4]]

# DEVICES
# name, unit, drain, gate, source. The StrongARM and SR latch devices are those of the left (INP)
# half, with the terminal that faces the row's outer end first; their right-hand mirrors are
# drawn from them.
set mos_devices {
    MTAIL   n05    TAIL   PHI1   VSS
    MINP    nin    DN     INP    TAIL
    MLN     n84    OUTN   OUTP   DN
    MNSN    n42    SETN   OUTN   VSS
    MRDN    p42    DN     PHI1   VDD
    MUN     p84    OUTN   OUTP   VDD
    MRON    p42    OUTN   PHI1   VDD
    MPSN    p84    SETN   OUTN   VDD
    MPQBA   p168   QB_S   SETN   VDD
    MPQBB   p168   QB     Q      QB_S
    MNQBA   n42    QB     SETN   VSS
    MNQBB   n42    QB     Q      VSS
    MPQD    p168   QD     QB     VDD
    MNQD    n84    QD     QB     VSS
    MNIN    n42    QD     PHI2   LAT
    MPIN    p42    QD     PHI2B  LAT
    MPL     p84    LATB   LAT    VDD
    MNL     n42    LATB   LAT    VSS
    MPF     p84l5  LATF   LATB   VDD
    MNF     n42l5  LATF   LATB   VSS
    MNFB    n42    LATF   PHI2B  LAT
    MPFB    p42    LATF   PHI2   LAT
    MPR     p84    RSTB   RST    VDD
    MNR     n42    RSTB   RST    VSS
    MPBIT   p168   BIT    LATB   VDD
    MNBIT   n84    BIT    LATB   VSS
    MPSNKA  p168   DSNKB  BIT    VDD
    MPSNKB  p168   DSNKB  RSTB   VDD
    MNSNKA  n168   DSNKB  BIT    DSNKB_S
    MNSNKB  n168   DSNKB_S RSTB  VSS
    MPSNK   p2     DSNK   DSNKB  VDD
    MNSNK   n1     DSNK   DSNKB  VSS
    MPSRCA  p168   DSRCB  LATB   VDD
    MPSRCB  p168   DSRCB  RSTB   VDD
    MNSRCA  n168   DSRCB  LATB   DSRCB_S
    MNSRCB  n168   DSRCB_S RSTB  VSS
    MPSRC   p2     DSRC   DSRCB  VDD
    MNSRC   n1     DSRC   DSRCB  VSS
}
define_devices $mos_devices

# The StrongARM's pfets face the nfets upside down, with their gate contacts at the bottom.
build_units comparator {
    fp42   sky130_fd_pr__pfet_01v8  0.42  0.15
    fp84   sky130_fd_pr__pfet_01v8  0.84  0.15
    fp168  sky130_fd_pr__pfet_01v8  1.68  0.15
} {} bottom

# STRONGARM AND SR LATCH
# The nfet row lies below and the flipped pfet row above one shared stack of metal1 strips, which
# holds every net that both rows share, so that OUTN, SETN, Q and QB never leave it. Rails and
# local nets take metal2 tracks on the far side of each row. Each row is mirrored about the
# centre line: the right half holds the mirror of every left unit, with the nets swapped
# pairwise, and a dummy ends each side. A slot may name a third device, the right half's own,
# where the mirror has no counterpart in the schematic. Gates reach their strips through metal2
# stubs from their contacts; a drain or source that goes to a strip is picked up by a via at the
# terminal's far end from the gate contact and jogged out to the unit boundary, as far from the
# gate stub as the pitch allows. No boundary takes the terminals of two nets.
set ::pair_pitch 1.6
set ::mirror {DN DP OUTN OUTP SETN SETP Q QB Q_S QB_S INP INM}
set ::mirror [dict merge $::mirror [lreverse $::mirror]]

proc mirror_net {net} {
    if {[dict exists $::mirror $net]} {return [dict get $::mirror $net]}
    return $net
}

# A via1 on a drain or source, with both metals extended along the terminal rather than across
# it, so that the vias on both terminals of one unit keep their metal1 apart.
proc terminal_via {x y} {
    box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint metal1
    paint metal2
}

# Units of one row: unit, x, outer net, gate net, inner net, side.
proc row_units {center slots rail} {
    set units {}
    foreach side {-1 1} {
        set k 0
        foreach slot $slots {
            lassign $slot unit name own
            if {$side > 0 && $own ne ""} {set name $own}
            if {$name eq "D"} {
                set nets [list $rail $rail $rail]
            } else {
                set nets [lrange $::device($name) 1 3]
                if {$side > 0 && $own eq ""} {set nets [lmap net $nets {mirror_net $net}]}
            }
            lappend units [list $unit [expr {$center + $side * ($k + 0.5) * $::pair_pitch}] {*}$nets $side]
            incr k
        }
    }
    return $units
}

# Places one row with its gate contacts at contact_y, facing the stack (dir 1 up, -1 down),
# draws the stripes to its own tracks and returns the stubs that the stack must take:
# net, x, y where the stub starts, and the direction.
proc place_row {units contact_y dir tracks} {
    upvar $tracks track
    set stubs {}
    foreach entry $units {
        lassign $entry unit ox outer gate inner side
        lassign $::geom($unit,pad) px1 py1 px2 py2
        set oy [expr {$dir > 0 ? $contact_y - $py2 : $contact_y - $py1}]
        place $::geom($unit,cell) $ox $oy
        via1 $ox [expr {$oy + ($py1 + $py2) / 2}]
        lappend stubs [list $gate $ox [expr {$oy + ($py1 + $py2) / 2}] $dir]
        lassign [expr {$side < 0 ? {drain source} : {source drain}}] outer_side inner_side
        foreach {net where} [list $outer $outer_side $inner $inner_side] {
            lassign $::geom($unit,$where) sx1 sy1 sx2 sy2
            set tx [expr {$ox + ($sx1 + $sx2) / 2}]
            if {[info exists track($net)]} {
                set ty $track($net)
                if {$dir > 0} {
                    rect metal1 [expr {$ox + $sx1}] [expr {$ty - 0.2}] [expr {$ox + $sx2}] [expr {$oy + $sy1 + 0.2}]
                } else {
                    rect metal1 [expr {$ox + $sx1}] [expr {$oy + $sy2 - 0.2}] [expr {$ox + $sx2}] [expr {$ty + 0.2}]
                }
                via1 $tx $ty 0.3
                lappend ::track_pieces($net) $tx
                continue
            }
            set ty [expr {$dir > 0 ? $oy + $sy1 + 0.16 : $oy + $sy2 - 0.16}]
            set jx [expr {$ox + ($tx > $ox ? 0.5 : -0.5) * $::pair_pitch}]
            terminal_via $tx $ty
            rect metal2 [expr {min($tx, $jx) - 0.08}] [expr {$ty - 0.08}] [expr {max($tx, $jx) + 0.08}] [expr {$ty + 0.08}]
            lappend stubs [list $net $jx $ty $dir]
        }
        # a dummy's two stripes land on one track, so they are joined
        if {$outer eq $inner} {
            lassign $::geom($unit,drain) dx1
            lassign $::geom($unit,source) sx1 sy1 sx2
            set ty $track($outer)
            rect metal1 [expr {$ox + $dx1}] [expr {$ty - 0.15}] [expr {$ox + $sx2}] [expr {$ty + 0.15}]
        }
    }
    return $stubs
}

# Draws the tracks of one row at their heights. Rails leave for the trunks.
proc draw_tracks {tracks} {
    upvar $tracks track
    foreach net [array names track] {
        set xs $::track_pieces($net)
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$net in {VDD VSS}} {
            request $net $track($net) $lo $hi 0.4
        } else {
            rect metal2 $lo [expr {$track($net) - 0.2}] $hi [expr {$track($net) + 0.2}]
        }
    }
}

# Both rows and their stack. Levels are lists of nets, from the bottom, 0.6 um apart. A net may
# take several levels; the nfets then land on its lowest and the pfets on its highest. Rails and
# PHI1 span the whole width and leave for the trunks on the left, as does QD.
proc draw_core {center y0 slots_n slots_p levels} {
    set pitch $::pair_pitch
    set half [expr {$pitch * [llength $slots_n] + 2.4}]
    set left [expr {$center - $half}]
    set right [expr {$center + $half}]
    set exit_x [expr {$center - $pitch * [llength $slots_n] - 1.0}]

    # nfet row and its tracks below
    set track(VSS) [expr {$y0 + 1.2}]
    set track(TAIL) [expr {$y0 + 2.0}]
    set ::track_pieces(VSS) {}
    set ::track_pieces(TAIL) {}
    set units_n [row_units $center $slots_n VSS]
    set base [expr {$y0 + 2.8}]
    set contact_n $base
    foreach entry $units_n {
        set unit [lindex $entry 0]
        lassign $::geom($unit,gate) gx1 gy1
        lassign $::geom($unit,pad) px1 py1 px2 py2
        set contact_n [expr {max($contact_n, $base - $gy1 + $py2)}]
    }
    set stubs [place_row $units_n $contact_n 1 track]
    draw_tracks track
    set n_top [expr {$contact_n + 0.4}]
    draw_ring $left $y0 $right $n_top n
    via1 $left [expr {$y0 + 1.0}]
    request VSS [expr {$y0 + 1.0}] [expr {$left - 0.13}] [expr {$left + 0.13}] 0.4

    # stack
    set y [expr {$n_top + 0.6}]
    foreach level $levels {
        foreach net $level {lappend strip($net) $y}
        set y [expr {$y + 0.6}]
    }
    set stack_top [expr {$y - 0.6}]

    # flipped pfet row and its tracks above
    set p_bottom [expr {$stack_top + 0.6}]
    set contact_p [expr {$p_bottom + 0.4}]
    array unset track
    set units_p [row_units $center $slots_p VDD]
    set terminal_top 0
    foreach entry $units_p {
        set unit [lindex $entry 0]
        lassign $::geom($unit,pad) px1 py1
        lassign $::geom($unit,drain) sx1 sy1 sx2 sy2
        set terminal_top [expr {max($terminal_top, $contact_p - $py1 + $sy2)}]
    }
    set track(VDD) [expr {$terminal_top + 0.8}]
    set track(QB_S) [expr {$terminal_top + 1.6}]
    set track(Q_S) $track(QB_S)
    foreach net {VDD QB_S Q_S} {set ::track_pieces($net) {}}
    lappend stubs {*}[place_row $units_p $contact_p -1 track]
    draw_tracks track
    set p_top [expr {$track(QB_S) + 1.0}]
    draw_ring $left $p_bottom $right $p_top p
    rect nwell [expr {$left - 0.6}] [expr {$p_bottom - 0.6}] [expr {$right + 0.6}] [expr {$p_top + 0.6}]
    via1 $left [expr {$p_bottom + 1.0}]
    request VDD [expr {$p_bottom + 1.0}] [expr {$left - 0.13}] [expr {$left + 0.13}] 0.4

    # stubs and strips
    foreach stub $stubs {
        lassign $stub net x from dir
        set to [lindex $strip($net) [expr {$dir > 0 ? 0 : "end"}]]
        rect metal2 [expr {$x - 0.08}] [expr {min($from, $to) - 0.08}] [expr {$x + 0.08}] [expr {max($from, $to) + 0.08}]
        via1 $x $to
        lappend xs($net) $x
    }
    foreach net [array names strip] {
        if {![info exists xs($net)]} {set xs($net) {}}
        if {[info exists ::riser($net)]} {lappend xs($net) $::riser($net)}
        if {$net in {VDD VSS PHI1}} {lappend xs($net) $exit_x [expr {2 * $center - $exit_x}]}
        if {$net eq "QD"} {lappend xs($net) $exit_x}
        set lo [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.2}]
        foreach sy $strip($net) {
            rect metal1 $lo [expr {$sy - 0.1}] $hi [expr {$sy + 0.1}]
            if {$net in {VDD VSS PHI1 QD}} {
                via1 $exit_x $sy
                request $net $sy [expr {$exit_x - 0.13}] [expr {$exit_x + 0.13}] 0.4
            }
        }
        set sy [lindex $strip($net) 0]
        if {[info exists ::riser($net)]} {
            set rx $::riser($net)
            via1 $rx $sy 0.3 0.3
            via2 [expr {$rx - 0.15}] [expr {$sy - 0.15}] [expr {$rx + 0.15}] [expr {$sy + 0.15}]
            lappend ::landings($net) $sy
        }
    }
    return [list $p_top $right]
}

# PLACEMENT
# StrongARM and SR latch at the bottom, INP and INM leaving the nfet row downwards to ports on the
# bottom edge, and the reference capacitor to the right. The retiming latch and the DAC drivers are
# stacked above, the DAC drivers in the upper row of each block, far from INP.
load comparator -silent

# INP and INM go down between the tail and input units, where both neighbours are TAIL and their
# risers cross only the TAIL and VSS tracks.
set center [expr {2.6 + 2.4 + 8 * $::pair_pitch}]
set ::riser(INP) [expr {$center - $::pair_pitch}]
set ::riser(INM) [expr {$center + $::pair_pitch}]
set slots_n {{n05 MTAIL} {nin MINP} {n84 MLN} {n42 MNSN} {n42 MNQBA} {n42 MNQBB} {n84 MNQD D} {n42 D}}
set slots_p {{fp42 MRDN} {fp42 MRON} {fp84 MUN} {fp84 MPSN} {fp168 MPQBA} {fp168 MPQBB} {fp168 MPQD D} {fp84 D}}

# Stack levels from the bottom. INP and INM take the lowest, which no stub of another signal
# crosses, under PHI1. OUTN and OUTP each lie between a VSS and a VDD level, so that both see
# the same rails. PHI1 takes a level at each end, so that no PHI1 stub runs beside the output
# stubs through the stack: an edge of PHI1 that reached one output more than the other read as
# an offset of over 1 mV.
set levels {
    {INP INM} PHI1 {DN DP SETN SETP QD} VSS OUTN VDD OUTP VSS Q QB PHI1
}
set pair_bottom 3.0
lassign [draw_core $center $pair_bottom $slots_n $slots_p $levels] y pair_right
set y [expr {$y + 2.0}]

set blocks {
    n {
        {{n42 {MNIN MNFB MNL MNR}} {n84 {MNBIT}} {n42l5 {MNF}}}
        {{n168 {MNSNKA MNSNKB MNSRCB MNSRCA}} {n1 {MNSNK MNSRC}}}
    }
    p {
        {{p84 {MPL MPR}} {p84l5 {MPF}} {p42 {MPIN MPFB}}}
        {{p168 {MPSNKA MPSNKB MPSRCB MPSRCA MPBIT}} {p2 {MPSNK MPSRC}}}
    }
}
foreach {type rows} $blocks {
    set y [draw_block $y $rows $type]
}

lassign $mim_box mx1 my1 mx2 my2
set mim_x [expr {$pair_right + 3.0 - $mx1}]
set mim_y [expr {$pair_bottom - $my1}]
place comparator_mim $mim_x $mim_y
set top [expr {max($y, $mim_y + $my2) + 2.0}]

# INPUTS
# INP and INM run down alike to the bottom edge, where INM alone turns onto metal4 below the
# nfet row to the capacitor's top plate.
foreach net {INP INM} {
    set rx $::riser($net)
    rect metal3 [expr {$rx - 0.2}] 0 [expr {$rx + 0.2}] [expr {[lindex $::landings($net) 0] + 0.2}]
    box values [grid [expr {$rx - 0.2}]]um 0um [grid [expr {$rx + 0.2}]]um 1um
    label $net FreeSans 0.4um 0 0 0 c metal3
    port make
}

# top plate to INM
set rx $::riser(INM)
set ty 1.5
box values [grid [expr {$rx - 0.2}]]um [grid [expr {$ty - 0.2}]]um [grid [expr {$rx + 0.2}]]um [grid [expr {$ty + 0.2}]]um
sky130::via3_draw
lassign $mim_top tx1 ty1 tx2 ty2
set plate_x [expr {$mim_x + $tx1 + 1.0}]
set plate_y [expr {$mim_y + $ty1 + 1.0}]
rect metal4 [expr {$rx - 0.25}] [expr {$ty - 0.25}] [expr {$plate_x + 0.5}] [expr {$ty + 0.25}]
rect metal4 [expr {$plate_x - 0.5}] [expr {$ty - 0.25}] [expr {$plate_x + 0.5}] [expr {$plate_y + 0.5}]

# bottom plate to the ring of the nfet row
set strap_y [expr {$pair_bottom + 1.0}]
rect metal3 [expr {$pair_right - 0.2}] [expr {$strap_y - 0.3}] [expr {$mim_x + $mx1 + 0.6}] [expr {$strap_y + 0.3}]
via2 [expr {$pair_right - 0.15}] [expr {$strap_y - 0.15}] [expr {$pair_right + 0.15}] [expr {$strap_y + 0.15}]
via1 $pair_right $strap_y 0.3 0.3

# TRUNKS AND PORTS
# The logic nets alternate with the rails, so that no complementary pair of trunks runs side by
# side and doubles its coupling, and the DAC controls go outermost.
set ports {VDD VSS PHI1 PHI2 PHI2B RST BIT DSNK DSNKB DSRC DSRCB}
set channel_left [route_trunks $ports {LAT VSS LATB VDD DSRCB DSRC DSNKB DSNK} $top]

# PHI1B drives nothing in this block, so its port is a labelled stub.
set stub_x [expr {$channel_left + 0.5}]
rect metal3 [expr {$stub_x - 0.2}] [expr {$top - 1.0}] [expr {$stub_x + 0.2}] $top
box values [grid [expr {$stub_x - 0.2}]]um [grid [expr {$top - 1.0}]]um [grid [expr {$stub_x + 0.2}]]um [grid $top]um
label PHI1B FreeSans 0.4um 0 0 0 c metal3
port make

# OUTPUT
select top cell
save comparator
gds write comparator
puts "comparator: [format %.1f [expr {0 - $channel_left}]] um of channel, top at [format %.1f $top] um"
quit -noprompt
