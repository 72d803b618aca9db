source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval sampler_layout {
    namespace import ::layout::*
    variable pitch 1.0

    proc column {index} {
        variable pitch
        return [expr {0.6 + $index * $pitch}]
    }

    proc draw {} {
        set nmos sky130_fd_pr__nfet_01v8
        set lvt sky130_fd_pr__nfet_01v8_lvt
        set pmos sky130_fd_pr__pfet_01v8
        set bar 0.22
        for {set index 0} {$index < 16} {incr index} {
            set x$index [column $index]
        }
        set step [expr {$x1 - $x0}]
        set width [expr {$x15 + 0.6}]

        # rows, gate pads and channel tracks, lowest first
        # nfet gates take their clock from the two lowest clock tracks and pfet gates from the
        # two highest, and m1 runs between ckp and ckb, so its clock coupling largely cancels
        set ntop 2.95
        set npad [expr {$ntop + 0.275}]
        set ckb_low [expr {$ntop + 0.7}]
        set track_c [expr {$ntop + 1.1}]
        set ckp_low [expr {$ntop + 1.5}]
        set track_b [expr {$ntop + 1.9}]
        set ckp_high [expr {$ntop + 2.3}]
        set track_a [expr {$ntop + 2.7}]
        set ckb_high [expr {$ntop + 3.1}]
        set pbottom [expr {$ntop + 3.5}]
        set ppad [expr {$pbottom - 0.32}]
        set nlink_bottom [expr {$ntop - 0.38}]
        set nlink_top [expr {$ntop - 0.12}]
        set plink_bottom [expr {$pbottom + 0.12}]
        set plink_top [expr {$pbottom + 0.38}]
        set finger_strap [expr {$pbottom + 0.5}]
        set strap_top 9.95
        set strap_bottom [expr {$strap_top - 0.8}]

        # master latch and the data-gated half of its feedback
        pfet xpm2b $pmos 0.84 0.15 $x0 $pbottom
        pfet xpm2c $pmos 0.84 0.15 $x1 $pbottom
        nfet xnm2 $lvt 2 0.15 $x2 $ntop
        pfet xpm2a $pmos 0.84 0.15 $x2 $pbottom
        pfet xpm3d $pmos 0.84 0.15 $x3 $pbottom
        pfet xpm3c $pmos 0.84 0.15 $x4 $pbottom
        nfet xnm3b $lvt 2 0.15 $x5 $ntop
        pfet xpm3b $pmos 0.84 0.15 $x5 $pbottom

        # clocked devices on both sides of the local clock inverters
        nfet xnm3a $lvt 2 0.15 $x6 $ntop
        pfet xpm3a $pmos 2.52 0.15 $x6 $pbottom
        nfet xnm1 $nmos 0.6 0.15 $x7 $ntop
        pfet xpm1 $pmos 1.2 0.15 $x7 $pbottom
        nfet xnmb $nmos 0.42 0.15 $x8 $ntop
        pfet xpmb $pmos 0.84 0.15 $x8 $pbottom
        nfet xncp $nmos 0.6 0.15 $x9 $ntop
        pfet xpcp $pmos 1.8 0.15 $x9 $pbottom
        nfet xncb $nmos 0.6 0.15 $x10 $ntop
        pfet xpcb $pmos 1.8 0.15 $x10 $pbottom
        nfet xns1 $nmos 0.42 0.15 $x11 $ntop
        pfet xps1 $pmos 0.84 0.15 $x11 $pbottom
        nfet xns3a $nmos 0.42 0.15 $x12 $ntop
        pfet xps3a $pmos 0.84 0.15 $x12 $pbottom

        # slave latch and output
        nfet xns3b $nmos 0.42 0.15 $x13 $ntop
        pfet xps3b $pmos 0.84 0.15 $x13 $pbottom
        nfet xns2 $nmos 0.42 0.15 $x14 $ntop
        pfet xps2 $pmos 0.84 0.15 $x14 $pbottom
        nfet xnq $nmos 0.6 0.15 $x15 $ntop
        pfet xpq $pmos 1.8 0.15 $x15 $pbottom

        # supply straps and taps
        supply_frame $width $pbottom $strap_top

        # supply bars
        foreach x [list [expr {$x2 + $bar}] [expr {$x5 - $bar}] [expr {$x8 - $bar}] \
                [expr {$x9 + $bar}] [expr {$x10 + $bar}] [expr {$x13 + $bar}] \
                [expr {$x14 - $bar}] [expr {$x15 - $bar}]] {
            vertical metal1 $x 0.8 $ntop 0.23
        }
        foreach x [list [expr {$x0 - $bar}] [expr {$x1 - $bar}] [expr {$x2 + $bar}] \
                [expr {$x3 - $bar}] [expr {$x4 - $bar}] [expr {$x5 - $bar}] [expr {$x8 - $bar}] \
                [expr {$x9 + $bar}] [expr {$x10 + $bar}] [expr {$x13 + $bar}] \
                [expr {$x14 - $bar}] [expr {$x15 - $bar}]] {
            vertical metal1 $x $pbottom $strap_bottom 0.23
        }

        # links between facing bars: m3n and m3p, m1, mb, s1, s3n and s3p
        foreach left [list $x5 $x6 $x11 $x12] {
            set right [expr {$left + $step}]
            rect metal1 [expr {$left + $bar - 0.115}] $nlink_bottom [expr {$right - $bar + 0.115}] $nlink_top
            rect metal1 [expr {$left + $bar - 0.115}] $plink_bottom [expr {$right - $bar + 0.115}] $plink_top
        }
        rect metal1 [expr {$x1 + $bar - 0.115}] $plink_bottom [expr {$x2 - $bar + 0.115}] $plink_top

        # m1: feedback and gate output, the latch and slave feed gates
        vertical metal1 [expr {$x6 + $bar}] $nlink_bottom $plink_top
        foreach x [list $x2 $x8] offset [list $bar -$bar] {
            gate_pair $x 0.15 $offset $npad $ppad
        }
        rect locali [expr {$x0 - 0.165}] [expr {$ppad - 0.085}] [expr {$x2 + 0.165}] [expr {$ppad + 0.085}]
        foreach x [list [expr {$x2 + $bar}] [expr {$x6 + $bar}] [expr {$x8 - $bar}]] {
            via1 $x $track_a
        }
        horizontal metal2 $track_a [expr {$x2 + $bar - 0.16}] [expr {$x8 - $bar + 0.16}]

        # m2: latch output to the feedback gates
        vertical metal1 [expr {$x2 - $bar}] $nlink_bottom $plink_top
        foreach x [list $x0 $x1] {
            via1 [expr {$x + $bar}] $finger_strap
        }
        horizontal metal2 $finger_strap [expr {$x0 + $bar - 0.16}] [expr {$x1 + $bar + 0.16}]
        gate_pair $x5 0.15 -$bar $npad $ppad
        rect locali [expr {$x3 - 0.165}] [expr {$ppad - 0.085}] [expr {$x5 + 0.165}] [expr {$ppad + 0.085}]
        via1 [expr {$x2 - $bar}] $track_b
        via1 [expr {$x5 - $bar}] $track_b
        horizontal metal2 $track_b [expr {$x2 - $bar - 0.16}] [expr {$x5 - $bar + 0.16}]

        # m3p: the three narrow fingers share the clocked one's drain
        foreach x [list $x3 $x4 $x5] {
            via1 [expr {$x + $bar}] $finger_strap
        }
        horizontal metal2 $finger_strap [expr {$x3 + $bar - 0.16}] [expr {$x5 + $bar + 0.16}]

        # d, in from the left edge
        vertical metal1 [expr {$x7 + $bar}] $nlink_bottom $plink_top
        via1 [expr {$x7 + $bar}] $track_c
        horizontal metal2 $track_c 0 [expr {$x7 + $bar + 0.16}]

        # clock gates of both transmission gates and both feedback stages
        foreach {device offset nclock pclock} [list \
                $x6 -$bar $ckp_low $ckb_high \
                $x7 -$bar $ckb_low $ckp_high \
                $x11 $bar $ckp_low $ckb_high \
                $x12 $bar $ckb_low $ckp_high] {
            set x [expr {$device + $offset}]
            gate_contact $device 0.15 $offset $npad
            gate_contact $device 0.15 $offset $ppad
            vertical metal1 $x $npad [expr {$nclock + 0.16}]
            vertical metal1 $x [expr {$pclock - 0.16}] $ppad
            via1 $x $nclock
            via1 $x $pclock
        }

        # ckp
        vertical metal1 [expr {$x9 - $bar}] $nlink_bottom $plink_top
        via1 [expr {$x9 - $bar}] $ckp_low
        via1 [expr {$x9 - $bar}] $ckp_high
        horizontal metal2 $ckp_low [expr {$x6 - $bar - 0.16}] [expr {$x11 + $bar + 0.16}]
        horizontal metal2 $ckp_high [expr {$x7 - $bar - 0.16}] [expr {$x12 + $bar + 0.16}]

        # ckb
        gate_pair $x9 0.15 $bar $npad $ppad
        via1 [expr {$x9 + $bar}] $ckb_low
        vertical metal1 [expr {$x10 - $bar}] $nlink_bottom $plink_top
        via1 [expr {$x10 - $bar}] $ckb_low
        via1 [expr {$x10 - $bar}] $ckb_high
        horizontal metal2 $ckb_low [expr {$x7 - $bar - 0.16}] [expr {$x12 + $bar + 0.16}]
        horizontal metal2 $ckb_high [expr {$x6 - $bar - 0.16}] [expr {$x11 + $bar + 0.16}]

        # ck, in from the right edge
        gate_pair $x10 0.15 $bar $npad $ppad
        via1 [expr {$x10 + $bar}] $track_c
        horizontal metal2 $track_c [expr {$x10 + $bar - 0.16}] $width

        # mb
        vertical metal1 [expr {$x8 + $bar}] $nlink_bottom $plink_top
        vertical metal1 [expr {$x11 - $bar}] $nlink_bottom $plink_top
        via1 [expr {$x8 + $bar}] $track_b
        via1 [expr {$x11 - $bar}] $track_b
        horizontal metal2 $track_b [expr {$x8 + $bar - 0.16}] [expr {$x11 - $bar + 0.16}]

        # s1
        vertical metal1 [expr {$x12 - $bar}] $nlink_bottom $plink_top
        via1 [expr {$x12 - $bar}] $track_a
        foreach x [list $x14 $x15] {
            gate_pair $x 0.15 -$bar $npad $ppad
            via1 [expr {$x - $bar}] $track_a
        }
        horizontal metal2 $track_a [expr {$x12 - $bar - 0.16}] [expr {$x15 - $bar + 0.16}]

        # s2
        gate_pair $x13 0.15 $bar $npad $ppad
        vertical metal1 [expr {$x14 + $bar}] $nlink_bottom $plink_top
        via1 [expr {$x13 + $bar}] $track_b
        via1 [expr {$x14 + $bar}] $track_b
        horizontal metal2 $track_b [expr {$x13 + $bar - 0.16}] [expr {$x14 + $bar + 0.16}]

        # q, up to the top edge
        vertical metal1 [expr {$x15 + $bar}] $nlink_bottom $plink_top
        set q_via [expr {$pbottom + 1.5}]
        via1 [expr {$x15 + $bar}] $q_via
        vertical metal2 [expr {$x15 + $bar}] $q_via $strap_top

        # ports
        pin vring metal1 0 $strap_bottom $width $strap_top 1 inout power
        pin avss metal1 0 0 $width 0.8 2 inout ground
        pin d metal2 0 [expr {$track_c - 0.13}] 0.26 [expr {$track_c + 0.13}] 3 input
        pin ck metal2 [expr {$width - 0.26}] [expr {$track_c - 0.13}] $width [expr {$track_c + 0.13}] 4 input
        pin q metal2 [expr {$x15 + $bar - 0.13}] [expr {$strap_top - 0.26}] \
            [expr {$x15 + $bar + 0.13}] $strap_top 5 output
    }
}

proc draw_sampler {{name sampler}} {
    layout::redraw $name sampler_layout::draw
}
