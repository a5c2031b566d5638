source layout/lib.tcl
start_layout core

# UNIT CELLS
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
build_units core $mos_units $res_units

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
define_devices $mos_devices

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

# PLACEMENT
# Patterns are common-centroid: the units of every matched set share the centroid of their
# array, and single units of a matched pair sit mirrored about it or at its middle. Rows end
# in dummies. The steering and swap switches end their rows, so that their strips pass no
# gate strip but those of other controls, and the swap driver comes last. Each swap switch
# sits in the row of the cascode whose source it switches, which keeps the switched nets short.
# The two swap switches that play one part for the two sides of a pair sit mirrored about the
# middle of their group.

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

# TRUNKS AND PORTS
# The INT trunk goes outermost beside VSS, so that no other wire crosses it and VSS is its
# only neighbour.
set channel_left [route_trunks $ports {VSS INT} $top]

# OUTPUT
select top cell
save core
gds write core
puts "core: [format %.1f [expr {0 - $channel_left}]] um of channel, top at [format %.1f $top] um"
quit -noprompt
