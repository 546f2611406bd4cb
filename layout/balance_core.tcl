# balance_core, the balance network, drawn on the IHP SG13G2 Magic device generators
# make layout runs this from the repository root and adds the resistor layers afterwards.
source layout/procs.tcl

# Lengths are in um. Each bank's RF strip runs north-south on the west edge with its pin at
# its middle. Each row runs east from the strip, with the top MIM under the strip, then the
# switch with its drain resistor along it, the bottom MIMs on their bank's ground plane, the
# gate and source resistors, the driver and the shared vertical lines. Each bank's plane is
# its own net, VSS_C1 or VSS_C2, grounded through via fields to pads on TopMetal2, and the
# termination returns on a net of its own, VSS_T, likewise.
set strip 37.0                                ;# strip width, room for the termination under it
set plane_east [expr {$strip + 55.0}]         ;# bank planes' east edge, past bit 2's via field
set jog [expr {$plane_east + 0.6}]            ;# bias lines turn here
set resistor_x [expr {$jog + 9.24}]           ;# bias resistors' centre
set drive_x [expr {$resistor_x + 9.46}]
set bias_x [expr {$drive_x + 1.0}]
set inverter_x [list [expr {$bias_x + 1.6}] [expr {$bias_x + 4.6}] [expr {$bias_x + 7.6}]]
set rail_end [expr {$bias_x + 8.9}]
set lines {B0 B1 B2 B3 B4 B5 B6 B7 VDD12 VSS off_level}
foreach net $lines {set line_x($net) [expr {$rail_end + 0.9 + [lsearch $lines $net]}]}

# Most series inductance in pH for a bit of capacitance in fF. At 28 GHz an inductance L
# raises a capacitance C by about (2 pi f)^2 L C^2, which must stay under a quarter LSB
# of 7.5 fF.
proc limit {capacitance} {
    set omega [expr {2 * 3.141592653589793 * 28e9}]
    expr {7.5e-15 / pow($omega * $capacitance * 1e-15, 2) * 1e12}
}

# One bit of a bank in its own cell, drawn once and placed in both banks. Its row runs from
# y = 0 to its height, that of its tallest MIM plate or of its switch. The drain resistors
# of bits 1 and 2 reach into the gap north of the row. The strip is the top MIM's own
# top-plate metal, so the route from strip to top MIM has no length.
proc bit {k} {
    global strip plane_east plane_west jog resistor_x drive_x bias_x inverter_x rail_end route driver_offset inset \
        line_x ties fields plates source_plate
    set fingers [lindex {2 8 16 32} $k]
    set finger [lindex {7.2 4.8 4.8 4.8} $k]
    set half [expr {$fingers * 0.255}]
    set top [lindex {5 7.2 10.1 14.25} $k]
    lassign [lindex {{7.35 16.5} {7.2 28.8} {10.1 20.2} {14.25 28.5}} $k] bottom_w bottom_l
    set count [expr {$k < 2 ? 1 : 2}]
    # In line, bit 3's far bottom MIM would sit 31 um from the source spine, some 16 pH
    # against a limit of 4.2 pH. Its pair is stacked instead, and its row is as tall as the pair.
    set stacked [expr {$k == 3}]
    set pair_height [expr {$stacked ? 2 * $bottom_w + 0.6 : $bottom_w}]
    set height [expr {max(max($top, $pair_height) + 1.2, 2 * $half + 2.7)}]
    set axis [expr {$height / 2}]
    set inset($k) [expr {($height - $top) / 2}]
    cellname create balance_bit$k
    load balance_bit$k

    # top MIM under the strip
    device cap_cmim $strip-0.6-$top/2 $axis 0 [list w $top l $top]

    # switch with its fingers running east, drains on the inner diffusions
    set switch_x [expr {$strip + 0.7 + $finger / 2}]
    set drain_end [expr {$switch_x - $finger / 2}]
    set source_end [expr {$switch_x + $finger / 2}]
    device sg13_lv_nmos $switch_x $axis 90 [list w $finger l 0.13 nf $fingers guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    # The diffusion stripes keep only their Metal1. Each stripe leaves on Metal2 at one end,
    # so that no drain and source metal run side by side over the fingers. Drains go west to a
    # spine under the edge of the top MIM's plate, every other one climbing to the plate there,
    # and sources east to a spine that climbs to the bottom MIMs' top plates.
    for {set i 0} {$i <= $fingers} {incr i} {
        set y [expr {$axis + ($i - $fingers / 2) * 0.51}]
        if {$i % 2} {
            rect via1 $drain_end+0.115 $y-0.1 $drain_end+0.725 $y+0.1
            rect m2 $drain_end-1.15 $y-0.13 $drain_end+0.775 $y+0.13
            if {$i % 4 == 1} {stack 2 5 $drain_end-1.15 $y-0.25 $drain_end-0.85 $y+0.25}
        } else {
            rect via1 $source_end-0.725 $y-0.1 $source_end-0.115 $y+0.1
            rect m2 $source_end-0.775 $y-0.13 $source_end+1.15 $y+0.13
            stack 2 3 $source_end+0.35 $y-0.13 $source_end+1.15 $y+0.13
        }
    }
    # drain route from the stacks under the plate, down to the stripes
    set span [expr {min($top + 1.2, 2 * $half + 0.2)}]
    set route($k) [section [expr {$drain_end + 0.37 - $strip}] m5 m1 $span]
    # source spine up to the bottom MIMs' top plates
    set bottom_x [expr {$source_end + 2.3}]
    rect m3 $source_end+0.35 $axis-$half-0.13 $source_end+1.15 $axis+$half+0.13
    stack 3 6 $source_end+0.4 $axis-$half-0.05 $source_end+1.1 $axis+$half+0.05
    rect m6 $source_end+0.05 $axis-$half-0.4 $bottom_x+$bottom_l/2 $axis+$half+0.4
    set source_plate($k) [list [expr {$axis - $half - 0.4}] [expr {$axis + $half + 0.4}]]
    # Bottom MIMs are turned to lie along the row, as the generator draws w east-west. Magic
    # extracts them with w and l exchanged, which keeps their area and perimeter.
    set spans {}
    for {set i 0} {$i < $count} {incr i} {
        if {$stacked} {
            set x [expr {$bottom_x + $bottom_l / 2}]
            set y [expr {$axis + ($i - 0.5) * ($bottom_w + 0.6)}]
        } else {
            set x [expr {$bottom_x + $i * ($bottom_l + 0.6) + $bottom_l / 2}]
            set y $axis
        }
        device cap_cmim $x $y 90 [list w $bottom_w l $bottom_l]
        lappend spans [list [expr {$x - $bottom_l / 2}] [expr {$y - $bottom_w / 2}] [expr {$y + $bottom_w / 2}]]
    }
    # A pair's plates are joined across their gap, which would otherwise leave a TopMetal1 slot.
    if {$count == 2} {
        set east [expr {[lindex $spans end 0] + $bottom_l}]
        rect m6 $bottom_x+0.2 $axis-$pair_height/2+0.2 $east-0.2 $axis+$pair_height/2-0.2
    }
    # source route to the farther bottom MIM, through the part of the spine that faces it
    set source 0.0
    foreach span $spans {
        lassign $span west low high
        set facing [expr {min($high, $axis + $half + 0.13) - max($low, $axis - $half - 0.13)}]
        set source [expr {max($source, [section [expr {$west - $source_end + 0.07}] m1 m6 $facing])}]
    }
    set route($k) [expr {$route($k) + $source}]
    # The bank's plane, the bottom MIMs' plates widened to the plane's edge and into the row
    # gaps, is a net of its own that rises to the macro's ground through a via field east of
    # the bottom MIMs. TopMetal1 keeps 1.64 um from the MIMs' top plates.
    set plane_west($k) [expr {$bottom_x - 0.6}]
    set plates($k) {}
    foreach span $spans {
        lassign $span west low high
        lappend plates($k) [list $west $low [expr {$west + $bottom_l}] $high]
    }
    set east [expr {[lindex $spans end 0] + $bottom_l}]
    set fields($k) [list [list [expr {$east + 2.3}] 1.0 [expr {$plane_east - 1.0}] [expr {$height - 1.2}]]]
    rect m5 $plane_west($k) -0.5 $plane_east $height+0.5
    foreach field $fields($k) {
        lassign $field x0 y0 x1 y1
        rect via5 $x0 $y0 $x1 $y1
        rect via6 $x0 $y0 $x1 $y1
        rect m6 $x0-0.5 $y0-0.5 $x1+0.5 $y1+0.5
        rect m7 $x0-0.55 $y0-0.55 $x1+0.55 $y1+0.55
    }
    # The substrate is VSS, so the switch's substrate ring goes to the VSS line on Metal4
    # under the plane, never to the plane.
    rect m1 $drain_end+0.3 $axis-$half-1.3 $source_end-0.3 $axis-$half-0.45
    stack 1 4 $drain_end+0.4 $axis-$half-1.25 $source_end-0.4 $axis-$half-0.7
    rect m4 $drain_end+0.35 $axis-$half-1.3 $line_x(VSS)+0.2 $axis-$half-0.65
    rect via3 $line_x(VSS)-0.15 $axis-$half-1.2 $line_x(VSS)+0.15 $axis-$half-0.75
    set ties($k) [list [expr {$axis - $half - 0.975}]]

    # gate and source resistors east-west past the plane
    # their substrate rings are joined, and the lower one meets the driver's VSS rail
    lassign [list [expr {$axis + 1.2}] [expr {$axis - 1.2}] [expr {$axis - 3.6}]] drain_y gate_y source_y
    foreach y [list $gate_y $source_y] {device rhigh $resistor_x $y 90 {w 0.5 l 15 bar 0}}
    rect m1 $resistor_x-0.5 $gate_y-1.6 $resistor_x+0.5 $gate_y-0.8
    # Gate and source lines under the VSS plane to their resistors. The gate leaves its
    # eastern contact row between two source fingers, over the end of the drain stripe on
    # the axis or the next one north.
    set tap [expr {$axis + ($fingers / 2 + 1) % 2 * 0.51}]
    rect m1 $source_end+0.115 $tap-0.145 $source_end+0.325 $tap+0.145
    rect via1 $source_end+0.12 $tap-0.1 $source_end+0.32 $tap+0.1
    rect m2 $source_end+0.12 $tap-0.15 $source_end+0.5 $tap+0.15
    rect m2 $source_end+0.12 $tap-0.1 $jog+0.1 $tap+0.1
    rect m2 $jog-0.1 $gate_y-0.1 $jog+0.1 $tap+0.1
    rect m2 $jog-0.1 $gate_y-0.1 $resistor_x-7.7 $gate_y+0.1
    rect m3 $source_end+1.05 $axis-0.15 $jog+0.15 $axis+0.15
    rect m3 $jog-0.15 $source_y-0.15 $jog+0.15 $axis+0.15
    rect m3 $jog-0.15 $source_y-0.15 $resistor_x-7.59 $source_y+0.15
    stack 2 3 $resistor_x-7.94 $source_y-0.2 $resistor_x-7.54 $source_y+0.2
    # The drain resistor lies along the north side of the switch with its drain end over the
    # drain spine, because every micron of drain line adds to the off capacitance. Its ring
    # goes to the VSS line on Metal4 too. Beyond the resistor the line carries the bias level.
    set north [expr {$axis + $half + 1.85}]
    set drain_x [expr {$drain_end + 6.74}]
    device rhigh $drain_x $north 90 {w 0.5 l 15 bar 0}
    rect m1 $drain_x+2.7 $north-1.25 $drain_x+3.3 $north-0.75
    stack 1 4 $drain_x+2.75 $north-1.2 $drain_x+3.25 $north-0.8
    rect m4 $drain_x+2.7 $north-1.25 $line_x(VSS)+0.2 $north-0.75
    rect via3 $line_x(VSS)-0.15 $north-1.2 $line_x(VSS)+0.15 $north-0.8
    lappend ties($k) [expr {$north - 1.0}]
    # drain spine, on to the resistor
    rect m2 $drain_end-1.15 $axis-$half+0.38 $drain_end-0.85 $north
    stack 2 3 $drain_x+7.54 $north-0.2 $drain_x+7.94 $north+0.2
    rect m3 $drain_x+7.54 $north-0.15 $jog+0.15 $north+0.15
    rect m3 $jog-0.15 $drain_y-0.15 $jog+0.15 $north+0.15

    # driver, inverters C (bias), B (drive) and A (input) from the west
    set driver_y $gate_y
    set driver_offset($k) $driver_y
    lassign $inverter_x inverter_c inverter_b inverter_a
    foreach x $inverter_x {
        device sg13_lv_nmos $x $driver_y-1.5 0 {w 0.5 l 0.13 guard 1 full_metal 0 gtc 0 gbc 0 viagate 0}
        device sg13_lv_pmos $x $driver_y+2.1 0 {w 1 l 0.13 guard 1 full_metal 0 gtc 0 gbc 0 viagate 0}
        # the unused outer gate contacts, grown to Metal1's least area
        rect m1 $x-0.13 $driver_y-2.25 $x+0.13 $driver_y-1.89
        rect m1 $x-0.13 $driver_y+2.74 $x+0.13 $driver_y+3.1
        rect m1 $x-0.08 $driver_y-1.11 $x+0.08 $driver_y+1.46
        rect m2 $x-0.355 $driver_y-1.72 $x-0.155 $driver_y+2.57
        rect m2 $x+0.155 $driver_y-3.0 $x+0.355 $driver_y-1.28
        rect via1 $x+0.105 $driver_y-3.0 $x+0.405 $driver_y-2.6
        foreach side {-1 1} {
            rect m1 $x+$side*0.765-0.08 $driver_y-2.8 $x+$side*0.765+0.08 $driver_y-2.0
            rect m1 $x+$side*0.765-0.08 $driver_y+2.8 $x+$side*0.765+0.08 $driver_y+3.7
        }
        set supply [expr {$x == $inverter_c ? 4.6 : 3.8}]
        rect m2 $x+0.155 $driver_y+1.63 $x+0.355 $driver_y+$supply+0.2
        rect via1 $x+0.105 $driver_y+$supply-0.2 $x+0.405 $driver_y+$supply+0.2
        if {$x != $inverter_c} {
            rect m2 $x-1.0 $driver_y-0.1 $x-0.155 $driver_y+0.1
            rect via1 $x-1.0 $driver_y-0.15 $x-0.7 $driver_y+0.15
        }
    }
    rect nwell $inverter_c-1.225 $driver_y+0.55 $inverter_a+1.225 $driver_y+3.65
    rect m1 $inverter_b-0.08 $driver_y-0.1 $inverter_a-0.7 $driver_y+0.1
    rect m1 $inverter_a-0.08 $driver_y-0.1 $rail_end $driver_y+0.1
    # drive to the gate resistor, bias to the drain and source resistors
    rect m1 $drive_x-0.15 $driver_y-0.1 $inverter_b-0.7 $driver_y+0.1
    rect via1 $drive_x-0.15 $driver_y-0.15 $drive_x+0.15 $driver_y+0.15
    rect m2 $resistor_x+7.7 $driver_y-0.1 $drive_x+0.15 $driver_y+0.1
    rect m2 $bias_x-0.15 $driver_y-0.1 $inverter_c-0.155 $driver_y+0.1
    rect via2 $bias_x-0.15 $driver_y-0.15 $bias_x+0.15 $driver_y+0.15
    rect m3 $bias_x-0.15 $source_y-0.15 $bias_x+0.15 $drain_y+0.15
    rect m3 $jog-0.15 $drain_y-0.15 $bias_x+0.15 $drain_y+0.15
    rect m3 $resistor_x+7.59 $source_y-0.15 $bias_x+0.15 $source_y+0.15
    stack 2 3 $resistor_x+7.54 $source_y-0.2 $resistor_x+7.94 $source_y+0.2
    # VSS, VDD12 and off-level rails
    rect m1 $resistor_x+8.45 $driver_y-3.0 $rail_end $driver_y-2.6
    rect m1 $inverter_c-1.3 $driver_y+3.6 $rail_end $driver_y+4.0
    rect m1 $inverter_c-1.3 $driver_y+4.4 $rail_end $driver_y+4.8
    return $height
}

# bit drawing k placed as bit n at y, tied to the shared lines
proc row {k n y} {
    global rail_end line_x reach driver_offset ties fields plates bank_fields bank_plates
    getcell balance_bit$k child 0 0 parent 0 [um $y]
    set bank [expr {$n < 4 ? 1 : 2}]
    foreach field $fields($k) {
        lassign $field x0 y0 x1 y1
        lappend bank_fields($bank) [list $x0 [expr {$y0 + $y}] $x1 [expr {$y1 + $y}]]
    }
    foreach plate $plates($k) {
        lassign $plate x0 y0 x1 y1
        lappend bank_plates($bank) [list $k $x0 [expr {$y0 + $y}] $x1 [expr {$y1 + $y}]]
    }
    foreach tie $ties($k) {lappend reach(VSS) [expr {$y + $tie}]}
    set driver_y [expr {$y + $driver_offset($k)}]
    foreach {net offset} [list VSS -2.8 VDD12 3.8 off_level 4.6 B$n 0] {
        set x $line_x($net)
        set half_width [expr {$offset ? 0.2 : 0.1}]
        rect m1 $rail_end $driver_y+$offset-$half_width $x+0.2 $driver_y+$offset+$half_width
        stack 1 3 $x-0.2 $driver_y+$offset-0.2 $x+0.2 $driver_y+$offset+0.2
        lappend reach($net) [expr {$driver_y + $offset}]
    }
}

foreach k {0 1 2 3} {set row_height($k) [bit $k]}
cellname create balance_core
load balance_core

# rows south from y in their order along the strip
proc rows {numbers y} {
    global row_height row_y gap
    foreach n $numbers {
        set k [expr {$n % 4}]
        set y [expr {$y - $row_height($k)}]
        row $k $n $y
        set row_y($n) $y
        set y [expr {$y - $gap}]
    }
}

# C1 bank on BAL, then C2 on TERM, each fed at its middle next to its largest bit. The
# banks sit 5 um apart, which keeps the coupling between the strips near 1 fF.
set gap 1.0
rows {1 3 2 0} 0.0
rows {5 7} [expr {$row_y(0) - 5.0}]

# Termination under the TERM strip just south of bit 7's top MIM, the fixed MIM at the
# strip's east edge and four rppd west of it, each with its TERM end straight under the
# strip. The fixed MIM's plate stays 1 um from the plate of bit 7's top MIM. The rppd sit as
# far east as the fixed MIM's plate allows, which shortens the termination's return. Their far
# ends and the fixed MIM's plate share one Metal5 bar on VSS_T, which runs over the rppd to
# 0.6 um from their TERM ends and rises through a via field of its own beside the strip.
set termination_y [expr {$row_y(7) + $inset(3) - 0.6 - 1.0 - 4.1}]
device cap_cmim $strip-2.9 $termination_y 0 {w 4.6 l 4.6}
set rppd_x {}
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$strip - 9.3 - 6.92 * (3 - $i)}]
    lappend rppd_x $x
    device rppd $x $termination_y 0 {w 5 l 3.59 bar 0}
    rect m2 $x-2.43 $termination_y+1.85 $x+2.43 $termination_y+3.3
    stack 2 6 $x-2.3 $termination_y+2.0 $x+2.3 $termination_y+3.2
    # far end up to the bar, substrate ring to the VSS line on Metal4
    stack 2 5 $x-2.3 $termination_y-2.16 $x+2.3 $termination_y-1.91
    rect m1 $x-2.9 $termination_y-3.7 $x+2.9 $termination_y-2.8
    stack 1 4 $x-2.8 $termination_y-3.65 $x+2.8 $termination_y-2.85
}
rect m5 [lindex $rppd_x 0]-2.4 $termination_y-3.7 $strip $termination_y+1.4
rect m4 [lindex $rppd_x 0]-2.9 $termination_y-3.7 $line_x(VSS)+0.2 $termination_y-2.8
rect via3 $line_x(VSS)-0.15 $termination_y-3.6 $line_x(VSS)+0.15 $termination_y-2.9
lappend reach(VSS) [expr {$termination_y - 3.25}]
rows {6 4} [expr {$termination_y - 4.1 - $gap}]

# Via fields west of bit 3's bottom MIMs, between the strip and the switch, north and south of
# its source route's TopMetal1. TopMetal1 keeps 1.64 um from its neighbours and encloses a
# field by 0.5 um.
proc west_field {bank y0 y1} {
    global strip plane_west bank_fields
    set x0 [expr {$strip + 2.2}]
    set x1 [expr {$strip + 5.6}]
    lappend bank_fields($bank) [list $x0 $y0 $x1 $y1]
    rect m5 $x0-0.6 $y0-0.6 $plane_west(3)+0.5 $y1+0.6
    rect via5 $x0 $y0 $x1 $y1
    rect via6 $x0 $y0 $x1 $y1
    rect m6 $x0-0.5 $y0-0.5 $x1+0.5 $y1+0.5
    rect m7 $x0-0.5 $y0-0.5 $x1+0.5 $y1+0.5
}
lassign $source_plate(3) route_south route_north
west_field 1 [expr {$row_y(3) + 0.6}] [expr {$row_y(3) + $route_south - 2.14}]
foreach {bank n} {1 3 2 7} {
    west_field $bank [expr {$row_y($n) + $route_north + 2.14}] [expr {$row_y($n) + $row_height(3) - 0.6}]
}
# In the C2 bank the room south of bit 7's switch holds two fields, the C2 plane's and above it
# the termination's, each with its TopVia2. Magic centres TopVia2 in a field with a 0.5 um
# border, so each field is at least 1.9 um tall. Their TopMetal1 is grown by only 0.35 um,
# enough for TV1.d, to keep 1.64 um apart, and it clears the source plates of bits 6 and 7 by
# 1.64 um. Their Metal5 keeps 0.6 um apart. The termination's TopMetal2 is its pad.
proc tight_field {x0 y0 x1 y1} {
    rect via5 $x0 $y0 $x1 $y1
    rect via6 $x0 $y0 $x1 $y1
    rect m6 $x0-0.35 $y0-0.35 $x1+0.35 $y1+0.35
    rect m7 $x0-0.05 $y0-0.05 $x1+0.05 $y1+0.05
}
set x0 [expr {$strip + 2.2}]
set x1 [expr {$strip + 5.6}]
set c2_south [expr {$row_y(6) + [lindex $source_plate(2) 1] + 1.64 + 0.35}]
set c2_north [expr {$c2_south + 1.95}]
lappend bank_fields(2) [list $x0 $c2_south $x1 $c2_north]
tight_field $x0 $c2_south $x1 $c2_north
rect m5 $x0-0.6 $c2_south-0.6 $plane_west(3)+0.5 $c2_north+0.6
set term_field [list $x0 [expr {$c2_north + 0.35 + 1.64 + 0.35}] $x1 [expr {$row_y(7) + $route_south - 1.64 - 0.35}]]
lassign $term_field x0 y0 x1 y1
tight_field $x0 $y0 $x1 $y1
box values [um $x0] [um $y0] [um $x1] [um $y1]
label VSS_T c m7
# The bar reaches the field past the fixed MIM's plate, north of the C2 field's Metal5.
rect m5 $strip-0.6 $termination_y-3.7 $strip+1.0 $y1+0.6
rect m5 $strip-0.6 $c2_north+1.2 $x1+0.6 $y1+0.6
set term_entry [expr {$y1 + 0.6 - ($c2_north + 1.2)}]

# RF strips on TopMetal1, the top MIMs' own top-plate metal
set bal_north [expr {$row_y(1) + $row_height(1)}]
set term_north [expr {$row_y(5) + $row_height(1)}]
rect m6 0 $row_y(0) $strip $bal_north
rect m6 0 $row_y(4) $strip $term_north
set bal_pin [expr {($bal_north + $row_y(0)) / 2}]
set term_pin [expr {($term_north + $row_y(4)) / 2}]
# C2 plane beside the termination. The banks' planes stay apart across the gap between them.
rect m5 $plane_west(3) $row_y(6)+$row_height(2) $plane_east $row_y(7)
# Each bank's ground pad on TopMetal2, its via fields' TopMetal2 joined by a bar along the
# planes' east edge, clear of the strips. The macro's top-metal ground lands on the pads and
# joins them to VSS. Each piece stays under the 30 um that would need slits.
foreach {net south north} [list VSS_C1 $row_y(0) $bal_north VSS_C2 $row_y(4) $term_north] {
    rect m7 $plane_east-8.0 $south+0.5 $plane_east $north-0.5
    set y [expr {($south + $north) / 2}]
    box values [um $plane_east-2.0] [um $y-1.0] [um $plane_east-1.0] [um $y+1.0]
    label $net c m7
}

# off-level divider, nine rhigh in a meander east of the lines
set divider_x [expr {$line_x(off_level) + 2.2}]
set divider_y $bal_pin
for {set i 0} {$i < 9} {incr i} {
    set x [expr {$divider_x + 2.4 * $i}]
    device rhigh $x $divider_y 0 {w 0.5 l 40 bar 0}
    if {$i < 8} {
        set y [expr {$i % 2 ? $divider_y + 20.24 : $divider_y - 20.24}]
        rect m2 $x-0.18 $y-0.185 $x+2.4+0.18 $y+0.185
        rect m1 $x+0.85 $divider_y-1.0 $x+1.55 $divider_y+1.0
    }
}
# divider ends, VDD12 atop the first and VSS at the foot of the last
rect m2 $line_x(VDD12)-0.2 $divider_y+20.055 $divider_x $divider_y+20.425
stack 2 3 $line_x(VDD12)-0.2 $divider_y+20.04 $line_x(VDD12)+0.2 $divider_y+20.44
rect m1 $divider_x+19.2-0.4 $divider_y-21.0 $divider_x+19.2+0.4 $divider_y-20.0
rect m2 $divider_x+19.2-0.2 $divider_y-20.6 $divider_x+19.2+0.2 $divider_y-20.0
rect m1 $line_x(VSS)-0.2 $divider_y-0.2 $divider_x-0.75 $divider_y+0.2
stack 1 3 $line_x(VSS)-0.2 $divider_y-0.2 $line_x(VSS)+0.2 $divider_y+0.2
lappend reach(VDD12) [expr {$divider_y + 20.24}]
lappend reach(VSS) $divider_y
# off-level tap between the third and fourth units
set x [expr {$divider_x + 2.4 * 2.5}]
rect m2 $x-0.2 $divider_y-22.0 $x+0.2 $divider_y-20.2
rect m2 $line_x(off_level)-0.2 $divider_y-22.0 $x+0.2 $divider_y-21.6
stack 2 3 $line_x(off_level)-0.2 $divider_y-22.0 $line_x(off_level)+0.2 $divider_y-21.6
lappend reach(off_level) [expr {$divider_y - 21.8}]
# reservoir MIM below the divider, top plate to the off level and plate to VSS
set x $line_x(off_level)
set reservoir_x [expr {$x + 3.0 + 15.6}]
set reservoir_y [expr {$divider_y - 40.0}]
device cap_cmim $reservoir_x $reservoir_y 0 {w 30 l 30}
stack 3 5 $x-0.2 $reservoir_y-0.3 $x+0.2 $reservoir_y+0.3
rect m5 $x-0.3 $reservoir_y-0.9 $x+2.4 $reservoir_y+0.9
stack 5 6 $x+0.8 $reservoir_y-0.6 $x+2.1 $reservoir_y+0.6
rect m6 $x+0.45 $reservoir_y-0.95 $reservoir_x $reservoir_y+0.95
lappend reach(off_level) $reservoir_y
set x $line_x(VSS)
rect m5 $x-0.3 $reservoir_y-11.0 $reservoir_x-15.0 $reservoir_y-9.0
stack 3 5 $x-0.2 $reservoir_y-10.5 $x+0.2 $reservoir_y-9.5
lappend reach(VSS) [expr {$reservoir_y - 10.0}]

# pins on the west edge below the banks, B0 to B7 and VDD12 on Metal2, VSS on Metal5
set y [expr {$row_y(4) - 3.0}]
foreach net [lrange $lines 0 8] {
    set x $line_x($net)
    rect m2 0 $y-0.2 $x+0.2 $y+0.2
    stack 2 3 $x-0.2 $y-0.2 $x+0.2 $y+0.2
    lappend reach($net) $y
    box values [um 0] [um $y-0.2] [um 0.4] [um $y+0.2]
    label $net c m2
    set y [expr {$y - 1.0}]
}
set vss_y [expr {$y - 1.5}]
rect m5 0 $vss_y-1.5 $line_x(VSS)+0.5 $vss_y+1.5
stack 3 5 $line_x(VSS)-0.2 $vss_y-0.5 $line_x(VSS)+0.2 $vss_y+0.5
lappend reach(VSS) $vss_y
box values [um 0] [um $vss_y-0.5] [um 1.0] [um $vss_y+0.5]
label VSS c m5
foreach net $lines {
    set x $line_x($net)
    rect m3 $x-0.2 [tcl::mathfunc::min {*}$reach($net)]-0.2 $x+0.2 [tcl::mathfunc::max {*}$reach($net)]+0.2
}
box values [um 0] [um $bal_pin-0.5] [um 1.0] [um $bal_pin+0.5]
label BAL c m6
box values [um 0] [um $term_pin-0.5] [um 1.0] [um $term_pin+0.5]
label TERM c m6

# Inductance estimates. Each strip counts from its pin to the far edge of the farthest MIM
# on its longer side, each bit its own route. A strip may reach 12 pH.
proc strip_ph {pin edges} {
    global strip
    set length 0.0
    foreach edge $edges {set length [expr {max($length, abs($edge - $pin))}]}
    inductance $length $strip 2.0
}
set bal_edges [list [expr {$bal_north - $inset(1)}] [expr {$row_y(0) + $inset(0)}]]
set term_edges [list [expr {$term_north - $inset(1)}] [expr {$row_y(4) + $inset(0)}] [expr {$termination_y - 3.5}]]
set estimates [list strip_bal_ph [strip_ph $bal_pin $bal_edges] 12.0 strip_term_ph [strip_ph $term_pin $term_edges] 12.0]
foreach n {0 1 2 3 4 5 6 7} {
    set k [expr {$n % 4}]
    lappend estimates route_bit${n}_ph $route($k) [limit [lindex {30 60 120 240} $k]]
}
set exceeded {}
foreach {name value most} $estimates {
    puts [format "%s = %.1f (limit %.1f)" $name $value $most]
    if {$value > $most} {lappend exceeded $name}
}
if {[llength $exceeded]} {
    puts stderr "balance_core: [join $exceeded {, }] over the limit"
    exit 1
}

# Ground returns. A bit's bottom-plate current crosses its bank's plane to the nearest via
# field and rises through it. For each point of a bit's bottom MIMs on a 0.5 um grid we take
# the Manhattan distance to a field of its bank as a bar of Metal5 as wide as the bit's row,
# plus the field's rise, and keep the field that gives the least. A field rises to TopMetal1
# through TopVia1 over its whole footprint and on to TopMetal2 through the array of TopVia2
# that Magic cuts in it (0.9 um squares 1.06 um apart, 0.5 um inside the field). The point that gets the most sets the bank's
# return, which every bit of the bank shares. No limit applies to a return by itself: the
# top level carries it in series with its bank, and the bank steps judge it.
proc cut_span {length} {
    set cuts [expr {int(floor(($length - 1.0 + 1.06) / 1.96))}]
    if {$cuts < 1} {error "a via field $length um across holds no TopVia2"}
    expr {$cuts * 0.9 + ($cuts - 1) * 1.06}
}
proc rise_ph {field} {
    global mid_plane
    lassign $field x0 y0 x1 y1
    set lower [inductance [expr {$mid_plane(m6) - $mid_plane(m5)}] [expr {$y1 - $y0}] [expr {$x1 - $x0}]]
    set upper [inductance [expr {$mid_plane(m7) - $mid_plane(m6)}] [cut_span [expr {$y1 - $y0}]] [cut_span [expr {$x1 - $x0}]]]
    expr {$lower + $upper}
}
proc return_ph {bank} {
    global bank_fields bank_plates row_height thickness
    set worst 0.0
    foreach plate $bank_plates($bank) {
        lassign $plate k px0 py0 px1 py1
        set columns [expr {int(ceil(($px1 - $px0) / 0.5))}]
        set rows [expr {int(ceil(($py1 - $py0) / 0.5))}]
        for {set i 0} {$i <= $columns} {incr i} {
            set x [expr {min($px0 + 0.5 * $i, $px1)}]
            for {set j 0} {$j <= $rows} {incr j} {
                set y [expr {min($py0 + 0.5 * $j, $py1)}]
                set least Inf
                foreach field $bank_fields($bank) {
                    lassign $field fx0 fy0 fx1 fy1
                    set distance [expr {max(0.0, $fx0 - $x, $x - $fx1) + max(0.0, $fy0 - $y, $y - $fy1)}]
                    set plane [expr {$distance > 0 ? [inductance $distance $row_height($k) $thickness(m5)] : 0.0}]
                    set least [expr {min($least, $plane + [rise_ph $field])}]
                }
                set worst [expr {max($worst, $least)}]
            }
        }
    }
    return $worst
}

# The termination's return. Its four rppd take equal currents into the bar, so the bar
# carries I/4 from the farthest to the next, 2I/4 from there and so on. Each rppd's path
# runs from its far end to the field, l_i by Manhattan distance. Two paths share the shorter
# one's length, so by the formula for collinear bars their mutual inductance is
# M(a, b) = (L(a) + L(b) - L(|a - b|)) / 2, with L(0) = 0. The termination sees the mean of
# its far ends' voltages, L = (1/16) sum_i sum_k M(l_i, l_k), plus the rise through the
# field. The bar's narrowest width, where it enters the field, stands for all of it.
# The fixed MIM's path from its plate's far edge counts the same way alone, and the larger
# of the two is the return.
proc collinear_mutual {a b width} {
    global thickness
    set shared [expr {min($a, $b)}]
    set rest [expr {abs($a - $b)}]
    set self [inductance $shared $width $thickness(m5)]
    if {$rest == 0} {return $self}
    set whole [inductance [expr {max($a, $b)}] $width $thickness(m5)]
    expr {$self + ($whole - $self - [inductance $rest $width $thickness(m5)]) / 2}
}
proc termination_return_ph {} {
    global rppd_x termination_y term_field term_entry strip thickness
    lassign $term_field x0 y0 x1 y1
    set far_y [expr {$termination_y - 2.035}]
    set paths {}
    foreach x $rppd_x {lappend paths [expr {$x0 - $x + max(0.0, $y0 - $far_y)}]}
    set sum 0.0
    foreach a $paths {
        foreach b $paths {set sum [expr {$sum + [collinear_mutual $a $b $term_entry]}]}
    }
    set rppd [expr {$sum / pow([llength $paths], 2)}]
    set plate [expr {$x0 - ($strip - 5.8) + max(0.0, $y0 - ($termination_y - 2.9))}]
    set fixed [inductance $plate $term_entry $thickness(m5)]
    expr {max($rppd, $fixed) + [rise_ph $term_field]}
}
set returns [list return_c1_ph [return_ph 1] return_c2_ph [return_ph 2] return_term_ph [termination_return_ph]]
foreach {name value} $returns {
    puts [format "%s = %.1f (carried with its %s)" $name $value [expr {$name eq "return_term_ph" ? "termination" : "bank"}]]
}

# The top level carries the strips and returns as lumped inductors, so its values must be these.
set values $returns
foreach {name value most} $estimates {dict set values $name $value}
set carried {}
foreach {name parameter} {strip_bal_ph bal_strip strip_term_ph term_strip return_c1_ph c1_return return_c2_ph c2_return
        return_term_ph term_return} {
    lappend carried $parameter [dict get $values $name]
}
check_carried balance_core $carried
set report [open build/layout/balance_core_routes.txt w]
foreach {name value most} $estimates {puts $report [format "%s = %.1f" $name $value]}
foreach {name value} $returns {puts $report [format "%s = %.1f" $name $value]}
close $report

select top cell
gds write build/layout/balance_core_magic.gds
quit -noprompt
