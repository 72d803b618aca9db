source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ring_layout {
    variable nmos sky130::sky130_fd_pr__nfet_01v8
    variable pmos sky130::sky130_fd_pr__pfet_01v8

    proc rect {layer x1 y1 x2 y2} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        paint $layer
    }

    proc device {model name x y args} {
        set cell [magic::gencell_makecell $model {*}$args guard 0]
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        identify $name
    }

    proc mcon {x y} {
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # via1 with its metal1 and metal2 landings
    proc via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    # source and drain column i of a generated multi-finger device
    proc column {center i} {
        return [expr {$center - 1.92 + 0.48 * $i}]
    }

    proc tap_strip {diffusion contact x1 x2 y} {
        rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect locali [expr {$x1 + 0.04}] [expr {$y - 0.1}] [expr {$x2 - 0.04}] [expr {$y + 0.1}]
        rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    }

    proc pin {name layer x1 y1 x2 y2 index class use} {
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name center $layer
        port make $index
        port class $class
        port use $use
    }

    proc draw {} {
        variable nmos
        variable pmos

        # rows
        # the generated pfets carry their own n-well 0.31 um past the diffusion,
        # so the light pfet row starts 0.65 um above the light nfet row
        set strap 1.0
        set top 13.5
        set strap_low [expr {$top - $strap}]
        set light_n_top 4.05
        set light_p_bottom 4.70
        set nand_n 4.75
        set nand_p 3.25
        set wide_n_bottom 1.55
        set wide_n_top [expr {$wide_n_bottom + $nand_n}]
        set wide_p_bottom [expr {$wide_n_top + 1.135}]
        set well_low [expr {$light_p_bottom - 0.18}]
        set well_high [expr {$wide_n_top + 0.45}]
        set gate_y [expr {$light_n_top + 0.275}]
        set wide_gate_y [expr {$wide_n_top + 0.275}]

        # columns
        set release_x 1.2
        set buffer_x 2.55
        set s10_x [expr {$buffer_x + 1.3}]
        set foot_x [expr {$s10_x + 2.35}]
        set release_spine_x [expr {$foot_x + 2.365}]
        set head_x [expr {$release_spine_x + 2.365}]
        set keeper_x [expr {$release_spine_x + 0.7}]
        # the n0 drop clears the nm via on the last column of xna1
        set jog_x [expr {$head_x + 2.435}]
        set first_x [expr {$head_x + 3.3}]
        set pitch 1.45
        set last_x [expr {$first_x + 9 * $pitch}]
        set width [expr {$last_x + 1.4}]

        # release buffer
        device $nmos xbn1 $release_x [expr {$light_n_top - 0.345}] \
            w 1 l 0.15 nf 1 topc 1 botc 0 viagate 0
        device $pmos xbp1 $release_x [expr {$light_p_bottom + 1.0}] \
            w 2 l 0.15 nf 1 topc 0 botc 0
        device $nmos xbn2 $buffer_x [expr {$wide_n_top - 1.845}] \
            w 4 l 0.15 nf 1 topc 1 botc 0 viagate 0
        device $pmos xbp2 [expr {$buffer_x + 0.4}] [expr {$wide_p_bottom + 2.0}] \
            w 4 l 0.15 nf 2 viagate 0

        # nand2
        # 0.15 um fingers take their gate contacts at top and bottom in turn, so each
        # device gets a local interconnect bar along both pad rows, tied at the side
        set nand_n_y [expr {$wide_n_bottom + $nand_n / 2.0}]
        device $nmos xna2 $foot_x $nand_n_y w $nand_n l 0.15 nf 8 viagate 0
        device $nmos xna1 $head_x $nand_n_y w $nand_n l 0.15 nf 8 viagate 0
        device $pmos xpa2 $foot_x [expr {$wide_p_bottom + $nand_p / 2.0}] \
            w $nand_p l 0.15 nf 8 viagate 0
        device $pmos xpa1 $keeper_x [expr {$wide_p_bottom + 0.82}] \
            w 2 l 0.15 nf 1 topc 0 botc 1 viagate 0

        # light stages
        for {set k 1} {$k <= 10} {incr k} {
            set x [expr {$first_x + ($k - 1) * $pitch}]
            device $nmos xn$k $x [expr {$light_n_top - 0.795}] \
                w 1.9 l 0.525 nf 1 topc 1 botc 0 viagate 0
            device $pmos xp$k $x [expr {$light_p_bottom + 3.8}] \
                w 7.6 l 0.525 nf 1 topc 0 botc 0
        }

        # supply straps, taps and well
        rect metal1 0 0 $width $strap
        rect metal1 0 $strap_low $width $top
        tap_strip psubdiff psubdiffcont 0.4 [expr {$width - 0.4}] 0.5
        set well_left 0.65
        set well_right [expr {$width - 0.65}]
        set step_left [expr {$release_x + 0.6}]
        set step_right [expr {$first_x - 0.735}]
        set well_top [expr {$top - 0.1}]
        rect nwell $well_left $well_low $step_left $well_top
        rect nwell $step_left $well_high $step_right $well_top
        rect nwell $step_right $well_low $well_right $well_top
        tap_strip nsubdiff nsubdiffcont [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] \
            [expr {$top - 0.5}]

        # supply columns
        foreach x [list $release_x $buffer_x] bottom [list [expr {$light_n_top - 1.0}] [expr {$wide_n_top - 4.0}]] {
            rect metal1 [expr {$x - 0.335}] [expr {$strap - 0.1}] [expr {$x - 0.105}] [expr {$bottom + 0.05}]
        }
        rect metal1 [expr {$release_x - 0.335}] [expr {$light_p_bottom + 1.95}] \
            [expr {$release_x - 0.105}] [expr {$strap_low + 0.1}]
        foreach offset {-0.595 0.365} {
            set x [expr {$buffer_x + 0.4 + $offset}]
            rect metal1 $x [expr {$wide_p_bottom + 3.95}] [expr {$x + 0.23}] [expr {$strap_low + 0.1}]
        }
        for {set i 0} {$i <= 8} {incr i 2} {
            set x [column $foot_x $i]
            rect metal1 [expr {$x - 0.115}] [expr {$strap - 0.1}] [expr {$x + 0.115}] [expr {$wide_n_bottom + 0.05}]
            rect metal1 [expr {$x - 0.115}] [expr {$wide_p_bottom + $nand_p - 0.05}] [expr {$x + 0.115}] [expr {$strap_low + 0.1}]
        }
        rect metal1 [expr {$keeper_x - 0.335}] [expr {$wide_p_bottom + 1.95}] \
            [expr {$keeper_x - 0.105}] [expr {$strap_low + 0.1}]
        for {set k 1} {$k <= 10} {incr k} {
            set x [expr {$first_x + ($k - 1) * $pitch}]
            rect metal1 [expr {$x - 0.525}] [expr {$strap - 0.1}] [expr {$x - 0.295}] [expr {$light_n_top - 1.85}]
            rect metal1 [expr {$x - 0.525}] [expr {$light_p_bottom + 7.55}] [expr {$x - 0.295}] [expr {$strap_low + 0.1}]
        }

        # en_ring into the first buffer
        set pin_x 0.21
        via1 $pin_x $gate_y
        rect metal1 [expr {$pin_x - 0.16}] [expr {$gate_y - 0.115}] [expr {$release_x + 0.145}] [expr {$gate_y + 0.115}]
        rect metal2 0 [expr {$gate_y - 0.2}] [expr {$pin_x + 0.16}] [expr {$gate_y + 0.2}]
        rect poly [expr {$release_x - 0.075}] [expr {$light_n_top + 0.3}] [expr {$release_x + 0.075}] $light_p_bottom
        mcon $release_x $gate_y

        # release_n
        rect metal1 [expr {$release_x + 0.285}] [expr {$light_n_top - 0.2}] \
            [expr {$release_x + 0.515}] [expr {$wide_gate_y + 0.115}]
        rect metal1 [expr {$release_x + 0.105}] [expr {$wide_gate_y - 0.115}] \
            [expr {$buffer_x + 0.145}] [expr {$wide_gate_y + 0.115}]
        mcon $buffer_x $wide_gate_y
        # the second xbp2 finger is contacted at the top only, so a poly bar ties it
        # to the first finger below the diffusion
        rect poly [expr {$buffer_x - 0.005}] [expr {$wide_n_top + 0.35}] \
            [expr {$buffer_x + 0.165}] [expr {$wide_p_bottom - 0.385}]
        rect poly [expr {$buffer_x + 0.085}] [expr {$wide_p_bottom - 0.485}] \
            [expr {$buffer_x + 0.715}] [expr {$wide_p_bottom - 0.335}]
        rect poly [expr {$buffer_x + 0.565}] [expr {$wide_p_bottom - 0.485}] \
            [expr {$buffer_x + 0.715}] $wide_p_bottom

        # release
        set release_y [expr {$wide_p_bottom + 0.315}]
        rect metal1 [expr {$buffer_x + 0.285}] [expr {$wide_n_top - 0.2}] \
            [expr {$buffer_x + 0.515}] [expr {$wide_p_bottom + 0.2}]
        via1 [expr {$buffer_x + 0.4}] $release_y
        rect metal2 [expr {$buffer_x + 0.24}] [expr {$release_y - 0.16}] \
            [expr {$release_spine_x + 0.16}] [expr {$release_y + 0.16}]
        via1 $release_spine_x $release_y
        mcon $release_spine_x $release_y
        rect locali [expr {$release_spine_x - 0.085}] [expr {$wide_n_bottom - 0.36}] \
            [expr {$release_spine_x + 0.085}] [expr {$release_y + 0.1}]
        rect locali [expr {$release_spine_x - 0.085}] [expr {$wide_n_bottom - 0.36}] \
            [expr {$head_x + 1.365}] [expr {$wide_n_bottom - 0.19}]
        rect locali [expr {$release_spine_x - 0.085}] [expr {$wide_n_top + 0.19}] \
            [expr {$head_x + 1.845}] [expr {$wide_n_top + 0.36}]
        rect locali [expr {$release_spine_x - 0.085}] [expr {$wide_p_bottom - 0.405}] \
            [expr {$keeper_x + 0.165}] [expr {$wide_p_bottom - 0.235}]

        # s10 spine
        set return_y 11.06
        set spine_top [expr {max($return_y, $wide_p_bottom + $nand_p + 0.32) + 0.16}]
        rect metal1 [expr {$s10_x - 0.16}] [expr {$wide_n_bottom - 0.39}] \
            [expr {$s10_x + 0.16}] $spine_top
        foreach {y right} [list \
                [expr {$wide_n_bottom - 0.275}] [expr {$foot_x + 1.365}] \
                [expr {$wide_n_top + 0.275}] [expr {$foot_x + 1.845}] \
                [expr {$wide_p_bottom - 0.32}] [expr {$foot_x + 1.365}] \
                [expr {$wide_p_bottom + $nand_p + 0.32}] [expr {$foot_x + 1.845}]] {
            rect locali [expr {$s10_x - 0.085}] [expr {$y - 0.085}] $right [expr {$y + 0.085}]
            mcon $s10_x $y
        }
        via1 $s10_x $return_y
        set last_drain [expr {$last_x + 0.41}]
        via1 $last_drain $return_y
        rect metal2 [expr {$s10_x - 0.16}] [expr {$return_y - 0.16}] \
            [expr {$last_drain + 0.16}] [expr {$return_y + 0.16}]

        # nm
        set nm_y 3.4
        for {set i 1} {$i <= 7} {incr i 2} {
            via1 [column $foot_x $i] $nm_y
        }
        for {set i 0} {$i <= 8} {incr i 2} {
            via1 [column $head_x $i] $nm_y
        }
        rect metal2 [expr {[column $foot_x 1] - 0.16}] [expr {$nm_y - 0.16}] \
            [expr {[column $head_x 8] + 0.16}] [expr {$nm_y + 0.16}]

        # n0
        set n0_low [expr {$wide_n_top + 0.14}]
        set n0_high [expr {$n0_low + 0.3}]
        rect metal1 [expr {[column $foot_x 1] - 0.115}] $n0_low [expr {$jog_x + 0.16}] $n0_high
        for {set i 1} {$i <= 7} {incr i 2} {
            set x [column $head_x $i]
            rect metal1 [expr {$x - 0.115}] [expr {$wide_n_top - 0.05}] [expr {$x + 0.115}] $n0_high
            set x [column $foot_x $i]
            rect metal1 [expr {$x - 0.115}] $n0_low [expr {$x + 0.115}] [expr {$wide_p_bottom + 0.05}]
        }
        rect metal1 [expr {$keeper_x + 0.105}] $n0_low [expr {$keeper_x + 0.335}] [expr {$wide_p_bottom + 0.05}]
        rect metal1 [expr {$jog_x - 0.16}] [expr {$gate_y - 0.115}] [expr {$jog_x + 0.16}] $n0_high
        set drop_y [expr {$gate_y + 0.5}]
        via1 $jog_x $drop_y
        rect metal2 [expr {$jog_x - 0.16}] 0 [expr {$jog_x + 0.16}] [expr {$drop_y + 0.16}]

        # light stage links
        set previous $jog_x
        for {set k 1} {$k <= 10} {incr k} {
            set x [expr {$first_x + ($k - 1) * $pitch}]
            rect poly [expr {$x - 0.265}] $light_n_top [expr {$x + 0.265}] $light_p_bottom
            mcon $x $gate_y
            rect metal1 $previous [expr {$gate_y - 0.115}] [expr {$x + 0.145}] [expr {$gate_y + 0.115}]
            rect metal1 [expr {$x + 0.295}] [expr {$light_n_top - 0.05}] [expr {$x + 0.525}] [expr {$light_p_bottom + 0.05}]
            set previous [expr {$x + 0.41}]
        }

        # tap
        set tap_x [expr {$first_x + 4 * $pitch + 0.41}]
        set tap_y 11.76
        via1 $tap_x $tap_y
        rect metal2 [expr {$tap_x - 0.16}] [expr {$tap_y - 0.16}] [expr {$tap_x + 0.16}] $top

        # ports
        pin vring metal1 0 $strap_low $width $top 1 inout power
        pin avss metal1 0 0 $width $strap 2 inout ground
        pin en_ring metal2 0 [expr {$gate_y - 0.2}] 0.37 [expr {$gate_y + 0.2}] 3 input signal
        pin n0 metal2 [expr {$jog_x - 0.16}] 0 [expr {$jog_x + 0.16}] 0.32 4 inout signal
        pin tap metal2 [expr {$tap_x - 0.16}] [expr {$top - 0.32}] [expr {$tap_x + 0.16}] $top 5 output signal
    }
}

proc draw_ring {{name ring}} {
    layout::redraw $name ring_layout::draw
}
