# lna, the differential npn13G2 cascode, drawn on the IHP SG13G2 Magic device generators
# make layout runs this from the repository root and adds the resistor layers afterwards.
source layout/procs.tcl

# Lengths are in um. The halves mirror about the axis x = 0, the P side west. Each half is
# drawn once in u, the distance from the axis outward, and painted at x = -u and x = u.
# Each input device sits at the south with its cascode straight north of it, the two
# sharing one substrate ring. The rhigh runs north along the outer edge from a stub on the
# cascode node, the 1 pF MIM lies over both halves on Metal5 and TopMetal1, and the rppd
# loads hang off the collector routes under the VDD rail at the north edge.
set centre 9.75                               ;# each HBT's centre
set input_y 0.0
set cascode_y 6.21                            ;# its substrate ring on the input device's
set south -4.5
set rhigh_u 17.3
# rhigh w 0.5 l 31: its contact heads lie 15.74 um and its substrate ring 16.67 um from its centre
set rhigh_y [expr {$south + 16.67}]
set rhigh_head [expr {$rhigh_y - 15.74}]
set north [expr {$rhigh_y + 16.67}]
# rppd w 2 l 1.3: its ring 0.42 um inside the north edge, its VDD head under the rail
set load_y [expr {$north - 2.24}]
set plate_edge 12.8                           ;# top plate's TopMetal1, 0.2 um inside the MIM
set mim_edge 13.6                             ;# its Metal5 plate, 0.6 um outside the MIM
set mim_y [expr {$north - $mim_edge}]

# The npn13G2 cell at Nx = 4 about its centre: the emitter strip on Metal2 and the
# collector and base bars on Metal1 span u +-3.7 (the base bar +-3.75), and its substrate
# ring's Activ spans +-5.925 by -3.13 to 3.58, 0.5 um wide.
set strip {-3.7 -0.785 3.7 0.77}
set collector {1.02 1.46}
set base {-1.26 -1.02}
set ring {5.925 -3.13 3.58 0.5}

# one drawing command on both halves, its last four arguments u0 y0 u1 y1
proc halves {draw args} {
    lassign [lrange $args end-3 end] u0 y0 u1 y1
    set u0 [expr $u0]
    set u1 [expr $u1]
    foreach side {-1 1} {
        set x0 [expr {min($side * $u0, $side * $u1)}]
        set x1 [expr {max($side * $u0, $side * $u1)}]
        $draw {*}[lrange $args 0 end-4] $x0 $y0 $x1 $y1
    }
}

# Mutual inductance in pH of two parallel filaments of length l at centre distance d, both
# in um (F. W. Grover, Inductance Calculations, parallel filaments of equal length):
# M = 0.2 l [ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l]
proc mutual {l d} {
    expr {0.2 * $l * (log($l / $d + sqrt(1 + pow($l / $d, 2))) - sqrt(1 + pow($d / $l, 2)) + $d / $l)}
}

proc pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

gds readonly true
gds read build/layout/npn13G2_nx4.gds
cellname create lna
load lna

# Input pair and cascodes, the cell's origin on its first emitter finger 2.775 um west of
# its centre. The cell is symmetric about its centre, so the N side's copies need no flip.
foreach side {-1 1} {
    foreach y [list $input_y $cascode_y] {
        getcell npn13G2_nx4 child 0 0 parent [um $side*$centre-2.775] [um $y]
    }
}
lassign $strip strip_west strip_south strip_east strip_north
lassign $collector collector_south collector_north
lassign $base base_south base_north
set inner [expr {$centre + $strip_west}]
set outer [expr {$centre + $strip_east}]

# Substrate ties on every side of both rings, which the PCell leaves without contacts.
# The side that input device and cascode share is drawn twice. Magic warns that parent and
# child disagree on pSD there, since the rings come from read-only GDS. The kit's DRC passes.
lassign $ring ring_u ring_south ring_north ring_width
foreach y [list $input_y $cascode_y] {
    set y0 [expr {$y + $ring_south}]
    set y1 [expr {$y + $ring_north}]
    set sides [list [list [expr {$centre - $ring_u}] $y0 [expr {$centre - $ring_u + $ring_width}] $y1] \
        [list [expr {$centre + $ring_u - $ring_width}] $y0 [expr {$centre + $ring_u}] $y1] \
        [list [expr {$centre - $ring_u}] $y0 [expr {$centre + $ring_u}] [expr {$y0 + $ring_width}]] \
        [list [expr {$centre - $ring_u}] [expr {$y1 - $ring_width}] [expr {$centre + $ring_u}] $y1]]
    foreach side $sides {
        lassign $side u0 v0 u1 v1
        halves rect psd $u0 $v0 $u1 $v1
        halves rect m1 $u0 $v0 $u1 $v1
        halves rect psc $u0+0.12 $v0+0.12 $u1-0.12 $v1-0.12
    }
}
# Ties of both halves joined across the axis at each ring level, and the VSS spine on the
# axis from the pin at the south edge, which takes the degeneration's centre tap
set tie_levels [list [expr {$input_y + $ring_south}] [expr {$input_y + $ring_north - $ring_width}] \
    [expr {$cascode_y + $ring_north - $ring_width}]]
foreach y $tie_levels {
    rect m1 -($centre-$ring_u+$ring_width) $y $centre-$ring_u+$ring_width $y+$ring_width
}
set spine 0.6
rect m1 -$spine $south $spine [lindex $tie_levels end]+$ring_width
set spine_join [expr {[lindex $tie_levels 0] + $ring_width / 2}]

# Base of each input device from its pin, one Metal2 sheet as wide as the device that meets
# the base bar through a row of Via1. Metal2 keeps 0.255 um from the emitter strip, over the
# 0.24 um that Metal2 wider than 0.39 um needs.
set base_top [expr {$input_y + $base_north - 0.02}]
halves rect via1 $inner+0.1 $input_y+$base_south+0.02 $outer-0.1 $base_top
halves rect m2 $inner $south $outer $base_top

# Emitter of each input device to its pin beside the axis, its strip run in toward the axis
# to a bar that runs south beside the other half's bar
lassign {1.2 3.6} bar_inner bar_outer
halves rect m2 $bar_inner $input_y+$strip_south $inner+0.1 $input_y+$strip_north
halves rect m2 $bar_inner $south $bar_outer $input_y+$strip_north

# Cascode node, the input device's collector bar to the cascode's emitter strip as one
# Metal2 sheet over the cascode's base bar
set node_south [expr {$input_y + $collector_south + 0.02}]
halves rect via1 $inner+0.1 $node_south $outer-0.1 $input_y+$collector_north-0.02
halves rect m2 $inner $node_south $outer $cascode_y+$strip_south

# The rhigh's stub leaves the node outward and runs down over the resistor to its south head.
set stub_y [expr {$input_y + $collector_north + 0.14}]
foreach side {-1 1} {device rhigh [expr {$side * $rhigh_u}] $rhigh_y 0 {w 0.5 l 31 bar 0}}
halves rect m2 $outer $stub_y $rhigh_u+0.25 $stub_y+0.5
halves rect m2 $rhigh_u-0.25 $rhigh_head-0.185 $rhigh_u+0.25 $stub_y+0.5
# Its north head goes to its own substrate ring, grown on Metal2 to M2.d's least area.
set far_head [expr {$rhigh_y + 15.74}]
halves rect m1 $rhigh_u-0.23 $far_head-0.145 $rhigh_u+0.23 $rhigh_y+16.5
halves rect m2 $rhigh_u-0.25 $far_head-0.2 $rhigh_u+0.25 $far_head+0.2
# rhigh rings to the HBT rings at each tie level
foreach y $tie_levels {
    halves rect m1 $centre+$ring_u-0.1 $y $rhigh_u-0.8 $y+$ring_width
}

# Collector of each cascode up to Metal3 through a row of Via1 and Via2, then north to its
# pin at the north edge as one sheet as wide as the device
set collector_bottom [expr {$cascode_y + $collector_south + 0.02}]
halves stack 1 3 $inner+0.1 $collector_bottom $outer-0.1 $cascode_y+$collector_north-0.02
halves rect m3 $inner $collector_bottom $outer $north

# rppd loads under the collector sheets, their collector ends up to the sheet through Via2
# and their VDD ends into the VDD rail on Metal2 along the north edge. Each load's ring
# joins the rhigh's ring on Metal1.
foreach side {-1 1} {device rppd [expr {$side * $centre}] $load_y 0 {w 2 l 1.3 bar 0}}
halves rect via2 $centre-0.8 $load_y-1.04 $centre+0.8 $load_y-0.74
rect m2 -$outer $north-1.5 $outer $north
halves rect m1 $centre+1.5 $load_y-0.25 $rhigh_u-0.8 $load_y+0.25

# The 1 pF MIM over both halves, top plate VCAS and Metal5 plate VSS. The plate meets the
# ties through a stack on the axis.
device cap_cmim 0 $mim_y 0 {w 26 l 26}
stack 1 5 -0.5 $input_y+$ring_north-0.65 0.5 $input_y+$ring_north+0.15

# Cascode bases to the top plate. Each base bar runs out past the cascode node on its outer
# end to a stack that clears the Metal5 plate, and a TopMetal1 tab from the top plate meets
# the stack. TopMetal1 keeps its 1.64 um least width.
set base_y [expr {$cascode_y + ($base_south + $base_north) / 2}]
set tab_u [expr {$mim_edge + 0.3}]
halves rect m1 $outer-0.05 $base_y-0.4 $tab_u+0.8 $base_y+0.4
halves stack 1 6 $tab_u $base_y-0.4 $tab_u+0.8 $base_y+0.4
halves rect m6 $plate_edge-0.1 $base_y-0.9 $tab_u+1.2 $base_y+0.9
# VCAS pin, a tab from the top plate to the north edge on the axis
rect m6 -1.0 $mim_y+$plate_edge-0.2 1.0 $north

# pins in the schematic's order
pin RXP m2 -$centre-1.0 $south -$centre+1.0 $south+0.5
pin RXN m2 $centre-1.0 $south $centre+1.0 $south+0.5
pin EP m2 -$bar_outer $south -$bar_inner $south+0.5
pin EN m2 $bar_inner $south $bar_outer $south+0.5
pin CP m3 -$centre-1.0 $north-0.5 -$centre+1.0 $north
pin CN m3 $centre-1.0 $north-0.5 $centre+1.0 $north
pin VCAS m6 -1.0 $north-0.5 1.0 $north
pin VDD m2 -1.0 $north-0.5 1.0 $north
pin VSS m1 -$spine $south $spine $south+0.5

# Route estimates in pH, one half's drawing standing for both. Each route is cut into
# straight sections that each count as one bar by Greenhouse's formula, a climb through
# vias adding its height to the run. The formula errs high, which is safe for the values
# that the top level adds in series.
set sheet [expr {$outer - $inner}]
set base_middle [expr {($base_south + $base_north) / 2}]
set collector_middle [expr {($collector_south + $collector_north) / 2}]
# base: pin to the middle of the base bar, then down to Metal1
set base_ph [section [expr {$input_y + $base_middle - $south}] m2 m1 $sheet]
# Emitter: the strip's run to the bar's centre line, then the bar to the pin. EP's and EN's
# bars carry opposite currents side by side, so the loop counts each bar less their mutual.
# The strips' runs meet end to end, not side by side, and count alone.
set bar_centre [expr {($bar_inner + $bar_outer) / 2}]
set bar_run [expr {$input_y - $south}]
set strip_ph [section [expr {$inner - $bar_centre}] m2 m2 [expr {$strip_north - $strip_south}]]
set bar_ph [section $bar_run m2 m2 [expr {$bar_outer - $bar_inner}]]
set emitter_loop_ph [expr {$strip_ph + $bar_ph - [mutual $bar_run [expr {2 * $bar_centre}]]}]
# common: the spine from the VSS pin to where the input devices' ties meet it
set emitter_common_ph [section [expr {$spine_join - $south}] m1 m1 [expr {2 * $spine}]]
# collector: collector bar up to Metal3 and north to the pin
set collector_ph [section [expr {$north - $cascode_y - $collector_middle}] m1 m3 $sheet]
# cascode node: collector bar up to Metal2 and north to the cascode's emitter strip
set node_ph [section [expr {$cascode_y + $strip_south - $input_y - $collector_middle}] m1 m2 $sheet]
# cascode base: the tab from the top plate, down the stack and along the bar's Metal1 to its end
set cascode_base_ph [section [expr {2 * ($tab_u + 0.4) - $plate_edge - $outer}] m6 m1 0.8]

set carried [list lna_base $base_ph lna_emitter_loop $emitter_loop_ph lna_emitter_common $emitter_common_ph \
    lna_collector $collector_ph]
# In a schematic run with an inductor added, 10 pH on either internal net moved the gain
# from the LNA's input to OUT by at most 0.040 dB at tt, ss_hot and ff_cold, so 20 pH
# stays under 0.1 dB.
set internal [list lna_cascode_node $node_ph lna_cascode_base $cascode_base_ph]
report_routes lna $carried $internal 20.0

select top cell
gds write build/layout/lna_magic.gds
quit -noprompt
