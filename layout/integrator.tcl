# ============================================================================
# integrator.tcl   integrator core drawn with Magic's device generators
# ============================================================================

# ----------------------------------------------------------------------------
# Transistors: name model w l units source gate drain body
# ----------------------------------------------------------------------------
# w is the width of one unit. Units are drawn as single fingers side by side
# and joined in the channels, so lvs sees them as one device of units x w.
# A unit keeps the schematic's finger width wherever that picks the model
# bin, so the extracted devices are the binned devices that were designed.

set transistors {
    M1    pfet_01v8_lvt  10     1     16  cs      vref    fa      cs
    M2    pfet_01v8_lvt  10     1     16  cs      inn     fb      cs
    DP    pfet_01v8_lvt  10     1     2   cs      cs      cs      cs
    MT    pfet_01v8      5      1     24  vdd     pbias   cs      vdd
    MA0   pfet_01v8      5      1     2   vdd     pbias   sa1     vdd
    MA1   pfet_01v8      5      1     2   vdd     pbias   sa2     vdd
    MX1   pfet_01v8_lvt  10     1     2   sa1     vref    fa      sa1
    MX2   pfet_01v8_lvt  10     1     2   sa2     aza     fb      sa2
    DX    pfet_01v8_lvt  10     1     2   vdd     vdd     vdd     vdd
    M3    pfet_01v8      10     2     2   vdd     da      pa      vdd
    M4    pfet_01v8      10     2     2   vdd     da      pb      vdd
    M5    pfet_01v8      10     1     2   pa      vcp     da      vdd
    M6    pfet_01v8      10     1     2   pb      vcp     out     vdd
    MB3   pfet_01v8      1      4     1   vdd     vcp     vcp     vdd
    MB5   pfet_01v8      5      1     4   vdd     pbias   nsink   vdd
    MR1   pfet_01v8      5      1     1   vdd     pbias   vfr     vdd
    MR2   pfet_01v8      5      1     1   vdd     pbias   lsr     vdd
    MFR   pfet_01v8_lvt  10     1     1   lsr     vfr     vss     lsr
    ML1   pfet_01v8      5      1     1   vdd     pbias   lsa     vdd
    MF1   pfet_01v8_lvt  10     1     1   lsa     fa      vss     lsa
    MP11  pfet_01v8      2      2     1   vdd     ka      ka      vdd
    MP12  pfet_01v8      2      2     1   vdd     ka      ga      vdd
    ML2   pfet_01v8      5      1     1   vdd     pbias   lsb     vdd
    MF2   pfet_01v8_lvt  10     1     1   lsb     fb      vss     lsb
    MP21  pfet_01v8      2      2     1   vdd     kb      kb      vdd
    MP22  pfet_01v8      2      2     1   vdd     kb      gb      vdd
    M7    nfet_01v8      10     2     2   da      ga      fa      vss
    M8    nfet_01v8      10     2     2   out     gb      fb      vss
    M9    nfet_01v8      4      4     17  fa      nsink   na      vss
    M10   nfet_01v8      4      4     17  fb      nsink   nb      vss
    MB4   nfet_01v8      2      1     1   vcp     nbias   vss     vss
    MB6   nfet_01v8      4      4     4   nsink   nsink   nsr     vss
    MQ11  nfet_01v8_lvt  4      4     1   ga      lsa     ta      vss
    MQ12  nfet_01v8_lvt  4      4     1   ka      lsr     ta      vss
    MQ13  nfet_01v8      2      1     1   ta      nbias   vss     vss
    MQ21  nfet_01v8_lvt  4      4     1   gb      lsb     tb      vss
    MQ22  nfet_01v8_lvt  4      4     1   kb      lsr     tb      vss
    MQ23  nfet_01v8      2      1     1   tb      nbias   vss     vss
    MSP0  pfet_01v8      2      0.15  1   out     t0b     b0      vdd
    MSP1  pfet_01v8      2      0.15  1   out     t1b     b1      vdd
    MSP2  pfet_01v8      2      0.15  1   out     t2b     b2      vdd
    MSP3  pfet_01v8      4      0.15  1   out     t3b     b3      vdd
    MSP4  pfet_01v8      8      0.15  1   out     t4b     b4      vdd
    MSP5  pfet_01v8      8      0.15  2   out     t5b     b5      vdd
    MRP0  pfet_01v8      2      0.15  1   vref    t0      b0      vdd
    MRP1  pfet_01v8      2      0.15  1   vref    t1      b1      vdd
    MRP2  pfet_01v8      2      0.15  1   vref    t2      b2      vdd
    MRP3  pfet_01v8      4      0.15  1   vref    t3      b3      vdd
    MRP4  pfet_01v8      8      0.15  1   vref    t4      b4      vdd
    MRP5  pfet_01v8      8      0.15  2   vref    t5      b5      vdd
    MIP0  pfet_01v8      0.84   0.15  1   vdd     t0      t0b     vdd
    MIP1  pfet_01v8      0.84   0.15  1   vdd     t1      t1b     vdd
    MIP2  pfet_01v8      0.84   0.15  1   vdd     t2      t2b     vdd
    MIP3  pfet_01v8      0.84   0.15  1   vdd     t3      t3b     vdd
    MIP4  pfet_01v8      0.84   0.15  1   vdd     t4      t4b     vdd
    MIP5  pfet_01v8      0.84   0.15  1   vdd     t5      t5b     vdd
    MSN0  nfet_01v8      1      0.15  1   b0      t0      out     vss
    MSN1  nfet_01v8      1      0.15  1   b1      t1      out     vss
    MSN2  nfet_01v8      1      0.15  1   b2      t2      out     vss
    MSN3  nfet_01v8      2      0.15  1   b3      t3      out     vss
    MSN4  nfet_01v8      4      0.15  1   b4      t4      out     vss
    MSN5  nfet_01v8      8      0.15  1   b5      t5      out     vss
    MRN0  nfet_01v8      1      0.15  1   b0      t0b     vref    vss
    MRN1  nfet_01v8      1      0.15  1   b1      t1b     vref    vss
    MRN2  nfet_01v8      1      0.15  1   b2      t2b     vref    vss
    MRN3  nfet_01v8      2      0.15  1   b3      t3b     vref    vss
    MRN4  nfet_01v8      4      0.15  1   b4      t4b     vref    vss
    MRN5  nfet_01v8      8      0.15  1   b5      t5b     vref    vss
    MIN0  nfet_01v8      0.42   0.15  1   t0b     t0      vss     vss
    MIN1  nfet_01v8      0.42   0.15  1   t1b     t1      vss     vss
    MIN2  nfet_01v8      0.42   0.15  1   t2b     t2      vss     vss
    MIN3  nfet_01v8      0.42   0.15  1   t3b     t3      vss     vss
    MIN4  nfet_01v8      0.42   0.15  1   t4b     t4      vss     vss
    MIN5  nfet_01v8      0.42   0.15  1   t5b     t5      vss     vss
    RSN   nfet_01v8_lvt  1      0.15  1   we      rstd    out     vss
    RSP   pfet_01v8_lvt  2      0.35  1   out     rstb    we      vdd
    RDNA  nfet_01v8_lvt  0.5    0.15  1   we      rstb    we      vss
    RDNB  nfet_01v8_lvt  0.5    0.15  1   out     rstb    out     vss
    RDPA  pfet_01v8_lvt  1      0.35  1   we      rstd    we      vdd
    RDPB  pfet_01v8_lvt  1      0.35  1   out     rstd    out     vdd
    REP   pfet_01v8      0.84   0.15  1   vdd     rstd    rstb    vdd
    REN   nfet_01v8      0.42   0.15  1   rstb    rstd    vss     vss
    ASN   nfet_01v8_lvt  1      0.15  1   out     azsd    az      vss
    ASP   pfet_01v8_lvt  2      0.35  1   az      azsb    out     vdd
    ADNA  nfet_01v8_lvt  0.5    0.15  1   out     azsb    out     vss
    ADNB  nfet_01v8_lvt  0.5    0.15  1   az      azsb    az      vss
    ADPA  pfet_01v8_lvt  1      0.35  1   out     azsd    out     vdd
    ADPB  pfet_01v8_lvt  1      0.35  1   az      azsd    az      vdd
    AEP   pfet_01v8      0.84   0.15  1   vdd     azsd    azsb    vdd
    AEN   nfet_01v8      0.42   0.15  1   azsb    azsd    vss     vss
    XSN   nfet_01v8_lvt  4      0.15  1   we      azid    vref    vss
    XSP   pfet_01v8_lvt  8      0.35  1   we      azin    vref    vdd
    XDNW  nfet_01v8_lvt  2      0.15  1   we      azin    we      vss
    XDNR  nfet_01v8_lvt  2      0.15  1   vref    azin    vref    vss
    XDPW  pfet_01v8_lvt  4      0.35  1   we      azid    we      vdd
    XDPR  pfet_01v8_lvt  4      0.35  1   vref    azid    vref    vdd
    DR1P  pfet_01v8      0.84   0.15  1   vdd     rst     rstn    vdd
    DR1N  nfet_01v8      0.42   0.15  1   rstn    rst     vss     vss
    DR2P  pfet_01v8      0.84   0.15  1   vdd     rstn    rstd    vdd
    DR2N  nfet_01v8      0.42   0.15  1   rstd    rstn    vss     vss
    DI1P  pfet_01v8      0.84   0.15  1   vdd     azi     azin    vdd
    DI1N  nfet_01v8      0.42   0.15  1   azin    azi     vss     vss
    DI2P  pfet_01v8      0.84   0.15  1   vdd     azin    azid    vdd
    DI2N  nfet_01v8      0.42   0.15  1   azid    azin    vss     vss
    DS1P  pfet_01v8      0.84   0.15  1   vdd     azs     azsn    vdd
    DS1N  nfet_01v8      0.42   0.15  1   azsn    azs     vss     vss
    DS2P  pfet_01v8      0.84   0.15  1   vdd     azsn    azsd    vdd
    DS2N  nfet_01v8      0.42   0.15  1   azsd    azsn    vss     vss
}

# ----------------------------------------------------------------------------
# Resistors: name width length segments end_a end_b
# ----------------------------------------------------------------------------
# Drawn by hand in series segments. A segment extracts 0.16 um longer than
# its body, except at 0.5 um width, where the body read back from GDS comes
# out 0.175 um short, so it is drawn that much longer.

set resistors {
    RS1   1      9.4    1   na      vss
    RS2   1      9.4    1   nb      vss
    RB6   1      39.95  2   nsr     vss
    RR    0.5    280    12  vfr     vss
    RA    0.35   486    22  sa1     sa2
}

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------

set rows [list \
    [list resistor r {RS1 RS2 RB6 RR RA}] \
    [list fold_n n [concat MB4 MQ13 MQ11 MQ12 MB6 MB6 M7 M8 M8 M7 \
        [lrepeat 8 M9 M10 M10 M9] M9 M10 MB6 MB6 MQ22 MQ21 MQ23]] \
    [list load_p p {MB3 MB5 MB5 MB5 MB5 M3 M4 M4 M3 M5 M6 M6 M5 MR1 MR2 MFR ML1 MF1
        MP11 MP12 ML2 MF2 MP21 MP22}] \
    [list tail_p p [concat [lrepeat 12 MT] MA0 MA0 DX MX1 MX2 MX2 MX1 DX MA1 MA1 \
        [lrepeat 12 MT]]] \
    [list pair_p p [concat DP [lrepeat 4 M1 M2 M2 M1 M2 M1 M1 M2] DP]] \
    [list switch_n n {MIN0 MSN0 MRN0 MIN1 MSN1 MRN1 MIN2 MSN2 MRN2 MIN3 MSN3
        MRN3 MIN4 MSN4 MRN4 MIN5 MSN5 MRN5 RSN RDNA RDNB REN ASN ADNA ADNB
        AEN XDNW XSN XDNR DR1N DR2N DI1N DI2N DS1N DS2N}] \
    [list switch_p p {MIP0 MSP0 MRP0 MIP1 MSP1 MRP1 MIP2 MSP2 MRP2 MIP3 MSP3
        MRP3 MIP4 MSP4 MRP4 MIP5 MSP5 MSP5 MRP5 MRP5 RSP RDPA RDPB REP ASP
        ADPA ADPB AEP XDPW XSP XDPR DR1P DR2P DI1P DI2P DS1P DS2P}] \
]

# ----------------------------------------------------------------------------
# MIM area: C_F0, trim units, C_OFF and a dummy ring on a 6.8 x 5.4 um grid
# ----------------------------------------------------------------------------
# Trim columns hold one bit each, units from the bottom and dummies above.
# Each bit's metal4 column line drops to a via4 below its first unit and
# leaves over the ring on metal5, so every ring unit can stay on vss.

set unit_w        3.72
set cf0_w         44.79
set coff_w        15.66
set cg_w          15
set trim_columns  {5 8  5 8  5 8  5 8  4 8  4 8  3 8  2 4  1 2  0 1}
set ports {vdd vss we inn vref out az aza nbias pbias rst azi azs
           t0 t1 t2 t3 t4 t5}

# ----------------------------------------------------------------------------
# Spines: net and x in um of its metal4 riser
# ----------------------------------------------------------------------------
# Every port and every net that reaches more than one channel has one. Each
# stands near the middle of its pins, and none within 1 um of a metal4 exit
# of the MIM area. The spines of az and we stand where no stub runs under
# them and no control line runs beside them.

set spines {
    t0b       2  t0        3  nbias     4  b0        8  t1       12  t1b      13
    b1       17  t2       20  nsr      24  t2b      25  b2       26  t3       32
    t3b      33  b3       36  da       38  ga       39  t4       43  t4b      44
    vcp      47  b4       50  out      52  t5       53  t5b      54  rstb     57
    vdd      59  vss      60  vref     61  sa1      62  vfr      63  pbias    64
    b5       65  azsb     69  sa2      70  aza      71  lsr      72  cs       76
    rstd     78  inn      79  lsa      83  ka       84  fb       86
    azin     90  fa       91  azsd     92  azid     99  lsb     103  rstn    106
    rst     110  nsink   111  kb      112  gb      113  azi     115  na      117
    we      120  nb      124  azs     125  azsn    126  az      132
}

# OTA nodes that the boost-loop bench drives and reads, named as in the
# flattened schematic
set probes {fa xota_fa fb xota_fb ga xota_ga gb xota_gb}

set pitch_x 6.8
set pitch_y 5.4
set track   0.8


# ============================================================================
# Drawing helpers
# ============================================================================

proc ongrid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box [ongrid $x0] [ongrid $y0] [ongrid $x1] [ongrid $y1]
    paint $layer
}

# metal1 to metal2 via with padded ends, centred at x y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect metal5 [expr {$x - 0.8}]  [expr {$y - 0.8}]  [expr {$x + 0.8}]  [expr {$y + 0.8}]
    rect via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# A pin is a point on metal2 (or metal4) that a stub takes to its net's
# track in the channel below or above its row.
proc pin {channel net x y {layer metal2}} {
    global pins channel_nets
    lappend pins($channel) [list $net $x $y $layer]
    if {[lsearch $channel_nets($channel) $net] < 0} {
        lappend channel_nets($channel) $net
    }
}

# Place a generator cell with its bounding box's lower left near x y and
# return the centre of the box it really took.
proc place {name device x y args} {
    box $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}


# ============================================================================
# Device sizes
# ============================================================================

array set device {}
foreach {name model w l units s g d b} $transistors {
    set device($name) [list $model $w $l $s $g $d $b]
    set placed($name) 0
}
foreach {name w l segments a b} $resistors {
    set resistor($name) [list $w $l $segments $a $b]
}

proc half_width {name} {
    global device
    lassign $device($name) model w l
    return [expr {$l / 2.0 + 0.98}]
}

proc half_height {name} {
    global device
    lassign $device($name) model w l
    if {[string match p* $model]} { return [expr {$w / 2.0 + 0.92}] }
    return [expr {$w / 2.0 + 0.895}]
}

proc resistor_pitch {w} { return [expr {$w + 1.6}] }

proc resistor_body {w l segments} {
    set extra [expr {$w == 0.5 ? -0.175 : 0.16}]
    return [ongrid [expr {$l / $segments - $extra}]]
}


# ============================================================================
# Channels: one below every row for sources, drains and bodies, one above
# for gates
# ============================================================================

# Tracks are counted from the row's side of a channel. C_OFF (az), the
# summing node and out take the first tracks, with short stubs, between vss,
# vref and vdd, so no control line or OTA input runs beside them. Other nets
# follow in alphabetical order.
set track_first {vss az vref vdd we out}

proc order_tracks {nets} {
    global track_first
    set nets [lsort -unique $nets]
    set order {}
    foreach net $track_first {
        if {[lsearch $nets $net] >= 0} { lappend order $net }
    }
    foreach net $nets {
        if {[lsearch $order $net] < 0} { lappend order $net }
    }
    return $order
}

foreach row $rows {
    lassign $row rowname kind members
    set channel_nets($rowname.below) {}
    set channel_nets($rowname.above) {}
    set pins($rowname.below) {}
    set pins($rowname.above) {}
    foreach name $members {
        if {$kind eq "r"} {
            lassign $resistor($name) w l segments a b
            lappend channel_nets($rowname.below) $a
            if {$segments % 2} {
                lappend channel_nets($rowname.above) $b
            } else {
                lappend channel_nets($rowname.below) $b
            }
        } else {
            lassign $device($name) model w l s g d b
            lappend channel_nets($rowname.below) $s $d $b
            lappend channel_nets($rowname.above) $g
        }
    }
    foreach side {below above} {
        set channel_nets($rowname.$side) [order_tracks $channel_nets($rowname.$side)]
        set pins($rowname.$side) {}
    }
}
set channel_nets(mim.below) {}
set pins(mim.below) {}

proc channel_height {channel} {
    global channel_nets track
    return [expr {[llength $channel_nets($channel)] * $track + 1.2}]
}


# ============================================================================
# Start the cell
# ============================================================================

drc off
load integrator_core
units microns
snap internal

set y 0
set width 0
array set channel_y {}


# ============================================================================
# Transistor and resistor rows
# ============================================================================

foreach row $rows {
    lassign $row rowname kind members
    set channel_y($rowname.below) $y
    set y [expr {$y + [channel_height $rowname.below]}]
    set row_y $y
    set x 0
    set height 0

    foreach name $members {

        # resistor segments
        if {$kind eq "r"} {
            lassign $resistor($name) w l segments a b
            set body [resistor_body $w $l $segments]
            set pitch [resistor_pitch $w]
            set top [expr {$row_y + $body + 4.32}]
            for {set i 0} {$i < $segments} {incr i} {
                set x0 [expr {$x + $i * $pitch}]
                set xc [expr {$x0 + $w / 2.0}]
                rect xpolycontact $x0 $row_y [expr {$x0 + $w}] [expr {$row_y + 2.16}]
                rect ppolyres $x0 [expr {$row_y + 2.16}] [expr {$x0 + $w}] [expr {$row_y + 2.16 + $body}]
                rect xpolycontact $x0 [expr {$row_y + 2.16 + $body}] [expr {$x0 + $w}] $top
                foreach yc [list [expr {$row_y + 0.9}] [expr {$top - 0.9}]] {
                    rect viali [expr {$xc - 0.095}] [expr {$yc - 0.2}] [expr {$xc + 0.095}] [expr {$yc + 0.2}]
                    rect metal1 [expr {$xc - 0.13}] [expr {$yc - 0.3}] [expr {$xc + 0.13}] [expr {$yc + 0.3}]
                }

                # series links alternate between the ends
                if {$i > 0} {
                    set yc [expr {$i % 2 ? $top - 0.9 : $row_y + 0.9}]
                    rect metal1 [expr {$xc - $pitch}] [expr {$yc - 0.13}] $xc [expr {$yc + 0.13}]
                }
            }
            via1 [expr {$x + $w / 2.0}] [expr {$row_y + 0.9}]
            pin $rowname.below $a [expr {$x + $w / 2.0}] [expr {$row_y + 0.9}]
            set xc [expr {$x + ($segments - 1) * $pitch + $w / 2.0}]
            if {$segments % 2} {
                via1 $xc [expr {$top - 0.9}]
                pin $rowname.above $b $xc [expr {$top - 0.9}]
            } else {
                via1 $xc [expr {$row_y + 0.9}]
                pin $rowname.below $b $xc [expr {$row_y + 0.9}]
            }
            set x [expr {$x + $segments * $pitch + 1.0}]
            set height [expr {max($height, $body + 4.32)}]
            continue
        }

        # one transistor unit with its tap ring
        lassign $device($name) model w l s g d b
        set unit [incr placed($name)]
        set hw [half_width $name]
        set hh [half_height $name]
        lassign [place ${name}_$unit sky130_fd_pr__$model $x $row_y \
            w $w l $l nf 1 guard 1 topc 1 botc 0] cx cy
        set offset [expr {[string match p* $model] ? 0.18 : 0.155}]
        set bottom [expr {$cy - $w / 2.0 - $offset}]
        set top    [expr {$cy + $w / 2.0 - $offset}]
        set side   [expr {$l / 2.0 + 0.145}]

        # source, drain and ring on the left go down
        via1 [expr {$cx - $side}] [expr {$bottom + 0.16}]
        via1 [expr {$cx + $side}] [expr {$bottom + 0.16}]
        set xb [expr {$cx - $hw + 0.265}]
        set yb [expr {$cy - $hh + 0.9}]
        rect viali [expr {$xb - 0.085}] [expr {$yb - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        via1 $xb $yb
        pin $rowname.below $s [expr {$cx - $side}] [expr {$bottom + 0.16}]
        pin $rowname.below $d [expr {$cx + $side}] [expr {$bottom + 0.16}]
        pin $rowname.below $b $xb $yb

        # gate goes up
        set pad [expr {$top + ([string match p* $model] ? 0.205 : 0.16)}]
        via1 $cx [expr {$pad + 0.16}]
        pin $rowname.above $g $cx [expr {$pad + 0.16}]

        set x [expr {$x + 2 * $hw + ($kind eq "p" ? 1.4 : 0.6)}]
        set height [expr {max($height, 2 * $hh)}]
    }

    set width [expr {max($width, $x)}]
    set y [expr {$row_y + $height + 0.6}]
    set channel_y($rowname.above) $y
    set y [expr {$y + [channel_height $rowname.above]}]
}

foreach {name model w l units s g d b} $transistors {
    if {$placed($name) != $units} {
        error "$name: $placed($name) units placed, $units in the table"
    }
}


# ============================================================================
# MIM area
# ============================================================================

set mim_channel_y [expr {$y + 0.6}]
set mim_pins {we out az vss ga gb}
foreach {bit units} $trim_columns { lappend mim_pins b$bit }
set channel_nets(mim.below) [order_tracks $mim_pins]
set x0 0.0
set y0 [expr {$mim_channel_y + [channel_height mim.below] + 5.0}]
set channel_y(mim.below) $mim_channel_y
set columns 23
set ring_top 11

# The bottom ring row sits 1 um lower than the grid, which leaves room for
# the via4 that takes each bit line up to its metal5 exit.
proc unit_centre {column row} {
    global x0 y0 pitch_x pitch_y
    set drop [expr {$row == 0 ? 1.0 : 0.0}]
    return [list [expr {$x0 + $column * $pitch_x + $pitch_x / 2.0}] \
                 [expr {$y0 + $row * $pitch_y + $pitch_y / 2.0 - $drop}]]
}

# generator unit centred on a grid place
proc mim_unit {name column row args} {
    global unit_w
    lassign [unit_centre $column $row] cx cy
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$cx - $unit_w / 2.0 - 0.93}] \
        [expr {$cy - $unit_w / 2.0 - 0.2}] w $unit_w l $unit_w {*}$args
    return [list $cx $cy]
}

# dummy: top plate shorted to the bottom plate's metal4 strip
proc short_unit {cx cy} {
    rect metal4 [expr {$cx + 0.8}] [expr {$cy - 1.0}] [expr {$cx + 2.4}] [expr {$cy + 1.0}]
}

# metal5 exit from a via4 down past the ring to a via4 below it
set exit_drop [expr {$y0 - 2.5}]
proc exit_down {x ytop} {
    global exit_drop
    via4 $x $ytop
    rect metal5 [expr {$x - 0.8}] [expr {$exit_drop - 0.8}] [expr {$x + 0.8}] [expr {$ytop + 0.8}]
    via4 $x $exit_drop
}

# ring, every unit shorted and tied to vss
set dummy 0
for {set column 0} {$column < $columns} {incr column} {
    foreach row [list 0 $ring_top] {
        lassign [mim_unit ring_[incr dummy] $column $row] cx cy
        short_unit $cx $cy
    }
}
for {set row 1} {$row < $ring_top} {incr row} {
    foreach column [list 0 [expr {$columns - 1}]] {
        lassign [mim_unit ring_[incr dummy] $column $row] cx cy
        short_unit $cx $cy
    }
}
lassign [unit_centre 0 0] xleft ybottom
lassign [unit_centre [expr {$columns - 1}] $ring_top] xright ytop
foreach column [list 0 [expr {$columns - 1}]] {
    lassign [unit_centre $column 0] cx cy
    rect metal4 [expr {$cx - 2.395}] [expr {$ybottom - 1.0}] [expr {$cx + 0.935}] [expr {$ytop + 1.0}]
}
foreach cy [list $ybottom $ytop] {
    rect metal4 [expr {$xleft - 2.395}] [expr {$cy - 1.0}] [expr {$xright + 2.77}] [expr {$cy + 1.0}]
}
set vss_exit [expr {$xleft + 2.53}]

# C_F0, drawn as one plate: the generator stops at 30 um
lassign [unit_centre 1 1] xa ya
lassign [unit_centre 8 10] xb yb
set cfx [expr {($xa + $xb) / 2.0}]
set cfy [expr {($ya + $yb) / 2.0}]
set half [expr {$cf0_w / 2.0}]
rect metal3 [expr {$cfx - $half - 0.2}] [expr {$cfy - $half - 0.2}] [expr {$cfx + $half + 0.2}] [expr {$cfy + $half + 0.2}]
rect mimcap [expr {$cfx - $half}] [expr {$cfy - $half}] [expr {$cfx + $half}] [expr {$cfy + $half}]

# The top plate is contacted on five small pads in one column under the we
# bar. Magic counts metal4 and metal5 over the plate as coupling to the
# bottom plate on top of the MIM device, which a full cover adds to C_F as
# 170 fF. A via4 painted over the contact would replace it, hence the
# offset.
set we_bar [expr {$cfx + $half - 3.0}]
foreach j {-2 -1 0 1 2} {
    set sy [expr {$cfy + $j * 8.0}]
    rect metal4 [expr {$we_bar - 0.65}] [expr {$sy - 0.65}] [expr {$we_bar + 2.2}] [expr {$sy + 0.65}]
    rect mimcapcontact [expr {$we_bar + 0.9}] [expr {$sy - 0.6}] [expr {$we_bar + 2.1}] [expr {$sy + 0.6}]
    via4 $we_bar $sy
}
rect metal5 [expr {$we_bar - 0.8}] [expr {$cfy - 16.8}] [expr {$we_bar + 0.8}] [expr {$cfy + 16.8}]

# C_F0 bottom plate: a metal3 tab below the plate, up to metal5
set out_exit [expr {$cfx - $half + 3.0}]
set tab_y [expr {$cfy - $half - 1.8}]
rect metal3 [expr {$out_exit - 1.0}] [expr {$tab_y - 1.0}] [expr {$out_exit + 1.0}] [expr {$cfy - $half}]
via3 $out_exit $tab_y
exit_down $out_exit $tab_y

# C_F0 top plate leaves on metal5 below the bar
set we_exit $we_bar
rect metal5 [expr {$we_exit - 0.8}] $exit_drop [expr {$we_exit + 0.8}] [expr {$cfy - 16.0}]
via4 $we_exit $exit_drop

# trim units and inner dummies
set column 9
set trim_exit {}
set unit_count 0
foreach {bit units} $trim_columns {
    for {set row 1} {$row < $ring_top} {incr row} {
        if {$row <= $units} {
            lassign [mim_unit C${bit}_[incr unit_count] $column $row ccov +50] cx cy
            via4 [expr {$cx - 0.73}] $cy
        } else {
            lassign [mim_unit fill_[incr dummy] $column $row] cx cy
            short_unit $cx $cy
        }
    }

    # bit line down to its exit, dummy line up to the ring
    lassign [unit_centre $column 1] cx yfirst
    lassign [unit_centre $column $units] cx ylast
    lassign [unit_centre $column [expr {$units + 1}]] cx yfill
    lassign [unit_centre $column $ring_top] cx ytop
    set xline [expr {$cx + 2.53}]
    set yvia [expr {$yfirst - 3.2}]
    rect metal4 [expr {$xline - 0.24}] $yvia [expr {$xline + 0.24}] [expr {$ylast + 2.0}]
    exit_down $xline $yvia
    rect metal4 [expr {$xline - 0.24}] [expr {$yfill - 2.0}] [expr {$xline + 0.24}] [expr {$ytop + 2.0}]
    lappend trim_exit b$bit $xline
    incr column
}

# we straps on metal5 over the trim rows, joined by a bar over C_F0
lassign [unit_centre 18 1] xlast ya
lassign [unit_centre 9 8] cx ytop
set we_bar [expr {$cfx + $half - 3.0}]
for {set row 1} {$row <= 8} {incr row} {
    lassign [unit_centre 9 $row] cx cy
    rect metal5 [expr {$we_bar - 0.8}] [expr {$cy - 0.8}] [expr {$xlast + 0.2}] [expr {$cy + 0.8}]
}
rect metal5 [expr {$we_bar - 0.8}] [expr {$ya - 0.8}] [expr {$we_bar + 0.8}] [expr {$ytop + 0.8}]

# C_OFF in columns 19 to 21, rows 1 to 4, dummies above
lassign [unit_centre 19 1] xa ya
lassign [unit_centre 21 4] xb yb
set cox [expr {($xa + $xb) / 2.0}]
set coy [expr {($ya + $yb) / 2.0}]
set half [expr {$coff_w / 2.0}]
place xcoff sky130_fd_pr__cap_mim_m3_1 [expr {$cox - $half - 0.93}] [expr {$coy - $half - 0.2}] \
    w $coff_w l $coff_w
rect metal4 [expr {$cox + $half + 0.43}] [expr {$coy - 1.0}] [expr {$xb + $pitch_x - 2.0}] [expr {$coy + 1.0}]
for {set column 19} {$column <= 21} {incr column} {
    for {set row 5} {$row < $ring_top} {incr row} {
        lassign [mim_unit fill_[incr dummy] $column $row] cx cy
        short_unit $cx $cy
    }
    lassign [unit_centre $column 5] cx yfill
    lassign [unit_centre $column $ring_top] cx ytop
    rect metal4 [expr {$cx + 2.29}] [expr {$yfill - 2.0}] [expr {$cx + 2.77}] [expr {$ytop + 2.0}]
}

# C_OFF top plate leaves on metal5
set az_exit [expr {$cox - 4.0}]
exit_down $az_exit [expr {$coy - $half + 1.5}]

# boost loop capacitors CG1 and CG2 beside the ring
set cg_exit {}
set cgx [expr {$x0 + $columns * $pitch_x + 3.0}]
foreach {name net} {xcg1 ga xcg2 gb} {
    set half [expr {$cg_w / 2.0}]
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 $cgx [expr {$y0 + 1.0}] w $cg_w l $cg_w] cx cy
    lappend cg_exit $net [expr {$cx - 1.0}] [expr {$cy - $half + 0.5}]
    lappend cg_exit vss [expr {$cx + $half + 0.67}] [expr {$cy - $half - 0.1}]
    set cgx [expr {$cgx + $cg_w + 4.0}]
}
set width [expr {max($width, $cgx)}]

# exits as metal4 pins of the MIM channel
foreach {net x} [concat we $we_exit out $out_exit az $az_exit $trim_exit] {
    pin mim.below $net $x $exit_drop metal4
}
pin mim.below vss $vss_exit [expr {$ybottom - 1.9}] metal4
foreach {net x top} $cg_exit {
    pin mim.below $net $x $top metal4
}


# ============================================================================
# Tracks, stubs and spines
# ============================================================================

foreach channel [array names channel_nets] {
    foreach net $channel_nets($channel) { incr uses($net) }
}
foreach {net x} $spines { set spine_at($net) $x }
foreach net [lsort [array names uses]] {
    if {($uses($net) > 1 || [lsearch $ports $net] >= 0) && ![info exists spine_at($net)]} {
        error "net $net needs a spine"
    }
}
set spine_nets [dict keys $spines]

foreach channel [array names channel_nets] {
    set index 0
    foreach net $channel_nets($channel) {
        if {[string match *.below $channel]} {
            set ty [expr {$channel_y($channel) + [channel_height $channel] - 1.0 - $index * $track}]
        } else {
            set ty [expr {$channel_y($channel) + 1.0 + $index * $track}]
        }
        set xs {}
        foreach p $pins($channel) {
            lassign $p pnet px py layer
            if {$pnet ne $net} continue
            lappend xs $px

            # stub from the pin to the track
            if {$layer eq "metal2"} {
                if {$py > $ty} {
                    rect metal2 [expr {$px - 0.13}] [expr {$ty - 0.19}] [expr {$px + 0.13}] $py
                } else {
                    rect metal2 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$ty + 0.19}]
                }
                via2 $px $ty
            } else {
                rect metal4 [expr {$px - 0.24}] [expr {$ty - 0.2}] [expr {$px + 0.24}] $py
                via3 $px $ty
            }
        }
        if {[info exists spine_at($net)]} {
            lappend xs $spine_at($net)
            via3 $spine_at($net) $ty
            lappend spine_y($net) $ty
        }
        if {[llength $xs] > 1} {
            set xs [lsort -real $xs]
            set xa [expr {[lindex $xs 0] - 0.2}]
            set xb [expr {max([lindex $xs end] + 0.2, $xa + 1.0)}]
            rect metal3 $xa [expr {$ty - 0.2}] $xb [expr {$ty + 0.2}]
        }
        incr index
    }
}

foreach net $spine_nets {
    set ys [lsort -real $spine_y($net)]
    set sx $spine_at($net)
    rect metal4 [expr {$sx - 0.2}] [expr {[lindex $ys 0] - 0.4}] [expr {$sx + 0.2}] [expr {[lindex $ys end] + 0.4}]
    if {[lsearch $ports $net] >= 0} {
        box [ongrid [expr {$sx - 0.2}]] [ongrid [expr {[lindex $ys end] - 0.2}]] \
            [ongrid [expr {$sx + 0.2}]] [ongrid [expr {[lindex $ys end] + 0.2}]]
        label $net c metal4
    } elseif {[dict exists $probes $net]} {
        box [ongrid [expr {$sx - 0.2}]] [ongrid [expr {[lindex $ys end] - 0.2}]] \
            [ongrid [expr {$sx + 0.2}]] [ongrid [expr {[lindex $ys end] + 0.2}]]
        label [dict get $probes $net] c metal4
    }
}


# ============================================================================
# Write
# ============================================================================

select top cell
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/gds
gds write $root/build/gds/integrator.gds
quit -noprompt
