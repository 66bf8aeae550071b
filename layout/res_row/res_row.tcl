# resistor row layout

# Every entry of the rows is one rppd segment from Magic's own generator. The
# rows are joined into one serpentine path and folded into lines of equal
# length, so that neighbours in a row stay neighbours. A resistor's joints
# alternate between the tracks above and below its line, one track a
# resistor on each side, and a joint that crosses into the next line runs
# out to the end of the line and up a Metal3 vertical there.

proc fail {message} {
    puts stderr "res_row: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] .. drawing.tcl]

# read the parameters
set params_file [read_params RES_PARAMS]
foreach name {cell segment_w segment_l aspect rows resistors} {
    if {![info exists $name]} {
        fail "$params_file sets no $name"
    }
}
foreach name {segment_w segment_l aspect} {
    if {![string is double -strict [set $name]] || [set $name] <= 0} {
        fail "$name in $params_file is not a positive number: [set $name]"
    }
}
if {$segment_w < 0.5} {
    fail "segment_w $segment_w is under the 0.5 um least width of rppd"
}
if {[info exists resistor] && $resistor ne "rppd"} {
    fail "$params_file asks for $resistor, and this script draws rppd only"
}
puts "res_row: $cell from $params_file"

# check the rows against the resistor list
set resistors [string tolower $resistors]
set entries {}
foreach row $rows {
    foreach entry $row {
        set entry [string tolower $entry]
        if {$entry ne "dummy" && [lsearch -exact $resistors $entry] < 0} {
            fail "row entry $entry is neither dummy nor one of: $resistors"
        }
        lappend entries $entry
    }
}
foreach name $resistors {
    if {[lsearch -exact $entries $name] < 0} {
        fail "resistor $name has no segment in the rows"
    }
}
set count [llength $entries]

# number the ports as the params file lists them, when it does
set port_names {}
foreach name $resistors {
    lappend port_names ${name}_a ${name}_b
}
lappend port_names vss
if {[info exists ports]} {
    if {[lsort $ports] ne [lsort $port_names]} {
        fail "the ports in $params_file ($ports) are not those of the rows ($port_names)"
    }
    set port_names $ports
}

# rules and pitches, in um
# The poly space and the end contact distance are the generator's own values
# for rppd (res_spacing and res_to_endcont).
set poly_space 0.48
set end_contact 0.28
set pitch_x [expr {$segment_w + $poly_space}]
set terminal_y [expr {$segment_l / 2.0 + $end_contact}]
set track_pitch 0.6
set half_track 0.15
# Magic draws a via as its landing, and its output puts one 0.19 um cut in
# each landing of 0.3 um.
set half_via 0.15
# Keep at least three track pitches between lines, so that the pSD of facing
# segment ends stays more than 0.31 um apart.
set least_tracks 3
set zone_gap [expr {$segment_w / 2.0 + 1.0}]
set ring_gap 1.0
set ring_width 0.8

# Plan the routing for lines of a given length. The result holds the tracks
# each line uses on each side, and the runs, stubs, verticals and ports in
# column terms. It is empty when a resistor skips a whole line.
proc plan {columns} {
    global entries count resistors
    set lines [expr {($count + $columns - 1) / $columns}]
    set padded $entries
    while {[llength $padded] < $lines * $columns} {
        lappend padded dummy
    }

    # place the entries on the serpentine path
    set places {}
    set index 0
    foreach entry $padded {
        set line [expr {$index / $columns}]
        set step [expr {$index % $columns}]
        if {$line % 2 == 0} {
            set column $step
        } else {
            set column [expr {$columns - 1 - $step}]
        }
        lappend places [list $entry $line $column]
        incr index
    }

    set used [dict create]
    set runs {}
    set stubs {}
    set verticals {}
    set port_ends {}
    set turning [dict create]

    # tie both ends of every dummy to the vss tracks
    foreach place $places {
        lassign $place entry line column
        if {$entry eq "dummy"} {
            lappend stubs [list $line bottom $column vss]
            lappend stubs [list $line top $column vss]
        }
    }

    # walk each resistor's segments in row order
    foreach name $resistors {
        set segments {}
        foreach place $places {
            if {[lindex $place 0] eq $name} {
                lappend segments [lrange $place 1 2]
            }
        }
        set last [expr {[llength $segments] - 1}]
        set entry_side bottom
        lassign [lindex $segments 0] line column
        lappend port_ends [list ${name}_a $name $line bottom $column in]
        dict lappend used $line,bottom $name
        lappend stubs [list $line bottom $column $name]
        for {set k 0} {$k <= $last} {incr k} {
            lassign [lindex $segments $k] line column
            set exit_side [expr {$entry_side eq "bottom" ? "top" : "bottom"}]
            lappend stubs [list $line $exit_side $column $name]
            dict lappend used $line,$exit_side $name
            if {$k == $last} {
                lappend port_ends [list ${name}_b $name $line $exit_side $column out]
                break
            }
            lassign [lindex $segments [expr {$k + 1}]] next_line next_column
            if {$next_line == $line} {
                lappend runs [list $line $exit_side $name $column $next_column]
                set entry_side $exit_side
            } elseif {$next_line == $line + 1} {
                lappend runs [list $line $exit_side $name $column out]
                lappend verticals [list $line $exit_side $name]
                dict lappend turning $line $name
                lappend runs [list $next_line bottom $name $next_column in]
                dict lappend used $next_line,bottom $name
                set entry_side bottom
            } else {
                return {}
            }
            lassign [lindex $segments [expr {$k + 1}]] line column
            lappend stubs [list $line $entry_side $column $name]
        }
    }

    # order the tracks of each line side as the resistor list
    set tracks [dict create]
    for {set line 0} {$line < $lines} {incr line} {
        foreach side {bottom top} {
            set names {}
            if {[dict exists $used $line,$side]} {
                foreach name $resistors {
                    if {[lsearch -exact [dict get $used $line,$side] $name] >= 0} {
                        lappend names $name
                    }
                }
            }
            dict set tracks $line,$side $names
        }
        if {![dict exists $turning $line]} {
            dict set turning $line {}
        }
    }
    return [dict create lines $lines columns $columns places $places tracks $tracks \
        runs $runs stubs $stubs verticals $verticals port_ends $port_ends turning $turning]
}

# Lay out a plan in um: line centres, track heights, vertical positions and
# the ring. Channel k lies below line k and holds the top tracks of line k-1,
# the vss track and the bottom tracks of line k.
proc measure {layout} {
    global pitch_x terminal_y track_pitch half_track least_tracks zone_gap ring_gap ring_width
    set lines [dict get $layout lines]
    set columns [dict get $layout columns]
    set tracks [dict get $layout tracks]

    # stack the channels and lines
    set channel_y [dict create]
    set centres {}
    for {set k 0} {$k <= $lines} {incr k} {
        set names {}
        if {$k > 0} {
            foreach name [dict get $tracks [expr {$k - 1}],top] {
                lappend names [list top $name]
            }
        }
        lappend names [list vss vss]
        if {$k < $lines} {
            foreach name [dict get $tracks $k,bottom] {
                lappend names [list bottom $name]
            }
        }
        set size [llength $names]
        if {$k == 0} {
            set first [expr {-$terminal_y - ($size - 1) * $track_pitch}]
            lappend centres 0.0
        } else {
            set below [lindex $centres end]
            set first [expr {$below + $terminal_y}]
            if {$k < $lines} {
                set spread [expr {max($size, $least_tracks) - 1}]
                lappend centres [expr {$below + 2 * $terminal_y + $spread * $track_pitch}]
            }
        }
        set index 0
        foreach item $names {
            dict set channel_y $k,[join $item ,] [expr {$first + $index * $track_pitch}]
            incr index
        }
        if {$k == 0} {
            set lowest $first
        }
        set highest [expr {$first + ($size - 1) * $track_pitch}]
    }

    # size the zones of verticals at the line ends
    set zone 0
    dict for {line names} [dict get $layout turning] {
        set zone [expr {max($zone, [llength $names])}]
    }
    set right_column [expr {($columns - 1) * $pitch_x}]
    set zone_width [expr {$zone_gap + max($zone - 1, 0) * $track_pitch + $half_track}]
    set inner_left [expr {-$zone_width - $ring_gap}]
    set inner_right [expr {$right_column + $zone_width + $ring_gap}]
    set inner_bottom [expr {$lowest - $half_track - $ring_gap}]
    set inner_top [expr {$highest + $half_track + $ring_gap}]
    set ring [list [expr {$inner_left - $ring_width}] [expr {$inner_bottom - $ring_width}] \
        [expr {$inner_right + $ring_width}] [expr {$inner_top + $ring_width}]]
    lassign $ring left bottom right top
    return [dict create channel_y $channel_y centres $centres ring $ring \
        right_column $right_column width [expr {$right - $left}] height [expr {$top - $bottom}]]
}

# fold the path into the number of lines that comes nearest the aspect
set best {}
set last_columns 0
for {set lines 1} {$lines <= $count} {incr lines} {
    set columns [expr {($count + $lines - 1) / $lines}]
    if {$columns == $last_columns} {
        continue
    }
    set last_columns $columns
    set layout [plan $columns]
    if {$layout eq {}} {
        continue
    }
    set geometry [measure $layout]
    set ratio [expr {[dict get $geometry width] / [dict get $geometry height]}]
    set miss [expr {abs(log($ratio / $aspect))}]
    if {$best eq {} || $miss < [lindex $best 0]} {
        set best [list $miss $layout $geometry]
    }
}
if {$best eq {}} {
    fail "no folding keeps every resistor's joints between neighbouring lines"
}
lassign $best miss layout geometry
dict with layout {}
dict with geometry {}
lassign $ring ring_left ring_bottom ring_right ring_top
puts [format "res_row: %d entries in %d lines of %d, %.2f x %.2f um, aspect %.3f against %.3f" \
    $count $lines $columns $width $height [expr {$width / $height}] $aspect]

proc column_x {column} {
    return [expr {$column * $::pitch_x}]
}

proc line_y {line} {
    return [lindex $::centres $line]
}

# track height of a resistor (or vss) on one side of a line
proc track_y {line side name} {
    if {$name eq "vss"} {
        set channel [expr {$side eq "bottom" ? $line : $line + 1}]
        return [dict get $::channel_y $channel,vss,vss]
    }
    if {$side eq "bottom"} {
        return [dict get $::channel_y $line,bottom,$name]
    }
    return [dict get $::channel_y [expr {$line + 1}],top,$name]
}

# x of a resistor's vertical at the outgoing end of a line
proc vertical_x {line name} {
    set index [lsearch -exact [dict get $::turning $line] $name]
    set offset [expr {$::zone_gap + $index * $::track_pitch}]
    if {$line % 2 == 0} {
        return [expr {$::right_column + $offset}]
    }
    return [expr {-$offset}]
}

# x at which a run ends: a column, the vertical at either end of the line,
# or the middle of the ring for a port
proc run_x {line name place port} {
    if {[string is integer -strict $place]} {
        return [column_x $place]
    }
    set outgoing_right [expr {$line % 2 == 0}]
    if {$place eq "out"} {
        set right $outgoing_right
    } else {
        set right [expr {!$outgoing_right}]
    }
    if {$port} {
        if {$right} {
            return [expr {$::ring_right - $::ring_width / 2.0}]
        }
        return [expr {$::ring_left + $::ring_width / 2.0}]
    }
    if {$place eq "out"} {
        return [vertical_x $line $name]
    }
    return [vertical_x [expr {$line - 1}] $name]
}

# draw one segment with the kit's generator
# Give it bar 0, as signoff's notes on IHP ask (CntB.h1).
load ${cell}_scratch -silent
snap internal
units microns
box values 0 0 0 0
magic::gencell sg13g2::rppd segment w $segment_w l $segment_l nx 1 m 1 \
    guard 0 bar 0 vias 0 doports 0
set segment_cell [instance list celldef segment]
if {$segment_cell eq ""} {
    fail "the rppd generator made no cell"
}
cellname rename $segment_cell ${cell}_rppd
set segment_cell ${cell}_rppd

# place the segments along the serpentine
load $cell -silent
snap internal
units microns
foreach place $places {
    lassign $place entry line column
    set x [column_x $column]
    set y [line_y $line]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $segment_cell child 0 0
}
puts "res_row: placed [llength $places] segments"

# take each terminal to its track on Metal1
foreach stub $stubs {
    lassign $stub line side column name
    set x [column_x $column]
    if {$side eq "bottom"} {
        set terminal [expr {[line_y $line] - $terminal_y}]
    } else {
        set terminal [expr {[line_y $line] + $terminal_y}]
    }
    set y [track_y $line $side $name]
    rect m1 [expr {$x - $half_track}] [expr {min($terminal, $y) - $half_track}] \
        [expr {$x + $half_track}] [expr {max($terminal, $y) + $half_track}]
    square via1 $x $y $half_via
}

# strap the joints on the Metal2 tracks
foreach run $runs {
    lassign $run line side name from to
    set y [track_y $line $side $name]
    set x1 [run_x $line $name $from 0]
    set x2 [run_x $line $name $to 0]
    rect m2 [expr {min($x1, $x2) - $half_track}] [expr {$y - $half_track}] \
        [expr {max($x1, $x2) + $half_track}] [expr {$y + $half_track}]
}

# carry the joints between lines up Metal3 at the line ends
foreach vertical $verticals {
    lassign $vertical line side name
    set x [vertical_x $line $name]
    set y1 [track_y $line $side $name]
    set y2 [track_y [expr {$line + 1}] bottom $name]
    rect m3 [expr {$x - $half_track}] [expr {$y1 - $half_track}] \
        [expr {$x + $half_track}] [expr {$y2 + $half_track}]
    square via2 $x $y1 $half_via
    square via2 $x $y2 $half_via
}
puts "res_row: [llength $stubs] terminals, [llength $runs] runs, [llength $verticals] line changes"

# draw the substrate ring
substrate_ring $ring_left $ring_bottom $ring_right $ring_top $ring_width
set ring_mid_left [expr {$ring_left + $ring_width / 2.0}]
set ring_mid_right [expr {$ring_right - $ring_width / 2.0}]

# run a vss track through every channel to the ring
for {set k 0} {$k <= $lines} {incr k} {
    set y [dict get $channel_y $k,vss,vss]
    rect m2 [expr {$ring_mid_left - $half_track}] [expr {$y - $half_track}] \
        [expr {$ring_mid_right + $half_track}] [expr {$y + $half_track}]
    square via1 $ring_mid_left $y $half_via
    square via1 $ring_mid_right $y $half_via
}

# take the ports out over the ring and label them on Metal2
foreach port $port_ends {
    lassign $port port_name name line side column edge
    set y [track_y $line $side $name]
    set x1 [column_x $column]
    set x2 [run_x $line $name $edge 1]
    rect m2 [expr {min($x1, $x2) - $half_track}] [expr {$y - $half_track}] \
        [expr {max($x1, $x2) + $half_track}] [expr {$y + $half_track}]
    box values [um [expr {$x2 - $half_track}]] [um [expr {$y - $half_track}]] \
        [um [expr {$x2 + $half_track}]] [um [expr {$y + $half_track}]]
    label $port_name c m2
    port make [expr {[lsearch -exact $port_names $port_name] + 1}]
}
box values [um $ring_left] [um $ring_bottom] [um [expr {$ring_left + $ring_width}]] \
    [um [expr {$ring_bottom + $ring_width}]]
label vss c m1
port make [expr {[lsearch -exact $port_names vss] + 1}]

# stream the cell
# The post-step adds the EXTBlock that Magic leaves out of rppd.
select top cell
file mkdir build/gds
gds write build/gds/$cell.magic.gds
puts "res_row: wrote build/gds/$cell.magic.gds"
quit -noprompt
