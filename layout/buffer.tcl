# buffer, the output buffer, drawn on the IHP SG13G2 Magic device generators
# make layout runs this from the repository root and adds the resistor layers afterwards.
source layout/procs.tcl

# Lengths are in um. The P side lies west of the axis at x = 0 and the N side is its mirror
# image. On each side the sink sits at the axis and the follower west of it, both with their
# bases to the south, and each has its rppd straight north of its emitter. The npn13G2
# cells are the kit's KLayout PCell as static GDS, read-only. In a cell's own coordinates
# the emitter is a Metal2 strip at y -0.785..0.77, the collector a Metal1 bar at y
# 1.02..1.46 and the base a Metal1 bar at y -1.26..-1.02, each from x -0.925 to 6.475 (the
# base 0.05 longer at each end). The substrate ring's pSD spans x -3.35..8.9 and y
# -3.33..3.78, and neighbouring cells abut on it.
set pitch 12.25
set sink_x -8.9
set follower_x [expr {$sink_x - $pitch}]
set strip_west -0.925
set strip_east 6.475
set strip_y -0.0075
set base_y -1.14
set middle 2.775
set ring_top 3.78
set south -3.5
# rppd heads and rows
set output_heads 3.93
set output_y [expr {$ring_top + 0.2 + 1.45}]
set sink_heads 0.93
set sink_resistor_y [expr {$ring_top + 0.2 + 1.52}]
set north [expr {$sink_resistor_y + 2.0}]

# the N side mirrors x
set side 1
proc mirrored {x} {
    global side
    expr "$side * ($x)"
}
proc side_rect {layer x0 y0 x1 y1} {
    set a [mirrored $x0]
    set b [mirrored $x1]
    rect $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}
proc side_stack {low high x0 y0 x1 y1} {
    for {set n $low} {$n < $high} {incr n} {side_rect via$n $x0 $y0 $x1 $y1}
}
proc side_device {type x y params} {
    global side
    device $type [mirrored $x] $y [expr {$side > 0 ? 0 : "h"}] $params
}
proc side_npn {x} {
    global side
    getcell npn13G2_nx4 [expr {$side > 0 ? 0 : "h"}] child 0 0 parent [um [mirrored $x]] 0
}

gds readonly true
gds read build/layout/npn13G2_nx4.gds
cellname create buffer
load buffer

proc half {} {
    global side follower_x sink_x strip_west strip_east middle south north output_y output_heads \
        sink_resistor_y sink_heads strip_y base_y routes pins
    # follower, sink and their rppd
    side_npn $follower_x
    side_npn $sink_x
    set output_x [expr {$follower_x + $middle}]
    set sink_resistor_x [expr {$sink_x + $middle}]
    side_device rppd $output_x $output_y {w 8 l 0.56 bar 0}
    side_device rppd $sink_resistor_x $sink_resistor_y {w 2 l 0.7 bar 0}

    # Substrate ties on the north side of each ring, the one side that no Metal1 route
    # crosses, joined to the rppd guard rings on VSS. Magic warns that parent and child
    # disagree on pSD there, since the ring comes from read-only GDS. The kit's DRC passes.
    foreach x [list $follower_x $sink_x] {side_rect psc $x-2.9 3.17 $x+8.45 3.49}
    side_rect m1 $follower_x-2.9 3.17 0 3.49
    side_rect m1 $output_x-4.64 3.17 $output_x+4.64 $output_y-1.19
    side_rect m1 $sink_resistor_x-1.64 3.17 $sink_resistor_x+1.64 $sink_resistor_y-1.26

    # input to the base bar
    set base_west [expr {$follower_x + $strip_west - 0.05}]
    set base_east [expr {$follower_x + $strip_east + 0.05}]
    side_rect m1 $base_west $south $base_east -1.02
    set pins($side,input) [list $base_west $south $base_east [expr {$south + 0.5}]]
    set routes($side,input) [section [expr {$base_y - $south}] m1 m1 [expr {$base_east - $base_west}]]

    # sink bias across the axis
    side_rect m1 $sink_x+$strip_west-0.05 $south 0 -1.02

    # emitter to the near head
    set near_head [expr {$output_y - 0.52}]
    side_rect m2 $follower_x+$strip_west -0.785 $follower_x+$strip_east $output_y-0.335
    set routes($side,follower_emitter) [section [expr {$near_head - $strip_y}] m2 m2 [expr {$strip_east - $strip_west}]]

    # The branch to the sink's collector widens east past the follower's bars and drops to
    # Metal1, which enters the collector bar at its west end, level with the bar and clear
    # of the sink's fingers. It keeps at least the 0.22 um that M1.e asks of wide lines
    # from the bars of both cells.
    set link_west [expr {$follower_x + $strip_east + 0.275}]
    set link_east [expr {$sink_x + $strip_west - 0.325}]
    side_rect m2 $follower_x+$strip_east -0.785 $link_west+0.7 2.8
    side_rect m1 $link_west -0.7 $link_east 2.8
    side_rect m1 $link_east-0.1 1.02 $sink_x+$strip_west+0.1 1.46
    side_stack 1 2 $link_west+0.1 -0.6 $link_west+0.6 2.7
    set routes($side,sink_collector) [expr {[section [expr {$link_east - $follower_x - $strip_east}] m2 m1 3.5] \
        + [section [expr {$sink_x + $strip_west - $link_east}] m1 m1 0.44]}]

    # sink's emitter to its rppd
    side_rect m2 $sink_x+$strip_west -0.785 $sink_x+$strip_east $sink_resistor_y-1.9
    side_rect m2 $sink_resistor_x-$sink_heads $sink_resistor_y-2.0 $sink_resistor_x+$sink_heads $sink_resistor_y-0.405

    # far head to VSS
    side_rect m2 $sink_resistor_x-$sink_heads $sink_resistor_y+0.405 0 $north
    # guard ring tab
    side_rect m1 $sink_resistor_x-0.9 $sink_resistor_y+1.26 $sink_resistor_x+0.9 $sink_resistor_y+1.9
    side_stack 1 2 $sink_resistor_x-0.8 $sink_resistor_y+1.5 $sink_resistor_x+0.8 $sink_resistor_y+1.8

    # output to the north edge
    side_rect m2 $output_x-$output_heads $output_y+0.335 $output_x+$output_heads $north
    set pins($side,output) [list [expr {$output_x - $output_heads}] [expr {$north - 0.5}] [expr {$output_x + $output_heads}] $north]
    set routes($side,output) [section [expr {$north - $output_y - 0.52}] m2 m2 [expr {2 * $output_heads}]]

    # collector up to VDD
    side_rect m1 $follower_x-2.35 1.02 $follower_x+$strip_west 1.46
    side_rect m1 $follower_x-2.35 0.3 $follower_x-1.25 1.9
    side_stack 1 4 $follower_x-2.25 0.4 $follower_x-1.35 1.8
}
foreach side {1 -1} {half}
# VDD line across both sides
set west [expr {$follower_x - 3.35}]
rect m4 $west 0.3 [expr {-$west}] 1.9

# pins in the schematic's order
foreach {net side kind layer} {CP 1 input m1 CN -1 input m1 OUTP 1 output m2 OUTN -1 output m2} {
    lassign $pins($side,$kind) x0 y0 x1 y1
    set a [mirrored $x0]
    set b [mirrored $x1]
    box values [um [expr {min($a, $b)}]] [um $y0] [um [expr {max($a, $b)}]] [um $y1]
    label $net c $layer
}
box values [um -0.5] [um $south] [um 0.5] [um $south+0.5]
label VSINK c m1
box values [um $west] [um 0.6] [um $west+1.0] [um 1.6]
label VDD c m4
box values [um -0.5] [um $north-0.5] [um 0.5] [um $north]
label VSS c m2

# Route estimates in pH by Greenhouse's bar formula (layout/procs.tcl), L = 0.2 l (ln(2 l /
# (w + t)) + 0.50049 + (w + t) / (3 l)), one bar a section with its climb as length. Each
# side is estimated as drawn and the larger taken, though the mirror keeps them equal.
proc larger {name} {
    global routes
    expr {max($routes(1,$name), $routes(-1,$name))}
}
set carried [list buffer_input [larger input] buffer_output [larger output]]
# The follower's emitter up to its series rppd is one node to Magic, so the top level can't
# carry it. In a schematic run with an inductor added there, 10 pH moved the gain from the
# LNA's input to OUT by at most 0.040 dB at tt, ss_hot and ff_cold, so 20 pH stays under
# 0.1 dB.
set internal [list buffer_follower_emitter [larger follower_emitter] buffer_sink_collector [larger sink_collector]]
report_routes buffer $carried $internal 20.0

select top cell
gds write build/layout/buffer_magic.gds
quit -noprompt
