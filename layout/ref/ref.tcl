# reference top cell layout

# Every MOS finger is one instance of Magic's SG13G2 generator, so that the
# mirror units, the input pair and the load can be interdigitated with dummies.
# LVS merges the parallel fingers again. The devices stand in rows, each row
# with a routing channel above it: every pin is taken up on Metal3 to its net's
# Metal4 track in that channel, and a net's tracks in different channels are
# joined by a Metal5 vertical in the bus left of the cell.

proc fail {message} {
    puts stderr "ref: $message"
    exit 1
}

set here [file dirname [file normalize [info script]]]
source [file join $here .. drawing.tcl]

# read the parameters
set params_file [read_params REF_PARAMS]
set sizes {unit diode_unit tail_unit cascode diode_cascode pair load second q3_cascode
    ptat_diode sense_diode sense_mirror pull_up starter kick tail_filter filter_clamp}
foreach name $sizes {
    foreach side {w l} {
        set key ${name}_$side
        if {![info exists $key]} {
            fail "$params_file sets no $key"
        }
        if {![string is double -strict [set $key]] || [set $key] <= 0} {
            fail "$key in $params_file is not a positive number: [set $key]"
        }
    }
}
foreach name {cell q3_devices balancing_devices balancing_emitters cc_side tail_filter_cap_side} {
    if {![info exists $name]} {
        fail "$params_file sets no $name"
    }
}
foreach name {q3_devices balancing_emitters} {
    if {![string is integer -strict [set $name]] || [set $name] < 1} {
        fail "$name in $params_file is not a count of one or more: [set $name]"
    }
}
if {![string is integer -strict $balancing_devices] || $balancing_devices < 0} {
    fail "balancing_devices in $params_file is not a count: $balancing_devices"
}
foreach name {cc_side tail_filter_cap_side} {
    if {![string is double -strict [set $name]] || [set $name] <= 0} {
        fail "$name in $params_file is not a positive number: [set $name]"
    }
}

# rules of the drawing, um
set finger_gap 1.5       ;# between the outlines of neighbouring fingers
set ring_gap 1.5         ;# from a finger's outline to its ring
set ring_width 0.9
set group_gap 4.0        ;# between the rings of neighbouring groups
set latchup_reach 20.0   ;# LU.a and LU.b, from any part of an S/D area to its well's tap
set track_space 0.5
set half_via 0.15
set riser_space 1.0      ;# pitch of the risers beside a subcell
set channel_margin 1.2
set bus_pitch 1.5

# Nets that carry the core's branch currents are drawn wide, because their wiring
# lies in series with R1, R2 and R3: 0.4 % of R1 moves the box TC by about 5 ppm/C.
# The pair's gates sense va and vb on nets of their own (va_s, vb_s) that meet them
# only at the resistor row's ports, so that no branch current flows in the sense.
set heavy {va vb vq2 vref}
proc heavy {net} {
    return [expr {[lsearch -exact $::heavy $net] >= 0}]
}
proc track_half {net} {
    return [expr {[heavy $net] ? 0.5 : 0.15}]
}
proc riser_half {net} {
    return [expr {[heavy $net] ? 0.3 : 0.1}]
}
proc pin_half {net} {
    return [expr {[heavy $net] ? 0.3 : 0.15}]
}
proc bus_half {net} {
    return [expr {[heavy $net] ? 0.5 : 0.2}]
}

# ---------------------------------------------------------------- devices

# make one generator cell for each kind and size
set device_cells [dict create]
proc device_cell {kind w l} {
    set key "$kind $w $l"
    if {[dict exists $::device_cells $key]} {
        return [dict get $::device_cells $key]
    }
    load ${::cell}_scratch -silent
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$kind finger w $w l $l nf 1 m 1 guard 0 doports 0
    set made [instance list celldef finger]
    if {$made eq ""} {
        fail "the $kind generator made no cell for $w/$l"
    }
    set name ${::cell}_[string map {. p} "${kind}_${w}_$l"]
    cellname rename $made $name
    delete
    dict set ::device_cells $key $name
    return $name
}

# A finger is {w l nets device}, nets {sd1 gate sd2}, device the schematic's
# name of the device that it belongs to (dummy for a dummy). A finger whose length
# exceeds its width and which is wide enough for three risers stands on end.
proc standing {w l} {
    return [expr {$l > $w && $w >= 2.5 && $l <= 80}]
}

# outline of a finger about its centre, {half_width half_height}
proc finger_half {w l} {
    set diffusion [expr {$l + 0.68}]
    if {[standing $w $l]} {
        return [list [expr {$w / 2.0 + 0.4}] [expr {$diffusion / 2.0 + 0.05}]]
    }
    return [list [expr {$diffusion / 2.0 + 0.05}] [expr {$w / 2.0 + 0.4}]]
}

# the pins of a finger at centre (x, y), each {net via_x via_y riser_x}
# Each via stands clear of the gate's strips, so that its pad keeps the Metal2
# space to them.
proc finger_pins {w l nets x y} {
    lassign $nets first gate second
    set edge [expr {($l + 0.68) / 2.0}]
    set strip [expr {$edge - 0.15}]
    if {[standing $w $l]} {
        set low [expr {$x - $w / 2.0 + 0.45}]
        set high [expr {$x + $w / 2.0 - 0.65}]
        set gate_x [expr {$x + $w / 2.0 + 0.22}]
        return [list \
            [list $first $low [expr {$y - $strip}] $low] \
            [list $second $high [expr {$y + $strip}] $high] \
            [list $gate $gate_x [expr {$y + $l / 2.0 - 0.3}] $gate_x]]
    }
    set gate [list $gate $x [expr {$y + $w / 2.0 + 0.22}] $x]
    if {$w < 0.7} {
        set left [expr {$x - $edge - 0.3}]
        set right [expr {$x + $edge + 0.3}]
        return [list [list $first $left $y $left] [list $second $right $y $right] $gate]
    }
    set level [expr {$y + $w / 2.0 - 0.3}]
    set left [expr {$x - $strip}]
    set right [expr {$x + $strip}]
    return [list [list $first $left $level $left] [list $second $right $level $right] $gate]
}

# place a finger at centre (x, y)
proc place_finger {kind w l x y} {
    set name [device_cell $kind $w $l]
    load $::cell -silent
    box values [um $x] [um $y] [um $x] [um $y]
    if {[standing $w $l]} {
        getcell $name 90 child 0 0
        return
    }
    getcell $name child 0 0

    # widen the source and drain strips of a narrow finger outwards
    # The generator's strips alone fall short of the least Metal1 and Metal2 areas.
    if {$w < 0.7} {
        set edge [expr {($l + 0.68) / 2.0}]
        foreach {layer half inner} [list m1 0.105 0.1 m2 [expr {$w / 2.0}] 0.05] {
            rect $layer [expr {$x - $edge - 0.6}] [expr {$y - $half}] \
                [expr {$x - $edge + $inner}] [expr {$y + $half}]
            rect $layer [expr {$x + $edge - $inner}] [expr {$y - $half}] \
                [expr {$x + $edge + 0.6}] [expr {$y + $half}]
        }
    }
}

# count the drawn devices by the schematic's names
set drawn [dict create]
proc count_finger {device kind w l} {
    if {$device eq "dummy"} {
        return
    }
    set model sg13_hv_$kind
    if {[dict exists $::drawn $device]} {
        lassign [dict get $::drawn $device] model total length count
        dict set ::drawn $device [list $model [expr {$total + $w}] $length [incr count]]
    } else {
        dict set ::drawn $device [list $model $w $l 1]
    }
}

# ---------------------------------------------------------------- groups and rows

# A group is {kind bulk fingers}: PMOS fingers in an n-well inside an ntap
# ring on the bulk net, or NMOS fingers inside a ptap ring on vss. Place its
# fingers from left edge x about centre line y, draw its ring, and return
# {right pins top bottom}.
# NMOS fingers that stand so tall that the ring alone leaves their middle beyond
# the latch-up reach of a substrate tie (LU.b) get a ptap bar in every gap between
# them, as far from each finger as the ring is, and the gaps widen to hold the bars.
proc place_group {group left y} {
    lassign $group kind bulk fingers
    set widths {}
    set height 0.0
    foreach finger $fingers {
        lassign $finger w l
        lassign [finger_half $w $l] half_w half_h
        lappend widths $half_w
        set height [expr {max($height, $half_h)}]
    }
    set ring_bottom [expr {$y - $height - $::ring_gap - $::ring_width}]
    set ring_top [expr {$y + $height + $::ring_gap + $::ring_width}]
    set bars [expr {$height + $::ring_gap > $::latchup_reach}]
    if {$bars && $kind ne "nmos"} {
        fail "PMOS fingers [format %g [expr {2 * $height}]] um tall leave their middle beyond the reach of the ring"
    }
    set gap [expr {$bars ? 2 * $::ring_gap + $::ring_width : $::finger_gap}]
    set inner_left [expr {$left + $::ring_width + $::ring_gap}]
    set x $inner_left
    set pins {}
    foreach finger $fingers half_w $widths {
        lassign $finger w l nets device
        if {$bars && $half_w + $::ring_gap > $::latchup_reach} {
            fail "a finger of $device, $w/$l um, is too wide for the bars beside it to reach its middle"
        }
        if {$bars && $x > $inner_left} {
            set bar_left [expr {$x - $::ring_gap - $::ring_width}]
            load $::cell -silent
            tap_bar psd psc $bar_left $ring_bottom [expr {$bar_left + $::ring_width}] $ring_top
        }
        set centre [expr {$x + $half_w}]
        place_finger $kind $w $l $centre $y
        count_finger $device $kind $w $l
        lappend pins {*}[finger_pins $w $l $nets $centre $y]
        set x [expr {$centre + $half_w + $gap}]
    }
    set inner_right [expr {$x - $gap}]

    # draw the ring and its well
    set ring_left $left
    set ring_right [expr {$inner_right + $::ring_gap + $::ring_width}]
    load $::cell -silent
    if {$kind eq "pmos"} {
        tap_ring nsd nsc $ring_left $ring_bottom $ring_right $ring_top $::ring_width
        rect nwell [expr {$ring_left - 0.5}] [expr {$ring_bottom - 0.5}] \
            [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]
    } else {
        tap_ring psd psc $ring_left $ring_bottom $ring_right $ring_top $::ring_width
    }

    # tie the ring to its net
    set tie_x [expr {$ring_left + 0.45}]
    set tie_y [expr {$ring_top - $::ring_width / 2.0}]
    square via1 $tie_x $tie_y $::half_via
    square m2 $tie_x $tie_y 0.2
    lappend pins [list $bulk $tie_x $tie_y $tie_x]
    return [list $ring_right $pins $ring_top $ring_bottom]
}

# place a row of groups from left edge x with its bottom at y; return
# {right top pins}
proc place_row {groups left bottom} {
    set height 0.0
    foreach group $groups {
        foreach finger [lindex $group 2] {
            lassign $finger w l
            set height [expr {max($height, [lindex [finger_half $w $l] 1])}]
        }
    }
    set y [expr {$bottom + $height + $::ring_gap + $::ring_width}]
    set x $left
    set pins {}
    set top $bottom
    foreach group $groups {
        lassign [place_group $group $x $y] right group_pins group_top
        lappend pins {*}$group_pins
        set top [expr {max($top, $group_top)}]
        set x [expr {$right + $::group_gap}]
    }
    return [list [expr {$x - $::group_gap}] $top $pins]
}

# ---------------------------------------------------------------- channels

# Take every pin up to its net's track in the channel above bottom, and return
# the channel's top. A track runs from the bus to the net's last riser.
proc route_channel {pins bottom} {
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    set nets [lsort -command net_order $nets]

    # check the risers' spacing
    set sorted [lsort -real -index 3 $pins]
    for {set k 1} {$k < [llength $sorted]} {incr k} {
        lassign [lindex $sorted [expr {$k - 1}]] before_net - - before_x
        lassign [lindex $sorted $k] net - - x
        set least [expr {[pin_half $before_net] + [pin_half $net] + 0.21}]
        if {$x - $before_x < $least - 1e-6} {
            fail "the risers of $before_net and $net lie [format %.3f [expr {$x - $before_x}]] um apart near x = $x"
        }
    }

    # draw the risers
    load $::cell -silent
    set track [dict create]
    set reach [dict create]
    set y [expr {$bottom + $::channel_margin}]
    set shield_ys {}
    set class -1
    foreach net $nets {
        set this [net_class $net]
        if {$this < 0} {
            fail "net $net has no class"
        }

        # run a vss shield between the tracks of two classes
        if {$class > 0 && $this != $class} {
            lappend shield_ys [expr {$y + 0.15}]
            set y [expr {$y + 0.3 + $::track_space}]
        }
        set class $this
        set half [track_half $net]
        dict set track $net [expr {$y + $half}]
        dict set reach $net -1e9
        set y [expr {$y + 2 * $half + $::track_space}]
    }
    set top_track [expr {$y - $::track_space}]
    foreach pin $pins {
        lassign $pin net via_x via_y riser_x metal
        set top [dict get $track $net]
        set half [riser_half $net]
        if {$metal eq "m4"} {
            square via3 $via_x $via_y $::half_via
        } else {
            square via2 $via_x $via_y $::half_via
        }
        if {$via_x != $riser_x} {
            rect m3 [expr {min($via_x, $riser_x) - $half}] [expr {$via_y - $half}] \
                [expr {max($via_x, $riser_x) + $half}] [expr {$via_y + $half}]
        }
        rect m3 [expr {$riser_x - $half}] [expr {$via_y - 0.145}] \
            [expr {$riser_x + $half}] [expr {$top + max($half, 0.145)}]
        square via3 $riser_x $top [pin_half $net]
        dict set reach $net [expr {max([dict get $reach $net], $riser_x)}]
    }

    # draw the tracks to the bus
    set far [expr {[bus_x [lindex $::shields end]] - 0.2}]
    set widest -1e9
    foreach net $nets {
        set y [dict get $track $net]
        set half [track_half $net]
        set x1 [expr {[bus_x $net] - [bus_half $net]}]
        set x2 [expr {[dict get $reach $net] + [pin_half $net]}]
        set widest [expr {max($widest, $x2)}]
        if {$net eq "vss"} {
            set x1 $far
            foreach shield $::shields {
                bus_reach $shield $y
            }
        }
        rect m4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        bus_reach $net $y
    }

    # draw the shields from the far shield line across the channel
    foreach y $shield_ys {
        rect m4 $far [expr {$y - 0.15}] $widest [expr {$y + 0.15}]
        bus_reach vss $y
        foreach shield $::shields {
            bus_reach $shield $y
        }
    }
    return [expr {$top_track + $::channel_margin}]
}

# ---------------------------------------------------------------- subcells

# the corners of a cell's outline, {left bottom right top}
proc outline {name} {
    load $name -silent
    select top cell
    set corners [box values]
    load $::cell -silent
    return $corners
}

# a label's centre in its cell
proc label_point {name label} {
    load $name -silent
    if {[catch {findlabel $label}]} {
        fail "$name has no label $label"
    }
    lassign [box values] x1 y1 x2 y2
    load $::cell -silent
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# place a cell with its outline's lower left corner at (x, y); return its origin
proc place_cell {name x y} {
    lassign [outline $name] left bottom
    set origin_x [expr {$x - $left}]
    set origin_y [expr {$y - $bottom}]
    load $::cell -silent
    box values [um $origin_x] [um $origin_y] [um $origin_x] [um $origin_y]
    getcell $name child 0 0
    return [list $origin_x $origin_y]
}

# Take ports that leave a cell's side on Metal2 out on Metal2 jogs to risers
# beside it. ports holds {net x y}; direction is -1 for the left side and 1
# for the right. The highest port takes the nearest riser, so that no jog
# crosses another port's riser.
proc side_pins {ports direction first_x} {
    set pins {}
    set k 0
    foreach port [lsort -real -decreasing -index 2 $ports] {
        lassign $port net x y
        set riser [expr {$first_x + $direction * $k * $::riser_space}]
        rect m2 [expr {min($x, $riser) - 0.15}] [expr {$y - 0.15}] \
            [expr {max($x, $riser) + 0.15}] [expr {$y + 0.15}]
        lappend pins [list $net $riser $y $riser]
        incr k
    }
    return $pins
}

# ---------------------------------------------------------------- bipolar strips

# A strip is a row of npn13G2 devices whose substrate rings lie on their
# neighbours': first the balancing devices of several emitters, 22.45 um apart,
# then the Q3 devices of one emitter, 5.8 um apart. Every ring is contacted and
# covered with Metal1 on vss. Two Metal2 buses above the strip carry va and c3.
set wide_pitch 22.45
set narrow_pitch 5.8
set emitter_pitch 1.85
set ring_half 2.9
set ring_low -2.88
set ring_high 3.33
set va_bus {4.2 4.8}
set c3_bus {5.4 6.0}

# draw a strip with its first emitter at (x0, y0); return {right top pins}
proc bipolar_strip {x0 y0 wide singles pin_shift} {
    set wide_cell npn13G2_nx$::balancing_emitters
    load $::cell -silent
    set rings {}
    for {set k 0} {$k < $wide} {incr k} {
        set x [expr {$x0 + $k * $::wide_pitch}]
        box values [um $x] [um $y0] [um $x] [um $y0]
        getcell $wide_cell child 0 0
        lappend rings [expr {$x - $::ring_half}]
    }
    set single_x0 [expr {$x0 + $wide * $::wide_pitch}]
    for {set k 0} {$k < $singles} {incr k} {
        set x [expr {$single_x0 + $k * $::narrow_pitch}]
        box values [um $x] [um $y0] [um $x] [um $y0]
        getcell npn13G2 child 0 0
        lappend rings [expr {$x - $::ring_half}]
    }
    if {$singles > 0} {
        lappend rings [expr {$single_x0 + ($singles - 1) * $::narrow_pitch + $::ring_half}]
    } else {
        lappend rings [expr {$x0 + ($wide - 1) * $::wide_pitch + $::wide_pitch - $::ring_half}]
    }
    set left [lindex $rings 0]
    set right [lindex $rings end]
    set low [expr {$y0 + $::ring_low}]
    set high [expr {$y0 + $::ring_high}]

    # contact the shared rings and cover them with Metal1
    foreach x $rings {
        rect psc [expr {$x - 0.08}] $low [expr {$x + 0.08}] $high
        rect m1 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    }
    foreach y [list $low $high] {
        rect psc $left [expr {$y - 0.08}] $right [expr {$y + 0.08}]
        rect m1 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
    }

    # tie the balancing devices' emitters and bases to the ring, collectors to va
    lassign $::va_bus va_low va_high
    set va_low [expr {$y0 + $va_low}]
    set va_high [expr {$y0 + $va_high}]
    rect m2 [expr {$left - 0.15}] $va_low [expr {$right + 0.15}] $va_high
    for {set k 0} {$k < $wide} {incr k} {
        set x [expr {$x0 + $k * $::wide_pitch}]
        for {set e 0} {$e < $::balancing_emitters} {incr e} {
            set xe [expr {$x + $e * $::emitter_pitch}]
            rect m1 [expr {$xe - 0.35}] $low [expr {$xe + 0.35}] [expr {$y0 - 0.785}]
        }
        foreach e [list 1 [expr {$::balancing_emitters / 2}] [expr {$::balancing_emitters - 2}]] {
            set xe [expr {$x + $e * $::emitter_pitch}]
            rect via1 [expr {$xe - 0.15}] [expr {$y0 + 1.09}] [expr {$xe + 0.15}] [expr {$y0 + 1.39}]
            rect m2 [expr {$xe - 0.15}] [expr {$y0 + 1.09}] [expr {$xe + 0.15}] $va_high
        }
    }

    # tie Q3's emitters to the ring, bases to va and collectors to c3
    lassign $::c3_bus c3_low c3_high
    set c3_low [expr {$y0 + $c3_low}]
    set c3_high [expr {$y0 + $c3_high}]
    for {set k 0} {$k < $singles} {incr k} {
        set x [expr {$single_x0 + $k * $::narrow_pitch}]
        rect m2 [expr {$x + 0.5}] [expr {$y0 - 0.2}] [expr {$x + 3.05}] [expr {$y0 + 0.2}]
        rect via1 [expr {$x + 2.75}] [expr {$y0 - 0.15}] [expr {$x + 3.05}] [expr {$y0 + 0.15}]
        rect m1 [expr {$x - 2.2}] [expr {$y0 - 1.26}] [expr {$x - 0.9}] [expr {$y0 - 1.02}]
        rect via1 [expr {$x - 2.2}] [expr {$y0 - 1.29}] [expr {$x - 1.9}] [expr {$y0 - 0.99}]
        rect m2 [expr {$x - 2.2}] [expr {$y0 - 1.29}] [expr {$x - 1.9}] $va_high
        rect m1 [expr {$x - 1.6}] [expr {$y0 + 1.01}] [expr {$x - 0.9}] [expr {$y0 + 1.25}]
        rect via1 [expr {$x - 1.6}] [expr {$y0 + 0.98}] [expr {$x - 1.3}] [expr {$y0 + 1.28}]
        rect m2 [expr {$x - 1.6}] [expr {$y0 + 0.98}] [expr {$x - 1.3}] [expr {$y0 + 1.7}]
        rect via2 [expr {$x - 1.6}] [expr {$y0 + 1.4}] [expr {$x - 1.3}] [expr {$y0 + 1.7}]
        rect m3 [expr {$x - 1.6}] [expr {$y0 + 1.4}] [expr {$x - 1.3}] $c3_high
        rect via2 [expr {$x - 1.6}] [expr {$c3_high - 0.45}] [expr {$x - 1.3}] [expr {$c3_high - 0.15}]
    }

    # take va, c3 and the ring up to the channel
    set pins [list [list va [expr {$left + 0.5 + $pin_shift}] [expr {($va_low + $va_high) / 2.0}] \
        [expr {$left + 0.5 + $pin_shift}]]]
    if {$singles > 0} {
        set c3_left [expr {$single_x0 - 1.6}]
        set c3_right [expr {$single_x0 + ($singles - 1) * $::narrow_pitch - 1.3}]
        rect m2 $c3_left $c3_low $c3_right $c3_high
        set x [expr {$c3_right - 0.15}]
        lappend pins [list c3 $x [expr {($c3_low + $c3_high) / 2.0}] $x]
        lappend pins [list vss $right $y0 $right]
    } else {
        square via1 $right $y0 $::half_via
        square m2 $right $y0 0.2
        lappend pins [list vss $right $y0 $right]
    }
    return [list [expr {$right + 0.45}] [expr {$c3_high}] $pins]
}

# ---------------------------------------------------------------- capacitors

set mim_area_limit 5625.0   ;# um2 of one MIM device (MIM.g)

# a via stack from Metal2 up to Metal5, with pads on Metal2 to Metal4
proc stack_to_m5 {x y} {
    foreach layer {m2 m3 m4} {
        square $layer $x $y 1.1
    }
    foreach layer {via2 via3 via4} {
        square $layer $x $y 1.0
    }
}

# Draw a square MIM of the side given with its Metal5 outline's lower left
# corner at (x, y), split into rows where one device would pass the largest MIM
# area, and return {right top pins}. LVS adds the rows' areas up again. The
# bottom plate leaves to the left on a Metal5 tab, the top plate to the right
# on a TopMetal1 strap to a Metal5 island, each with a stack down to Metal2.
proc mim_cap {name side x y top_net bottom_net} {
    set rows [expr {int(ceil($side * $side / $::mim_area_limit))}]
    set length [expr {$side / $rows}]
    load ${::cell}_scratch -silent
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $length nx 1 ny $rows \
        wmax $side lmax $side doports 0
    set made [instance list celldef $name]
    if {$made eq ""} {
        fail "the cap_cmim generator made no cell for $name"
    }
    set given [cellname list property $made parameters]
    if {abs([dict get $given w] - $side) > 1e-6 || abs([dict get $given l] - $length) > 1e-6} {
        fail "the cap_cmim generator drew $name [dict get $given w] x [dict get $given l] um, not $side x $length"
    }
    cellname rename $made ${::cell}_$name
    delete
    lassign [outline ${::cell}_$name] left bottom right top
    set origin_x [expr {$x + 4.0 - $left}]
    set origin_y [expr {$y - $bottom}]
    load $::cell -silent
    box values [um $origin_x] [um $origin_y] [um $origin_x] [um $origin_y]
    getcell ${::cell}_$name child 0 0
    set left [expr {$origin_x + $left}]
    set right [expr {$origin_x + $right}]
    set middle $origin_y

    # take the bottom plate out to the left
    rect m5 [expr {$left - 4.0}] [expr {$middle - 1.5}] $left [expr {$middle + 1.5}]
    set bottom_x [expr {$left - 2.5}]
    stack_to_m5 $bottom_x $middle

    # take the top plate out to the right
    set island [expr {$right + 1.0}]
    rect m6 [expr {$left + 0.8}] [expr {$middle - 1.5}] [expr {$island + 3.0}] [expr {$middle + 1.5}]
    rect m5 $island [expr {$middle - 1.5}] [expr {$island + 3.0}] [expr {$middle + 1.5}]
    rect via5 [expr {$island + 0.5}] [expr {$middle - 1.0}] [expr {$island + 2.5}] [expr {$middle + 1.0}]
    set top_x [expr {$island + 1.5}]
    stack_to_m5 $top_x $middle
    puts "ref: $name of $side um square in $rows rows of [format %g $length] um"
    dict set ::drawn [string toupper $name] [list cap_cmim $side $side 1]
    return [list [expr {$island + 3.0}] [expr {$origin_y + $top}] \
        [list [list $bottom_net $bottom_x $middle $bottom_x] [list $top_net $top_x $middle $top_x]]]
}

# ---------------------------------------------------------------- the bus

# The nets fall into classes by what they carry: vss, those that follow the supply,
# the core's, and the amplifier's high-impedance nodes. Tracks and bus lines keep
# their class together, and a vss shield runs between classes in every channel and
# in the bus, because PSRR after extraction lost 13 dB to couplings spread over
# many neighbouring pairs, such as vbc beside vo1.
set classes {
    {vss}
    {vdd vbp vbpp vbt vbc ca cb cc sd sa sb sc st ng nq}
    {vref va vb va_s vb_s vq2 c3}
    {vo1 d1 tail vc}
}
set net_names {}
set shields {}
foreach class $classes {
    if {[llength $net_names] > 1} {
        set shield shield[llength $shields]
        lappend shields $shield
        lappend net_names $shield
    }
    lappend net_names {*}$class
}
proc net_class {net} {
    set k 0
    foreach class $::classes {
        if {[lsearch -exact $class $net] >= 0} {
            return $k
        }
        incr k
    }
    return -1
}
proc net_order {a b} {
    return [expr {[lsearch -exact $::net_names $a] - [lsearch -exact $::net_names $b]}]
}
set bus_right -4.0
proc bus_x {net} {
    set k [lsearch -exact $::net_names $net]
    if {$k < 0} {
        fail "no bus line for net $net"
    }
    return [expr {$::bus_right - $k * $::bus_pitch}]
}
set bus_ys [dict create]
proc bus_reach {net y} {
    dict lappend ::bus_ys $net $y
}

# join each net's tracks on Metal5 and label the net on its lowest track
proc draw_bus {} {
    load $::cell -silent
    foreach net [dict keys $::bus_ys] {
        set ys [lsort -real [dict get $::bus_ys $net]]
        set x [bus_x $net]
        set low [lindex $ys 0]
        set high [lindex $ys end]
        set half [bus_half $net]
        rect m5 [expr {$x - $half}] [expr {$low - 0.5}] [expr {$x + $half}] [expr {$high + 0.5}]
        foreach y $ys {
            square via4 $x $y [pin_half $net]
        }

        # label the net, but not the pair's sense, which joins va or vb at the resistor row,
        # nor a shield
        if {$net in {va_s vb_s} || $net in $::shields} {
            continue
        }
        set half [track_half $net]
        box values [um [expr {$x - 0.3}]] [um [expr {$low - $half}]] \
            [um [expr {$x + 0.3}]] [um [expr {$low + $half}]]
        label $net c m4
        set port [lsearch -exact {vdd vss vref vbp vbpp} $net]
        if {$port >= 0} {
            port make [expr {$port + 1}]
        }
    }
}

# ---------------------------------------------------------------- the circuit

# split a width into fingers of the unit width
proc fingers_of {w unit what} {
    set count [expr {round($w / $unit)}]
    if {$count < 1 || abs($count * $unit - $w) > 0.011} {
        fail "$what of [format %g $w] um is no whole number of [format %g $unit] um fingers"
    }
    return $count
}

# the mirror units, interdigitated about the centre with a dummy at each end
set unit [expr {min($unit_w, $diode_unit_w, $tail_unit_w)}]
set branch_fingers [fingers_of $unit_w $unit "a branch unit"]
set diode_fingers [fingers_of $diode_unit_w $unit "the diode's unit"]
set tail_fingers [fingers_of $tail_unit_w $unit "the tail's unit"]
set unit_nets [dict create A {sa vbp ca} B {sb vbp cb} C {sc vbp cc} D {sd vbp vbp} \
    T {st vbt tail} X {vdd vdd vdd}]
set unit_devices [dict create A MPA B MPB C MPC D MPD T MPT X dummy]
set side {}
for {set k 0} {$k < $branch_fingers / 2} {incr k} {
    lappend side A B C
}
set middle [expr {$branch_fingers % 2 ? {A B C} : {}}]
for {set k 0} {$k < $diode_fingers} {incr k} {
    set middle [linsert $middle [expr {[llength $middle] / 2}] D]
}
for {set k 0} {$k < $tail_fingers} {incr k} {
    lappend middle T
}
set order [concat X $side $middle [lreverse $side] X]
set mirror {}
foreach name $order {
    lappend mirror [list $unit $unit_l [dict get $unit_nets $name] [dict get $unit_devices $name]]
}
puts "ref: mirror row [join $order {}], fingers of [format %g $unit]/[format %g $unit_l] um"

# the input pair in common centroid, a dummy at each end
# Split each side into an even number of fingers short enough that every part
# of a finger lies within 20 um of the well's ring (LU.a).
set tallest 34.0
set pair_count [expr {int(ceil($pair_w / $tallest))}]
set pair_count [expr {$pair_count + $pair_count % 2}]
set pair_finger [expr {$pair_w / $pair_count}]
set pair [list [list $pair_finger $pair_l {tail tail tail} dummy]]
for {set k 0} {$k < $pair_count / 2} {incr k} {
    lappend pair [list $pair_finger $pair_l {tail va_s d1} MP1] \
        [list $pair_finger $pair_l {tail vb_s vo1} MP2] \
        [list $pair_finger $pair_l {tail vb_s vo1} MP2] \
        [list $pair_finger $pair_l {tail va_s d1} MP1]
}
lappend pair [list $pair_finger $pair_l {tail tail tail} dummy]
puts "ref: input pair in [expr {2 * $pair_count}] fingers of [format %g $pair_finger]/[format %g $pair_l] um"

# the load in common centroid, a dummy at each end
set load_finger [expr {$load_w / 2.0}]
set load [list \
    [list $load_finger $load_l {vss vss vss} dummy] \
    [list $load_finger $load_l {vss d1 d1} MN3] \
    [list $load_finger $load_l {vss d1 vo1} MN4] \
    [list $load_finger $load_l {vss d1 vo1} MN4] \
    [list $load_finger $load_l {vss d1 d1} MN3] \
    [list $load_finger $load_l {vss vss vss} dummy]]

# the rest of the NMOS devices
set nmos_rest [list \
    [list $second_w $second_l {vss vo1 vbc} MN5] \
    [list $q3_cascode_w $q3_cascode_l {c3 tail vbpp} MNC] \
    [list $sense_diode_w $sense_diode_l {vss nq nq} MNQ] \
    [list $sense_mirror_w $sense_mirror_l {vss nq ng} MNS] \
    [list $starter_w $starter_l {vss ng vbc} MSU] \
    [list $kick_w $kick_l {vo1 ng vdd} MSV] \
    [list $filter_clamp_w $filter_clamp_l {vss vss vbt} MFC]]

# the long PMOS devices on vdd
set pmos_rest [list \
    [list $tail_filter_w $tail_filter_l {vbp vss vbt} MRF] \
    [list $ptat_diode_w $ptat_diode_l {vdd vbpp vbpp} MPP] \
    [list $ptat_diode_w $ptat_diode_l {vdd vbpp nq} MPQ]]
set pull_up [list [list $pull_up_w $pull_up_l {vdd vss ng} MPW]]

# the rows, bottom up
set rows [list \
    [list [list nmos vss $load] [list nmos vss $nmos_rest]] \
    [list [list pmos tail $pair] \
         [list pmos vbp [list [list $diode_cascode_w $diode_cascode_l {vbp vbc vbc} MCD]]] \
         [list pmos ca [list [list $cascode_w $cascode_l {ca vbc va} MCA]]] \
         [list pmos cb [list [list $cascode_w $cascode_l {cb vbc vb} MCB]]] \
         [list pmos cc [list [list $cascode_w $cascode_l {cc vbc vref} MCC]]]] \
    [list [list pmos vdd [concat $mirror $pmos_rest]]] \
    [list [list pmos vdd $pull_up]]]

# ---------------------------------------------------------------- draw

load ${cell}_scratch -silent
snap internal
units microns
load $cell -silent
snap internal
units microns

# read the array and the resistor row as streamed
gds readonly true
gds rescale false
foreach name [list hbt_array ${cell}_res npn13G2_nx$balancing_emitters] {
    if {![file readable build/gds/$name.gds]} {
        fail "no build/gds/$name.gds; stream the subcells first"
    }
    gds read build/gds/$name.gds
}
load $cell -silent

# place the array with the ports on its top
set core_pins {}
lassign [place_cell hbt_array 0 0] array_x array_y
lassign [outline hbt_array] left bottom right top
set array_right [expr {$array_x + $right}]
set core_top [expr {$array_y + $top}]
foreach net {va vq2} {
    lassign [label_point hbt_array $net] x y
    set x [expr {$array_x + $x}]
    set y [expr {$array_y + $y}]
    lappend core_pins [list $net $x $y $x m4]
}

# tie the array's guard ring from its left side
lassign [label_point hbt_array vss] x y
set x [expr {$array_x + $x}]
set y [expr {$array_y + $y + 3.0}]
square via1 $x $y $half_via
lappend core_pins {*}[side_pins [list [list vss $x $y]] -1 [expr {$x - 1.2}]]

# place the resistor row, its ports out on both sides
set res_nets [dict create r1_a vb r1_b vq2 r2a_a va r2a_b vss r2b_a vb r2b_b vss \
    r3_a vref r3_b vss rsd_a vdd rsd_b sd rsa_a vdd rsa_b sa rsb_a vdd rsb_b sb \
    rsc_a vdd rsc_b sc rst_a vdd rst_b st rc_a vo1 rc_b vc]
set res_cell ${cell}_res
lassign [outline $res_cell] left bottom right top
set ports {left {} right {}}
foreach {port net} $res_nets {
    lassign [label_point $res_cell $port] x y
    set side [expr {$x < ($left + $right) / 2.0 ? "left" : "right"}]
    if {$port eq "r2a_a"} {
        dict lappend ports $side [list va_s $x $y]
    } elseif {$port eq "r1_a"} {
        dict lappend ports $side [list vb_s $x $y]
    }
    dict lappend ports $side [list $net $x $y]
}

# take the ring's vss from the lowest vss track at its left side
lassign [label_point $res_cell vss] x y
load $res_cell -silent
box values [um [expr {$x - 0.15}]] [um $y] [um [expr {$x + 0.15}]] [um [expr {$y + 1.6}]]
select clear
select area m2
lassign [select bbox] x1 y1 x2 y2
load $cell -silent
dict lappend ports left [list vss $x [expr {($y1 + $y2) / 2.0}]]

set left_count [llength [dict get $ports left]]
set res_left [expr {$array_right + 4.0 + $left_count * $riser_space}]
lassign [place_cell $res_cell $res_left 0] res_x res_y
foreach side {left right} direction {-1 1} edge [list $left $right] {
    set moved [lmap port [dict get $ports $side] {
        lassign $port net x y
        list $net [expr {$res_x + $x}] [expr {$res_y + $y}]
    }]
    set first [expr {$res_x + $edge + $direction * 1.2}]
    lappend core_pins {*}[side_pins $moved $direction $first]
}
set core_right [expr {$res_x + $right + 1.2 + ([llength [dict get $ports right]] - 1) * $riser_space}]
set core_top [expr {max($core_top, $res_y + $top)}]

# the balancing devices and Q3 in strips right of the resistor row
set per_strip [expr {int(ceil($balancing_devices / 2.0))}]
set x0 [expr {$core_right + 4.0 + 3.35}]
set y0 3.33
set placed 0
set strip 0
while {$placed < $balancing_devices || $strip == 0} {
    set wide [expr {min($per_strip, $balancing_devices - $placed)}]
    set singles [expr {$strip == 0 ? $q3_devices : 0}]
    lassign [bipolar_strip $x0 $y0 $wide $singles [expr {$strip * 1.0}]] strip_right strip_top pins
    lappend core_pins {*}$pins
    set right_edge [expr {max($core_right, $strip_right)}]
    set core_right $right_edge
    set core_top [expr {max($core_top, $strip_top)}]
    incr placed $wide
    incr strip
    set y0 [expr {$strip_top + 4.0 + 3.33}]
}
puts "ref: $balancing_devices balancing devices and $q3_devices Q3 devices in $strip strips"
dict set drawn QB [list npn13G2 $balancing_emitters {} $balancing_devices]
dict set drawn Q3 [list npn13G2 1 {} $q3_devices]

puts "ref: array and resistor row placed, [format %.1f $core_right] um wide"

set bottom [route_channel $core_pins [expr {$core_top + 1.0}]]
set bottom [expr {$bottom + 1.0}]
set right $core_right

# the capacitors in a row of their own, with nothing under them
lassign [mim_cap cc $cc_side 0.0 $bottom vc vss] cc_right cc_top cc_pins
lassign [mim_cap cf $tail_filter_cap_side [expr {$cc_right + 4.0}] $bottom vbt vdd] \
    cf_right cf_top cf_pins
set bottom [route_channel [concat $cc_pins $cf_pins] [expr {max($cc_top, $cf_top) + 1.0}]]
set bottom [expr {$bottom + 1.0}]
foreach row $rows {
    lassign [place_row $row 0.0 $bottom] row_right row_top pins
    set right [expr {max($right, $row_right)}]
    set bottom [route_channel $pins $row_top]
    set bottom [expr {$bottom + 1.0}]
    puts "ref: row of [llength $row] groups, [format %.1f $row_right] um wide, up to [format %.2f $row_top] um, [llength $pins] pins"
}
draw_bus

# report the drawn devices, the fingers of each added up
foreach device [lsort [dict keys $drawn]] {
    lassign [dict get $drawn $device] model w l count
    if {$model eq "npn13G2"} {
        puts "ref: device $device $model nx=$w parts=$count"
    } else {
        puts "ref: device $device $model w=[format %.4g $w] l=[format %.4g $l] parts=$count"
    }
}

# stream the cell
select top cell
file mkdir build/gds
gds write build/gds/$cell.gds
puts "ref: wrote build/gds/$cell.gds, [format %.1f $right] um wide and [format %.1f $bottom] um high"
quit -noprompt
