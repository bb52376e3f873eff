# Capacitor bank layout

# Unit and array pitch, in um
set cap 14.35
set surround 0.2
set plate [expr {$cap + 2 * $surround}]
set channel 6.0
set gap 3.0
set pitch_x [expr {$plate + $channel}]
set pitch_y [expr {$plate + $gap}]
set columns 8
set rows 6

# Routes: one met2 track a core unit, a met3 stub across the whole channel for each
set track_width 0.6
set track_first 0.8
set track_pitch 1.1
set stub_width 1.0
set stub_length 4.6
set bridge_width 2.0
set top_bar_width 1.6
set top_strap_width 4.0
set port_y -8.0
set bus_y -6.0

# Core placement, top row first: unit number, b for the baseline, s for the spare.
# Units pair about the centre (B0 with B1 and so on), and so do the baseline and the spare.
set core {
    {9  b  4  12 b  1}
    {7  11 b  s  3  15}
    {14 2  b  b  10 6}
    {0  b  13 5  b  8}
}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Label a port in the box, numbered in the schematic's order
set ports [list TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 BOFF VSSA]
proc pin {name layer} {
    label $name c $layer
    port make [expr {[lsearch -exact $::ports $name] + 1}]
}

proc plate_x {column} { return [expr {$column * $::pitch_x}] }
proc plate_y {row} { return [expr {$row * $::pitch_y}] }

# Draw one MIM unit with its met3 bottom plate and met4 top plate
proc unit {column row} {
    set x [plate_x $column]
    set y [plate_y $row]
    set s $::surround
    rect metal3 $x $y [expr {$x + $::plate}] [expr {$y + $::plate}]
    rect mimcap [expr {$x + $s}] [expr {$y + $s}] [expr {$x + $::plate - $s}] [expr {$y + $::plate - $s}]
    rect mimcc [expr {$x + 2 * $s}] [expr {$y + 2 * $s}] [expr {$x + $::plate - 2 * $s}] [expr {$y + $::plate - 2 * $s}]
    rect metal4 [expr {$x + 2 * $s - 0.005}] [expr {$y + 2 * $s - 0.005}] \
        [expr {$x + $::plate - 2 * $s + 0.005}] [expr {$y + $::plate - 2 * $s + 0.005}]
}

proc track_x {column index} {
    return [expr {[plate_x $column] + $::plate + $::track_first + $index * $::track_pitch}]
}

load cdc_capbank
snap internal

# Place every unit, dummies included
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        unit $column $row
    }
}

set top_y [expr {[plate_y [expr {$rows - 1}]] + $plate}]
set half_track [expr {$track_width / 2}]

# Route each core unit: a stub into the channel at its right and a track over the full height.
# Every route has the same stub, track and crossings, so each bottom plate sees the same wiring.
set baseline_tracks {}
set spare_track {}
for {set core_row 0} {$core_row < 4} {incr core_row} {
    set row [expr {$core_row + 1}]
    set entries [lindex $core [expr {3 - $core_row}]]
    for {set core_column 0} {$core_column < 6} {incr core_column} {
        set column [expr {$core_column + 1}]
        set name [lindex $entries $core_column]
        set stub_x [expr {[plate_x $column] + $plate}]
        set stub_y [expr {[plate_y $row] + $plate / 2}]
        set x [track_x $column $core_row]

        rect metal3 $stub_x [expr {$stub_y - $stub_width / 2}] [expr {$stub_x + $stub_length}] [expr {$stub_y + $stub_width / 2}]
        rect metal2 [expr {$x - $half_track}] $port_y [expr {$x + $half_track}] $top_y
        rect via2 [expr {$x - $half_track}] [expr {$stub_y - $stub_width / 2}] [expr {$x + $half_track}] [expr {$stub_y + $stub_width / 2}]

        if {$name eq "b"} {
            lappend baseline_tracks $x
        } elseif {$name eq "s"} {
            set spare_track $x
        } else {
            box values [expr {$x - $half_track}]um ${port_y}um [expr {$x + $half_track}]um [expr {$port_y + 0.6}]um
            pin B$name metal2
        }
    }
}

# Join the dummies' plates into one VSSA ring, met3 below and met4 above, with via3 between
set mid_plate [expr {$plate / 2}]
set half_bridge [expr {$bridge_width / 2}]
foreach row [list 0 [expr {$rows - 1}]] {
    set y [expr {[plate_y $row] + $mid_plate}]
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x0 [expr {[plate_x $column] + $plate}]
        set x1 [plate_x [expr {$column + 1}]]
        rect metal3 $x0 [expr {$y - $half_bridge}] $x1 [expr {$y + $half_bridge}]
        rect metal4 [expr {$x0 - 0.5}] [expr {$y - $half_bridge}] [expr {$x1 + 0.5}] [expr {$y + $half_bridge}]
        rect via3 [expr {$x1 - 1.2}] [expr {$y - 0.5}] [expr {$x1 - 0.2}] [expr {$y + 0.5}]
    }
}
foreach column [list 0 [expr {$columns - 1}]] {
    set x [expr {[plate_x $column] + $mid_plate}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        set y0 [expr {[plate_y $row] + $plate}]
        set y1 [plate_y [expr {$row + 1}]]
        rect metal3 [expr {$x - $half_bridge}] $y0 [expr {$x + $half_bridge}] $y1
        rect metal4 [expr {$x - $half_bridge}] [expr {$y0 - 0.5}] [expr {$x + $half_bridge}] [expr {$y1 + 0.5}]
        rect via3 [expr {$x - 0.5}] [expr {$y0 + 1.0}] [expr {$x + 0.5}] [expr {$y0 + 2.0}]
    }
}

# Tie the spare's track to the ring under the bottom dummy row
set y [expr {[plate_y 0] + $mid_plate}]
rect via2 [expr {$spare_track - $half_track}] [expr {$y - $half_bridge}] [expr {$spare_track + $half_track}] [expr {$y + $half_bridge}]
set x [expr {[plate_x 0] + $mid_plate}]
box values [expr {$x - $half_bridge}]um [expr {[plate_y 0] + $plate}]um [expr {$x + $half_bridge}]um [plate_y 1]um
pin VSSA metal3

# Join the baseline tracks below the array
set baseline_tracks [lsort -real $baseline_tracks]
set left [expr {[lindex $baseline_tracks 0] - $half_track}]
set right [expr {[lindex $baseline_tracks end] + $half_track}]
rect metal3 $left $bus_y $right [expr {$bus_y + 1.0}]
foreach x $baseline_tracks {
    rect via2 [expr {$x - $half_track}] $bus_y [expr {$x + $half_track}] [expr {$bus_y + 1.0}]
}
box values ${left}um ${bus_y}um [expr {$left + 0.6}]um [expr {$bus_y + 1.0}]um
pin BOFF metal3

# Strap the core's top plates by column and join the columns above and below the core
set left [plate_x 1]
set right [expr {[plate_x 6] + $plate}]
set half_bar [expr {$top_bar_width / 2}]
set bar_low [expr {[plate_y 1] - $gap / 2}]
set bar_high [expr {[plate_y 5] - $gap / 2}]
foreach y [list $bar_low $bar_high] {
    rect metal4 $left [expr {$y - $half_bar}] $right [expr {$y + $half_bar}]
}
for {set column 1} {$column <= 6} {incr column} {
    set x [expr {[plate_x $column] + $mid_plate}]
    rect metal4 [expr {$x - $top_strap_width / 2}] [expr {$bar_low - $half_bar}] [expr {$x + $top_strap_width / 2}] [expr {$bar_high + $half_bar}]
}
box values ${left}um [expr {$bar_low - $half_bar}]um [expr {$left + 1.0}]um [expr {$bar_low + $half_bar}]um
pin TOP metal4

# Write both views into the build folder
file mkdir build/layout
cd build/layout
save cdc_capbank
gds write cdc_capbank
quit -noprompt
