source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval bank_array_layout {
    namespace import ::layout::um
    variable nmos sky130::sky130_fd_pr__nfet_01v8
    variable pmos sky130::sky130_fd_pr__pfet_01v8
    variable mim sky130::sky130_fd_pr__cap_mim_m3_1

    # array pitch and channel widths
    variable pitch_x 3.9
    variable pitch_y 3.0
    variable channel 3.8

    # unit column to bank and bit; a mixed column has the dut unit in row 0
    # and the reference unit in row 1
    variable column_bank {dut ref dut ref dut ref mixed mixed mixed ref dut ref dut ref dut}
    variable column_bit {3 3 3 3 2 2 1 0 1 2 2 3 3 3 3}

    # switch row, measured outward from the centre of the dummy row
    variable inner_rail {1.25 1.95}
    variable sheet_edge 1.9
    # join of bit k; the larger bits sit nearest the array, so the units of a shared lane
    # cross about as many tracks as a unit with its own lane
    variable join_y {5.65 4.65 3.65 2.65}
    variable shield_y {3.15 4.15 5.15}
    # bit 0's join lies at the edge of the band with a shield on one side only, so
    # it runs longer to carry as much wire per unit as the others (from extraction)
    variable join_extra {4.3 0 0 0}
    variable discharge_y 7.0
    variable series_y 6.75
    variable pfet_y 9.0
    variable node_track 10.45
    variable gate_track0 11.2
    variable supply_inner 15.1

    # driver strip, measured from the outer edge of the half
    # the generated pfets carry an n-well 0.92 um past their centre, and the gate
    # pads of both rows face each other in the gap, so the rows sit 1.8 um apart
    variable driver_n 1.8
    variable driver_p 3.6
    variable driver_gap 2.575
    variable driver_rail {4.65 5.45}

    variable y_base 0.0
    variable y_sign 1
    variable vias {}

    proc ty {y} {
        variable y_base
        variable y_sign
        return [expr {$y_base + $y_sign * $y}]
    }

    proc frame {base sign} {
        variable y_base
        variable y_sign
        set y_base $base
        set y_sign $sign
    }

    # rectangle in the current frame
    proc rect {layer x1 y1 x2 y2} {
        set ya [ty $y1]
        set yb [ty $y2]
        if {$ya > $yb} {
            set swap $ya
            set ya $yb
            set yb $swap
        }
        box [um $x1] [um $ya] [um $x2] [um $yb]
        paint $layer
    }

    proc square {layer x y half} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # vias are painted last, so no later wire paints over a cut
    proc via {kind x y} {
        variable vias
        lappend vias [list $kind $x [ty $y]]
    }

    proc flush_vias {} {
        variable vias
        variable y_base
        variable y_sign
        set saved [list $y_base $y_sign]
        frame 0.0 1
        foreach entry $vias {
            lassign $entry kind x y
            switch $kind {
                via1 {
                    square metal1 $x $y 0.16
                    square metal2 $x $y 0.16
                    square via1 $x $y 0.13
                }
                via2 {
                    square metal2 $x $y 0.185
                    square metal3 $x $y 0.19
                    square via2 $x $y 0.14
                }
                via3 {
                    square metal3 $x $y 0.25
                    square metal4 $x $y 0.2
                    square via3 $x $y 0.16
                }
            }
        }
        set vias {}
        frame {*}$saved
    }

    # metal4 lane down to a metal2 track
    proc landing {x y} {
        square metal3 $x $y 0.25
        via via2 $x $y
        via via3 $x $y
    }

    # generated devices, one cell per shape
    variable cells
    proc device_cell {key model args} {
        variable cells
        if {![info exists cells($key)]} {
            set cells($key) [magic::gencell_makecell $model {*}$args guard 0]
        }
        return $cells($key)
    }

    # places a device so that its local +y points along the frame
    proc place {key name x y} {
        variable cells
        variable y_sign
        set orientation [expr {$y_sign > 0 ? "0" : "v"}]
        getcell $cells($key) $orientation child 0 0 parent [um $x] [um [ty $y]]
        identify $name
    }

    proc tap_strip {diffusion contact x1 x2 y} {
        rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect locali $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
        rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    }

    proc pin {name layer x1 y1 x2 y2 index class use} {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name center $layer
        port make $index
        port class $class
        port use $use
    }

    proc column_x {k} {
        variable channel
        variable pitch_x
        return [expr {$channel + $pitch_x / 2.0 + $pitch_x * $k}]
    }

    # plate tap of a unit column, also the x of its metal4 lane
    proc slot_x {slot} {
        return [expr {[column_x [expr {$slot + 1}]] + 0.55}]
    }

    # horizontal metal2 track across the x positions it serves
    proc track {y xs {half 0.15}} {
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $half}]
    }

    # one unit's switch pair and plate discharge, plate tap at x
    proc trio {prefix x bit gate_y node_y} {
        variable join_y
        variable discharge_y
        variable series_y
        variable pfet_y
        variable inner_rail
        variable shield_y
        variable supply_inner

        set plate_y [lindex $join_y $bit]
        place discharge ${prefix}_xsd [expr {$x - 0.57}] $discharge_y
        place series_n ${prefix}_xsn [expr {$x + 0.575}] $series_y
        place series_p ${prefix}_xsp [expr {$x + 0.575}] $pfet_y

        # plate
        rect metal1 [expr {$x - 0.465}] 6.4 [expr {$x + 0.47}] 7.0
        rect metal1 [expr {$x - 0.07}] [expr {$plate_y - 0.16}] [expr {$x + 0.07}] 7.0
        rect metal1 [expr {$x + 0.24}] 7.3 [expr {$x + 0.47}] 8.2
        via via1 $x $plate_y

        # discharge source to the inner rail, tying each shield on the way
        set avss_x [expr {$x - 0.79}]
        rect metal1 [expr {$x - 0.905}] [lindex $inner_rail 0] [expr {$x - 0.675}] 6.8
        foreach y $shield_y {
            via via1 $avss_x $y
        }

        # node
        rect metal1 [expr {$x + 0.68}] 7.3 [expr {$x + 0.91}] 8.2
        rect metal1 [expr {$x + 0.68}] 7.55 [expr {$x + 1.38}] 7.85
        rect metal1 [expr {$x + 1.12}] 7.55 [expr {$x + 1.38}] [expr {$node_y + 0.16}]
        via via1 [expr {$x + 1.25}] $node_y

        # gates
        set bn_y [lindex $gate_y 0]
        set bp_y [lindex $gate_y 1]
        rect metal1 [expr {$x - 1.43}] 7.215 [expr {$x - 0.425}] 7.445
        rect metal1 [expr {$x - 1.43}] 7.215 [expr {$x - 1.17}] [expr {$bn_y + 0.16}]
        via via1 [expr {$x - 1.3}] $bn_y
        rect metal1 [expr {$x + 0.445}] 9.775 [expr {$x + 0.705}] [expr {$bn_y + 0.16}]
        via via1 [expr {$x + 0.575}] $bn_y
        rect metal1 [expr {$x + 0.43}] 6.015 [expr {$x + 1.98}] 6.245
        rect metal1 [expr {$x + 1.72}] 6.015 [expr {$x + 1.98}] [expr {$bp_y + 0.16}]
        via via1 [expr {$x + 1.85}] $bp_y

        # well and its tap
        rect nwell [expr {$x - 0.88}] 7.76 [expr {$x + 1.12}] 10.07
        rect nsubdiff [expr {$x - 0.7}] 8.6 [expr {$x - 0.2}] 9.1
        rect locali [expr {$x - 0.6}] 8.6 [expr {$x - 0.3}] 9.1
        rect nsubdiffcont [expr {$x - 0.535}] 8.765 [expr {$x - 0.365}] 8.935
        rect viali [expr {$x - 0.535}] 8.765 [expr {$x - 0.365}] 8.935
        rect metal1 [expr {$x - 0.58}] 8.6 [expr {$x - 0.32}] [expr {$supply_inner + 0.3}]
    }

    # switch row of one bank, outward from the dummy row at base
    proc switch_row {bank base sign drivers} {
        variable join_y
        variable join_extra
        variable shield_y
        variable inner_rail
        variable node_track
        variable gate_track0
        variable column_bit
        variable pitch_x
        variable channel

        frame $base $sign
        set left [column_x 0]
        set right [column_x 16]
        set width [expr {$right + $pitch_x / 2.0 + $channel}]

        # inner rail on the substrate, strapped to the plate sheet
        rect metal1 0.2 [lindex $inner_rail 0] [expr {$width - 0.2}] [lindex $inner_rail 1]
        tap_strip psubdiff psubdiffcont [expr {$left - 1.9}] [expr {$right + 1.9}] 1.6
        for {set k 0} {$k <= 16} {incr k} {
            set x [expr {[column_x $k] - 1.5}]
            via via1 $x 1.6
            via via2 $x 1.6
        }

        # plate joins at minimum width, each 2^k times the same length so every unit carries the same wire
        set center [slot_x 7]
        set unit_length [expr {([slot_x 14] - [slot_x 0] + 0.4) / 8.0}]
        for {set bit 0} {$bit < 4} {incr bit} {
            set half [expr {($unit_length * (1 << $bit) + [lindex $join_extra $bit]) / 2.0}]
            set y [lindex $join_y $bit]
            rect metal2 [expr {$center - $half}] [expr {$y - 0.07}] [expr {$center + $half}] [expr {$y + 0.07}]
        }
        foreach y $shield_y {
            rect metal2 [expr {[column_x 1] - 1.5}] [expr {$y - 0.07}] [expr {[column_x 15] + 1.5}] [expr {$y + 0.07}]
        }

        # gate tracks, bn and bp per bit
        set node_xs {}
        for {set bit 0} {$bit < 4} {incr bit} {
            set index [expr {2 * (3 - $bit)}]
            set bn_y($bit) [expr {$gate_track0 + 0.5 * $index}]
            set bp_y($bit) [expr {$gate_track0 + 0.5 * ($index + 1)}]
            set bn_xs($bit) [list [dict get $drivers bn$bit]]
            set bp_xs($bit) [list [dict get $drivers bp$bit]]
        }

        for {set slot 0} {$slot < 15} {incr slot} {
            set x [slot_x $slot]
            set bit [lindex $column_bit $slot]
            trio ${bank}_s$slot $x $bit [list $bn_y($bit) $bp_y($bit)] $node_track
            lappend bn_xs($bit) [expr {$x - 1.3}] [expr {$x + 0.575}]
            lappend bp_xs($bit) [expr {$x + 1.85}]
            lappend node_xs [expr {$x + 1.25}]
        }

        for {set bit 0} {$bit < 4} {incr bit} {
            track $bn_y($bit) $bn_xs($bit)
            track $bp_y($bit) $bp_xs($bit)
        }
        # the node track keeps clear of the gate tracks and spans the same length in both rows
        track $node_track [concat $node_xs [dict get $drivers node]] 0.1
    }

    # one inverter of the bit drivers, fingers starting right of x; returns
    # the input and output x and the x where the cell ends
    proc inverter {name x fingers} {
        variable driver_n
        variable driver_p
        variable driver_gap
        variable driver_rail

        set yn $driver_n
        set yp $driver_p
        set rail_y [expr {[tcl::mathop::+ {*}$driver_rail] / 2.0}]
        set input_x [expr {$x + 0.2}]
        set first [expr {$input_x + 0.8}]
        set last [expr {$first + 0.48 * ($fingers - 1)}]
        set center [expr {($first + $last) / 2.0}]
        place n$fingers ${name}_n $center $yn
        place p$fingers ${name}_p $center $yp

        # gate pads alternate sides finger by finger; a side strap joins the
        # inner row in the gap to the outer rows of both devices
        set evens {}
        set odds {}
        for {set i 0} {$i < $fingers} {incr i} {
            set finger [expr {$first + 0.48 * $i}]
            if {$i % 2 == 0} { lappend evens $finger } else { lappend odds $finger }
        }
        if {$fingers == 1} {
            set odds $evens
        }
        rect metal1 [expr {$input_x - 0.13}] [expr {$yn - 0.6}] [expr {$input_x + 0.13}] [expr {$yp + 0.855}]
        rect metal1 [expr {$input_x - 0.13}] [expr {$yn + 0.37}] [expr {$last + 0.145}] [expr {$yp - 0.625}]
        rect metal1 [expr {$input_x - 0.13}] [expr {$yn - 0.6}] [expr {[lindex $evens end] + 0.145}] [expr {$yn - 0.37}]
        rect metal1 [expr {$input_x - 0.13}] [expr {$yp + 0.625}] [expr {[lindex $odds end] + 0.145}] [expr {$yp + 0.855}]
        via via1 $input_x $driver_gap

        # sources to the rails, drains joined in the gap
        set drains {}
        for {set j 0} {$j <= $fingers} {incr j} {
            set column [expr {$center + 0.48 * ($j - $fingers / 2.0)}]
            if {$j % 2 == 0} {
                rect metal2 [expr {$column - 0.13}] 0.5 [expr {$column + 0.13}] $yn
                via via1 $column 0.5
                via via1 $column $yn
                rect metal2 [expr {$column - 0.13}] $yp [expr {$column + 0.13}] $rail_y
                via via1 $column $yp
                via via1 $column $rail_y
            } else {
                rect metal2 [expr {$column - 0.13}] $yn [expr {$column + 0.13}] $yp
                via via1 $column $yn
                via via1 $column $yp
                lappend drains $column
            }
        }
        set output_x [expr {$center + 0.48 * $fingers / 2.0 + 0.55}]
        rect metal2 [expr {[lindex $drains 0] - 0.13}] [expr {$driver_gap - 0.13}] [expr {$output_x + 0.13}] [expr {$driver_gap + 0.13}]
        return [list $input_x $output_x [expr {$output_x + 0.5}]]
    }

    # drivers of one bank; returns the output x of every gate net and the
    # input x of every first inverter
    proc driver_strip {bank base sign x tracks} {
        variable driver_gap
        variable driver_rail

        frame $base $sign
        set gap $driver_gap
        set start $x
        set result {}
        foreach bit {3 2 1 0} {
            set fingers [expr {1 << $bit}]
            lassign [inverter ${bank}_i$bit $x $fingers] input first_out x
            lassign [inverter ${bank}_j$bit $x $fingers] second_in second_out x

            # first output drives the second input
            rect metal2 $first_out [expr {$gap - 0.13}] [expr {$second_in + 0.13}] [expr {$gap + 0.13}]
            dict set result in$bit $input
            dict set result bn$bit $first_out
            dict set result bp$bit $second_out
            foreach {net out} [list bn$bit $first_out bp$bit $second_out] {
                set y [dict get $tracks $net]
                rect metal2 [expr {$out - 0.185}] [expr {$gap - 0.185}] [expr {$out + 0.185}] [expr {$gap + 0.185}]
                via via2 $out $gap
                rect metal3 [expr {$out - 0.17}] [expr {$gap - 0.15}] [expr {$out + 0.17}] [expr {$y + 0.15}]
                via via2 $out $y
            }
        }

        # well over the pfets, tapped under the supply rail
        set end $x
        set rail_y [expr {[tcl::mathop::+ {*}$driver_rail] / 2.0}]
        rect nwell [expr {$start + 0.3}] 2.45 $end [expr {[lindex $driver_rail 1] + 0.2}]
        tap_strip nsubdiff nsubdiffcont [expr {$start + 0.5}] [expr {$end - 0.2}] $rail_y
        return $result
    }

    proc draw {} {
        variable mim
        variable nmos
        variable pmos
        variable pitch_x
        variable pitch_y
        variable channel
        variable column_bank
        variable column_bit
        variable join_y
        variable node_track
        variable gate_track0
        variable supply_inner
        variable driver_rail
        variable driver_gap
        variable sheet_edge

        # devices
        device_cell unit $mim w 2 l 2 nx 1 ny 1 bconnect 1 tconnect 1
        device_cell discharge $nmos w 0.42 l 0.15 nf 1 topc 1 botc 0
        device_cell series_n $nmos w 1 l 0.15 nf 1 topc 0 botc 1
        device_cell series_p $pmos w 1.5 l 0.15 nf 1 topc 1 botc 0
        foreach fingers {1 2 4 8} {
            device_cell n$fingers $nmos w 0.42 l 0.15 nf $fingers
            device_cell p$fingers $pmos w 0.84 l 0.15 nf $fingers
        }

        # vertical plan: dut half below the array, reference half its mirror above
        set row0 [expr {[lindex $driver_rail 1] + $supply_inner}]
        set row3 [expr {$row0 + 3 * $pitch_y}]
        set mirror [expr {$row0 + $row3}]
        set top [expr {$mirror + 1.3}]
        set width [expr {[column_x 16] + $pitch_x / 2.0 + $channel}]
        set middle [expr {$width / 2.0}]

        # array of units ringed by dummies, bottom plates on one metal3 sheet
        frame 0.0 1
        rect metal3 [expr {[column_x 0] - 1.93}] [expr {$row0 - $sheet_edge}] [expr {[column_x 16] + 1.93}] [expr {$row3 + $sheet_edge}]
        for {set k 0} {$k <= 16} {incr k} {
            set x [column_x $k]
            for {set q 0} {$q <= 3} {incr q} {
                set y [expr {$row0 + $pitch_y * $q}]
                place unit c${k}_r$q $x $y
                if {$k == 0 || $k == 16 || $q == 0 || $q == 3} {
                    # dummy top plate to the nearest bottom-plate strip
                    if {$k == 0} {
                        rect metal4 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 1.6}] [expr {$y + 0.2}]
                    } else {
                        rect metal4 [expr {$x - 2.1}] [expr {$y - 0.2}] [expr {$x - 1.4}] [expr {$y + 0.2}]
                    }
                } else {
                    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.7}] [expr {$y + 0.2}]
                }
            }
        }

        # metal4 lanes from the plates to the joins of their row; a lane shared by
        # two units runs on past the far one, so each unit carries the same lane
        set row1 [expr {$row0 + $pitch_y}]
        set row2 [expr {$row0 + 2 * $pitch_y}]
        for {set c 0} {$c < 15} {incr c} {
            set x [slot_x $c]
            set depth [lindex $join_y [lindex $column_bit $c]]
            set dut_end [expr {$row0 - $depth}]
            set ref_end [expr {$row3 + $depth}]
            switch [lindex $column_bank $c] {
                dut {
                    rect metal4 [expr {$x - 0.15}] $dut_end [expr {$x + 0.15}] [expr {$row2 + 2.1}]
                    landing $x $dut_end
                }
                ref {
                    rect metal4 [expr {$x - 0.15}] [expr {$row1 - 2.1}] [expr {$x + 0.15}] $ref_end
                    landing $x $ref_end
                }
                mixed {
                    rect metal4 [expr {$x - 0.15}] $dut_end [expr {$x + 0.15}] [expr {$row1 + 0.2}]
                    landing $x $dut_end
                    rect metal4 [expr {$x - 0.15}] [expr {$row2 - 0.2}] [expr {$x + 0.15}] $ref_end
                    landing $x $ref_end
                }
            }
        }

        # gate track of every driver net, outward from the dummy row
        set tracks {}
        for {set bit 0} {$bit < 4} {incr bit} {
            set index [expr {2 * (3 - $bit)}]
            dict set tracks bn$bit [expr {$row0 - $gate_track0 - 0.5 * $index}]
            dict set tracks bp$bit [expr {$row0 - $gate_track0 - 0.5 * ($index + 1)}]
        }

        # drivers under the dut row, mirrored over the reference row
        set drivers_width 0.0
        foreach fingers {1 2 4 8} {
            set drivers_width [expr {$drivers_width + 2 * (1.81 + 0.48 * $fingers)}]
        }
        set drivers_x [expr {[slot_x 7] - $drivers_width / 2.0}]
        set dut_drivers [driver_strip dut 0.0 1 $drivers_x $tracks]
        set ref_drivers [driver_strip ref $mirror -1 $drivers_x $tracks]

        # switch rows
        set dut_node_x 1.35
        set ref_node_x [expr {$width - $dut_node_x}]
        set node_far [expr {[slot_x 14] + 1.25}]
        dict set dut_drivers node [list $dut_node_x $node_far]
        dict set ref_drivers node [list $ref_node_x [expr {$width - $node_far}]]
        switch_row dut $row0 -1 $dut_drivers
        switch_row ref $row3 1 $ref_drivers

        # supply rails between driver strip and switch row
        frame 0.0 1
        set rail_low [lindex $driver_rail 0]
        set rail_high [lindex $driver_rail 1]
        rect metal1 2.1 $rail_low [expr {[column_x 16] + 1.0}] $rail_high
        rect metal1 [expr {[column_x 0] - 1.0}] [expr {$mirror - $rail_high}] [expr {$width - 2.1}] [expr {$mirror - $rail_low}]

        # avss strap along the bottom, the reference strip's avss rail at the top
        rect metal1 0 0 $width 1.0
        tap_strip psubdiff psubdiffcont 0.5 [expr {$width - 0.5}] 0.5
        rect metal1 0 [expr {$mirror - 1.0}] $width $mirror
        frame $mirror -1
        tap_strip psubdiff psubdiffcont 0.5 [expr {$width - 0.5}] 0.5
        frame 0.0 1

        # side spines join every avss rail
        rect metal1 0.2 0 0.8 $mirror
        rect metal1 [expr {$width - 0.8}] 0 [expr {$width - 0.2}] $mirror

        # supply strap: vdut over the left half, vref over the right half
        set strap_low [expr {$mirror + 0.3}]
        rect metal1 0 $strap_low [expr {$middle - 0.15}] $top
        rect metal1 [expr {$middle + 0.15}] $strap_low $width $top
        set strap_y [expr {$strap_low + 0.5}]
        # supply risers, each the full height so both node risers see the same neighbour
        set rail_y [expr {($rail_low + $rail_high) / 2.0}]
        set ref_rail_y [expr {$mirror - $rail_y}]
        foreach x [list 2.35 [expr {$width - 2.35}]] {
            rect metal3 [expr {$x - 0.25}] [expr {$rail_y - 0.2}] [expr {$x + 0.25}] [expr {$strap_y + 0.2}]
            via via1 $x $strap_y
            via via2 $x $strap_y
        }
        via via1 2.35 $rail_y
        via via2 2.35 $rail_y
        via via1 [expr {$width - 2.35}] $ref_rail_y
        via via2 [expr {$width - 2.35}] $ref_rail_y

        # node risers; both span the same height so both nodes carry the same wire
        set dut_node_y [expr {$row0 - $node_track}]
        set ref_node_y [expr {$row3 + $node_track}]
        rect metal3 [expr {$dut_node_x - 0.15}] [expr {$dut_node_y - 0.2}] [expr {$dut_node_x + 0.15}] $top
        via via2 $dut_node_x $dut_node_y
        rect metal3 [expr {$ref_node_x - 0.15}] [expr {$dut_node_y - 0.2}] [expr {$ref_node_x + 0.15}] $top
        via via2 $ref_node_x $ref_node_y

        # inputs of the dut drivers at the bottom edge, reference bits tied at 1100
        foreach bit {3 2 1 0} {
            set x [dict get $dut_drivers in$bit]
            rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$driver_gap + 0.13}]
            set x [dict get $ref_drivers in$bit]
            frame $mirror -1
            if {$bit >= 2} {
                rect metal2 [expr {$x - 0.13}] [expr {$driver_gap - 0.13}] [expr {$x + 0.13}] $rail_y
                via via1 $x $rail_y
            } else {
                rect metal2 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$driver_gap + 0.13}]
                via via1 $x 0.5
            }
            frame 0.0 1
        }

        flush_vias

        # ports
        pin dut_n0 metal3 [expr {$dut_node_x - 0.15}] [expr {$top - 0.6}] [expr {$dut_node_x + 0.15}] $top 1 inout signal
        pin ref_n0 metal3 [expr {$ref_node_x - 0.15}] [expr {$top - 0.6}] [expr {$ref_node_x + 0.15}] $top 2 inout signal
        pin avss metal1 0 0 1.0 1.0 3 inout ground
        pin vdut metal1 0 $strap_low [expr {$middle - 0.15}] $top 4 inout power
        pin vref metal1 [expr {$middle + 0.15}] $strap_low $width $top 5 inout power
        set index 6
        foreach bit {3 2 1 0} {
            set x [dict get $dut_drivers in$bit]
            pin trim$bit metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.32 $index input signal
            incr index
        }
    }
}

proc draw_bank_array {{name bank_array}} {
    layout::redraw $name bank_array_layout::draw
}
