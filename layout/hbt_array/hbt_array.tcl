# hbt_array layout

# The kit's npn13G2 cell is placed at a pitch of 5.8 x 6.21 um, so that the
# substrate ring of each device lies on its neighbour's. The shared rings carry
# contacts and a Metal1 grid to vss, which keeps every collector within a few
# um of a substrate tie inside the array.

set here [file dirname [file normalize [info script]]]
source $here/placement.tcl

set pitch_x 5.8
set pitch_y 6.21
set last [expr {$sites - 1}]

# ring centre lines and the guard ring, relative to a site's emitter
set ring_x 2.9
set ring_bottom -2.88
set ring_top 3.33
set ring_outer_x 3.15
set ring_outer_bottom -3.13
set ring_outer_top 3.58
set guard_gap 0.6
set guard_width 0.8

source [file join $here .. drawing.tcl]

proc site_x {column} {
    return [expr {$column * $::pitch_x}]
}

proc site_y {row} {
    return [expr {$row * $::pitch_y}]
}

# read the kit's device cell as it is
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load hbt_array -silent
snap internal
units microns

# place the devices
for {set row 0} {$row < $sites} {incr row} {
    for {set column 0} {$column < $sites} {incr column} {
        set x [site_x $column]
        set y [site_y $row]
        box values [um $x] [um $y] [um $x] [um $y]
        getcell npn13G2 child 0 0
    }
}

# outline of the array and of the guard ring
set left [expr {[site_x 0] - $ring_outer_x}]
set right [expr {[site_x $last] + $ring_outer_x}]
set bottom [expr {[site_y 0] + $ring_outer_bottom}]
set top [expr {[site_y $last] + $ring_outer_top}]
set guard_left [expr {$left - $guard_gap - $guard_width}]
set guard_right [expr {$right + $guard_gap + $guard_width}]
set guard_bottom [expr {$bottom - $guard_gap - $guard_width}]
set guard_top [expr {$top + $guard_gap + $guard_width}]
set guard_mid_left [expr {$guard_left + $guard_width / 2.0}]
set guard_mid_right [expr {$guard_right - $guard_width / 2.0}]
set guard_mid_bottom [expr {$guard_bottom + $guard_width / 2.0}]
set guard_mid_top [expr {$guard_top - $guard_width / 2.0}]

# draw the substrate guard ring
substrate_ring $guard_left $guard_bottom $guard_right $guard_top $guard_width

# tie the shared device rings to the Metal1 grid, joined to the guard ring
for {set column -1} {$column < $sites} {incr column} {
    set x [expr {[site_x $column] + $ring_x}]
    rect psc [expr {$x - 0.08}] [expr {$bottom + 0.25}] [expr {$x + 0.08}] [expr {$top - 0.25}]
    rect m1 [expr {$x - 0.15}] $guard_mid_bottom [expr {$x + 0.15}] $guard_mid_top
}
for {set row 0} {$row <= $sites} {incr row} {
    if {$row < $sites} {
        set y [expr {[site_y $row] + $ring_bottom}]
    } else {
        set y [expr {[site_y $last] + $ring_top}]
    }
    rect psc [expr {$left + 0.25}] [expr {$y - 0.08}] [expr {$right - 0.25}] [expr {$y + 0.08}]
    rect m1 $guard_mid_left [expr {$y - 0.15}] $guard_mid_right [expr {$y + 0.15}]
}

# run each column's emitters to the guard ring on Metal2
for {set column 0} {$column < $sites} {incr column} {
    set x [site_x $column]
    rect m2 [expr {$x - 0.925}] [expr {$guard_mid_bottom - 0.3}] [expr {$x + 0.925}] [expr {$guard_mid_top + 0.3}]
    foreach y [list $guard_mid_bottom $guard_mid_top] {
        rect via1 [expr {$x - 0.7}] [expr {$y - 0.25}] [expr {$x + 0.7}] [expr {$y + 0.25}]
    }
}

# strap each collector to its base, and take it to the row lines
set middle [expr {($last) * $pitch_x / 2.0}]
for {set row 0} {$row < $sites} {incr row} {
    set cells [lindex $roles $row]
    for {set column 0} {$column < $sites} {incr column} {
        set x [site_x $column]
        set y [site_y $row]
        set role [lindex $cells $column]
        rect m1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.65}] [expr {$y + 1.25}]
        rect m1 [expr {$x + 0.95}] [expr {$y - 1.26}] [expr {$x + 1.65}] [expr {$y - 1.02}]
        rect m1 [expr {$x + 1.25}] [expr {$y - 1.26}] [expr {$x + 1.65}] [expr {$y + 1.25}]
        if {$role eq "dummy"} {
            rect m1 [expr {$x + 1.65}] [expr {$y - 0.15}] [expr {$x + $ring_x}] [expr {$y + 0.15}]
            continue
        }
        rect m2 [expr {$x + 1.25}] [expr {$y - 1.26}] [expr {$x + 1.65}] [expr {$y + 1.25}]
        rect via1 [expr {$x + 1.3}] [expr {$y - 0.35}] [expr {$x + 1.6}] [expr {$y + 0.35}]
        if {$role eq "q1"} {
            rect via2 [expr {$x + 1.3}] [expr {$y + 0.45}] [expr {$x + 1.6}] [expr {$y + 0.75}]
        } else {
            rect via2 [expr {$x + 1.3}] [expr {$y - 0.75}] [expr {$x + 1.6}] [expr {$y - 0.45}]
        }
    }
}

# row lines on Metal3: vq2 in every inner row, va across the centre unit
set q1_first [expr {$side + 1}]
set q1_last [expr {2 * $side}]
set va_left [expr {min([site_x $q1_first] + 1.25, $middle - 0.3)}]
set va_right [expr {max([site_x $q1_last] + 1.65, $middle + 0.3)}]
for {set row 1} {$row < $last} {incr row} {
    set y [site_y $row]
    rect m3 [expr {[site_x 0] - 0.3}] [expr {$y - 0.8}] [expr {[site_x $last] + 0.3}] [expr {$y - 0.4}]
    foreach column [list 0 $last] {
        set x [site_x $column]
        rect via3 [expr {$x - 0.15}] [expr {$y - 0.75}] [expr {$x + 0.15}] [expr {$y - 0.45}]
    }
    if {$row >= $q1_first && $row <= $q1_last} {
        rect m3 $va_left [expr {$y + 0.4}] $va_right [expr {$y + 0.8}]
        rect via3 [expr {$middle - 0.15}] [expr {$y + 0.45}] [expr {$middle + 0.15}] [expr {$y + 0.75}]
    }
}

# gather vq2 on Metal4 at both sides and join the sides across the top dummy row
set y_top_row [site_y $last]
set port_top [expr {$guard_top + 3.0}]
foreach column [list 0 $last] {
    set x [site_x $column]
    rect m4 [expr {$x - 0.3}] [expr {[site_y 1] - 0.8}] [expr {$x + 0.3}] [expr {$y_top_row + 0.3}]
    rect via3 [expr {$x - 0.15}] [expr {$y_top_row - 0.15}] [expr {$x + 0.15}] [expr {$y_top_row + 0.15}]
}
rect m3 [expr {[site_x 0] - 0.3}] [expr {$y_top_row - 0.2}] [expr {[site_x $last] + 0.3}] [expr {$y_top_row + 0.2}]
rect m4 [expr {[site_x 0] - 0.3}] $y_top_row [expr {[site_x 0] + 0.3}] $port_top

# take va up the centre on Metal4
rect m4 [expr {$middle - 0.3}] [expr {[site_y $q1_first] + 0.4}] [expr {$middle + 0.3}] $port_top

# label the ports in the top cell
box values [um [expr {$middle - 0.3}]] [um [expr {$port_top - 0.6}]] [um [expr {$middle + 0.3}]] [um $port_top]
label va c m4
port make 1
box values [um [expr {[site_x 0] - 0.3}]] [um [expr {$port_top - 0.6}]] [um [expr {[site_x 0] + 0.3}]] [um $port_top]
label vq2 c m4
port make 2
box values [um $guard_left] [um $guard_bottom] [um [expr {$guard_left + $guard_width}]] [um [expr {$guard_bottom + $guard_width}]]
label vss c m1
port make 3

# stream the cell
# Magic reports that parent and child disagree on pSD wherever a ring contact
# lies on a device's ring. The merged pSD is what the GDS holds and what the
# kit's deck checks, so these notes are expected.
select top cell
file mkdir build/gds
gds write build/gds/hbt_array.gds
quit -noprompt
