# FLANK row template

# Values are in um. The drawing scripts, the build script, the template deck
# and doc/template.rst all read them from here.

# Site and row
set template(site_width)      0.48
set template(track_pitch)     0.42
set template(tracks)          16
set template(height)          [expr {$template(tracks) * $template(track_pitch)}]

# Supply rails on Metal1, centred on the bottom (VSS) and top (VDD) edges
set template(rail_width)      0.44

# Signal pins on Metal1, centred on site edges in x and on Metal1 tracks in y
set template(pin_x_offset)    0.0
set template(pin_width)       0.20

# NWell band from its line to beyond the top edge, overhanging every side
set template(nwell_line)      2.94
set template(nwell_overhang)  0.52

# ThickGateOx cover over the whole cell, overhanging every edge
set template(thkox_overhang)  0.27

# pSD band from its line to just beyond the top edge, where the pSD that Magic
# grows around a PMOS gate next to VDD ends
set template(psd_line)        2.94
set template(psd_overhang)    0.07

# Keep-out strips along the rails, held free of MOS diffusion for the TAP ties
set template(vss_margin)      0.33
set template(vdd_margin)      0.33
set template(side_margin)     0.11

# Channel lengths rated for VGS up to 3.3 V
set template(nmos_length)     0.60
set template(pmos_length)     0.50

# Latch-up: greatest distance from P+Activ in NWell to an ntap1
set template(tap_distance)    20.0

# BUFBD_X2 island clearances
set template(island_to_band)  1.80
set template(island_to_edge)  0.90

# Contacts keep this far from the cell edge, so their Metal1 clears the rails
set template(contact_margin)  0.45
