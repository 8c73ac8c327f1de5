drc off
units microns

# OUTPUT FILE
if {[info exists env(GDS_OUT)]} {
    set gds_out $env(GDS_OUT)
} else {
    set gds_out build/layout/mirror.gds
}

# PLACEMENT
# One row of identical devices at one pitch and one orientation, drain on the
# left, with M1 in the middle. The dummies have gate, source and drain on VDD.
set roles {dummy M2 M2 M2 M2 M1 M2 M2 M2 M2 dummy}

# GEOMETRY (um)
set pitch 5.2
set contact_dx 2.19            ;# device centre to drain and source strips
set strip_top 3.065            ;# ends of the generator's Metal2 strips
set strip_bottom -2.875
set strip_w 0.2
set gate_y -3.125              ;# poly contact centre
set gate_half 1.98             ;# half length of the poly contact's Metal1
set via_w 0.26
set pad_w 0.4
set ring_w 0.5
set ring_top 3.8               ;# inner edges of the well tap ring
set ring_bottom -5.0
set ring_side 0.66             ;# outer diffusion edge to ring
set well_margin 0.4
set bus_y1 3.4                 ;# VDD bus, Metal2 and Metal3
set bus_y2 4.6
set vg_y1 -3.445               ;# VG strip, Metal1
set vg_y2 -3.045
set vg_via_y -3.3
set s_y1 -4.5                  ;# S bus, Metal3, and its Metal4 bridge
set s_y2 -3.7
set s_via_y -4.1
set drain_end -4.3
set dummy_tie_y -3.3
set wire_w 0.4

set ncol [llength $roles]
set centre [lsearch -exact $roles M1]
set first [lsearch -exact $roles M2]
set last [lindex [lsearch -exact -all $roles M2] end]
set diff_edge [expr {($ncol - 1) / 2.0 * $pitch + 2.34}]
set ring_in_x [expr {$diff_edge + $ring_side}]
set ring_out_x [expr {$ring_in_x + $ring_w}]
set edge_x [expr {$ring_out_x + $well_margin}]
set edge_top [expr {$ring_top + $ring_w + $well_margin}]
set edge_bottom [expr {$ring_bottom - $ring_w - $well_margin}]

proc column_x {c} {
    global pitch centre
    return [expr {($c - $centre) * $pitch}]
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

# Metal on both sides of a via where a wire ends on it
proc pad {layers x y} {
    global pad_w
    set h [expr {$pad_w / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Metal2 strip over a drain or source contact, stretched to y
proc strip {x y} {
    global strip_w strip_top strip_bottom
    set h [expr {$strip_w / 2.0}]
    rect m2 [expr {$x - $h}] [expr {min($y, $strip_bottom)}] \
        [expr {$x + $h}] [expr {max($y, $strip_top)}]
}

# DEVICES
load mirror
set device [magic::gencell_makecell sg13g2::sg13_lv_pmos w 6 l 4 nf 1 m 1 \
    guard 0 topc 0 botc 1 viagate 0 doports 0]
load mirror

for {set c 0} {$c < $ncol} {incr c} {
    set x [column_x $c]
    box values $x 0 $x 0
    getcell $device child 0 0
}

# WELL AND TAP RING
rect nwell -$edge_x $edge_bottom $edge_x $edge_top
set ring_mid_x [expr {$ring_in_x + $ring_w / 2.0}]
set ring_mid_top [expr {$ring_top + $ring_w / 2.0}]
set ring_mid_bottom [expr {$ring_bottom - $ring_w / 2.0}]
foreach {layer width} {nsd 0.5 m1 0.3 nsc 0.2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {-$ring_mid_x - $h}] [expr {$ring_mid_top - $h}] \
        [expr {$ring_mid_x + $h}] [expr {$ring_mid_top + $h}]
    rect $layer [expr {-$ring_mid_x - $h}] [expr {$ring_mid_bottom - $h}] \
        [expr {$ring_mid_x + $h}] [expr {$ring_mid_bottom + $h}]
    rect $layer [expr {-$ring_mid_x - $h}] [expr {$ring_mid_bottom - $h}] \
        [expr {-$ring_mid_x + $h}] [expr {$ring_mid_top + $h}]
    rect $layer [expr {$ring_mid_x - $h}] [expr {$ring_mid_bottom - $h}] \
        [expr {$ring_mid_x + $h}] [expr {$ring_mid_top + $h}]
}

# VDD
# Every source has the same Metal2 strip into one Metal2 bus along the row,
# so M1 and each M2 unit see the same strap resistance. VDD enters the bus
# only through two via stacks 1.9 pitches either side of M1's source. There
# the bus drop at M1 (5.6 uV at 72 uA and 88 mOhm per square) equals the mean
# drop at the eight M2 sources within 0.1 uV, where a feed at M1 alone would
# leave M1 23 uV better off. A slope along the bus cancels in the M2 mean,
# because the M2 units sit symmetrically about M1. The tap ring joins the
# bus at the same two points only.
set bus_x [expr {$diff_edge - 0.1}]
rect m2 -$bus_x $bus_y1 $bus_x $bus_y2
set tap_x [expr {1.9 * $pitch}]
set feed_lo [expr {$contact_dx - $tap_x}]
set feed_hi [expr {$contact_dx + $tap_x}]
rect m3 $feed_lo $bus_y1 $feed_hi $bus_y2
set bus_mid [expr {($bus_y1 + $bus_y2) / 2.0}]
foreach x [list $feed_lo $feed_hi] {
    pad {m3} $x $bus_mid
    via via2 $x $bus_mid
    via via1 $x $ring_mid_top
}
for {set c 0} {$c < $ncol} {incr c} {
    strip [expr {[column_x $c] + $contact_dx}] $bus_mid
}

# DUMMIES
# Drain strip up to the bus and down to a Metal2 tie onto the gate contact
foreach c [lsearch -exact -all $roles dummy] {
    set x [expr {[column_x $c] - $contact_dx}]
    strip $x $bus_mid
    strip $x [expr {$dummy_tie_y - $via_w / 2.0}]
    set xv [expr {[column_x $c] - 1.6}]
    pad {m1 m2} $xv $gate_y
    via via1 $xv $gate_y
    rect m2 [expr {$x - $strip_w / 2.0}] [expr {$dummy_tie_y - $via_w / 2.0}] \
        [expr {$xv + $via_w / 2.0}] [expr {$gate_y + $via_w / 2.0}]
}

# GATES
# One Metal1 strip over the poly contacts of M1 and M2, taken down on Metal2
# beside M1's source to the bottom edge.
set vg_lo [expr {[column_x $first] - $gate_half}]
set vg_hi [expr {[column_x $last] + $gate_half}]
rect m1 $vg_lo $vg_y1 $vg_hi $vg_y2
set vg_x [expr {[column_x $centre] + $contact_dx}]
pad {m1 m2} $vg_x $vg_via_y
via via1 $vg_x $vg_via_y
rect m2 [expr {$vg_x - $strip_w / 2.0}] $edge_bottom \
    [expr {$vg_x + $strip_w / 2.0}] $vg_via_y

# DRAINS
# Nine equal Metal2 strips end on via2 at one height. The M2 drains land on
# the S bus, which is cut under M1 and bridged on Metal4, and M1's drain
# lands on the RD wire, which leaves through the cut. The S bus collects
# 64 uA towards the bridge, so the M2 drains sit about 27 uV further from S
# than M1's drain from RD, which costs under 0.01 % of ratio.
set rd_x [expr {[column_x $centre] - $contact_dx}]
set w [expr {$wire_w / 2.0}]
for {set c 0} {$c < $ncol} {incr c} {
    if {[lindex $roles $c] eq "dummy"} continue
    set x [expr {[column_x $c] - $contact_dx}]
    strip $x $drain_end
    via via2 $x $s_via_y
}
set s_lo [expr {[column_x $first] - $contact_dx - 0.4}]
set s_hi [expr {[column_x $last] - $contact_dx + 0.4}]
rect m3 $s_lo $s_y1 [expr {$rd_x - $w - 0.4}] $s_y2
rect m3 [expr {$rd_x + $w + 0.4}] $s_y1 $s_hi $s_y2
set bridge_lo [expr {$rd_x - 1.2}]
set bridge_hi [expr {$rd_x + 1.2}]
via via3 $bridge_lo $s_via_y
via via3 $bridge_hi $s_via_y
rect m4 [expr {$bridge_lo - 0.3}] $s_y1 [expr {$bridge_hi + 0.3}] $s_y2
rect m3 [expr {$rd_x - $w}] $edge_bottom [expr {$rd_x + $w}] [expr {$s_via_y + $w}]

# PORTS
box values -0.5 $bus_y1 0.5 $bus_y2
label VDD c m3
port make 1
box values [expr {$vg_x - 0.1}] $edge_bottom [expr {$vg_x + 0.1}] [expr {$edge_bottom + 0.4}]
label VG c m2
port make 2
box values [expr {$rd_x - $w}] $edge_bottom [expr {$rd_x + $w}] [expr {$edge_bottom + 0.4}]
label RD c m3
port make 3
box values [expr {$rd_x - 0.5}] $s_y1 [expr {$rd_x + 0.5}] $s_y2
label S c m4
port make 4

# OUTPUT
select top cell
puts "mirror bbox [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
