namespace eval layout {
    namespace export *

    # 5 nm grid
    proc snap {value} {
        return [expr {round($value * 200.0) / 200.0}]
    }

    proc um {value} {
        return [format %.3fum [snap $value]]
    }

    proc rect {layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    # nfets hang from their diffusion top, pfets stand on their diffusion bottom,
    # so the gate pads of each row line up along the channel between the rows
    proc nfet {name model w l x top} {
        set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 0 \
            topc 1 botc 0 viagate 0]
        set y [expr {$top - $w / 2.0 + 0.155}]
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
    }

    proc pfet {name model w l x bottom} {
        set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 guard 0 \
            topc 0 botc 1 viagate 0]
        set y [expr {$bottom + $w / 2.0 - 0.18}]
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
    }

    proc via1 {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }

    # gate pad: the kit's li pad over the gate, carried sideways to a contact
    # above the source or drain bar at offset, where the bar itself stays in its row
    proc gate_contact {x l offset y} {
        set half [expr {$l / 2.0 + 0.015}]
        set side [expr {$x + $offset}]
        rect locali [expr {min($x - $half, $side - 0.085)}] [expr {$y - 0.085}] \
            [expr {max($x + $half, $side + 0.085)}] [expr {$y + 0.085}]
        rect viali [expr {$side - 0.085}] [expr {$y - 0.085}] [expr {$side + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$side - 0.145}] [expr {$y - 0.115}] [expr {$side + 0.145}] [expr {$y + 0.115}]
    }

    # nfet and pfet gates of one column, joined on metal1 beside the bars
    proc gate_pair {x l offset npad ppad} {
        gate_contact $x $l $offset $npad
        gate_contact $x $l $offset $ppad
        vertical metal1 [expr {$x + $offset}] $npad $ppad
    }

    # signal wires are kept narrow, to hold their capacitance down
    proc wire_width {layer} {
        return [expr {$layer eq "metal1" ? 0.17 : 0.14}]
    }

    proc vertical {layer x y1 y2 {width ""}} {
        if {$width eq ""} {
            set width [wire_width $layer]
        }
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    proc horizontal {layer y x1 x2 {width ""}} {
        if {$width eq ""} {
            set width [wire_width $layer]
        }
        set half [expr {$width / 2.0}]
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    proc pin {name layer x1 y1 x2 y2 index class {use signal}} {
        rect $layer $x1 $y1 $x2 $y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name center $layer
        port make $index
        port class $class
        port use $use
    }

    # substrate or well tap strip under a supply strap
    proc tap_strip {diffusion contact x1 x2 y} {
        rect $diffusion $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
        rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    }

    # avss and vring straps along the bottom and top edges, their taps, and the
    # well from below the pfet row up to the top
    proc supply_frame {width pbottom strap_top} {
        set strap_bottom [expr {$strap_top - 0.8}]
        rect metal1 0 0 $width 0.8
        rect metal1 0 $strap_bottom $width $strap_top
        tap_strip psubdiff psubdiffcont 0.3 [expr {$width - 0.3}] 0.4
        rect nwell 0 [expr {$pbottom - 0.5}] $width $strap_top
        tap_strip nsubdiff nsubdiffcont 0.3 [expr {$width - 0.3}] [expr {$strap_top - 0.4}]
    }

    # clear or create a block cell, run body in the caller to draw it, reopen the previous cell
    proc redraw {name body} {
        # with an instance selected, self names the instance's cell, not the one in edit
        select clear
        set previous [cellname list self]

        # a second call redraws the cell in place, so instances of it stay valid
        if {[cellname list exists $name] ne "0"} {
            load $name
            select top cell
            select area
            delete
        } else {
            cellname create $name
            load $name
        }

        uplevel 1 $body
        select clear
        if {$previous ne "" && $previous ne "(UNNAMED)" && $previous ne $name} {
            load $previous
        }
        return $name
    }
}
