# FLANK row template

# Values are in um, counts and flags aside. The drawing scripts, the build
# script, the template deck and doc/template.rst all read them from here.
# Each line is
#   set template(NAME) VALUE ;# reason
# and scripts/template_doc.tcl turns the reasons into the table of doc/template.rst.

# Site and row
set template(site_width)      0.48 ;# Metal2 pitch of the kit's technology LEF, so every pin column is a vertical routing track
set template(track_pitch)     0.42 ;# Metal1 pitch of the kit's technology LEF
set template(tracks)          16   ;# holds BUFBD_X2's island and notched band with the NW.b1 clearances, and a 2.0 um PMOS in one finger above the NWell line
set template(height)          [expr {$template(tracks) * $template(track_pitch)}] ;# tracks times the Metal1 pitch

# Supply rails on Metal1, centred on the bottom (VSS) and top (VDD) edges
set template(rail_width)      0.44 ;# one width for every cell, that of the kit's sg13g2_stdcell rails

# Signal pins on Metal1, centred on site edges in x and on Metal1 tracks in y
set template(pin_x_offset)    0.0  ;# the Metal2 track offset of the kit's technology LEF
set template(pin_width)       0.22 ;# a Via1 (V1.a, 0.19 um) lands inside with V1.c (0.01 um) on both sides
set template(pin_tracks)      3    ;# Metal1 tracks that each signal pin spans, so the router finds three places to drop a Via1
set template(pin_end)         0.145 ;# half a Via1 (V1.a, 0.19 um) plus V1.c1 (0.05 um), how far a pin runs past its first and last track

# NWell band from its line to beyond the top edge, overhanging every side
set template(nwell_line)      2.94 ;# splits the cell height between NMOS and PMOS; NW.c1 and NW.d1 (0.62 um) apart from Activ on both sides
set template(nwell_overhang)  0.52 ;# NW.c1 and NW.e1 (0.62 um) for P+Activ and ntap1 placed side_margin from a cell edge

# ThickGateOx cover over the whole cell, overhanging every edge
set template(thick_oxide_row) 1   ;# every device is sg13_hv, so the template deck requires the cover (1) rather than leaving it unjudged (0)
set template(thkox_overhang)  0.27 ;# TGO.a, so the ThickGateOx that Magic grows around diffusion never leaves the cover

# pSD band from its line to just short of the top edge
set template(psd_line)        2.94 ;# on the NWell line, so pSD.i1 and pSD.j1 (0.40 um) hold wherever NW.c1 and NW.d1 do
set template(psd_top_gap)     0.16 ;# half of pSD.b (0.31 um), so the bands of rows mirrored across VDD keep their spacing and never meet corner to corner beside a TAP

# Keep-out strips along the rails, held free of MOS diffusion for the TAP ties
set template(vss_margin)      0.33 ;# pSD.j1 (0.40 um) from an NMOS gate to the ptap1 pSD of a TAP mirrored across VSS
set template(vdd_margin)      0.56 ;# pSD.i1 (0.40 um) around a PMOS gate plus psd_top_gap, so the pSD that Magic grows ends where the band does
set template(side_margin)     0.11 ;# half of Act.b (0.21 um), so Activ of abutted cells keeps its spacing
set template(contact_margin)  0.45 ;# M1.b (0.18 um) from a rail to the Metal1 over a diffusion contact, with M1.c1 (0.05 um)

# Channel lengths rated for VGS up to 3.3 V
set template(nmos_length)     0.60 ;# sg13_hv_nmos length rated for VGS to 3.3 V (process specification 2.4)
set template(pmos_length)     0.50 ;# sg13_hv_pmos length rated for VGS to 3.3 V (process specification 2.5)

# Latch-up
set template(tap_distance)    20.0 ;# LU.a, greatest distance from P+Activ in NWell to an ntap1 (section 7.2)
set template(tapcell_distance) 9.6 ;# OpenROAD tapcell -distance of the block, 20 sites: a row's own TAP cells stand 19.2 um apart, so P+Activ keeps within tap_distance of an ntap1 in its own row and within half of it in a row pair (doc/block.rst)

# BUFBD_X2 island clearances
set template(island_to_band)  1.80 ;# NW.b1, PWell between NWell regions on different nets
set template(island_to_edge)  0.90 ;# half of NW.b1, because a BUFBD_X2 mirrored across VSS brings its own island
set template(island_to_side)  2.32 ;# NW.b1 from the band that a neighbour overhangs into the cell (nwell_overhang)

# Waiver marker over BUFBD_X2's island, drawn as a HEATRES mask hint
set template(waiver_layer)    52   ;# GDS layer of the kit's HeatRes marker, which Magic writes from a HEATRES mask hint and which no rule of the kit's DRC or LVS decks reads
set template(waiver_datatype) 0    ;# GDS datatype of that marker (HeatRes.drw)
