drc off
units microns

# OUTPUT FILE
if {[info exists env(GDS_OUT)]} {
    set gds_out $env(GDS_OUT)
} else {
    set gds_out build/layout/unit_array_magic.gds
}

# PLACEMENT
# One row of 30 units, column 0 and 29 dummies, centre between 14 and 15.
# Each pair of a thermometer segment sits at columns c and 29 - c. Segments
# T0 to T6 take the pair distances 3 6 1 7 2 4 5 counted outward from the
# middle group, which keeps the running sum of a bowed gradient's error at
# every thermometer carry small.
# Each entry is the net at the top end and the net at the bottom end.
set columns {
    {VSS VSS}
    {S X3} {S X1} {S X6} {S X5} {S X0} {S X4} {S X2}
    {N3 N2} {N1 N2} {N1 N0} {S N0} {N3 X11} {N1 X9} {X8 N0}
    {S X7} {X10 N2} {N3 X12} {S N0} {N1 N0} {N1 N2} {N3 N2}
    {S X2} {S X4} {S X0} {S X5} {S X6} {S X1} {S X3}
    {VSS VSS}
}

# Horizontal tracks on Metal3, nearest first
set top_tracks {N3 N1 S}
set bottom_tracks {N0 N2 X0 X1 X2 X3 X4 X5 X6}
# Nets that leave the top head on Metal4 and cross over the row
set crossing_nets {X8 X10}

# GEOMETRY (um)
set pitch 1.48
set unit_l 62.0
set stub_l 1.0
set head_offset 0.24           ;# body end to end-contact centre
set head_len 0.43              ;# body end to poly end
set stub_gap 0.8               ;# poly to poly, unit head to dummy stub
set ring_gap 1.0               ;# poly to substrate ring
set ring_w 0.5
set track_w 0.4
set track_pitch 0.8
set track_start 32.7
set wide_track_w 1.2           ;# S carries the whole 64 uA
set wire_w 0.3
set via_w 0.26

set ncol [llength $columns]
set half_row [expr {(($ncol - 1) * $pitch + 1.0) / 2.0}]
set head_y [expr {$unit_l / 2.0 + $head_offset}]
set unit_top [expr {$unit_l / 2.0 + $head_len}]
set stub_y [expr {$unit_top + $stub_gap + $stub_l / 2.0 + $head_len}]
set stub_top [expr {$stub_y + $stub_l / 2.0 + $head_len}]
set ring_in_y [expr {$stub_top + $ring_gap}]
set ring_out_y [expr {$ring_in_y + $ring_w}]
set ring_in_x [expr {$half_row + $ring_gap}]
set ring_out_x [expr {$ring_in_x + $ring_w}]

proc column_x {c} {
    global pitch ncol
    return [expr {($c - ($ncol - 1) / 2.0) * $pitch}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {layer x y} {
    global via_w
    set h [expr {$via_w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Track centre y of a net on one side (sign +1 top, -1 bottom)
proc track_y {net side} {
    global top_tracks bottom_tracks track_start track_pitch track_w wide_track_w
    if {$side > 0} {set tracks $top_tracks} else {set tracks $bottom_tracks}
    set k [lsearch -exact $tracks $net]
    if {$k < 0} {return ""}
    set edge [expr {$track_start + $k * $track_pitch}]
    if {$net eq "S"} {
        set centre [expr {$edge + $wide_track_w / 2.0}]
    } else {
        set centre [expr {$edge + $track_w / 2.0}]
    }
    return [expr {$side * $centre}]
}

proc track_width {net} {
    global track_w wide_track_w
    if {$net eq "S"} {return $wide_track_w}
    return $track_w
}

# CELLS
load unit_array
set unit_cell [magic::gencell_makecell sg13g2::rppd w 1 l $unit_l nx $ncol m 1 \
    guard 0 bar 0 vias 1 doports 0]
set stub_cell [magic::gencell_makecell sg13g2::rppd w 1 l $stub_l nx $ncol m 1 \
    guard 0 bar 0 vias 0 doports 0]
load unit_array

box values 0 0 0 0
getcell $unit_cell child 0 0
foreach side {1 -1} {
    set y [expr {$side * $stub_y}]
    box values 0 $y 0 $y
    getcell $stub_cell child 0 0
}

# SUBSTRATE RING
rect psc -$ring_out_x $ring_in_y $ring_out_x $ring_out_y
rect psc -$ring_out_x -$ring_out_y $ring_out_x -$ring_in_y
rect psc -$ring_out_x -$ring_out_y -$ring_in_x $ring_out_y
rect psc $ring_in_x -$ring_out_y $ring_out_x $ring_out_y

# DUMMY TIES
# Both heads of every stub and of the two end units go to the ring.
foreach side {1 -1} {
    foreach head_centre [list [expr {$stub_y - $stub_l / 2.0 - $head_offset}] \
                             [expr {$stub_y + $stub_l / 2.0 + $head_offset}]] {
        set y [expr {$side * $head_centre}]
        rect m1 -$ring_in_x [expr {$y - 0.145}] $ring_in_x [expr {$y + 0.145}]
    }
    set y [expr {$side * $head_y}]
    rect m1 -$ring_in_x [expr {$y - 0.12}] [expr {[column_x 0] + 0.2}] [expr {$y + 0.12}]
    rect m1 [expr {[column_x [expr {$ncol - 1}]] - 0.2}] [expr {$y - 0.12}] $ring_in_x [expr {$y + 0.12}]
}

# TRACKS
set span [dict create]
for {set c 0} {$c < $ncol} {incr c} {
    foreach side {1 -1} net [lindex $columns $c] {
        if {[track_y $net $side] eq ""} continue
        set x [column_x $c]
        set key "$side $net"
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] lo hi
            dict set span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $key [list $x $x]
        }
    }
}
dict for {key range} $span {
    lassign $key side net
    lassign $range lo hi
    set y [track_y $net $side]
    set h [expr {[track_width $net] / 2.0}]
    rect m3 [expr {$lo - 0.2}] [expr {$y - $h}] [expr {$hi + 0.2}] [expr {$y + $h}]
}

# VERTICALS
# Every X net also runs on to the bottom edge, where it is labelled.
set bottom_edge [expr {-($track_start + ([llength $bottom_tracks] - 1) * $track_pitch + $track_w + 0.4)}]
set pin_at [dict create]
set w [expr {$wire_w / 2.0}]
for {set c 0} {$c < $ncol} {incr c} {
    set x [column_x $c]
    foreach side {1 -1} net [lindex $columns $c] {
        if {$net eq "VSS"} continue
        set y0 [expr {$side * $head_y}]
        if {[lsearch -exact $crossing_nets $net] >= 0} {
            # Top head, via2, Metal3, via3, then Metal4 down the gap on the left
            if {$side < 0} {error "$net must leave a top head to cross the row"}
            set yv [expr {$unit_top + 0.57}]
            set xg [expr {$x - $pitch / 2.0}]
            via via2 $x $head_y
            rect m3 [expr {$x - 0.2}] [expr {$head_y - 0.24}] [expr {$x + 0.2}] [expr {$yv + 0.35}]
            via via3 $x $yv
            rect m4 [expr {$xg - 0.15}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.35}]
            rect m4 [expr {$xg - 0.15}] $bottom_edge [expr {$xg + 0.15}] [expr {$yv + 0.2}]
            dict set pin_at $net [list m4 $xg]
            continue
        }
        set yt [track_y $net $side]
        if {$yt ne ""} {
            set far [expr {$yt + $side * [track_width $net] / 2.0}]
            rect m2 [expr {$x - $w}] $y0 [expr {$x + $w}] $far
            via via2 $x $yt
        }
        if {$side < 0 && [string match X* $net]} {
            rect m2 [expr {$x - $w}] $y0 [expr {$x + $w}] $bottom_edge
            if {![dict exists $pin_at $net]} {
                dict set pin_at $net [list m2 $x]
            }
        }
    }
}

# PORTS
set index 1
foreach net {S X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 VSS} {
    if {$net eq "S"} {
        set y [track_y S 1]
        box values -0.5 [expr {$y - 0.3}] 0.5 [expr {$y + 0.3}]
        label S c m3
    } elseif {$net eq "VSS"} {
        box values -0.5 -$ring_out_y 0.5 -$ring_in_y
        label VSS c m1
    } else {
        lassign [dict get $pin_at $net] layer x
        box values [expr {$x - 0.15}] $bottom_edge [expr {$x + 0.15}] [expr {$bottom_edge + 0.4}]
        label $net c $layer
    }
    port make $index
    incr index
}

# OUTPUT
select top cell
puts "unit_array bbox [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
