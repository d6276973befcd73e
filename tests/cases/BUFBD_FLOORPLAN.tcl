# BUFBD_X2 output-stage floorplan generator

# This floorplan sizes the row template: MP in an NWell island of its own, TP
# in the row's band, MN, the ptap1 between them and BUFBD_X2's own band ntap1.
# The signal nets (Y and the stage input) are not wired; the cell in cells/
# will route them.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start BUFBD_FLOORPLAN 21]
set height $template(height)
set line $template(nwell_line)
set overhang $template(nwell_overhang)
set band_top [expr {$height + $overhang}]
flank::frame no_band 1 psd_top 0

# Place the MP island 0.90 um above VSS, tall enough for two 2.0 um fingers and
# NW.b1 clear of the band that a neighbour overhangs into this cell
set island_left 3.72
set island_right 7.57
set island_bottom $template(island_to_edge)
set island_top 4.14
flank::rect nwell $island_left $island_bottom $island_right $island_top

# Notch the band over the island, keeping NW.b1 to it on three sides
set notch_left [expr {$island_left - $template(island_to_band)}]
set notch_right [expr {$island_right + $template(island_to_band)}]
set notch_bottom [expr {$island_top + $template(island_to_band)}]
flank::rect nwell [expr {-$overhang}] $line $notch_left $band_top
flank::rect nwell $notch_left $notch_bottom $notch_right $band_top
flank::rect nwell $notch_right $line [expr {$width + $overhang}] $band_top

# Cover the band with pSD at both sides, short of the band ntap1
set band_tap_bottom 5.99
flank::hint PSD 0 $template(psd_line) $notch_left [expr {$band_tap_bottom - 0.03}]
flank::hint PSD 9.48 $template(psd_line) $width [expr {$height - $template(psd_top_gap)}]

# Draw MN by VSS, the ptap1, and MP with the island's ntap1
set mn [flank::mos n 0.31 $template(vss_margin) 1.00 $template(nmos_length) 2]
flank::tie ptap 2.78 $template(vss_margin) 3.08 2.32
flank::tie ntap 4.34 1.52 4.64 3.52
set mp [flank::mos p 4.89 1.52 2.00 $template(pmos_length) 2]

# Draw TP in the band and BUFBD_X2's own ntap1 above it
set tp [flank::mos p 0.12 3.56 2.00 $template(pmos_length)]
flank::tie ntap 0.30 $band_tap_bottom 0.90 6.29

# Tie MN's sources and the ptap1 to VSS
foreach strip [list [lindex $mn 1 0] [lindex $mn 1 2]] {
    flank::rect m1 $strip 0 [expr {$strip + 0.16}] 0.50
}
flank::rect m1 2.85 0 3.01 0.50

# Tie MP's sources and the band ntap1 to VDD
foreach strip [list [lindex $mp 1 0] [lindex $mp 1 2]] {
    flank::rect m1 $strip 3.40 [expr {$strip + 0.16}] $height
}
flank::rect m1 0.37 6.20 0.83 $height

# Link TP's source to the island's ntap1
set tp_source [lindex $tp 1 1]
flank::rect m1 $tp_source 4.30 4.64 4.50
flank::rect m1 4.41 3.40 4.57 4.50

flank::rails 1 2
property generated_by "tests/cases/BUFBD_FLOORPLAN.tcl"
flank::finish BUFBD_FLOORPLAN [file join $here BUFBD_FLOORPLAN]
