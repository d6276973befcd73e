# FLANK drawing procedures for Magic

namespace eval flank {
    variable cell_width 0
    variable hints {}
}

source [file join [file dirname [file normalize [info script]]] .. decks template.tcl]

# Set the box in um
proc flank::set_box {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

# Paint one rectangle in um
proc flank::rect {layer x1 y1 x2 y2} {
    flank::set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Round to the 5 nm manufacturing grid
proc flank::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Start a new cell of a whole number of sites
proc flank::start {name sites} {
    variable cell_width
    variable hints
    set hints {}
    global template
    set cell_width [flank::grid [expr {$sites * $template(site_width)}]]
    set height $template(height)
    load $name -silent
    property FIXED_BBOX 0 0 $cell_width $height
    return $cell_width
}

# Draw what every row cell shares: rails, NWell band, pSD band, THKOX cover
proc flank::frame {args} {
    variable cell_width
    global template
    set width $cell_width
    set height $template(height)
    set half [expr {$template(rail_width) / 2.0}]
    set overhang $template(nwell_overhang)
    set psd_top [expr {$height - $template(psd_top_gap)}]
    if {[dict exists $args psd_top]} {
        set psd_top [dict get $args psd_top]
    }

    # Paint the rails
    flank::rect m1 0 [expr {-$half}] $width $half
    flank::rect m1 0 [expr {$height - $half}] $width [expr {$height + $half}]

    # Paint the NWell band
    if {![dict exists $args no_band]} {
        flank::rect nwell [expr {-$overhang}] $template(nwell_line) \
            [expr {$width + $overhang}] [expr {$height + $overhang}]
    }

    # Cover the whole cell with ThickGateOx and the band with pSD
    #   The cover overhangs each edge by TGO.a, so that the ThickGateOx that Magic
    #   grows around diffusion never pokes out of it and leaves a notch in the row.
    set cover $template(thkox_overhang)
    flank::hint THKOX [expr {-$cover}] [expr {-$cover}] [expr {$width + $cover}] [expr {$height + $cover}]
    if {$psd_top > $template(psd_line)} {
        flank::hint PSD 0 $template(psd_line) $width $psd_top
    }
}

# Add a GDS mask hint rectangle in um
#   Magic keeps the values in um only when they come as separate words.
proc flank::hint {mask x1 y1 x2 y2} {
    variable hints
    dict lappend hints $mask $x1 $y1 $x2 $y2
    property MASKHINTS_$mask {*}[dict get $hints $mask]
}

# Mark a waived NWell island with the waiver marker
#   The HEATRES mask hint is the only marker that Magic writes and no rule of the
#   kit's decks reads; decks/template.tcl names its GDS layer.
proc flank::waiver {x1 y1 x2 y2} {
    flank::hint HEATRES $x1 $y1 $x2 $y2
}

# Draw an hv MOS with vertical gates
#   kind is n or p, x0 y0 the lower left corner of its Activ, w and l in um,
#   fingers the number of gates. Returns the x edges of each gate and the left
#   x of each contact strip, source and drain strips alternating from the left.
proc flank::mos {kind x0 y0 w l {fingers 1}} {
    return [flank::mos_chain $kind $x0 $y0 $l [lrepeat $fingers $w]]
}

# Draw a poly contact centred on (x, y) with its Metal1 pad
proc flank::polycontact {x y} {
    set half 0.15
    flank::rect poly [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    flank::rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    flank::rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

# Draw a tie of width by height in um with its contact and Metal1
#   kind is ntap (N+ in NWell) or ptap (P+ in PWell)
proc flank::tie {kind x0 y0 x1 y1} {
    if {$kind eq "ntap"} {
        set diff hvnsd
        set contact hvnsc
    } else {
        set diff hvpsd
        set contact hvpsc
    }
    flank::rect $diff $x0 $y0 $x1 $y1
    flank::rect $contact [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    flank::rect m1 [expr {$x0 + 0.07}] [expr {$y0 + 0.02}] [expr {$x1 - 0.07}] [expr {$y1 - 0.02}]
}

# Label a Metal1 port; use is signal, power or ground
proc flank::label_port {name index use x1 y1 x2 y2 {direction inout}} {
    flank::set_box $x1 $y1 $x2 $y2
    label $name c m1
    port make $index
    port use $use
    port class $direction
}

# Label a signal pin as a track-centred Metal1 strip
proc flank::pin {name index direction track y1 y2} {
    global template
    set x [expr {$template(pin_x_offset) + $track * $template(site_width)}]
    set half [expr {$template(pin_width) / 2.0}]
    flank::rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    flank::label_port $name $index signal [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $direction
}

# Label a signal pin that spans pin_tracks Metal1 tracks and no more
#   centre is the number of the middle track, counted from the bottom edge;
#   the strip ends pin_end past the first and last track, so that a Via1 on
#   either keeps its end enclosure. Returns the strip's y range.
proc flank::track_pin {name index direction track centre} {
    global template
    set middle [expr {$centre * $template(track_pitch)}]
    set reach [expr {($template(pin_tracks) - 1) / 2.0 * $template(track_pitch) + $template(pin_end)}]
    set y1 [flank::grid [expr {$middle - $reach}]]
    set y2 [flank::grid [expr {$middle + $reach}]]
    flank::pin $name $index $direction $track $y1 $y2
    return [list $y1 $y2]
}

# Give the y range of a row of diffusion contacts at one end of an Activ
#   edge is the Activ edge, sense 1 to run up from it and -1 to run down, and
#   count the number of cuts (Cnt.a 0.16 um, Cnt.b 0.18 um apart, Cnt.c 0.07 um
#   inside the Activ). Returns {low high} for the spans of flank::mos_chain.
proc flank::cuts {edge sense count} {
    set near [expr {$edge + $sense * 0.07}]
    set far [expr {$near + $sense * ($count * 0.16 + ($count - 1) * 0.18)}]
    return [list [flank::grid [expr {min($near, $far)}]] [flank::grid [expr {max($near, $far)}]]]
}

# Label the rails as the supply ports
proc flank::rails {vdd_index vss_index} {
    variable cell_width
    global template
    set half [expr {$template(rail_width) / 2.0}]
    set height $template(height)
    flank::label_port VDD $vdd_index power 0 [expr {$height - $half}] $cell_width [expr {$height + $half}]
    flank::label_port VSS $vss_index ground 0 [expr {-$half}] $cell_width $half
}

# Set the LEF properties and save the cell
proc flank::finish {name path} {
    property LEFclass CORE
    property LEFsite FlankHvSite
    property LEFsymmetry "X Y"
    save $path
}

# Draw an hv MOS row whose gates may differ in width
#   widths holds one width per gate, all Activ from y0 up. A taller Activ starts
#   Gat.d (0.07 um) from a shorter neighbour's end cap, and the strip between
#   them keeps Cnt.c inside it. spans maps a strip's index to the y range of
#   its contacts where it needs fewer, or to none for the inner node of a
#   series stack, which is left without contacts and whose gates stand Gat.b1
#   (0.25 um) apart. Returns what flank::mos returns, with the left edge of
#   the gap as the x of a strip without contacts.
proc flank::mos_chain {kind x0 y0 l widths {spans {}}} {
    global template
    set diff hv${kind}diff
    set fet hv${kind}fet
    set contact hv${kind}dc
    set enclosure 0.07
    set cut 0.16
    set gap 0.11
    set poly_space 0.07
    set stack_space 0.25
    set endcap 0.18
    set count [llength $widths]
    foreach end [list 0 $count] {
        if {[dict exists $spans $end] && [dict get $spans $end] eq "none"} {
            error "mos_chain: strip $end ends the row, so it needs contacts"
        }
    }

    # Place the gates and the contact strips from the left
    set gates {}
    set strips [list [flank::grid [expr {$x0 + $enclosure}]]]
    set x [expr {$x0 + $enclosure + $cut + $gap}]
    for {set index 0} {$index < $count} {incr index} {
        set gate_right [expr {$x + $l}]
        lappend gates [list [flank::grid $x] [flank::grid $gate_right]]
        set width [lindex $widths $index]
        set next [lindex $widths [expr {$index + 1}]]
        set following [expr {$index + 1}]
        if {[dict exists $spans $following] && [dict get $spans $following] eq "none"} {
            if {$next eq "" || $next != $width} {
                error "mos_chain: strip $following has no contacts, so it must lie between two gates of one width"
            }
            lappend strips [flank::grid $gate_right]
            set x [expr {$gate_right + $stack_space}]
            continue
        }
        set strip [expr {$gate_right + $gap}]
        if {$next ne "" && $width < $next} {
            set strip [expr {$gate_right + $poly_space + $enclosure}]
        }
        lappend strips [flank::grid $strip]
        set x [expr {$strip + $cut + $gap}]
        if {$next ne "" && $width > $next} {
            set x [expr {$strip + $cut + $enclosure + $poly_space}]
        }
    }
    set x1 [flank::grid [expr {[lindex $strips end] + $cut + $enclosure}]]

    # Paint each gate with its Activ out to its neighbours
    for {set index 0} {$index < $count} {incr index} {
        set width [lindex $widths $index]
        lassign [lindex $gates $index] gx0 gx1
        set left $x0
        if {$index > 0} {
            set left [lindex $gates [expr {$index - 1}] 1]
            if {[lindex $widths [expr {$index - 1}]] < $width} {
                set left [flank::grid [expr {$left + $poly_space}]]
            }
        }
        set right $x1
        if {$index < $count - 1} {
            set right [lindex $gates [expr {$index + 1}] 0]
            if {[lindex $widths [expr {$index + 1}]] < $width} {
                set right [flank::grid [expr {$right - $poly_space}]]
            }
        }
        set y1 [flank::grid [expr {$y0 + $width}]]
        flank::rect $diff $left $y0 $right $y1
        flank::rect $fet $gx0 $y0 $gx1 $y1
        flank::rect poly $gx0 [expr {$y0 - $endcap}] $gx1 $y0
        flank::rect poly $gx0 $y1 $gx1 [expr {$y1 + $endcap}]
    }

    # Contact each strip over the taller Activ beside it, clear of the rails
    for {set index 0} {$index <= $count} {incr index} {
        set width [lindex $widths [expr {max($index - 1, 0)}]]
        if {$index < $count} {
            set width [expr {max($width, [lindex $widths $index])}]
        }
        set cx [lindex $strips $index]
        set cy0 [expr {max($y0 + $enclosure, $template(contact_margin))}]
        set cy1 [flank::grid [expr {min($y0 + $width - $enclosure, $template(height) - $template(contact_margin))}]]
        if {[dict exists $spans $index]} {
            if {[dict get $spans $index] eq "none"} {
                continue
            }
            lassign [dict get $spans $index] cy0 cy1
        }
        flank::rect $contact $cx $cy0 [expr {$cx + $cut}] $cy1
        flank::rect m1 $cx [expr {$cy0 - 0.05}] [expr {$cx + $cut}] [expr {$cy1 + 0.05}]
    }
    return [list $gates $strips]
}

# Place an NMOS and a PMOS against the NWell line
#   Each Activ keeps NW.d1 (NMOS) or NW.c1 (PMOS), 0.62 um, from the line, so
#   the drains meet across the shortest gap and the gates join over the least
#   field. Returns the NMOS bottom and top and the PMOS bottom and top.
proc flank::against_line {nmos_width pmos_width} {
    global template
    set nmos_top [expr {$template(nwell_line) - 0.62}]
    set pmos_bottom [expr {$template(nwell_line) + 0.62}]
    return [list [expr {$nmos_top - $nmos_width}] $nmos_top $pmos_bottom [expr {$pmos_bottom + $pmos_width}]]
}

# Give the widest one-finger NMOS and PMOS against the NWell line
#   vss_margin and vdd_margin bound them, and NW.d1 and NW.c1 (0.62 um) keep
#   them off the line.
proc flank::widest_nmos {} {
    global template
    return [expr {$template(nwell_line) - 0.62 - $template(vss_margin)}]
}

proc flank::widest_pmos {} {
    global template
    return [expr {$template(height) - $template(vdd_margin) - $template(nwell_line) - 0.62}]
}

# Draw a poly wire at the GatPoly minimum width along a centre line
#   Gat.a3 and Gat.a4 bind only the gate over Activ, so poly between devices
#   is drawn at Gat.a (0.13 um) to keep its capacitance low.
proc flank::poly_wire {x1 y1 x2 y2} {
    set half 0.065
    if {$x1 == $x2} {
        flank::rect poly [flank::grid [expr {$x1 - $half}]] [expr {min($y1, $y2)}] \
            [flank::grid [expr {$x1 + $half}]] [expr {max($y1, $y2)}]
    } elseif {$y1 == $y2} {
        flank::rect poly [expr {min($x1, $x2)}] [flank::grid [expr {$y1 - $half}]] \
            [expr {max($x1, $x2)}] [flank::grid [expr {$y1 + $half}]]
    } else {
        error "poly_wire: ($x1, $y1) to ($x2, $y2) is neither vertical nor horizontal"
    }
}

# Run a contact strip's Metal1 between two heights
proc flank::strap {x y1 y2} {
    flank::rect m1 $x [expr {min($y1, $y2)}] [expr {$x + 0.16}] [expr {max($y1, $y2)}]
}
