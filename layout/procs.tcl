# Drawing, inductance and report procedures shared by the drawn blocks' Magic scripts
crashbackups stop
drc off
locking disable

# Metal thicknesses from the kit's typical interconnect technology file for parasitic
# extraction (its CONDUCTOR entries), mid-plane heights from the kit's KLayout 2.5-D
# view of the back end, which gives the same thicknesses
array set mid_plane {m1 1.25 m2 2.245 m3 3.275 m4 4.305 m5 5.335 m6 7.43 m7 12.73}
array set thickness {m1 0.42 m2 0.49 m3 0.49 m4 0.49 m5 0.49 m6 2.0 m7 3.0}

proc um {value} {return [expr $value]um}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Contact areas from metal low up to metal high. Magic puts a TopVia1 as little as 0.1 um
# inside its contact area, so we grow TopMetal1 for the 0.42 um that TV1.d asks for.
proc stack {low high x0 y0 x1 y1} {
    for {set n $low} {$n < $high} {incr n} {rect via$n $x0 $y0 $x1 $y1}
    if {$low <= 5 && $high >= 6} {rect m6 $x0-0.35 $y0-0.35 $x1+0.35 $y1+0.35}
}

# a generator's cell, made once for each size, with its origin at x, y
proc device {type x y orient params} {
    global made
    set key "$type $params"
    if {![info exists made($key)]} {
        set checked [sg13g2::${type}_check [dict merge [sg13g2::${type}_defaults] $params]]
        set made($key) [magic::gencell_makecell sg13g2::$type {*}$checked]
    }
    getcell $made($key) $orient child 0 0 parent [um $x] [um $y]
}

# Self-inductance of a straight rectangular conductor in pH (H. M. Greenhouse, "Design
# of Planar Rectangular Microelectronic Inductors", IEEE Transactions on Parts, Hybrids,
# and Packaging, 1974, self-inductance section), l, w and t in um:
# L = 0.2 l [ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)]
proc inductance {l w t} {
    expr {0.2 * $l * (log(2 * $l / ($w + $t)) + 0.50049 + ($w + $t) / (3 * $l))}
}

# One route section as one straight bar, as long as its drawn run plus the height it climbs
proc section {run from to width} {
    global mid_plane thickness
    set thinnest [expr {min($thickness($from), $thickness($to))}]
    inductance [expr {$run + abs($mid_plane($to) - $mid_plane($from))}] $width $thinnest
}

# The top level carries a block's port routes as lumped inductors, so spice/arlet_rx.spice
# must hold each estimate, to 0.1 pH, as the .param of its name.
proc check_carried {cell carried} {
    set top [open spice/arlet_rx.spice]
    set netlist [read $top]
    close $top
    foreach {name value} $carried {
        set estimate [format %.1f $value]
        if {![regexp "\n\\.param \[^\n\]*\\m$name = (\\S+)p" $netlist -> held] || $held != $estimate} {
            puts stderr "$cell: spice/arlet_rx.spice must carry $name at $estimate pH"
            exit 1
        }
    }
}

# Print a block's carried and internal route estimates, stop if an internal one is over
# its limit, check the carried ones and write build/layout/CELL_routes.txt.
proc report_routes {cell carried internal limit} {
    foreach {name value} $carried {puts [format "%s = %.1f (carried as %s)" $name $value $name]}
    set exceeded {}
    foreach {name value} $internal {
        puts [format "%s = %.1f (limit %.1f)" $name $value $limit]
        if {$value > $limit} {lappend exceeded $name}
    }
    if {[llength $exceeded]} {
        puts stderr "$cell: [join $exceeded {, }] over the limit"
        exit 1
    }
    check_carried $cell $carried
    set report [open build/layout/${cell}_routes.txt w]
    foreach {name value} [concat $carried $internal] {puts $report [format "%s = %.1f" $name $value]}
    close $report
}
