source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval known_load_layout {
    namespace import ::layout::*
    variable pitch 1.0

    proc draw {} {
        variable pitch
        set nmos sky130_fd_pr__nfet_01v8
        set pmos sky130_fd_pr__pfet_01v8
        set bar 0.22
        set load_bar 0.645

        # columns: switch drive inverter, switch pair, discharge, gate load
        set x0 0.6
        set x1 [expr {$x0 + $pitch}]
        set x2 [expr {$x1 + $pitch}]
        set x3 [expr {$x2 + 1.5}]
        set width [expr {$x3 + 1.0}]

        # rows and tracks
        set ntop 2.3
        set pbottom [expr {$ntop + 1.71}]
        set npad [expr {$ntop + 0.275}]
        set ppad [expr {$pbottom - 0.32}]
        set low [expr {$ntop + 0.5}]
        set high [expr {$ntop + 0.96}]
        set strap_top 6.5
        set strap_bottom [expr {$strap_top - 0.8}]

        nfet xon $nmos 0.42 0.15 $x0 $ntop
        nfet xsn $nmos 1 0.15 $x1 $ntop
        nfet xsd $nmos 0.42 0.15 $x2 $ntop
        nfet xloadn $nmos 1.4 1.0 $x3 $ntop
        pfet xop $pmos 0.84 0.15 $x0 $pbottom
        pfet xsp $pmos 1.5 0.15 $x1 $pbottom
        pfet xloadp $pmos 1.4 1.0 $x3 $pbottom

        # supply straps and taps
        supply_frame $width $pbottom $strap_top

        # supply bars
        vertical metal1 [expr {$x0 - $bar}] 0.8 $ntop 0.23
        vertical metal1 [expr {$x2 + $bar}] 0.8 $ntop 0.23
        vertical metal1 [expr {$x3 - $load_bar}] 0.8 $ntop 0.23
        vertical metal1 [expr {$x3 + $load_bar}] 0.8 $ntop 0.23
        vertical metal1 [expr {$x0 - $bar}] $pbottom $strap_bottom 0.23
        vertical metal1 [expr {$x3 - $load_bar}] $pbottom $strap_bottom 0.23
        vertical metal1 [expr {$x3 + $load_bar}] $pbottom $strap_bottom 0.23

        # gates
        gate_pair $x0 0.15 -$bar $npad $ppad
        gate_contact $x1 0.15 $bar $npad
        vertical metal1 [expr {$x1 + $bar}] $npad [expr {$low + 0.16}]
        gate_contact $x1 0.15 $bar $ppad
        vertical metal1 [expr {$x1 + $bar}] [expr {$high - 0.16}] $ppad
        gate_contact $x2 0.15 $bar $npad
        vertical metal1 [expr {$x2 + $bar}] $npad [expr {$high + 0.16}]
        gate_pair $x3 1.0 -$load_bar $npad $ppad

        # on
        horizontal metal2 $low [expr {$x0 - $bar - 0.16}] [expr {$x1 + $bar + 0.16}]
        via1 [expr {$x0 - $bar}] $low
        via1 [expr {$x1 + $bar}] $low
        vertical metal2 [expr {$x0 - $bar}] 0 $low

        # on_n
        vertical metal1 [expr {$x0 + $bar}] $ntop $pbottom
        horizontal metal2 $high [expr {$x0 + $bar - 0.16}] [expr {$x2 + $bar + 0.16}]
        via1 [expr {$x0 + $bar}] $high
        via1 [expr {$x1 + $bar}] $high
        via1 [expr {$x2 + $bar}] $high

        # g: switch pair, discharge and load gates
        rect metal1 [expr {$x1 + $bar - 0.115}] [expr {$ntop - 0.38}] \
            [expr {$x2 - $bar + 0.115}] [expr {$ntop - 0.12}]
        rect metal1 [expr {$x1 + $bar - 0.115}] [expr {$pbottom + 0.24}] \
            [expr {$x2 - $bar + 0.13}] [expr {$pbottom + 0.5}]
        vertical metal1 [expr {$x2 - $bar}] [expr {$ntop - 0.38}] [expr {$pbottom + 0.5}]
        horizontal metal1 $ppad [expr {$x2 - $bar}] [expr {$x3 - $load_bar}] 0.23

        # node, up to the top edge
        vertical metal1 [expr {$x1 - $bar}] $ntop $pbottom
        set node_via [expr {$pbottom + 1.5 - 0.16}]
        via1 [expr {$x1 - $bar}] $node_via
        vertical metal2 [expr {$x1 - $bar}] $node_via $strap_top

        # ports, the straps first because node's label sits on the vring strap
        pin avss metal1 0 0 $width 0.8 2 inout ground
        pin vring metal1 0 $strap_bottom $width $strap_top 3 inout power
        pin node metal2 [expr {$x1 - $bar - 0.13}] [expr {$strap_top - 0.26}] \
            [expr {$x1 - $bar + 0.13}] $strap_top 1 inout
        pin on metal2 [expr {$x0 - $bar - 0.13}] 0 [expr {$x0 - $bar + 0.13}] 0.26 4 input
    }
}

proc draw_known_load {{name known_load}} {
    layout::redraw $name known_load_layout::draw
}
