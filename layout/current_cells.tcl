drc off
units microns

# OUTPUT FILE
if {[info exists env(GDS_OUT)]} {
    set gds_out $env(GDS_OUT)
} else {
    set gds_out build/layout/current_cells.gds
}

# CASCODE PLACEMENT
# 34 columns by 10 rows of 6 um x 1 um fingers, the outer ring dummies. The
# four middle columns hold B16 (columns 15 and 18) and the ladder legs
# (columns 16 and 17). Segments take the column pairs at distances k and
# k + 7 outward from the middle group, in the unit array's order by rank
# (T2 1, T4 2, T0 3, T5 4, T6 5, T1 6, T3 7), so a linear gradient cancels in
# every segment and a bowed one leaves errors in the same order as the
# resistors'.
set segment_rank {T2 T4 T0 T5 T6 T1 T3}
# Ladder columns, bottom row first; column 17 is column 16 turned by 180 degrees
set ladder_column {L3 L2 L3 L1 L0 L3 L2 L3}
set ladder_column_right {L3 L2 L3 LT L1 L3 L2 L3}

set branches {T0 T1 T2 T3 T4 T5 T6 B16 L3 L2 L1 L0 LT}
set source_net [dict create]
set index 0
foreach branch $branches {
    dict set source_net $branch X$index
    incr index
}

set ncol 34
set nrow 10
set column_branch [dict create]
dict set column_branch 15 B16
dict set column_branch 18 B16
for {set k 1} {$k <= 14} {incr k} {
    set branch [lindex $segment_rank [expr {($k - 1) % 7}]]
    dict set column_branch [expr {15 - $k}] $branch
    dict set column_branch [expr {18 + $k}] $branch
}

proc finger_branch {c r} {
    global ncol nrow column_branch ladder_column ladder_column_right
    if {$c == 0 || $c == $ncol - 1 || $r == 0 || $r == $nrow - 1} {return dummy}
    if {$c == 16} {return [lindex $ladder_column [expr {$r - 1}]]}
    if {$c == 17} {return [lindex $ladder_column_right [expr {$r - 1}]]}
    return [dict get $column_branch $c]
}

# GEOMETRY (um)
set pitch_x 2.0
set pitch_y 7.0
set tap_gap 1.4                ;# extra space for the middle tap row
set strip_dx 0.69              ;# finger centre to source (left) and drain strips
set strip_bottom -2.875        ;# ends of the generator's Metal2 strips
set strip_top 3.065
set gate_y -3.125              ;# poly contact row
set tie_y1 -3.205              ;# dummy tie, gate contact to both strips
set tie_y2 -2.835
set via_w 0.26
set pad_w 0.4
set ring_w 0.5
set well_margin 0.4

# Tracks below (sources) and above (drains) the array
set x_track_pitch 0.9
set x_track_w 0.5
set d_track_pitch 0.7
set d_track_w 0.3

# Metal4 risers of the ladder legs over the middle columns
set riser_x0 -2.7
set riser_pitch 0.6
set riser_nets {X8 X9 X10 X11 X12 d_L3 d_L2 d_L1 d_L0 d_LT}
# Jog heights in a row: column 16 source, drain, column 17 source, drain
set jog_dy {-2.0 -0.7 0.6 1.9}

proc column_x {c} {
    global pitch_x ncol
    return [expr {($c - ($ncol - 1) / 2.0) * $pitch_x}]
}

proc row_y {r} {
    global pitch_y nrow tap_gap
    set offset [expr {$r - ($nrow - 1) / 2.0}]
    return [expr {$offset * $pitch_y + ($offset > 0 ? 0.5 : -0.5) * $tap_gap}]
}

# Ring 0.66 um from the outer activ and 0.6 um from the outer poly; the tracks
# start 1.1 um beyond it.
set ring_in_x [expr {[column_x [expr {$ncol - 1}]] + 0.84 + 0.66}]
set ring_in_y [expr {[row_y [expr {$nrow - 1}]] + 3.275 + 0.6}]
set x_track_y0 [expr {-($ring_in_y + $ring_w + 1.1)}]
set d_track_y0 [expr {$ring_in_y + $ring_w + 1.1}]
set bottom_edge [expr {$x_track_y0 - 12 * $x_track_pitch - 0.9}]

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Cut with 0.36 um of metal on both sides, which meets every endcap rule
proc via {layer x y} {
    global via_w
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $layer]
    foreach metal $metals {
        rect $metal [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    }
    set h [expr {$via_w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pad {layers x y} {
    global pad_w
    set h [expr {$pad_w / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Vertical and horizontal wires by centre line
proc vwire {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 {w 0.26}} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Metal1 up to Metal4 at one point
proc stack {x y} {
    pad {m1 m2 m3 m4} $x $y
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
}

proc tap_line {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set layers {nsd 0.5 m1 0.3 nsc 0.2}} else {set layers {psd 0.5 m1 0.3 psc 0.2}}
    foreach {layer width} $layers {
        set h [expr {$width / 2.0}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}

proc device {cell x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0
}

# DEVICE CELLS
# The generator puts a finger's activ 0.095 um off its origin, away from the
# gate contact, so a finger at row_y spans -2.905 to 3.095 um.
# The dummies are four devices on VDD, where 84 dummy fingers extracted as 84
# devices. Each outer column is one long finger with the 1 um gate at the
# 2 um pitch, so the end fingers of every row keep their poly pitch and their
# 0.32 um activ gap. Each outer row is one gate turned across the full width,
# 6 um of activ 1 um from the first and last active rows as before.
set column_length [expr {[row_y [expr {$nrow - 2}]] - [row_y 1] + 6.0}]
set row_width [expr {2 * ([column_x [expr {$ncol - 1}]] + 0.84)}]
set row_gate [expr {6.0 - 2 * 0.34}] ;# 6 um of activ less both diffusion ends
load current_cells
set finger [magic::gencell_makecell sg13g2::sg13_lv_pmos w 6 l 1 nf 1 m 1 \
    guard 0 topc 0 botc 1 viagate 0 doports 0]
set dummy_column [magic::gencell_makecell sg13g2::sg13_lv_pmos w $column_length l 1 \
    nf 1 m 1 guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0]
set dummy_row [magic::gencell_makecell sg13g2::sg13_lv_pmos w $row_width l $row_gate \
    nf 1 m 1 guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 doports 0]
load current_cells

# CASCODE FINGERS
for {set c 1} {$c < $ncol - 1} {incr c} {
    for {set r 1} {$r < $nrow - 1} {incr r} {
        device $finger [column_x $c] [row_y $r]
    }
}

# DUMMIES
# Turned by 90 degrees the row's activ centre lies 0.095 um to the right of
# its origin, and its gate contact is at the left end.
set column_centre [expr {([row_y 1] + [row_y [expr {$nrow - 2}]]) / 2.0}]
foreach c [list 0 [expr {$ncol - 1}]] {
    device $dummy_column [column_x $c] $column_centre
}
foreach r [list 0 [expr {$nrow - 1}]] {
    device $dummy_row -0.095 [expr {[row_y $r] + 0.095}] 90
}

# WELL AND TAP RING
set ring_mid_x [expr {$ring_in_x + $ring_w / 2.0}]
set ring_mid_y [expr {$ring_in_y + $ring_w / 2.0}]
tap_line n -$ring_mid_x $ring_mid_y $ring_mid_x $ring_mid_y
tap_line n -$ring_mid_x -$ring_mid_y $ring_mid_x -$ring_mid_y
tap_line n -$ring_mid_x -$ring_mid_y -$ring_mid_x $ring_mid_y
tap_line n $ring_mid_x -$ring_mid_y $ring_mid_x $ring_mid_y
# Middle tap row, so no P+ lies more than 20 um from a tie (LU.a). Its
# diffusion stops short of the dummy columns and its Metal1 runs on over them.
set tap_end [expr {[column_x [expr {$ncol - 1}]] - 1.8}]
tap_line n -$tap_end 0 $tap_end 0
hwire m1 0 -$ring_mid_x $ring_mid_x 0.3
set well_x [expr {$ring_in_x + $ring_w + $well_margin}]
set well_y [expr {$ring_in_y + $ring_w + $well_margin}]
rect nwell -$well_x -$well_y $well_x $well_y

# DUMMY TIES
# Gate contact and both strips are joined on Metal1 and run to the ring: at
# the foot of each column and at the left end of each row.
set y [row_y 1]
foreach c [list 0 [expr {$ncol - 1}]] {
    set x [column_x $c]
    rect m1 [expr {$x - 0.82}] [expr {$y + $tie_y1}] [expr {$x + 0.82}] [expr {$y + $tie_y2}]
    if {$x < 0} {
        rect m1 -$ring_mid_x [expr {$y + $tie_y1}] $x [expr {$y + $tie_y2}]
    } else {
        rect m1 $x [expr {$y + $tie_y1}] $ring_mid_x [expr {$y + $tie_y2}]
    }
}
set row_start [expr {[column_x 0] - 0.84}]
foreach r [list 0 [expr {$nrow - 1}]] {
    set y [expr {[row_y $r] + 0.095}]
    rect m1 -$ring_mid_x [expr {$y - 2.98}] [expr {$row_start + 0.3}] [expr {$y + 2.98}]
}

# GATES
# One Metal1 strip along every row of active fingers, joined by a Metal2
# riser in the middle of column 1 that runs down to the VCAS pin.
set first_x [column_x 1]
set last_x [column_x [expr {$ncol - 2}]]
for {set r 1} {$r < $nrow - 1} {incr r} {
    set y [expr {[row_y $r] + $gate_y}]
    hwire m1 $y [expr {$first_x - 0.48}] [expr {$last_x + 0.48}] 0.16
    via via1 $first_x $y
}
vwire m2 $first_x $bottom_edge [expr {[row_y [expr {$nrow - 2}]] + $gate_y + 0.13}] 0.26

# TRACK TABLES
set x_tracks {X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12}
set d_tracks {d_L3 d_L2 d_L1 d_L0 d_LT d_B16 d_T0 d_T1 d_T2 d_T3 d_T4 d_T5 d_T6}
proc x_track_y {net} {
    global x_tracks x_track_y0 x_track_pitch
    return [expr {$x_track_y0 - [lsearch -exact $x_tracks $net] * $x_track_pitch}]
}
proc d_track_y {net} {
    global d_tracks d_track_y0 d_track_pitch
    return [expr {$d_track_y0 + [lsearch -exact $d_tracks $net] * $d_track_pitch}]
}
proc riser_x {net} {
    global riser_nets riser_x0 riser_pitch
    return [expr {$riser_x0 + [lsearch -exact $riser_nets $net] * $riser_pitch}]
}

# Horizontal extent of every track, grown as taps are added
set span [dict create]
proc reach {net x} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] lo hi
        dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}

# COLUMN STRAPS
# Whole columns of one branch share a source strap down to their X track and
# a drain strap up to their drain track.
set top_active [row_y [expr {$nrow - 2}]]
set bottom_active [row_y 1]
set port_column [dict create]
for {set c 1} {$c < $ncol - 1} {incr c} {
    if {$c == 16 || $c == 17} continue
    set branch [dict get $column_branch $c]
    set x [column_x $c]
    set source [dict get $source_net $branch]
    set drain d_$branch
    set xs [expr {$x - $strip_dx}]
    set xd [expr {$x + $strip_dx}]
    set ys [x_track_y $source]
    set yd [d_track_y $drain]
    vwire m2 $xs [expr {$ys - 0.13}] [expr {$top_active + $strip_top}]
    via via2 $xs $ys
    reach $source $xs
    vwire m2 $xd [expr {$bottom_active + $strip_bottom}] [expr {$yd + 0.13}]
    via via2 $xd $yd
    reach $drain $xd
    # Pin of each source net on the innermost left column of its branch
    if {$c < 16} {dict set port_column $source $c}
}

# LADDER LEGS
# Each finger of columns 16 and 17 reaches its Metal4 riser by a Metal3 jog.
set riser_lo [dict create]
set riser_hi [dict create]
for {set r 1} {$r < $nrow - 1} {incr r} {
    foreach c {16 17} {
        set branch [finger_branch $c $r]
        set x [column_x $c]
        set y [row_y $r]
        set slot [expr {($c - 16) * 2}]
        foreach net [list [dict get $source_net $branch] d_$branch] \
                xs [list [expr {$x - $strip_dx}] [expr {$x + $strip_dx}]] \
                dy [lrange $jog_dy $slot [expr {$slot + 1}]] {
            set yj [expr {$y + $dy}]
            set xr [riser_x $net]
            via via2 $xs $yj
            set lo [expr {min($xs, $xr) - 0.18}]
            set hi [expr {max($xs, $xr) + 0.18}]
            hwire m3 $yj $lo [expr {max($hi, $lo + 0.7)}] 0.36
            via via3 $xr $yj
            if {![dict exists $riser_lo $net]} {
                dict set riser_lo $net $yj
                dict set riser_hi $net $yj
            }
            dict set riser_lo $net [expr {min([dict get $riser_lo $net], $yj)}]
            dict set riser_hi $net [expr {max([dict get $riser_hi $net], $yj)}]
        }
    }
}
foreach net $riser_nets {
    set x [riser_x $net]
    if {[string match X* $net]} {
        vwire m4 $x $bottom_edge [expr {[dict get $riser_hi $net] + 0.15}]
        via via3 $x [x_track_y $net]
    } else {
        set yd [d_track_y $net]
        vwire m4 $x [expr {[dict get $riser_lo $net] - 0.15}] [expr {$yd + 0.15}]
        via via3 $x $yd
    }
    reach $net $x
}

# SOURCE PINS
# Segments and B16 leave on Metal2 down the middle of one of their columns.
dict for {net c} $port_column {
    set x [column_x $c]
    set y [x_track_y $net]
    vwire m2 $x $bottom_edge [expr {$y + 0.13}]
    via via2 $x $y
    reach $net $x
}

# STEERING ROW
# One cell a branch, 6 um apart. Bottom to top: dump bus, the switch band
# with MSD on the left and MSO on the right, the OUT bus, the VDD tap rail,
# the three inverter PMOS, their gates, the NMOS and the VSS tap rail. MSO is
# MSD turned by 180 degrees about the centre of the band, so the DUMP strap
# down and the OUT strap up have equal lengths, and the shared drain meets
# both on a Metal3 bar across the middle. The gate lines come down side
# channels on Metal2, gate_dump on the left to the top of MSD and gate_out on
# the right to the foot of MSO.
set cell_pitch 6.0
set cell_order {T0 T1 T2 T3 T4 T5 T6 B16 L3 L2 L1 L0 LT}
set steer_width {T0 32 T1 32 T2 32 T3 32 T4 32 T5 32 T6 32 B16 16 L3 8 L2 4 L1 2 L0 1 LT 1}
set base [expr {$d_track_y0 + 12 * $d_track_pitch}]
set sink_y [expr {$base + 1.45}]
set dump_y [expr {$base + 2.3}]
set finger_max 16              ;# longest steering finger
set gap 0.6                    ;# bus to the nearer activ edge
set middle_y [expr {$dump_y + $gap + $finger_max / 2.0}]
set out_y [expr {2 * $middle_y - $dump_y}]
set vdd_y [expr {$out_y + 1.0}]
set pgate_y [expr {$out_y + 3.92}] ;# inverter PMOS gate contacts
set ngate_y [expr {$out_y + 5.52}] ;# inverter NMOS gate contacts
set link_y [expr {$pgate_y + 0.5}]
set cross_y [expr {$pgate_y + 1.1}]
set vss_y [expr {$out_y + 7.5}]
set top_edge [expr {$out_y + 8.1}]
set switch_dx 1.3              ;# cell centre to MSD and MSO
set channel_dx 2.7
set input_dx -2.2
set inverter_dx {-1.4 0.2 1.8}
set finger_step 0.51

proc cell_x {branch} {
    global cell_order cell_pitch
    return [expr {([lsearch -exact $cell_order $branch] - 6) * $cell_pitch}]
}

# Steering device: w per finger and finger count from the LSB weight
proc switch_size {lsb} {
    global finger_max
    if {$lsb >= $finger_max} {return [list $finger_max [expr {$lsb / $finger_max}]]}
    return [list $lsb 1]
}

set switch_cells [dict create]
proc switch_cell {w nf side} {
    global switch_cells
    set key "$w $nf $side"
    if {![dict exists $switch_cells $key]} {
        if {$side eq "top"} {set topc 1; set botc 0} else {set topc 0; set botc 1}
        dict set switch_cells $key [magic::gencell_makecell sg13g2::sg13_lv_pmos \
            w $w l 0.13 nf $nf m 1 guard 0 topc $topc botc $botc viagate 0 doports 0]
        load current_cells
    }
    return [dict get $switch_cells $key]
}

set inverter_cells [dict create]
proc inverter_cell {type w} {
    global inverter_cells
    set key "$type $w"
    if {![dict exists $inverter_cells $key]} {
        if {$type eq "p"} {
            dict set inverter_cells $key [magic::gencell_makecell sg13g2::sg13_lv_pmos \
                w $w l 0.13 nf 1 m 1 guard 0 topc 1 botc 0 viagate 0 doports 0]
        } else {
            dict set inverter_cells $key [magic::gencell_makecell sg13g2::sg13_lv_nmos \
                w $w l 0.13 nf 1 m 1 guard 0 topc 0 botc 1 viagate 0 doports 0]
        }
        load current_cells
    }
    return [dict get $inverter_cells $key]
}

# Strip centres of a device of nf fingers at x
proc strip_xs {x nf} {
    global finger_step
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x + ($k - $nf / 2.0) * $finger_step}]
    }
    return $xs
}

# Gate contacts joined into one Metal1 row, stretched from x1 to x2
proc gate_row {x nf y x1 x2} {
    global finger_step
    set half [expr {($nf - 1) / 2.0 * $finger_step + 0.13}]
    hwire m1 $y [expr {min($x - $half, $x1)}] [expr {max($x + $half, $x2)}] 0.16
}

# Inverter at x: PMOS source down to the VDD rail, NMOS source up to the VSS
# rail, drains joined across the gate gap. Returns the drain strip's x.
proc inverter {x wp wn} {
    global pgate_y ngate_y vdd_y vss_y
    device [inverter_cell p $wp] $x [expr {$pgate_y - $wp / 2.0 - 0.125}]
    device [inverter_cell n $wn] $x [expr {$ngate_y + $wn / 2.0 + 0.125}]
    set p_bottom [expr {$pgate_y - 0.25 - $wp - 0.065 + 0.125}]
    set n_top [expr {$ngate_y + 0.25 + $wn + 0.065 - 0.125}]
    set xs [expr {$x - 0.255}]
    set xd [expr {$x + 0.255}]
    vwire m2 $xs [expr {$vdd_y - 0.13}] [expr {$p_bottom + 0.1}]
    via via1 $xs $vdd_y
    vwire m2 $xs [expr {$n_top - 0.1}] [expr {$vss_y + 0.13}]
    via via1 $xs $vss_y
    vwire m2 $xd [expr {$pgate_y - 0.3}] [expr {$ngate_y + 0.3}]
    rect m1 [expr {$x - 0.13}] [expr {$pgate_y - 0.08}] [expr {$x + 0.13}] [expr {$ngate_y + 0.08}]
    return $xd
}

# Gate of an inverter at x taken to a via at x + dx on the link level
proc gate_via {x dx} {
    global link_y
    hwire m1 $link_y [expr {$x + $dx - 0.13}] [expr {$x + 0.13}]
    via via1 [expr {$x + $dx}] $link_y
}

set left_end [expr {[cell_x T0] - $cell_pitch / 2.0}]
set right_end [expr {[cell_x LT] + $cell_pitch / 2.0}]

foreach branch $cell_order {
    set x0 [cell_x $branch]
    lassign [switch_size [dict get $steer_width $branch]] w nf
    set top [expr {$middle_y + $w / 2.0}]
    set bottom [expr {$middle_y - $w / 2.0}]
    set msd_x [expr {$x0 - $switch_dx}]
    set mso_x [expr {$x0 + $switch_dx}]
    set msd_gate [expr {$top + 0.22}]
    set mso_gate [expr {$bottom - 0.22}]
    device [switch_cell $w $nf top] $msd_x [expr {$middle_y + 0.095}]
    if {$branch ne "LT"} {
        device [switch_cell $w $nf bottom] $mso_x [expr {$middle_y - 0.095}]
    }

    # Strips: even ones on the shared drain, odd ones down to DUMP (SINK for
    # LT) and, in the turned MSO, up to OUT
    set msd_xs [strip_xs $msd_x $nf]
    set mso_xs [lreverse [strip_xs $mso_x $nf]]
    set shared_xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xd [lindex $msd_xs $k]
        set xo [lindex $mso_xs $k]
        if {$k % 2 == 0} {
            lappend shared_xs $xd
            if {$branch ne "LT"} {lappend shared_xs $xo}
            continue
        }
        set down [expr {$branch eq "LT" ? $sink_y : $dump_y}]
        vwire m2 $xd [expr {$down - 0.13}] [expr {$bottom + 0.1}]
        via via2 $xd $down
        if {$branch ne "LT"} {
            vwire m2 $xo [expr {$top - 0.1}] [expr {$out_y + 0.13}]
            via via2 $xo $out_y
        }
    }
    foreach xk $shared_xs {
        vwire m2 $xk [expr {$middle_y - 0.2}] [expr {$middle_y + 0.2}]
        via via2 $xk $middle_y
    }
    hwire m3 $middle_y [expr {min([tcl::mathfunc::min {*}$shared_xs], $x0) - 0.2}] \
        [expr {max([tcl::mathfunc::max {*}$shared_xs], $x0) + 0.2}] 0.36
    set feed_y [d_track_y d_$branch]
    vwire m4 $x0 [expr {$feed_y - 0.15}] [expr {$middle_y + 0.15}] 0.3
    via via3 $x0 $feed_y
    via via3 $x0 $middle_y
    reach d_$branch $x0

    # Gate rows, with the side channels
    set xl [expr {$x0 - $channel_dx}]
    set xr [expr {$x0 + $channel_dx}]
    gate_row $msd_x $nf $msd_gate [expr {$xl - 0.13}] $msd_x
    via via1 $xl $msd_gate
    if {$branch eq "LT"} {
        # MSD_LT is held on, its gate on VSS
        vwire m2 $xl [expr {$msd_gate - 0.13}] [expr {$vss_y + 0.13}]
        via via1 $xl $vss_y
        set lt_x $x0
        set lt_sink [lindex $msd_xs 1]
        continue
    }
    gate_row $mso_x $nf $mso_gate $mso_x [expr {$xr + 0.13}]
    via via1 $xr $mso_gate

    # Inverters: line_n, gate_dump, gate_out
    set xi [lmap dx $inverter_dx {expr {$x0 + $dx}}]
    set d1 [inverter [lindex $xi 0] 1 0.5]
    set d2 [inverter [lindex $xi 1] 2 1]
    set d3 [inverter [lindex $xi 2] 2 1]
    set xin [expr {$x0 + $input_dx}]
    gate_via [lindex $xi 0] [expr {$xin - [lindex $xi 0]}]
    vwire m2 $xin [expr {$link_y - 0.13}] $top_edge
    gate_via [lindex $xi 1] -0.6
    hwire m2 $link_y [expr {$d1 - 0.1}] [expr {[lindex $xi 1] - 0.47}]
    gate_via [lindex $xi 2] -0.6
    hwire m2 $link_y [expr {$d2 - 0.1}] [expr {[lindex $xi 2] - 0.47}]
    via via2 $d2 $cross_y
    hwire m3 $cross_y [expr {$xl - 0.13}] [expr {$d2 + 0.13}]
    via via2 $xl $cross_y
    vwire m2 $xl [expr {$msd_gate - 0.13}] [expr {$cross_y + 0.13}]
    hwire m2 $cross_y [expr {$d3 - 0.1}] [expr {$xr + 0.13}]
    vwire m2 $xr [expr {$mso_gate - 0.13}] [expr {$cross_y + 0.13}]
    set input_x($branch) $xin
}

# CAL BUFFER
# Both inverters sit in the inverter rows of the LT cell; cal_n and cal_buf
# run right on Metal3 to the select switches.
set xi [lmap dx $inverter_dx {expr {$lt_x + $dx}}]
set cal_n_x [inverter [lindex $xi 0] 1 0.5]
set cal_buf_x [inverter [lindex $xi 1] 2 1]
set xin [expr {$lt_x + $input_dx}]
gate_via [lindex $xi 0] [expr {$xin - [lindex $xi 0]}]
vwire m2 $xin [expr {$link_y - 0.13}] $top_edge
set input_x(CAL) $xin
gate_via [lindex $xi 1] -0.6
hwire m2 $link_y [expr {$cal_n_x - 0.1}] [expr {[lindex $xi 1] - 0.47}]

# SELECT SWITCHES
# Two columns right of the LT cell, the CMP pair left and the SINK pair
# right, each an NMOS at the foot of the switch band under its PMOS in the
# select well, gates on top. Both devices of a column share one strip pitch,
# so each Metal2 strip runs from the PMOS down through the NMOS: every middle
# strip to DUMP, the others to SINK or to the CMP line under the SINK line.
# The gates rise on Metal2 beside the column to cal_n and cal_buf.
# Keep 5 um fingers. Near threshold the kit's narrow-width behaviour makes a
# 20 um finger far weaker per um, and at slow the dump follower then loses
# its operating point.
set select_finger 5.0
set select_bottom [expr {$dump_y + $gap}]
set select_upper [expr {$select_bottom + $select_finger + 1.0}] ;# PMOS foot, clear of the well edge
set cmp_y [expr {$base + 0.6}]
set select_end 51.2
set ptap_x 52.6
set riser_dx {nmos 3.2 pmos 2.6} ;# column centre to its gate risers
# Centre, outer line, riser side, then NMOS and PMOS as name, fingers, gate
set select_columns {
    42.4 CMP -1 {MSELC 8 cal_buf} {MSELCP 8 cal_n}
    47.6 SINK 1 {MSELLN 4 cal_n} {MSELLP 8 cal_buf}
}
set line_y [dict create SINK $sink_y DUMP $dump_y CMP $cmp_y cal_n $link_y cal_buf $cross_y]
set riser_xs {}
set dump_xs {}

foreach {x outer side nmos pmos} $select_columns {
    foreach type {nmos pmos} switch [list $nmos $pmos] bottom [list $select_bottom $select_upper] {
        lassign $switch name nf gate
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $select_finger l 0.13 \
            nf $nf m 1 guard 0 topc 1 botc 0 viagate 0 doports 0]
        load current_cells
        device $cell $x [expr {$bottom + $select_finger / 2.0 + 0.095}]
        set gate_y [expr {$bottom + $select_finger + 0.22}]
        set xg [expr {$x + $side * [dict get $riser_dx $type]}]
        gate_row $x $nf $gate_y [expr {$xg - 0.13}] [expr {$xg + 0.13}]
        via via1 $xg $gate_y
        vwire m2 $xg [expr {$gate_y - 0.13}] [expr {[dict get $line_y $gate] + 0.13}]
        via via2 $xg [dict get $line_y $gate]
        lappend riser_xs $xg
    }

    # Strips, laid out by the PMOS, which has the most fingers
    set k 0
    foreach xk [strip_xs $x [lindex $pmos 1]] {
        set net [expr {$k % 2 == 1 ? "DUMP" : $outer}]
        set y [dict get $line_y $net]
        vwire m2 $xk [expr {$y - 0.13}] [expr {$select_upper + 0.1}]
        via via2 $xk $y
        if {$net eq "DUMP"} {lappend dump_xs $xk}
        if {$net eq "CMP" && ![info exists cmp_start]} {set cmp_start [expr {$xk - 0.2}]}
        incr k
    }
}
set riser_end [expr {[tcl::mathfunc::max {*}$riser_xs] + 0.2}]
set dump_end [expr {[tcl::mathfunc::max {*}$dump_xs] + 0.3}]
set select_well_x2 [expr {$x + 2.5}] ;# right edge of the last PMOS's own well

via via2 $cal_buf_x $cross_y
hwire m3 $cross_y [expr {$cal_buf_x - 0.13}] $riser_end
via via2 $cal_n_x $link_y
hwire m3 $link_y [expr {$cal_n_x - 0.13}] $riser_end

# BUSES
hwire m3 $dump_y $left_end $dump_end 0.6
hwire m3 $sink_y [expr {$lt_sink - 0.2}] $select_end 0.3
hwire m3 $cmp_y $cmp_start $select_end 0.3
hwire m3 $out_y $left_end [expr {[cell_x L0] + $cell_pitch / 2.0 - 0.3}] 0.6

# RAILS AND WELLS
tap_line n $left_end $vdd_y [expr {$right_end - 0.3}] $vdd_y
tap_line p $left_end $vss_y $ptap_x $vss_y
tap_line p $ptap_x [expr {$sink_y + 0.3}] $ptap_x $vss_y
set steer_well_x1 [expr {$left_end - 0.6}]
set steer_well_x2 [expr {$right_end + 0.3}]
rect nwell $steer_well_x1 [expr {$well_y - 0.1}] $steer_well_x2 [expr {$pgate_y + 1.0}]
rect nwell $steer_well_x2 [expr {$select_upper - 0.31}] $select_well_x2 [expr {$pgate_y + 1.0}]
rect nwell $steer_well_x1 [expr {$well_y - 0.1}] $well_x $well_y

# The ring reaches the VDD rail on Metal4 at the left, landing between two
# inverter sources of the first cell.
set vdd_link [expr {-$ring_mid_x}]
set vdd_drop [expr {[cell_x T0] - 0.855}]
stack $vdd_link $ring_mid_y
stack $vdd_drop $vdd_y
vwire m4 $vdd_link $ring_mid_y $vdd_y 0.3
hwire m4 $vdd_y $vdd_drop [expr {$vdd_link + 0.15}] 0.3

# TRACKS
dict for {net range} $span {
    lassign $range lo hi
    if {[string match X* $net]} {
        hwire m3 [x_track_y $net] [expr {$lo - 0.25}] [expr {$hi + 0.25}] $x_track_w
    } else {
        hwire m3 [d_track_y $net] [expr {$lo - 0.2}] [expr {$hi + 0.2}] $d_track_w
    }
}

# PORTS
set index 1
proc pin {name layer x1 y1 x2 y2} {
    global index
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    incr index
}
pin VDD m1 $left_end [expr {$vdd_y - 0.15}] [expr {$left_end + 0.6}] [expr {$vdd_y + 0.15}]
pin VSS m1 $left_end [expr {$vss_y - 0.15}] [expr {$left_end + 0.6}] [expr {$vss_y + 0.15}]
pin VCAS m2 [expr {$first_x - 0.13}] $bottom_edge [expr {$first_x + 0.13}] [expr {$bottom_edge + 0.4}]
foreach net $x_tracks {
    if {[dict exists $port_column $net]} {
        set x [column_x [dict get $port_column $net]]
        pin $net m2 [expr {$x - 0.1}] $bottom_edge [expr {$x + 0.1}] [expr {$bottom_edge + 0.4}]
    } else {
        set x [riser_x $net]
        pin $net m4 [expr {$x - 0.1}] $bottom_edge [expr {$x + 0.1}] [expr {$bottom_edge + 0.4}]
    }
}
foreach name {T0 T1 T2 T3 T4 T5 T6 B16 L0 L1 L2 L3 CAL} {
    set x $input_x($name)
    pin $name m2 [expr {$x - 0.1}] [expr {$top_edge - 0.4}] [expr {$x + 0.1}] $top_edge
}
pin OUT m3 $left_end [expr {$out_y - 0.3}] [expr {$left_end + 0.6}] [expr {$out_y + 0.3}]
pin DUMP m3 $left_end [expr {$dump_y - 0.3}] [expr {$left_end + 0.6}] [expr {$dump_y + 0.3}]
pin CMP m3 [expr {$select_end - 0.6}] [expr {$cmp_y - 0.15}] $select_end [expr {$cmp_y + 0.15}]
pin SINK m3 [expr {$select_end - 0.6}] [expr {$sink_y - 0.15}] $select_end [expr {$sink_y + 0.15}]

# OUTPUT
select top cell
puts "current_cells bbox [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
