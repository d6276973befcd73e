# Row template of the kit's sg13g2_stdcell

# The template deck judges sg13g2_stdcell against this file in the kit
# findings (scripts/kit_findings.tcl). Values are in um, counts and flags
# aside, in the form of decks/template.tcl:
#   set template(NAME) VALUE ;# source
# The technology LEF is sg13g2_tech.lef and the library's LEF sg13g2_stdcell.lef,
# both in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef. Values that no LEF
# gives were read from the GDS of all 84 cells at both side edges.

# Site and row
set template(site_width)      0.48 ;# SITE CoreSite SIZE 0.48 BY 3.78 in the library's LEF
set template(track_pitch)     0.42 ;# LAYER Metal1 PITCH 0.42 in the technology LEF
set template(height)          3.78 ;# SITE CoreSite SIZE 0.48 BY 3.78 in the library's LEF

# Supply rails on Metal1, centred on the bottom (VSS) and top (VDD) edges
set template(rail_width)      0.44 ;# PIN VDD of every MACRO in the library's LEF, RECT from y 3.56 to 4.00 (sg13g2_inv_1)

# Signal pins on Metal1
set template(pin_x_offset)    0.0  ;# LAYER Metal2 OFFSET 0.0 in the technology LEF
set template(pin_width)       0.16 ;# LAYER Metal1 WIDTH 0.16 in the technology LEF, the narrowest Metal1
set template(pin_tracks)      1    ;# the least that a pin can span; the library's LEF gives no rule for it
set template(pin_end)         0.145 ;# half a Via1 (V1.a, 0.19 um) plus V1.c1 (0.05 um), as in decks/template.tcl

# NWell band
set template(nwell_line)      1.75 ;# the NWell lower edge at both side edges of all 84 cells in the GDS
set template(nwell_overhang)  0.24 ;# the least NWell overhang beyond a side edge in the GDS (0.24 um at the sides, 0.39 um at the top)

# No ThickGateOx: the cells are thin-oxide
set template(thick_oxide_row) 0    ;# every MOS of the library is sg13_lv, so the cover is not judged

# pSD band
set template(psd_line)        1.76 ;# the pSD band's lower edge at both side edges of all 84 cells in the GDS

# Strips along the rails that the jog check leaves out
set template(vss_margin)      0.18 ;# the ptap1 pSD strip over VSS reaches 0.18 um into every cell in the GDS
set template(vdd_margin)      0.18 ;# the pSD band stops 0.18 um below VDD in every cell in the GDS
