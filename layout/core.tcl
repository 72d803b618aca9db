set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {common ring bank_array known_load tap_buffer sampler} {
    source [file join $root layout $script.tcl]
}

namespace eval core_layout {
    namespace import ::layout::um ::layout::snap
    variable cells
    variable places

    variable order {vdut vref avss en_dut en_ref en_tap trim3 trim2 trim1 trim0 tload q dut_tap ref_tap}

    # rail and riser widths, clearances
    variable strap 0.8
    variable riser 1.0
    variable margin 1.0
    variable clear 0.52
    variable sampler_clear 0.625
    variable buffer_clear 2.0
    variable top_band 0.7
    variable signal 0.2
    variable column 0.3

    proc rect {layer x1 y1 x2 y2} {
        box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
            [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
        paint $layer
    }

    proc hwire {layer y x1 x2 {width ""}} {
        variable signal
        if {$width eq ""} {
            set width $signal
        }
        set half [expr {$width / 2.0}]
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
    }

    proc vwire {layer x y1 y2 {width ""}} {
        variable signal
        if {$width eq ""} {
            set width $signal
        }
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    }

    proc via1 {x y} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {x y} {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
        rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    proc pin {name layer x1 y1 x2 y2 class use} {
        variable order
        rect $layer $x1 $y1 $x2 $y2
        label $name center $layer
        port make [expr {[lsearch -exact $order $name] + 1}]
        port class $class
        port use $use
    }

    # a probed inner net, named in the top cell
    proc tag {name layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        label $name center $layer
    }

    # size and port rectangles of a drawn block, in um from its lower left
    proc measure {cell} {
        variable cells
        load $cell
        select top cell
        lassign [box values] llx lly urx ury
        box 0 0 1um 1um
        set scale [lindex [box values] 2]
        set result [dict create width [expr {double($urx - $llx) / $scale}] \
            height [expr {double($ury - $lly) / $scale}]]
        if {$llx != 0 || $lly != 0} {
            error "cell $cell does not start at its origin"
        }
        for {set index [port first]} {$index >= 0} {set index [port $index next]} {
            set name [port $index name]
            box -1um -1um -1um -1um
            findlabel $name
            set corners {}
            foreach value [box values] {
                lappend corners [expr {double($value) / $scale}]
            }
            dict set result pins $name $corners
            if {$index == [port last]} {
                break
            }
        }
        select clear
        set cells($cell) $result
    }

    proc size {cell key} {
        variable cells
        return [dict get $cells($cell) $key]
    }

    # places an instance with the lower left of its outline at x y
    proc place {cell name orient x y} {
        variable cells
        variable places
        set width [size $cell width]
        set height [size $cell height]
        switch $orient {
            0 { set anchor {0 0} }
            v { set anchor [list 0 $height] }
            h { set anchor [list $width 0] }
            180 { set anchor [list $width $height] }
        }
        getcell $cell $orient child [um [lindex $anchor 0]] [um [lindex $anchor 1]] \
            parent [um $x] [um $y]
        identify $name
        select clear
        set places($name) [list $cell $orient $x $y]
    }

    # a point of an instance in top cell coordinates
    proc at {name px py} {
        variable places
        lassign $places($name) cell orient x y
        set width [size $cell width]
        set height [size $cell height]
        switch $orient {
            0 { return [list [expr {$x + $px}] [expr {$y + $py}]] }
            v { return [list [expr {$x + $px}] [expr {$y + $height - $py}]] }
            h { return [list [expr {$x + $width - $px}] [expr {$y + $py}]] }
            180 { return [list [expr {$x + $width - $px}] [expr {$y + $height - $py}]] }
        }
    }

    # port rectangle of an instance: x1 y1 x2 y2 in top cell coordinates
    proc port_box {name port} {
        variable places
        variable cells
        set cell [lindex $places($name) 0]
        lassign [dict get $cells($cell) pins $port] x1 y1 x2 y2
        lassign [at $name $x1 $y1] ax ay
        lassign [at $name $x2 $y2] bx by
        return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
            [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
    }

    proc port_center {name port} {
        lassign [port_box $name $port] x1 y1 x2 y2
        return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }

    # pin offsets along a block's edge, in its own coordinates
    proc pin_x {cell port} {
        variable cells
        lassign [dict get $cells($cell) pins $port] x1 y1 x2 y2
        return [expr {($x1 + $x2) / 2.0}]
    }

    # the floorplan relies on these pins sitting at these edges
    proc check_edges {} {
        variable cells
        foreach {cell port side} {
            ring n0 bottom ring tap top ring en_ring left ring avss bottom ring vring top
            bank_array dut_n0 top bank_array ref_n0 top bank_array vdut top bank_array vref top
            bank_array trim3 bottom bank_array trim2 bottom bank_array trim1 bottom bank_array trim0 bottom
            known_load node top known_load on bottom known_load avss bottom known_load vring top
            tap_buffer in left tap_buffer out right tap_buffer enable bottom
            tap_buffer avss bottom tap_buffer vring top
            sampler d left sampler ck right sampler q top sampler avss bottom sampler vring top
        } {
            if {![dict exists $cells($cell) pins $port]} {
                error "$cell has no port $port"
            }
            lassign [dict get $cells($cell) pins $port] x1 y1 x2 y2
            set width [size $cell width]
            set height [size $cell height]
            switch $side {
                left { set ok [expr {$x1 < 0.001}] }
                right { set ok [expr {$x2 > $width - 0.001}] }
                bottom { set ok [expr {$y1 < 0.001}] }
                top { set ok [expr {$y2 > $height - 0.001}] }
            }
            if {!$ok} {
                error "$cell port $port is not at its $side edge"
            }
        }
    }

    proc draw {} {
        variable cells
        variable strap
        variable riser
        variable margin
        variable clear
        variable sampler_clear
        variable buffer_clear
        variable top_band
        variable signal
        variable column

        foreach cell {ring bank_array known_load tap_buffer sampler} {
            measure $cell
        }
        check_edges
        load core

        set ring_width [size ring width]
        set ring_height [size ring height]
        set bank_width [size bank_array width]
        set bank_height [size bank_array height]
        set load_width [size known_load width]
        set load_height [size known_load height]
        set buffer_width [size tap_buffer width]
        set buffer_height [size tap_buffer height]
        set sampler_width [size sampler width]
        set sampler_height [size sampler height]

        # columns
        # the gap between the rings holds a supply riser each side of the sampler, and
        # the bank sits where both heavy node runs come out the same length
        set dut_x $margin
        set gap [expr {$sampler_width + 2 * ($sampler_clear + $riser + $clear)}]
        set ref_x [snap [expr {$dut_x + $ring_width + $gap}]]
        set n0_x [pin_x ring n0]
        set bank_x [snap [expr {($dut_x + $ref_x + 2 * $n0_x - [pin_x bank_array dut_n0] \
            - [pin_x bank_array ref_n0]) / 2.0}]]
        if {$bank_x < $margin} {
            error "bank_array does not fit under the rings"
        }
        set axis [expr {($dut_x + $ref_x + $ring_width) / 2.0}]
        set right [expr {max($ref_x + $ring_width, $bank_x + $bank_width) + $margin}]

        # rows
        set load_y $bank_height
        set ring_y [expr {$load_y + $load_height}]
        set row_y [expr {$ring_y + $ring_height}]
        set row_top [expr {$row_y + max($buffer_height, $sampler_height)}]
        set top [expr {$row_top + $top_band}]

        # instances
        place bank_array xbank 0 $bank_x 0
        place ring xdut 0 $dut_x $ring_y
        place ring xref 0 $ref_x $ring_y
        set tap_right [lindex [dict get $cells(ring) pins tap] 2]
        set dut_buffer_x [snap [expr {$dut_x + $tap_right + $buffer_clear}]]
        set ref_buffer_x [snap [expr {2 * $axis - $dut_buffer_x - $buffer_width}]]
        place tap_buffer xdut_buffer v $dut_buffer_x $row_y
        place tap_buffer xref_buffer 180 $ref_buffer_x $row_y
        set sampler_x [snap [expr {$axis - $sampler_width / 2.0}]]
        place sampler xsampler v $sampler_x $row_y

        # known loads, node pins under the heavy node runs
        set dut_bank_n0 [lindex [port_center xbank dut_n0] 0]
        set dut_ring_n0 [lindex [port_center xdut n0] 0]
        set node_x [pin_x known_load node]
        set dut_load_x [snap [expr {($dut_bank_n0 + $dut_ring_n0) / 2.0 - $node_x}]]
        set ref_load_x [snap [expr {2 * $axis - $dut_load_x - $load_width}]]
        place known_load xdut_load v $dut_load_x $load_y
        place known_load xref_load 180 $ref_load_x $load_y

        foreach {name half} {xdut_load vdut xref_load vref} {
            lassign [port_box $name vring] x1 y1 x2 y2
            lassign [port_box xbank $half] bx1 by1 bx2 by2
            if {$x1 < $bx1 || $x2 > $bx2} {
                error "$name is off the $half strap of the bank"
            }
        }

        # avss frame: outer risers, bottom and top straps, ring straps
        set outer [expr {$margin - 0.4}]
        rect metal1 0 0 $outer $row_top
        rect metal1 [expr {$right - $outer}] 0 $right $row_top
        rect metal1 0 0 [expr {$bank_x + 0.1}] $strap
        rect metal1 [expr {$bank_x + $bank_width - 0.1}] 0 $right $strap
        lassign [port_box xdut avss] x1 y1 x2 y2
        rect metal1 0 $y1 [expr {$x1 + 0.1}] $y2
        lassign [port_box xref avss] x1 y1 x2 y2
        rect metal1 [expr {$x2 - 0.1}] $y1 $right $y2
        rect metal1 0 [expr {$row_top - $strap}] $right $row_top
        foreach name {xdut_buffer xref_buffer xsampler} {
            lassign [port_box $name avss] x1 y1 x2 y2
            rect metal1 $x1 $y1 $x2 $row_top
        }

        # vdut and vref risers in the gap, from the bank strap to the ring straps
        lassign [port_box xbank vdut] x1 bank_strap x2 y2
        lassign [port_box xdut vring] x1 y1 x2 y2
        set dut_riser [expr {$x2 + $clear}]
        rect metal1 $dut_riser $bank_strap [expr {$dut_riser + $riser}] $y2
        rect metal1 [expr {$x2 - 0.1}] $y1 $dut_riser $y2
        lassign [port_box xref vring] x1 y1 x2 y2
        set ref_riser [expr {$x1 - $clear}]
        lassign [port_box xsampler vring] sx1 sy1 sx2 sy2
        rect metal1 [expr {$ref_riser - $riser}] $bank_strap $ref_riser $sy2
        rect metal1 $ref_riser $y1 [expr {$x1 + 0.1}] $y2
        rect metal1 [expr {$sx2 - 0.1}] $sy1 $ref_riser $sy2

        # the buffer wells sit 0.1 um above the ring wells, so a bridge merges them
        foreach name {xdut_buffer xref_buffer} {
            lassign [port_box $name vring] x1 y1 x2 y2
            rect nwell $x1 [expr {$row_y - 0.3}] $x2 [expr {$row_y + 0.3}]
        }

        # heavy node runs on metal3 from the bank pin over the load strap to the ring pin
        set track_y [expr {$load_y + $strap / 2.0}]
        foreach {side ring load} {dut xdut xdut_load ref xref xref_load} {
            lassign [port_box xbank ${side}_n0] x1 y1 x2 y2
            set bank_pin [expr {($x1 + $x2) / 2.0}]
            vwire metal3 $bank_pin [expr {$y2 - 0.3}] $track_y $column
            lassign [port_box $ring n0] x1 y1 x2 y2
            set ring_pin [expr {($x1 + $x2) / 2.0}]
            hwire metal3 $track_y $bank_pin $ring_pin $column
            via2 $ring_pin $track_y
            rect metal2 $x1 $track_y $x2 $y2
            set node [lindex [port_center $load node] 0]
            via2 $node $track_y
            set half [expr {$column / 2.0}]
            tag ${side}_n0 metal3 [expr {min($bank_pin, $ring_pin)}] [expr {$track_y - $half}] \
                [expr {max($bank_pin, $ring_pin)}] [expr {$track_y + $half}]
        }

        # reference load held off through its avss strap
        set y [lindex [at xref_load 0 [expr {$strap / 2.0}]] 1]
        lassign [port_center xref_load on] x
        via1 $x $y

        # ring taps into the buffers
        # the rings share one orientation, so the reference tap sits farther from its
        # buffer and the dut run doubles back to match it. The doubled run shields part
        # of its own fringe and extracted 0.17 fF short at equal length, so its loop
        # reaches 1.3 um farther, which matched both taps within 0.01 fF.
        lassign [port_box xdut tap] x1 tap_low x2 y2
        set dut_tap [expr {($x1 + $x2) / 2.0}]
        lassign [port_box xdut_buffer in] dut_in y1 x2 y2
        set in_y [expr {($y1 + $y2) / 2.0}]
        lassign [port_box xref tap] x1 y1 x2 y2
        set ref_tap [expr {($x1 + $x2) / 2.0}]
        lassign [port_box xref_buffer in] x1 y1 ref_in y2
        set extra [expr {($ref_tap - $ref_in) - ($dut_in - $dut_tap)}]
        set ref_step [snap [expr {$extra / 2.0}]]
        set dut_step [expr {$ref_step + 1.3}]
        set loop_y [snap [expr {$row_y + ($in_y - $row_y) / 4.0}]]
        set half [expr {$signal / 2.0}]
        foreach {name tap in step} [list dut_ring_tap $dut_tap $dut_in $dut_step \
                ref_ring_tap $ref_tap $ref_in $ref_step] {
            set turn [expr {$tap - $step}]
            vwire metal2 $tap $tap_low $loop_y
            hwire metal2 $loop_y $tap $turn
            vwire metal2 $turn $loop_y $in_y
            hwire metal2 $in_y $turn $in
            tag $name metal2 $turn [expr {$loop_y - $half}] $tap [expr {$loop_y + $half}]
        }

        # buffer outputs to the sampler, mirrored about the axis
        lassign [port_box xdut_buffer out] x1 y1 dut_out y2
        set out_y [expr {($y1 + $y2) / 2.0}]
        lassign [port_box xsampler d] d_x y1 x2 y2
        set d_y [expr {($y1 + $y2) / 2.0}]
        set jog [snap [expr {($dut_out + $d_x) / 2.0}]]
        set stub [expr {$jog - 1.0}]
        foreach {name sign} {dut_tap 1 ref_tap -1} {
            set out [expr {$axis + $sign * ($dut_out - $axis)}]
            set turn [expr {$axis + $sign * ($jog - $axis)}]
            set end [expr {$axis + $sign * ($d_x - $axis)}]
            set x [expr {$axis + $sign * ($stub - $axis)}]
            hwire metal2 $out_y $out $turn
            vwire metal2 $turn $out_y $d_y
            hwire metal2 $d_y $turn $end
            via2 $x $out_y
            vwire metal3 $x $out_y [expr {$top - $column / 2.0}] $column
            pin $name metal3 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top output signal
        }

        # q straight up over the sampler
        lassign [port_box xsampler q] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {$row_y - 0.5}]
        rect metal2 $x1 $y $x2 $y2
        via2 $x $y
        vwire metal3 $x $y [expr {$top - $column / 2.0}] $column
        pin q metal3 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top output signal

        # en_tap along the top edge
        set track [expr {$top - 0.15}]
        lassign [port_box xdut_buffer enable] x1 y1 x2 y2
        set dut_enable [expr {($x1 + $x2) / 2.0}]
        rect metal2 $x1 $y1 $x2 $top
        lassign [port_box xref_buffer enable] x1 y1 x2 y2
        set ref_enable [expr {($x1 + $x2) / 2.0}]
        rect metal2 $x1 $y1 $x2 $top
        hwire metal2 $track $dut_enable $ref_enable $column
        pin en_tap metal2 [expr {$axis - 0.5}] [expr {$top - 0.3}] [expr {$axis + 0.5}] $top input signal

        # ring enables: dut out the left edge, reference up the gap beside the sampler
        lassign [port_box xdut en_ring] x1 y1 x2 y2
        rect metal2 0 $y1 $x2 $y2
        pin en_dut metal2 0 $y1 0.4 $y2 input signal
        lassign [port_box xref en_ring] x1 y1 x2 y2
        set x [expr {$ref_riser - $riser / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        rect metal2 [expr {$x - 0.185}] $y1 $x2 $y2
        via2 $x $y
        vwire metal3 $x $y [expr {$top - $column / 2.0}] $column
        pin en_ref metal3 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top input signal

        # known load switch out the left edge
        lassign [port_box xdut_load on] x1 y1 x2 y2
        rect metal2 0 $y1 $x2 $y2
        pin tload metal2 0 $y1 0.4 $y2 input signal

        # supplies at the side edges
        lassign [port_box xdut vring] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        via1 [expr {$x1 + 0.35}] $y
        rect metal2 0 [expr {$y - 0.16}] [expr {$x1 + 0.35}] [expr {$y + 0.16}]
        pin vdut metal2 0 [expr {$y - 0.16}] 0.4 [expr {$y + 0.16}] inout power
        lassign [port_box xref vring] x1 y1 x2 y2
        via1 [expr {$x2 - 0.35}] $y
        rect metal2 [expr {$x2 - 0.35}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]
        pin vref metal2 [expr {$right - 0.4}] [expr {$y - 0.16}] $right [expr {$y + 0.16}] inout power
        pin avss metal1 0 0 $outer $strap inout ground

        # trim inputs at the bottom edge, over the bank pins
        foreach bit {3 2 1 0} {
            lassign [port_box xbank trim$bit] x1 y1 x2 y2
            pin trim$bit metal2 $x1 $y1 $x2 $y2 input signal
        }
    }
}

proc draw_core {{name core}} {
    select clear
    foreach block {ring bank_array known_load tap_buffer sampler} {
        draw_$block $block
    }
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
    }
    load $name
    core_layout::draw
    select clear
    return $name
}

set out [file join $root build layout]
file mkdir $out
foreach stale [glob -nocomplain -directory $out *.mag *.gds] {
    file delete $stale
}
cd $out

# an error would leave magic with a zero exit status, so it is caught here
if {[catch {
    draw_core core
    load core
    writeall force
    gds write core.gds
} message]} {
    puts stderr "layout/core.tcl: $message"
    exit 1
}
quit -noprompt
