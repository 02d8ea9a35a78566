# AUBSIT first integrator layout

# Run inside Magic with the kit's magicrc, from the project's root:
#   magic -dnull -noconsole -rcfile $MAGICRC layout/aubsit_int1.tcl
# Devices come from the kit's generators. Each row's sources and drains drop on Metal2 to their
# net's Metal3 track in the channel below the row, and its gates rise to a track in the channel
# above. A net with tracks in several channels and a port get a Metal4 spine over the rows near
# their pins, and a capacitor plate's spine runs right of the rows. Each port is labelled at the
# lower end of its spine.
# Each net owns its track and its spine, so no wire crosses another on its layer.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out $out/cells
cd $out

# Devices: name, type, total width, length, fingers, drain, gate, source (um)
set devices {
    MRIP   p 0.6  0.13 1 rsti_n      RSTI        VDD
    MRIN   n 0.3  0.13 1 rsti_n      RSTI        VSS
    MSAP1  p 1.2  0.13 1 msa_stack1  PH1         VDD
    MSAP2  p 1.2  0.13 1 sample_a_n  RSTI        msa_stack1
    MSAN1  n 0.3  0.13 1 sample_a_n  PH1         VSS
    MSAN2  n 0.3  0.13 1 sample_a_n  RSTI        VSS
    MSAIP  p 0.6  0.13 1 sample_a    sample_a_n  VDD
    MSAIN  n 0.3  0.13 1 sample_a    sample_a_n  VSS
    MSBP1  p 1.2  0.13 1 msb_stack1  PH2         VDD
    MSBP2  p 1.2  0.13 1 sample_b_n  RSTI        msb_stack1
    MSBN1  n 0.3  0.13 1 sample_b_n  PH2         VSS
    MSBN2  n 0.3  0.13 1 sample_b_n  RSTI        VSS
    MSBIP  p 0.6  0.13 1 sample_b    sample_b_n  VDD
    MSBIN  n 0.3  0.13 1 sample_b    sample_b_n  VSS
    MIPP1  p 0.6  0.13 1 inject_p_n  PH1D        VDD
    MIPP2  p 0.6  0.13 1 inject_p_n  DB          VDD
    MIPP3  p 0.6  0.13 1 inject_p_n  rsti_n      VDD
    MIPN1  n 0.6  0.13 1 inject_p_n  PH1D        mip_stack1
    MIPN2  n 0.6  0.13 1 mip_stack1  DB          mip_stack2
    MIPN3  n 0.6  0.13 1 mip_stack2  rsti_n      VSS
    MIPIP  p 0.6  0.13 1 inject_p    inject_p_n  VDD
    MIPIN  n 0.3  0.13 1 inject_p    inject_p_n  VSS
    MICP1  p 0.6  0.13 1 inject_c_n  PH1D        VDD
    MICP2  p 0.6  0.13 1 inject_c_n  D           VDD
    MICP3  p 0.6  0.13 1 inject_c_n  rsti_n      VDD
    MICN1  n 0.6  0.13 1 inject_c_n  PH1D        mic_stack1
    MICN2  n 0.6  0.13 1 mic_stack1  D           mic_stack2
    MICN3  n 0.6  0.13 1 mic_stack2  rsti_n      VSS
    MICIP  p 0.6  0.13 1 inject_c    inject_c_n  VDD
    MICIN  n 0.3  0.13 1 inject_c    inject_c_n  VSS
    MS1    p 1    0.13 1 node        inject_p_n  dac_p
    MS2    p 1    0.13 1 dump        inject_p    dac_p
    MS3    n 0.5  0.13 1 node        inject_c    dac_c
    MS4    n 0.5  0.13 1 dump        inject_c_n  dac_c
    A_M5   n 2    0.13 1 node        sample_a    gate_a
    A_M6   n 1    0.13 1 gate_a      sample_a_n  gate_a
    B_M5   n 2    0.13 1 node        sample_b    gate_b
    B_M6   n 1    0.13 1 gate_b      sample_b_n  gate_b
    MJ1    p 160  2    20 j_mid      VBPJ        VDD
    MJ2    p 160  0.5  20 node       VBPC        j_mid
    MDS    p 24   2    3 dump_mid    VBPJ        VDD
    MDC    p 24   0.5  3 dump        VBPC        dump_mid
    A_M4   p 4    2    1 a_load      VBPJ        VDD
    A_M7   p 4    0.5  1 rgc_a       VBPC        a_load
    B_M4   p 4    2    1 b_load      VBPJ        VDD
    B_M7   p 4    0.5  1 rgc_b       VBPC        b_load
    MP1A   p 8    2    1 dac_p_mid_a VPB         VDD
    MP1B   p 8    2    1 dac_p_mid_b VPB         VDD
    MP2A   p 8    1    1 dac_p       VPBC        dac_p_mid_a
    MP2B   p 8    1    1 dac_p       VPBC        dac_p_mid_b
    MDM1   p 0.5  2    1 dump_sense  dump_sense  VDD
    MDM2   p 0.5  2    1 dump_drive  dump_sense  VDD
    DP_1   p 8    2    1 VDD         VDD         VDD
    DP_2   p 8    2    1 VDD         VDD         VDD
    A_M1_1 n 1    2    1 a_drain     gate_a      VSS
    A_M1_2 n 1    2    1 a_drain     gate_a      VSS
    A_M1_3 n 1    2    1 a_drain     gate_a      VSS
    A_M1_4 n 1    2    1 a_drain     gate_a      VSS
    B_M1_1 n 1    2    1 b_drain     gate_b      VSS
    B_M1_2 n 1    2    1 b_drain     gate_b      VSS
    B_M1_3 n 1    2    1 b_drain     gate_b      VSS
    B_M1_4 n 1    2    1 b_drain     gate_b      VSS
    MY1    n 1    2    1 y_mid       gate_b      VSS
    DM_1   n 1    2    1 VSS         VSS         VSS
    DM_2   n 1    2    1 VSS         VSS         VSS
    A_M2   n 8    0.5  2 node        rgc_a       a_drain
    B_M2   n 8    0.5  2 node        rgc_b       b_drain
    A_M3   n 1    1    1 rgc_a       a_drain     VSS
    B_M3   n 1    1    1 rgc_b       b_drain     VSS
    MY2    n 4    0.5  1 Y1          VBNC        y_mid
    MDO    n 1    2    1 dump        dump_drive  VSS
    MC1A   n 8    8    1 dac_c_mid_a VNC         VSS
    MC1B   n 8    8    1 dac_c_mid_b VNC         VSS
    DC_1   n 8    8    1 VSS         VSS         VSS
    DC_2   n 8    8    1 VSS         VSS         VSS
    MC2A   n 8    4    1 dac_c       VNCC        dac_c_mid_a
    MC2B   n 8    4    1 dac_c       VNCC        dac_c_mid_b
    MDA    n 0.5  12   1 dump_sense  dump        VSS
    MDB    n 0.5  12   1 dump_drive  node        VSS
}

# Rows from the bottom, each of one type
# The memory transistors of cells A and B and the output copy share a common centroid between
# dummies. DAC1's two units of each source sit side by side between dummies, so that the sum they
# steer has its centroid at the group's centre. Each unit keeps its reference's 8 um finger, since
# narrower fingers carry less current a micron in weak inversion and would shift the DAC's ratio.
set rows {
    n {MRIN MSAN1 MSAN2 MSAIN MSBN1 MSBN2 MSBIN MIPN1 MIPN2 MIPN3 MIPIN MICN1 MICN2 MICN3
       MICIN MS3 MS4 A_M5 A_M6 B_M5 B_M6}
    p {MRIP MSAP1 MSAP2 MSAIP MSBP1 MSBP2 MSBIP MIPP1 MIPP2 MIPP3 MIPIP MICP1 MICP2 MICP3
       MICIP MS1 MS2 MDM1 MDM2}
    n {MDO MY2 A_M3 B_M3 A_M2 B_M2 DM_1 A_M1_1 B_M1_1 A_M1_2 B_M1_2 MY1 B_M1_3 A_M1_3
       B_M1_4 A_M1_4 DM_2}
    p {MJ1 MJ2 MDS MDC}
    p {A_M4 A_M7 B_M4 B_M7 MP2A MP2B DP_1 MP1A MP1B DP_2}
    n {DC_1 MC1A MC1B DC_2 MC2A MC2B MDA MDB}
}

# Capacitors: name, top plate, bottom plate, side (um), and the edge its top plate leaves by
# The storage capacitors lie below and above the row of memory transistors.
set capacitors {
    C1 gate_a     VSS  51.5 top
    C2 gate_b     VSS  51.5 bottom
    CD dump_drive dump 18   middle
}

set ports {VDD VSS VPB VPBC VNC VNCC VBPJ VBPC VBNC PH1 PH2 PH1D RSTI D DB Y1}

# Plate spines from the rows outwards, a supply between the two storage gates
set spine_order {dump_drive dump gate_b VSS gate_a}

# Keep the storage gates, the integrator node, the copiers' inner nodes and the bias lines apart
# from other wires
set quiet {gate_a gate_b node a_drain b_drain rgc_a rgc_b dump dump_drive j_mid VBPJ VBPC VPB VPBC VNC VNCC}

# Track and spine pitches, device gap, and the extra space on each side of a quiet net (um)
set pitch 0.5
set spine_pitch 0.8
set gap 0.6
set quiet_tracks 2
set quiet_spines 1.5

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Draw a via's square, 0.26 um, centred on a point
proc via {layer x y} {
    draw $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc progress {message} {
    puts "layout: $message"
    flush stdout
}

# Read a generated cell: its box and its contacts, in its own um
proc read_cell {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set layer ""
    set columns {}
    set gates {}
    set bounds {1e9 1e9 -1e9 -1e9}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {$layer eq "checkpaint"} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        set values [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        lassign $bounds bx1 by1 bx2 by2
        set bounds [list [expr {min($bx1, [lindex $values 0])}] [expr {min($by1, [lindex $values 1])}] \
            [expr {max($bx2, [lindex $values 2])}] [expr {max($by2, [lindex $values 3])}]]
        switch -- $layer {
            ndiffc - pdiffc {lappend columns $values}
            polycont {lappend gates $values}
        }
    }
    if {[llength $columns] == 0 || [llength $gates] == 0} {
        error "no contacts read from $file"
    }
    return [list $bounds [lsort -real -index 0 $columns] [lsort -real -index 0 $gates]]
}

# Look up a device's entry
proc device {name} {
    foreach {entry kind width length fingers drain gate source} $::devices {
        if {$entry eq $name} {
            return [list $kind $width $length $fingers $drain $gate $source]
        }
    }
    error "no device $name"
}

# List the nets of a row's sources and drains, and of its gates
proc row_nets {names} {
    set below {}
    set above {}
    foreach name $names {
        lassign [device $name] kind width length fingers drain gate source
        foreach net [list $drain $source] {
            if {$net ni $below} {lappend below $net}
        }
        if {$gate ni $above} {lappend above $gate}
    }
    return [list $below $above]
}

# Order a channel's tracks, a supply between the two storage gates
proc track_order {nets} {
    set nets [lsort $nets]
    foreach supply {VSS VDD} {
        set index [lsearch -exact $nets $supply]
        if {$index >= 0 && "gate_a" in $nets && "gate_b" in $nets} {
            set nets [lreplace $nets $index $index]
            set nets [linsert $nets [lsearch -exact $nets gate_b] $supply]
            break
        }
    }
    return $nets
}

# Give each half channel its nets: U$r below row r, L$r above row r-1
set halves {}
set row_count [expr {[llength $rows] / 2}]
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows [expr {2 * $r}]] type
    lassign [row_nets [lindex $rows [expr {2 * $r + 1}]]] below above
    set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
    if {$supply ni $above} {lappend above $supply}
    dict set halves U$r [track_order $below]
    dict set halves L[expr {$r + 1}] [track_order $above]
}
dict set halves L0 {}
dict set halves U$row_count {}

# Give a half channel's tracks their heights from its base
proc place_tracks {half base} {
    global halves track_y pitch quiet
    set y [expr {$base + 0.4}]
    set last ""
    foreach net [dict get $halves $half] {
        if {$last ne "" && ($net in $quiet || $last in $quiet)} {
            set y [expr {$y + $pitch * $::quiet_tracks}]
        }
        dict set track_y $half $net [snap $y]
        set y [expr {$y + $pitch}]
        set last $net
    }
    return [expr {$y - $pitch + 0.4}]
}

load aubsit_int1
box 0 0 0 0
set track_y {}
set placed {}
set row_right 0

# Place rows, each above the channel that takes its sources and drains
set base [place_tracks L0 0]
for {set r 0} {$r < $row_count} {incr r} {
    set type [lindex $rows [expr {2 * $r}]]
    set names [lindex $rows [expr {2 * $r + 1}]]
    set top [place_tracks U$r [expr {$base + 0.6}]]
    set row_bottom [expr {$top + 1.3}]
    progress "placing row $r ([llength $names] devices) at y = [snap $row_bottom] um"
    set x 2.0
    set row_top 0
    foreach name $names {
        lassign [device $name] kind width length fingers
        set generator [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        box [snap $x] [snap $row_bottom] [snap $x] [snap $row_bottom]
        magic::gencell sg13g2::$generator $name w [expr {double($width) / $fingers}] l $length \
            nf $fingers guard 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 doports 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        dict set placed $name [list $r $x1 $y1 [instance list celldef $name]]
        set x [expr {$x2 + $gap}]
        set row_top [expr {max($row_top, $y2)}]
    }
    select clear
    set row_right [expr {max($row_right, $x)}]
    set tap_bottom [expr {$row_top + 0.95}]
    dict set row_info $r [list $type $row_bottom $row_top $tap_bottom [expr {$x - $gap}]]
    set base [place_tracks L[expr {$r + 1}] [expr {$tap_bottom + 0.36 + 0.4}]]
}
set rows_top [place_tracks U$row_count [expr {$base + 0.6}]]

# Write the generated cells, so that their contacts can be read
writeall force
set terminals {}
set gate_tops [dict map {r info} $row_info {expr 0}]
proc terminal {half net x y} {
    global terminals
    set points {}
    if {[dict exists $terminals $half $net]} {
        set points [dict get $terminals $half $net]
    }
    dict set terminals $half $net [concat $points [list [list [snap $x] [snap $y]]]]
}

# Drop sources and drains, and raise gates, to via pads
progress "drawing device pads"
dict for {name where} $placed {
    lassign $where r x y cell
    lassign [read_cell $cell.mag] bounds columns gates
    set dx [expr {$x - [lindex $bounds 0]}]
    set dy [expr {$y - [lindex $bounds 1]}]
    lassign [device $name] kind width length fingers drain gate source
    lassign [dict get $row_info $r] type row_bottom
    set pad [expr {$row_bottom - 0.77}]
    set index 0
    foreach column $columns {
        lassign $column x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0 + $dx}]
        draw metal1 [expr {$xc - 0.13}] [expr {$pad - 0.18}] [expr {$xc + 0.13}] [expr {$y1 + $dy + 0.1}]
        via via1 $xc $pad
        terminal U$r [expr {$index % 2 ? $source : $drain}] $xc $pad
        incr index
    }
    if {$index != $fingers + 1} {
        error "$name has $index source and drain columns for $fingers fingers"
    }
    lassign [lindex $gates 0] gx1 gy1
    lassign [lindex $gates end] - - gx2 gy2
    draw metal1 [expr {$gx1 + $dx - 0.05}] [expr {$gy1 + $dy}] [expr {$gx2 + $dx + 0.05}] [expr {$gy2 + $dy}]
    lassign [lindex $gates [expr {$fingers / 2}]] gx1 - gx2
    set xc [expr {($gx1 + $gx2) / 2.0 + $dx}]
    set top [expr {$gy2 + $dy}]
    draw metal1 [expr {$xc - 0.13}] [expr {$gy1 + $dy}] [expr {$xc + 0.13}] [expr {$top + 0.56}]
    via via1 $xc [expr {$top + 0.38}]
    terminal L[expr {$r + 1}] $gate $xc [expr {$top + 0.38}]
    dict set gate_tops $r [expr {max([dict get $gate_tops $r], $top + 0.56)}]
}

# Tie each row's body: a tap strip above its gates, and an N-well over a p row
dict for {r info} $row_info {
    lassign $info type row_bottom row_top tap_bottom row_end
    if {[dict get $gate_tops $r] > $tap_bottom - 0.4} {
        error "row $r: gate pads reach [dict get $gate_tops $r] um, too near the tap at $tap_bottom um"
    }
    set tap_top [expr {$tap_bottom + 0.36}]
    if {$type eq "p"} {
        draw nwell 0 $row_bottom [expr {$row_end + 0.6}] [expr {$tap_top + 0.4}]
        draw nsd 0.4 $tap_bottom $row_end $tap_top
        draw nsc 0.47 [expr {$tap_bottom + 0.1}] [expr {$row_end - 0.07}] [expr {$tap_top - 0.1}]
        set supply VDD
    } else {
        draw psd 0.4 $tap_bottom $row_end $tap_top
        draw psc 0.47 [expr {$tap_bottom + 0.1}] [expr {$row_end - 0.07}] [expr {$tap_top - 0.1}]
        set supply VSS
    }
    draw metal1 0.42 [expr {$tap_bottom + 0.05}] [expr {$row_end - 0.02}] [expr {$tap_top - 0.05}]
    set yc [expr {$tap_bottom + 0.18}]
    via via1 0.8 $yc
    terminal L[expr {$r + 1}] $supply 0.8 $yc
}

# Choose the spines: nets in several channels, ports and capacitor plates
set net_halves {}
dict for {half nets} $terminals {
    dict for {net points} $nets {
        dict lappend net_halves $net $half
    }
}
set plate_nets {}
foreach {name top bottom side edge} $capacitors {
    lappend plate_nets $top $bottom
}
set spined {}
dict for {net list} $net_halves {
    if {[llength $list] > 1 || $net in $ports || $net in $plate_nets} {
        lappend spined $net
    }
}
set spine_x {}
set spine_ends {}
proc extend {net y} {
    global spine_ends
    if {[dict exists $spine_ends $net]} {
        lassign [dict get $spine_ends $net] low high
        dict set spine_ends $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spine_ends $net [list $y $y]
    }
}

# Run the plates' spines right of the rows, the storage gates nearest their capacitors
set x [expr {$row_right + 1.0}]
set last ""
foreach net $spine_order {
    if {$net ni $plate_nets} {
        continue
    }
    if {$last ne "" && ($net in $quiet || $last in $quiet)} {
        set x [expr {$x + $quiet_spines}]
    }
    dict set spine_x $net [snap $x]
    set x [expr {$x + $spine_pitch}]
    set last $net
}
set spines_right $x

# Run every other spine over the rows near its pins
proc spine_free {x low high net} {
    global spine_x spine_ends quiet spine_pitch quiet_spines
    dict for {other position} $spine_x {
        if {![dict exists $spine_ends $other]} {
            continue
        }
        lassign [dict get $spine_ends $other] other_low other_high
        set clearance [expr {($net in $quiet || $other in $quiet) ? $spine_pitch + $quiet_spines : $spine_pitch}]
        if {abs($x - $position) < $clearance && $low < $other_high + 1.0 && $high > $other_low - 1.0} {
            return 0
        }
    }
    return 1
}
set local {}
foreach net [lsort $spined] {
    if {$net ni $plate_nets} {
        lappend local $net
    }
}
foreach net $local {
    set xs {}
    set ys {}
    dict for {half nets} $terminals {
        if {[dict exists $nets $net]} {
            lappend ys [dict get $track_y $half $net]
            foreach point [dict get $nets $net] {
                lappend xs [lindex $point 0]
            }
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set xs [lsort -real $xs]
    set wanted [lindex $xs [expr {[llength $xs] / 2}]]
    set found ""
    for {set step 0} {$step < 600 && $found eq ""} {incr step} {
        foreach x [list [expr {$wanted + 0.4 * $step}] [expr {$wanted - 0.4 * $step}]] {
            if {$x >= 1.0 && $x <= $row_right && [spine_free $x $low $high $net]} {
                set found [snap $x]
                break
            }
        }
    }
    if {$found eq ""} {
        error "no room for the spine of $net"
    }
    dict set spine_x $net $found
    extend $net $low
    extend $net $high
}
progress "[dict size $spine_x] spines, rows up to [snap $row_right] um, channels up to [snap $rows_top] um"

# Draw each net's tracks, with its pads' risers
dict for {half nets} $terminals {
    dict for {net points} $nets {
        set yt [dict get $track_y $half $net]
        set xs [lmap point $points {lindex $point 0}]
        foreach point $points {
            lassign $point xp yp
            draw metal2 [expr {$xp - 0.13}] [expr {min($yp, $yt) - 0.18}] [expr {$xp + 0.13}] [expr {max($yp, $yt) + 0.18}]
            via via2 $xp $yt
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $spine_x $net]} {
            set xs [dict get $spine_x $net]
            set left [expr {min($left, $xs - 0.2)}]
            set right [expr {max($right, $xs + 0.2)}]
            via via3 $xs $yt
            extend $net $yt
        }
        # Keep a short track above the least Metal3 area
        set right [expr {max($right, $left + 0.6)}]
        draw metal3 $left [expr {$yt - 0.13}] $right [expr {$yt + 0.13}]
    }
}

# Draw the capacitors right of the spines, each plate joined to its spine by a tab
set x_cap [expr {$spines_right + 3.0}]
set y_cap 1.0
foreach {name top bottom side edge} $capacitors {
    progress "drawing $name, $side um square"
    set x1 $x_cap
    set y1 $y_cap
    set x2 [expr {$x1 + $side}]
    set y2 [expr {$y1 + $side}]
    draw metal5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    draw mimcap $x1 $y1 $x2 $y2
    draw mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    # Join the top plate through TopMetal1 and TopVia1
    set xs [dict get $spine_x $top]
    set yt [dict get [list top [expr {$y2 - 3.0}] bottom [expr {$y1 + 3.0}] \
        middle [expr {($y1 + $y2) / 2.0 + 4.0}]] $edge]
    draw metal6 [expr {$xs - 0.6}] [expr {$yt - 1.0}] [expr {$x1 + 1.0}] [expr {$yt + 1.0}]
    draw metal5 [expr {$xs - 0.3}] [expr {$yt - 0.5}] [expr {$xs + 1.6}] [expr {$yt + 0.5}]
    draw via5 [expr {$xs + 0.65}] [expr {$yt - 0.31}] [expr {$xs + 1.27}] [expr {$yt + 0.31}]
    via via4 $xs $yt
    extend $top $yt
    # Join the bottom plate through a Metal5 tab
    set xs [dict get $spine_x $bottom]
    set yb [dict get [list top [expr {$y1 + 3.0}] bottom [expr {$y2 - 3.0}] \
        middle [expr {($y1 + $y2) / 2.0 - 4.0}]] $edge]
    draw metal5 [expr {$xs - 0.3}] [expr {$yb - 0.4}] [expr {$x1 - 0.5}] [expr {$yb + 0.4}]
    via via4 $xs $yb
    extend $bottom $yb
    set y_cap [expr {$y2 + 3.0}]
}

# Draw the spines and label the ports on them
dict for {net x} $spine_x {
    lassign [dict get $spine_ends $net] low high
    # Keep a short spine above the least Metal4 area
    set high [expr {max($high, $low + 0.6)}]
    draw metal4 [expr {$x - 0.13}] [expr {$low - 0.2}] [expr {$x + 0.13}] [expr {$high + 0.2}]
    if {$net in $ports} {
        box [snap [expr {$x - 0.13}]] [snap [expr {$low - 0.2}]] [snap [expr {$x + 0.13}]] [snap [expr {$low + 0.3}]]
        label $net c metal4
        port make
    }
}

# Write the cell and its GDS
select top cell
progress "box [box values] um"
writeall force
gds write aubsit_int1.gds
progress "wrote [pwd]/aubsit_int1.mag and aubsit_int1.gds"
quit -noprompt
