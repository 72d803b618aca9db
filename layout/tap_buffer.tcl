source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval tap_buffer_layout {
    namespace import ::layout::*
    variable pitch 1.0

    proc draw {} {
        variable pitch
        set nmos sky130_fd_pr__nfet_01v8
        set pmos sky130_fd_pr__pfet_01v8
        set bar 0.22

        # columns: input nand leg, enable nand leg, output inverter
        set x0 0.6
        set x1 [expr {$x0 + $pitch}]
        set x2 [expr {$x1 + $pitch}]
        set width [expr {$x2 + 0.6}]

        # rows and tracks
        set ntop 2.45
        set pbottom 4.1
        set npad [expr {$ntop + 0.275}]
        set ppad [expr {$pbottom - 0.32}]
        set low 3.15
        set high 3.55
        set strap_top 9.6
        set strap_bottom [expr {$strap_top - 0.8}]

        nfet xn1 $nmos 0.84 0.15 $x0 $ntop
        nfet xn2 $nmos 0.84 0.15 $x1 $ntop
        nfet xn3 $nmos 1.5 0.15 $x2 $ntop
        pfet xp1 $pmos 1.26 0.15 $x0 $pbottom
        pfet xp2 $pmos 0.42 0.15 $x1 $pbottom
        pfet xp3 $pmos 4.5 0.15 $x2 $pbottom

        # supply straps and taps
        supply_frame $width $pbottom $strap_top

        # supply bars
        vertical metal1 [expr {$x1 + $bar}] 0.8 $ntop 0.23
        vertical metal1 [expr {$x2 - $bar}] 0.8 $ntop 0.23
        vertical metal1 [expr {$x0 + $bar}] $pbottom $strap_bottom 0.23
        vertical metal1 [expr {$x1 - $bar}] $pbottom $strap_bottom 0.23
        vertical metal1 [expr {$x2 - $bar}] $pbottom $strap_bottom 0.23

        # nand stack
        rect metal1 [expr {$x0 + $bar - 0.115}] [expr {$ntop - 0.5}] \
            [expr {$x1 - $bar + 0.115}] [expr {$ntop - 0.24}]

        # gates
        foreach {x offset} [list $x0 $bar $x1 -$bar $x2 -$bar] {
            gate_pair $x 0.15 $offset $npad $ppad
        }

        # mid
        vertical metal1 [expr {$x0 - $bar}] $ntop $pbottom
        vertical metal1 [expr {$x1 + $bar}] [expr {$high - 0.16}] $pbottom
        horizontal metal2 $high [expr {$x0 - $bar - 0.16}] [expr {$x2 - $bar + 0.16}]
        via1 [expr {$x0 - $bar}] $high
        via1 [expr {$x1 + $bar}] $high
        via1 [expr {$x2 - $bar}] $high

        # out
        vertical metal1 [expr {$x2 + $bar}] $ntop $pbottom
        via1 [expr {$x2 + $bar}] $low
        horizontal metal2 $low [expr {$x2 + $bar - 0.16}] $width

        # in
        via1 [expr {$x0 + $bar}] $low
        horizontal metal2 $low 0 [expr {$x0 + $bar + 0.16}]

        # enable, down to the bottom edge
        via1 [expr {$x1 - $bar}] $low
        vertical metal2 [expr {$x1 - $bar}] 0 [expr {$low + 0.13}]

        # ports
        pin vring metal1 0 $strap_bottom $width $strap_top 1 inout power
        pin avss metal1 0 0 $width 0.8 2 inout ground
        pin in metal2 0 [expr {$low - 0.13}] 0.26 [expr {$low + 0.13}] 3 input
        pin enable metal2 [expr {$x1 - $bar - 0.13}] 0 [expr {$x1 - $bar + 0.13}] 0.26 4 input
        pin out metal2 [expr {$width - 0.26}] [expr {$low - 0.13}] $width [expr {$low + 0.13}] 5 output
    }
}

proc draw_tap_buffer {{name tap_buffer}} {
    layout::redraw $name tap_buffer_layout::draw
}
