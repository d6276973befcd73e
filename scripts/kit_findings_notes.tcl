# Notes on the kit findings

# scripts/kit_findings.tcl reads this file and writes each note under an
# example of its category in doc/kit_findings.rst. Each entry is keyed by
# {library deck category} and holds, for each kind of marker, a glob pattern
# that it covers, matched against the placed cell's name, a space and the
# marker's text, then its kind (hazard in the kit's cells, convention, or
# limit of the deck) and the note. A marker takes the first pattern that it
# matches. Every marker must match a
# pattern, every pattern a marker, and every entry a category that fires, or
# the run stops; so a new kind of finding needs a note written after reading
# its markers.

set notes {}

# sg13g2_stdcell, template deck
dict set notes {sg13g2_stdcell template pin_track} {
    * convention {
        The kit's signal pins are Metal1 shapes placed where each cell's own
        routing left them, not centred on the 0.48 um site edges and the
        0.42 um Metal1 tracks as FLANK's row template places its pins. The
        router reaches them by its own pin access, so this is a difference of
        convention between the two libraries. A pin that spans no track at
        all (``spans 0 tracks``) still gives the router an off-track Via1 to
        drop.
    }
}
dict set notes {sg13g2_stdcell template rail} {
    * convention {
        sg13g2_nor3_2's Metal1 VSS rail runs 5 nm past its right edge, from
        y = -0.22 to 0.22 um. In a row the 5 nm lands on the neighbour's own
        VSS rail, the same net, so nothing shorts; FLANK's template requires
        every rail to end on the side edges, which no other of the 84 cells
        breaks.
    }
}

# sg13g2_io alone, well-tie deck
dict set notes {sg13g2_io well_tie floating_well} {
    {sg13g2_IOPad* NWell on net guard} convention {
        The pad's NWell guard ring reaches no supply through an ntap1 inside
        the pad. Between two sg13g2_Filler4000 the deck finds it tied (see the
        segments below), so a pad judged alone gives this marker by
        convention: the pad is a ring-tied cell.
    }
    {sg13g2_IOPadVdd *} convention {
        sg13g2_IOPadVdd carries the same NWell strip without the guard label,
        and it floats alone for the same reason.
    }
    * convention {
        The fillers and the corner hold pieces of the ring's NWell strips
        that reach no ntap1 of their own, so alone every such piece floats.
        Between two pads, sg13g2_Filler4000's strips are tied (see the
        segments); the other fillers and the corner are not judged in
        segments.
    }
}

# sg13g2_io alone, device-class deck
dict set notes {sg13g2_io device_class hv_short_channel} {
    {sg13g2_IOPadIOVdd *} hazard {
        The NMOS of sg13g2_RCClampInverter in sg13g2_IOPadIOVdd are
        sg13_hv_nmos 0.50 um long with the gate on iovdd (3.3 V) and a source
        on iovss, so they take the full 3.3 V from gate to source, while the
        process specification (section 2.4) rates VGS to 3.3 V from 0.60 um.
    }
    * hazard {
        The level shifters (sg13g2_LevelUp inside sg13g2_GateDecode,
        sg13g2_LevelUpInv inside sg13g2_GateLevelUpInv, and sg13g2_LevelDown)
        use sg13_hv_nmos and sg13_hv_pmos 0.45 um long between iovdd, the pad
        and the 1.2 V core nets, so a gate sees up to 3.3 V against a source
        or drain, while the process specification rates VGS to 3.3 V from
        0.60 um (sg13_hv_nmos, section 2.4) and 0.50 um (sg13_hv_pmos,
        section 2.5). The deck confirms what the kit's layout shows by
        reading.
    }
}

# sg13g2_io pads in segments, well-tie deck
dict set notes {sg13g2_io_segments well_tie floating_well} {
    * hazard {
        Directly between two sg13g2_IOPadVdd the pad's guard ring (in
        sg13g2_IOPadVdd itself, the same NWell strip without the guard label)
        still reaches no supply through an ntap1, while between two
        sg13g2_Filler4000 the deck finds it tied through the fillers. Nothing in the
        library's LEF keeps a pad from abutting sg13g2_IOPadVdd, and there
        the guard ring is held at no supply.
    }
}
