# DAC unit-capacitor array

drc off
snap internal
set out build/layout/dac_array.gds
file mkdir [file dirname $out]

# Set the unit grid, 6 x 6 with a ring of dummies
set pitch_x 24.0
set pitch_y 14.0

# Assign the P units by row and column of the upper half
set element_at {1,1 0 1,2 5 1,3 2 1,4 7 2,1 4 2,2 1 2,3 6 2,4 3}

# Set the switch bank, tier 1 for row 2 and tier 2 for row 1
# Every unit's stub and strap together run 46.0 um, so the straps of both rows continue past their landing.
set tier_base {1 43.0 2 62.0}
set strap_offset {1 10.0 2 8.0}
set strap_end {1 53.0 2 69.0}
set bus_level {VREFP 0.0 VREFN 1.2 SUM 2.4 VCMI 3.6 PH1E 12.0 PH2E 13.2 VDD 15.6}
set riser {SUM -72.0 VREFP -73.4 VREFN -74.8 VCMI -76.2 PH1E -77.6 PH2E -79.0 VDD -80.4}
set bus_left -82.5
set bus_right 82.5
set sum_end 40.0

# Set the shields: a line down every strap channel, metal 3 under the bus crossings and metal 5 on top
set channel_x {-48.0 -24.0 0.0 24.0 48.0}
set channel_end 70.0
set gap_end 67.2
set band {-0.6 4.2}
set band_x 48.4
set climb_y 41.5
set plate {-70.0 -80.5 70.0 80.5}

# Generate the kit devices
set unit_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
set nfet_small [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1.5 l 0.15 guard 0 botc 0]
set nfet_large [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 3 l 0.15 guard 0 botc 0]
set pfet_ref [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 0.15 guard 0 botc 0]

# Coordinates are in um from the array centre. The lower half is the upper half turned by
# 180 degrees, so each element's N unit is point-symmetric to its P unit; only its switches are mirrored instead.
load dac_array
set half 1

# Paint a rectangle in the current half
proc rect {layer x1 y1 x2 y2} {
    global half
    if {$half < 0} {
        lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw a via with its two landing pads
proc via {cut lower upper x y {pad 0.4}} {
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Place a cell by its origin in the current half, turned or mirrored there
proc place {cell x y {flip 180}} {
    global half
    if {$half < 0} {
        set x [expr {-$x}]
        set y [expr {-$y}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell $flip child 0 0 parent ${x}um ${y}um
    } else {
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
}

# Label a net on one layer, as a port when asked
proc tag {name layer x y {port 0}} {
    global half
    if {$half < 0} {
        set x [expr {-$x}]
        set y [expr {-$y}]
    }
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    if {$port} { port make }
}

# Draw one switch: gate up to its line, drain down to the jog, source down to its bus
# The kit cell puts its diffusion shift below the origin and its gate contact gate_offset above the diffusion.
# The lower half mirrors each switch rather than turning it, so its drain stays on the right as in the upper half.
proc switch {cell width shift gate_offset x base gate_y source_y jog_y} {
    global half
    place $cell $x [expr {$base + $width / 2.0 + $shift}] v
    set gate [expr {$base + $width + $gate_offset}]
    rect m1 [expr {$x - 0.2}] [expr {$gate - 0.1}] [expr {$x + 0.2}] [expr {$gate_y + 0.3}]
    via via1 m1 m2 $x $gate_y 0.3
    set inner [expr {$x + 0.105 * $half}]
    set outer [expr {$x + 0.7 * $half}]
    rect m1 [expr {min($inner, $outer)}] [expr {$jog_y - 0.3}] [expr {max($inner, $outer)}] [expr {$base + 0.5}]
    via via1 m1 m2 [expr {$x + 0.4 * $half}] $jog_y 0.3
    set inner [expr {$x - 0.105 * $half}]
    set outer [expr {$x - 0.7 * $half}]
    rect m1 [expr {min($inner, $outer)}] [expr {$source_y - 0.3}] [expr {max($inner, $outer)}] [expr {$base + 0.5}]
    via via1 m1 m2 [expr {$x - 0.4 * $half}] $source_y 0.3
}

# Draw the dummy ring and the 16 units, each half as the other turned
foreach half {1 -1} {
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set x [expr {($column - 2.5) * $pitch_x}]
            set y [expr {(2.5 - $row) * $pitch_y}]
            place $unit_cap $x $y
            if {$row == 0 || $column == 0 || $column == 5} {
                # short the dummy and tie it to the VSS grid
                # The via2 sits beside the MIM cap, since via2 may not lie under capm.
                rect m4 [expr {$x + 4.5}] [expr {$y - 5.3}] [expr {$x + 6.0}] [expr {$y + 5.3}]
                rect m2 [expr {$x - 1.0}] [expr {$y - 0.6}] [expr {$x + 6.0}] [expr {$y + 0.6}]
                rect via2 [expr {$x + 5.3}] [expr {$y - 0.3}] [expr {$x + 5.9}] [expr {$y + 0.3}]
            }
        }
    }
}
set half 1
rect m2 $bus_left 34.5 60.5 35.5
rect m2 $bus_left -35.5 60.5 -34.5
rect m2 -60.5 -35.5 -59.5 35.5
rect m2 59.5 -35.5 60.5 35.5

# Draw the straps and switches of each half
foreach half {1 -1} {
    if {$half > 0} {
        set side p
        set sum SUMN
        set refp_gate SELPB
        set refn_gate SELN
    } else {
        set side n
        set sum SUMP
        set refp_gate SELNB
        set refn_gate SELP
    }

    foreach row {1 2} {
        set tier [expr {3 - $row}]
        set base [dict get $tier_base $tier]
        set offset [dict get $strap_offset $tier]
        set y [expr {(2.5 - $row) * $pitch_y}]
        set jog [expr {$base + 5.0}]
        set end [dict get $strap_end $tier]

        for {set column 1} {$column <= 4} {incr column} {
            set element [dict get $element_at $row,$column]
            set x [expr {($column - 2.5) * $pitch_x}]
            set top_x [expr {$x - $offset}]
            set bottom_x [expr {$x + $offset}]

            # run the top plate on metal 4 and the bottom plate on metal 3, from the top edge of the unit
            # The stubs leave at the top edge so that no strap runs beside its own unit. The bottom plate climbs
            # to metal 4 below the switches, so the metal 3 band can shield it from the buses.
            set stub_y [expr {$y + 4.8}]
            rect m4 [expr {$top_x - 0.4}] [expr {$stub_y - 0.4}] [expr {$x - 6.0}] [expr {$stub_y + 0.4}]
            rect m4 [expr {$top_x - 0.4}] [expr {$stub_y - 0.4}] [expr {$top_x + 0.4}] $end
            rect m3 [expr {$x + 6.4}] [expr {$stub_y - 0.4}] [expr {$bottom_x + 0.4}] [expr {$stub_y + 0.4}]
            rect m3 [expr {$bottom_x - 0.4}] [expr {$stub_y - 0.4}] [expr {$bottom_x + 0.4}] $climb_y
            via via3 m3 m4 $bottom_x $climb_y
            rect m4 [expr {$bottom_x - 0.4}] $climb_y [expr {$bottom_x + 0.4}] $end
            foreach strap [list $top_x $bottom_x] {
                via via3 m3 m4 $strap $jog
                via via2 m2 m3 $strap $jog
            }
            tag top_$side$element m4 $top_x [expr {$y + 8.0}]
            tag bot_$side$element m3 $bottom_x [expr {$y + 8.0}]

            # jog to the drains
            rect m2 [expr {$top_x - 0.25}] [expr {$jog - 0.25}] [expr {$x - 1.2}] [expr {$jog + 0.25}]
            rect m2 [expr {$x + 0.75}] [expr {$jog - 0.25}] [expr {$bottom_x + 0.25}] [expr {$jog + 0.25}]

            # draw the top-plate and reference switches
            set device [expr {$base + 6.5}]
            # The summing switch sits outermost, so no bottom-plate drain of the mirrored half faces its source.
            switch $nfet_large 3.0 0.155 0.275 [expr {$x - 5.0}] $device [expr {$base + 13.2}] [expr {$base + 2.4}] $jog
            switch $nfet_small 1.5 0.155 0.275 [expr {$x - 2.0}] $device [expr {$base + 12.0}] [expr {$base + 3.6}] $jog
            switch $nfet_small 1.5 0.155 0.275 [expr {$x + 1.5}] $device [expr {$base + 14.4}] [expr {$base + 1.2}] $jog
            switch $pfet_ref 4.0 0.18 0.32 [expr {$x + 4.5}] $device [expr {$base + 14.4}] $base $jog
            tag $refn_gate$element m2 [expr {$x + 1.5}] [expr {$base + 14.4}] 1
            tag $refp_gate$element m2 [expr {$x + 4.5}] [expr {$base + 14.4}] 1

            # ground a metal 1 line between neighbouring switches up to the substrate tap
            foreach between {-3.5 -0.25 3.0} {
                set line [expr {$x + $between}]
                rect m1 [expr {$line - 0.15}] [expr {$base + 4.0}] [expr {$line + 0.15}] [expr {$base + 16.8}]
            }

            # tap the reference PMOS well
            rect nwell [expr {$x + 3.5}] [expr {$base + 6.0}] [expr {$x + 6.7}] [expr {$base + 11.2}]
            rect nsc [expr {$x + 5.75}] [expr {$base + 6.5}] [expr {$x + 6.25}] [expr {$base + 10.5}]
            rect viali [expr {$x + 5.75}] [expr {$base + 7.0}] [expr {$x + 6.25}] [expr {$base + 10.0}]
            rect m1 [expr {$x + 5.7}] [expr {$base + 6.5}] [expr {$x + 6.3}] [expr {$base + 16.0}]
            via via1 m1 m2 [expr {$x + 6.0}] [expr {$base + 15.6}] 0.3
        }

        # run the tier's buses and substrate tap, the summing bus from its riser only
        foreach level {0.0 1.2 2.4 3.6 12.0 13.2 15.6} {
            set bus [expr {$base + $level}]
            set left $bus_left
            set right $bus_right
            if {$level == 2.4} {
                set left [expr {[dict get $riser SUM] - 0.4}]
                set right $sum_end
            }
            rect m2 $left [expr {$bus - 0.25}] $right [expr {$bus + 0.25}]
        }

        # shield the strap crossings with a grounded band on metal 3
        rect m3 -$band_x [expr {$base + [lindex $band 0]}] $band_x [expr {$base + [lindex $band 1]}]
        set tap [expr {$base + 16.8}]
        rect psc -70.0 [expr {$tap - 0.25}] 70.0 [expr {$tap + 0.25}]
        rect viali -70.0 [expr {$tap - 0.25}] 70.0 [expr {$tap + 0.25}]
        rect m1 $bus_left [expr {$tap - 0.3}] $bus_right [expr {$tap + 0.3}]
    }
}
set half 1

# Join the buses of both halves on the left side, and each summing bus on its own riser
# The summing risers lie innermost, so no riser crosses a summing bus, and the lower one is the image of the upper.
set low [expr {-[dict get $tier_base 2] - 17.0}]
set high [expr {[dict get $tier_base 2] + 17.0}]
foreach {name x} $riser {
    set level [dict get $bus_level $name]
    if {$name eq "SUM"} {
        foreach half {1 -1} {
            rect m3 [expr {$x - 0.3}] [expr {[dict get $tier_base 1] + $level - 0.4}] [expr {$x + 0.3}] [expr {[dict get $tier_base 2] + $level + 0.4}]
            foreach tier {1 2} {
                via via2 m2 m3 $x [expr {[dict get $tier_base $tier] + $level}]
            }
        }
        set half 1
        continue
    }
    rect m3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    foreach tier {1 2} {
        set bus [expr {[dict get $tier_base $tier] + $level}]
        via via2 m2 m3 $x $bus
        via via2 m2 m3 $x -$bus
    }
}

# Join VSS, the tap strips on metal 1 and the dummy grid on metal 2
set x -81.8
rect m3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
foreach tier {1 2} {
    set tap [expr {[dict get $tier_base $tier] + 16.8}]
    foreach y [list $tap [expr {-$tap}]] {
        via via1 m1 m2 $x $y 0.3
        via via2 m2 m3 $x $y
    }
}
via via2 m2 m3 $x 35.0
via via2 m2 m3 $x -35.0

# Ground the image of the VREFP riser beside SUMP, so both summing risers have the same neighbours
set x [expr {-[dict get $riser VREFP]}]
rect m3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] 0.0
foreach tier {1 2} {
    set tap [expr {-[dict get $tier_base $tier] - 16.8}]
    via via1 m1 m2 $x $tap 0.3
    via via2 m2 m3 $x $tap
}

# Ground a shield line down every strap channel, on metal 3 and metal 4, and the metal 5 plate over them
set half 1
foreach x $channel_x {
    rect m3 [expr {$x - 0.4}] -$channel_end [expr {$x + 0.4}] $channel_end
    rect m4 [expr {$x - 0.4}] -$channel_end [expr {$x + 0.4}] $channel_end
    foreach y {-35.0 35.0} {
        via via2 m2 m3 $x $y
    }
    foreach base [dict values $tier_base] {
        via via2 m2 m3 $x [expr {$base + 5.0}]
        via via2 m2 m3 $x [expr {-$base - 5.0}]
    }
    foreach y {-60.0 -28.0 0.0 28.0 60.0} {
        via via3 m3 m4 $x $y
        rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
}
rect m5 {*}$plate

# Ground a metal 4 line in each gap between unit rows, broken where a top-plate strap passes
set row_two [dict get $strap_offset 1]
set row_one [dict get $strap_offset 2]
foreach half {1 -1} {
    foreach {y straps} [list 0.0 {} 14.0 [list $row_two] 28.0 [list $row_two $row_one]] {
        set left -$gap_end
        for {set column 1} {$column <= 4 && [llength $straps]} {incr column} {
            set x [expr {($column - 2.5) * $pitch_x}]
            rect m4 $left [expr {$y - 0.9}] [expr {$x - [lindex $straps 0] - 0.8}] [expr {$y + 0.9}]
            set left [expr {$x - [lindex $straps end] + 0.8}]
        }
        rect m4 $left [expr {$y - 0.9}] $gap_end [expr {$y + 0.9}]
    }

    # shield each row 1 unit from the row 2 strap that passes it, on metal 3 as far from the MIM as capm.11 allows
    for {set column 1} {$column <= 4} {incr column} {
        set x [expr {($column - 2.5) * $pitch_x - 7.8}]
        rect m3 [expr {$x - 0.2}] 13.5 [expr {$x + 0.2}] 28.5
        rect via3 [expr {$x - 0.16}] 13.84 [expr {$x + 0.16}] 14.16
    }
}
set half 1

# Label the ports
foreach {name x} $riser {
    set level [expr {[dict get $tier_base 1] + [dict get $bus_level $name]}]
    if {$name eq "SUM"} {
        tag SUMN m3 $x $level 1
        set half -1
        tag SUMP m3 $x $level 1
        set half 1
    } else {
        tag $name m3 $x $level 1
    }
}
tag VSS m3 -81.8 0.0 1

# Write the layout
select top cell
puts "dac_array: bounding box [box values]"
gds write $out
puts "dac_array: wrote $out"
quit -noprompt
