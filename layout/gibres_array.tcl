# ----------------------------------------------------------------------------
# gibres_array.tcl
# Tuned pMOS resistor array, one shared well
# ----------------------------------------------------------------------------

# ---- kit -------------------------------------------------------------------
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "gibres_array.tcl: PDK_ROOT is not set"
    exit 1
}
if {[tech name] ne "sky130A" ||
        [info commands sky130::sky130_fd_pr__pfet_01v8_draw] eq ""} {
    puts stderr "gibres_array.tcl: no sky130A kit under $env(PDK_ROOT)"
    exit 1
}

# ---- dimensions (um) -------------------------------------------------------
set pitch       2.6
set column      1.0
set strip       0.895
set strip_top   20.0
set gate_bottom 20.205
set gate_top    20.6
set well_x      -1.7
set well_y      21.2
set nwell_edge  0.4
set sub_edge    1.0
set ma_y        6.5
set mb_y        -6.5

# Row order, left to right. Each pair puts its a device on the outer side, so
# the row mirrors about the middle of the monitor.
set row {
    dl1  dl2
    r1pa r1pb r2pa r2pb r3pa r3pb
    m1a  m1b  m2a  m2b
    mona monb
    m3b  m3a  m4b  m4a
    r3nb r3na r2nb r2na r1nb r1na
    dr1  dr2
}
set last [expr {[llength $row] - 1}]

proc center {index} {
    return [expr {$index * $::pitch + $index / 2 * $::column}]
}

proc strip_x {name side} {
    return [expr {[center [lsearch $::row $name]] + $side * $::strip}]
}

proc rect {x0 y0 x1 y1 args} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    foreach layer $args {paint $layer}
}

# Tap ring on a centre line: the contacts stop short of the corners.
proc ring {x0 y0 x1 y1 tap contact} {
    foreach side [list \
            [list $x0 $y0 $x1 $y0] [list $x0 $y1 $x1 $y1] \
            [list $x0 $y0 $x0 $y1] [list $x1 $y0 $x1 $y1]] {
        lassign $side ax ay bx by
        set dx [expr {$ax == $bx ? 0 : 0.5}]
        set dy [expr {$ay == $by ? 0 : 0.5}]
        rect [expr {$ax - 0.085}] [expr {$ay - 0.085}] \
             [expr {$bx + 0.085}] [expr {$by + 0.085}] $tap li
        rect [expr {$ax - 0.115}] [expr {$ay - 0.115}] \
             [expr {$bx + 0.115}] [expr {$by + 0.115}] m1
        rect [expr {$ax - 0.085 + $dx}] [expr {$ay - 0.085 + $dy}] \
             [expr {$bx + 0.085 - $dx}] [expr {$by + 0.085 - $dy}] $contact mcon
    }
}

proc via_to {x y} {
    rect [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}] via1
}

proc pin {name layer x0 y0 x1 y1} {
    rect $x0 $y0 $x1 $y1 $layer
    label $name c $layer
}

# ---- devices ---------------------------------------------------------------
load gibres_array
set device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 40 l 1.5 nf 1 guard 0]
units microns

foreach name $row {
    set x [center [lsearch $row $name]]
    getcell $device child 0 0 parent ${x}um 0um
    identify $name
}

# ---- one n-well, well tap ring ---------------------------------------------
set right_x [expr {[center $last] - $well_x}]
rect [expr {$well_x - $nwell_edge}] [expr {-$well_y - $nwell_edge}] \
     [expr {$right_x + $nwell_edge}] [expr {$well_y + $nwell_edge}] nwell
ring $well_x -$well_y $right_x $well_y nsd nsc

# A tap column between every two pairs keeps all p-diff within the latch-up
# distance of a tap, since the devices are 40 um tall.
for {set index 1} {$index < $last} {incr index 2} {
    set x [expr {([center $index] + [center [expr {$index + 1}]]) / 2.0}]
    rect [expr {$x - 0.085}] -$well_y [expr {$x + 0.085}] $well_y nsd li
    rect [expr {$x - 0.085}] [expr {0.5 - $well_y}] [expr {$x + 0.085}] [expr {$well_y - 0.5}] nsc
}

# ---- substrate ring --------------------------------------------------------
set sub_x0 [expr {$well_x - $sub_edge}]
set sub_x1 [expr {$right_x + $sub_edge}]
set sub_y  [expr {$well_y + $sub_edge}]
ring $sub_x0 -$sub_y $sub_x1 $sub_y psd psc

# ---- dummies on the ring ---------------------------------------------------
rect $well_x -$gate_top [expr {[strip_x dl2 1] + 0.115}] $gate_top m1
rect [expr {[strip_x dr1 -1] - 0.115}] -$gate_top $right_x $gate_top m1

# ---- gate straps -----------------------------------------------------------
foreach {net first second} {
    g1p      r1pa r1pb   g2p      r2pa r2pb   g3p      r3pa r3pb
    gm_left  m1a  m2b    vg       mona monb   gm_right m3b  m4a
    g3n      r3nb r3na   g2n      r2nb r2na   g1n      r1nb r1na
} {
    set gate_x0($net) [expr {[center [lsearch $row $first]] - 0.73}]
    set gate_x1($net) [expr {[center [lsearch $row $second]] + 0.73}]
    rect $gate_x0($net) $gate_bottom $gate_x1($net) $gate_top m1
}

# The master halves sit on either side of the monitor and are joined by met2
# over its segment. met3 and met4 are kept free for the gate capacitors.
set jumper_bottom [expr {$gate_bottom + 0.065}]
set jumper_top    [expr {$jumper_bottom + 0.26}]
rect [expr {[center [lsearch $row m2b]] - 0.73}] $gate_bottom \
     [expr {[center [lsearch $row m3b]] + 0.73}] $gate_top m2
foreach name {m2b m3b} {
    set x [center [lsearch $row $name]]
    rect [expr {$x - 0.6}] $jumper_bottom [expr {$x + 0.6}] $jumper_top via1
}

# ---- midpoints -------------------------------------------------------------
for {set index 2} {$index < $last - 2} {incr index 2} {
    set x [center $index]
    rect [expr {$x + 0.78}] -$strip_top [expr {$x + $pitch - 0.78}] $strip_top m1
}

# ---- master straps ---------------------------------------------------------
set master_x0 [expr {[strip_x m1a -1] - 0.5}]
set master_x1 [expr {[strip_x m4a 1] + 0.5}]
rect $master_x0 [expr {$ma_y - 0.5}] $master_x1 [expr {$ma_y + 0.5}] m2
rect $master_x0 [expr {$mb_y - 0.5}] $master_x1 [expr {$mb_y + 0.5}] m2
foreach name {m1a m2a} {via_to [strip_x $name -1] $ma_y}
foreach name {m3a m4a} {via_to [strip_x $name  1] $ma_y}
foreach name {m1b m2b} {via_to [strip_x $name  1] $mb_y}
foreach name {m3b m4b} {via_to [strip_x $name -1] $mb_y}

# ---- ports -----------------------------------------------------------------
foreach {name side port} {
    r1pa -1 r1p_a   r1pb 1 r1p_b   r2pa -1 r2p_a   r2pb 1 r2p_b
    r3pa -1 r3p_a   r3pb 1 r3p_b   mona -1 mon_a   monb 1 mon_b
    r3nb -1 r3n_b   r3na 1 r3n_a   r2nb -1 r2n_b   r2na 1 r2n_a
    r1nb -1 r1n_b   r1na 1 r1n_a
} {
    set x [strip_x $name $side]
    pin $port m1 [expr {$x - 0.115}] -1 [expr {$x + 0.115}] 1
}
foreach net {g1p g2p g3p} {
    set x $gate_x0($net)
    pin $net m1 $x $gate_bottom [expr {$x + 1}] $gate_top
}
foreach net {g3n g2n g1n} {
    set x $gate_x1($net)
    pin $net m1 [expr {$x - 1}] $gate_bottom $x $gate_top
}
set x $gate_x0(gm_left)
pin gm   m1 $x $gate_bottom [expr {$x + 1}] $gate_top
set x [expr {($gate_x0(vg) + $gate_x1(vg)) / 2.0}]
pin vg   m1 [expr {$x - 0.5}] $gate_bottom [expr {$x + 0.5}] $gate_top
pin ma   m2 $master_x0 [expr {$ma_y - 0.5}] [expr {$master_x0 + 1}] [expr {$ma_y + 0.5}]
pin mb   m2 $master_x0 [expr {$mb_y - 0.5}] [expr {$master_x0 + 1}] [expr {$mb_y + 0.5}]
pin well m1 [expr {$well_x - 0.115}] -1 [expr {$well_x + 0.115}] 1
pin vss  m1 [expr {$sub_x0 - 0.115}] -1 [expr {$sub_x0 + 0.115}] 1

# ---- stream out ------------------------------------------------------------
file mkdir build/layout
gds write build/layout/gibres_array.gds
quit -noprompt
