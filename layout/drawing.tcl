# drawing procedures of the layout scripts

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# source the params.tcl that an environment variable names, at the global level, and
# return its path; the calling script's fail reports what is wrong
proc read_params {variable} {
    if {![info exists ::env($variable)]} {
        fail "$variable does not name a params.tcl"
    }
    set file $::env($variable)
    if {![file readable $file]} {
        fail "cannot read $file"
    }
    if {[catch {uplevel #0 [list source $file]} message]} {
        fail "$file: $message"
    }
    return $file
}

# a square of the half side given about (x, y)
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a closed ptap ring with Metal1 over it and a row of contacts along its middle
proc substrate_ring {left bottom right top width} {
    tap_ring psd psc $left $bottom $right $top $width
}

# a closed tap ring of a diffusion and its contact type, with Metal1 over it and a row
# of contacts along its middle
proc tap_ring {diffusion contact left bottom right top width} {
    tap_bar $diffusion $contact $left $bottom $right [expr {$bottom + $width}]
    tap_bar $diffusion $contact $left [expr {$top - $width}] $right $top
    tap_bar $diffusion $contact $left $bottom [expr {$left + $width}] $top
    tap_bar $diffusion $contact [expr {$right - $width}] $bottom $right $top
}

# a straight tap of a diffusion and its contact type, with Metal1 over it and a row of
# contacts along its middle, the long way
proc tap_bar {diffusion contact left bottom right top} {
    rect $diffusion $left $bottom $right $top
    rect m1 $left $bottom $right $top
    set mid_x [expr {($left + $right) / 2.0}]
    set mid_y [expr {($bottom + $top) / 2.0}]
    if {$right - $left >= $top - $bottom} {
        rect $contact [expr {$left + 0.15}] [expr {$mid_y - 0.25}] \
            [expr {$right - 0.15}] [expr {$mid_y + 0.25}]
    } else {
        rect $contact [expr {$mid_x - 0.25}] [expr {$bottom + 0.15}] \
            [expr {$mid_x + 0.25}] [expr {$top - 0.15}]
    }
}
