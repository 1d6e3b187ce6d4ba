# ----------------------------------------------------------------------------
# gibres_bdpair.tcl  Bulk-driven pair, 19 tiles in own wells
# ----------------------------------------------------------------------------

# ---- kit check -------------------------------------------------------------
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "gibres_bdpair.tcl: PDK_ROOT is not set"
    exit 1
}
if {[info commands sky130::sky130_fd_pr__pfet_01v8_draw] eq ""} {
    puts stderr "gibres_bdpair.tcl: no sky130A device generators under $::env(PDK_ROOT)"
    exit 1
}

# ---- plan (um) -------------------------------------------------------------
# Tiles 0 and 20 are dummies, odd tiles are half a (wa, da) and even tiles
# half b (wb, db), so both halves are centred on tile 10 at x = 0. Offsets
# are from a tile's centre, as the generator draws it.
set tiles      21
set pitch      12.5
set drain_x   -4.645
set source_x   4.645
set ring_x     5.19
set gate_y     40.32
set ring_y     40.83
set dummy_y    39.8
set drain_a_y  20.0
set drain_b_y -20.0
set source_y   0.0
set well_a_y   42.0
set well_b_y  -42.0
set join_x     118.75
set tap_x      132.0
set tap_y      43.5
set strap      0.5
set gate_strap 0.36
set out        build/layout/gibres_bdpair.gds

proc rect {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc via {x y} {
    rect [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc strap {x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect [expr {$x1 - 0.13}] [expr {$y - $half}] [expr {$x2 + 0.13}] [expr {$y + $half}]
    paint m2
}

proc pin {name layer x y} {
    rect [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name center $layer
    port make
}

proc tile_x {index} {
    return [expr {($index - 10) * $::pitch}]
}

# ---- tile ------------------------------------------------------------------
# The guard ring is the tile's own well tap. Its top and bottom sides get
# first metal so that the well strap can land on either.
load gibres_bdpair_tile
sky130::sky130_fd_pr__pfet_01v8_draw [dict merge \
    [sky130::sky130_fd_pr__pfet_01v8_defaults] {w 80 l 9 nf 1 viagt 100 viagb 100}]

# ---- row -------------------------------------------------------------------
load gibres_bdpair
for {set index 0} {$index < $tiles} {incr index} {
    box values 0 0 0 0
    getcell gibres_bdpair_tile child 0 0 parent [tile_x $index]um 0um
}

# ---- vias ------------------------------------------------------------------
for {set index 1} {$index < $tiles - 1} {incr index} {
    set x [tile_x $index]
    if {$index % 2} {
        via [expr {$x + $drain_x}] $drain_a_y
        via $x $ring_y
        rect [expr {$x - 0.13}] $ring_y [expr {$x + 0.13}] $well_a_y
    } else {
        via [expr {$x + $drain_x}] $drain_b_y
        via $x -$ring_y
        rect [expr {$x - 0.13}] $well_b_y [expr {$x + 0.13}] -$ring_y
    }
    paint m2
    via [expr {$x + $source_x}] $source_y
    via $x  $gate_y
    via $x -$gate_y
}

# ---- straps ----------------------------------------------------------------
set first_a [tile_x 1]
set last_a  [tile_x [expr {$tiles - 2}]]
set first_b [tile_x 2]
set last_b  [tile_x [expr {$tiles - 3}]]

strap [expr {$first_a + $drain_x}]  [expr {$last_a + $drain_x}]   $drain_a_y  $strap
strap [expr {$first_b + $drain_x}]  [expr {$last_b + $drain_x}]   $drain_b_y  $strap
strap [expr {$first_a + $source_x}] [expr {$last_a + $source_x}]  $source_y   $strap
strap $first_a                      $last_a                       $well_a_y   $strap
strap $first_b                      $last_b                       $well_b_y   $strap
strap -$join_x                      $join_x                       $gate_y     $gate_strap
strap -$join_x                      $join_x                      -$gate_y     $gate_strap

# Both gate straps are joined in the gaps beside the dummies, clear of the
# drain and source straps, so the gate never relies on the poly alone.
foreach x [list -$join_x $join_x] {
    rect [expr {$x - 0.25}] -$gate_y [expr {$x + 0.25}] $gate_y
    paint m2
}

# ---- dummies on vss --------------------------------------------------------
foreach index [list 0 [expr {$tiles - 1}]] {
    set x [tile_x $index]
    rect [expr {$x - $ring_x}] $dummy_y [expr {$x + $ring_x}] [expr {$ring_y + 0.115}]
    paint m1
    rect [expr {$x - 0.5}] $ring_y [expr {$x + 0.5}] $tap_y
    paint m1
}

# ---- substrate ring --------------------------------------------------------
box values 0 0 0 0
sky130::guard_ring [expr {2 * $tap_x}] [expr {2 * $tap_y}] [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type pwell viagb 100 viagt 100}]

# The ring proc fills its inside with p-well, which is only the default
# substrate here. It is erased again to leave the n-well islands alone.
rect -$tap_x -$tap_y $tap_x $tap_y
erase pwell

# ---- pins ------------------------------------------------------------------
pin wa   m2  $first_a                      $well_a_y
pin wb   m2  $first_b                      $well_b_y
pin g    m2  0                             $gate_y
pin s    m2  $source_x                     $source_y
pin da   m2  [expr {$first_a + $drain_x}]  $drain_a_y
pin db   m2  [expr {$first_b + $drain_x}]  $drain_b_y
pin vss  m1  0                             $tap_y

# ---- write -----------------------------------------------------------------
file mkdir [file dirname $out]
select top cell
puts [format "gibres_bdpair: %.2f um x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
gds write $out
quit -noprompt
