source layout/lib.tcl
start_layout integrator

# UNIT CELLS
set mos_units {
    nl05x4    sky130_fd_pr__nfet_01v8_lvt  4     0.5
    pl05x8    sky130_fd_pr__pfet_01v8_lvt  8     0.5
    n015x042  sky130_fd_pr__nfet_01v8      0.42  0.15
    p015x084  sky130_fd_pr__pfet_01v8      0.84  0.15
}
build_units integrator $mos_units {}

build_mim integrator c35 35.2

# DEVICES
# name, unit, drain, gate, source
set mos_devices {
    MNSW   nl05x4    INT   RST   VRST
    MPSW   pl05x8    INT   RSTB  VRST
    MNRST  n015x042  RSTB  RST   VSS
    MPRST  p015x084  RSTB  RST   VDD
}
define_devices $mos_devices

set ports {VDD VSS INT VRST RST}

# PLACEMENT
# The reset switches come first in their rows, next to the channel, and INT takes the innermost
# trunk, so INT runs from the switch drains straight down to the capacitor feed.
load integrator -silent

set blocks [list \
    n [list {{nl05x4 {MNSW}} {n015x042 {MNRST}}}] \
    p [list {{pl05x8 {MPSW}} {p015x084 {MPRST}}}]]

set y 0.0
foreach {type rows} $blocks {
    set y [draw_block $y $rows $type]
}
lassign [lindex $::block_edges 0] switch_bottom switch_top switch_right
set blocks_right 0.0
foreach edge $::block_edges {
    set blocks_right [expr {max($blocks_right, [lindex $edge 2])}]
}

# INTEGRATING CAPACITOR
# Two units side by side. A metal4 bar under both joins the top plates (INT) and feeds the
# switches through a via stack 1.5 um below the bottom plates (capm.11 and capm.2b). The bottom
# plates (VSS) are bridged in metal3 and drop onto the ring of the nfet block.
lassign $::geom(c35,bottom) bx1 by1 bx2 by2
lassign $::geom(c35,top) tx1 ty1 tx2 ty2
set feed_y -1.0
set cy [expr {$feed_y + 1.8 - $by1}]
set left_x [expr {$blocks_right + 3.0 - $bx1}]
set right_x [expr {$left_x + $bx2 - $bx1 + 2.0}]
place $::geom(c35,cell) $left_x $cy
place $::geom(c35,cell) $right_x $cy

foreach cx [list $left_x $right_x] {
    rect metal4 [expr {$cx + $tx1}] [expr {$feed_y - 0.4}] [expr {$cx + $tx1 + 2.0}] [expr {$cy + $ty1 + 0.5}]
}
rect metal4 [expr {$left_x + $tx1}] [expr {$feed_y - 0.4}] [expr {$right_x + $tx1 + 2.0}] [expr {$feed_y + 0.4}]
set feed_x [expr {$left_x + $tx1 + 0.5}]
rect metal3 [expr {$feed_x - 0.3}] [expr {$feed_y - 0.3}] [expr {$feed_x + 0.3}] [expr {$feed_y + 0.3}]
box values [grid [expr {$feed_x - 0.16}]]um [grid [expr {$feed_y - 0.16}]]um \
    [grid [expr {$feed_x + 0.16}]]um [grid [expr {$feed_y + 0.16}]]um
sky130::via3_draw
via2 [expr {$feed_x - 0.15}] [expr {$feed_y - 0.15}] [expr {$feed_x + 0.15}] [expr {$feed_y + 0.15}]
request INT $feed_y [expr {$feed_x - 0.2}] [expr {$feed_x + 0.2}] 0.4

set bridge_y [expr {$cy + $by2 - 2.0}]
rect metal3 [expr {$left_x + $bx2 - 0.5}] [expr {$bridge_y - 1.0}] [expr {$right_x + $bx1 + 0.5}] [expr {$bridge_y + 1.0}]
set vss_y [expr {($switch_bottom + $switch_top) / 2}]
rect metal3 [expr {$switch_right - 0.25}] [expr {$vss_y - 0.3}] [expr {$left_x + $bx1 + 0.5}] [expr {$vss_y + 0.3}]
via2 [expr {$switch_right - 0.15}] [expr {$vss_y - 0.15}] [expr {$switch_right + 0.15}] [expr {$vss_y + 0.15}]
via1 $switch_right $vss_y

set top [expr {max($y, $cy + $by2) + 2.0}]

# TRUNKS AND PORTS
set channel_left [route_trunks $ports {INT VRST RSTB RST VDD VSS} $top]

# OUTPUT
select top cell
save integrator
gds write integrator
puts "integrator: [format %.1f [expr {0 - $channel_left}]] um of channel, top at [format %.1f $top] um"
quit -noprompt
