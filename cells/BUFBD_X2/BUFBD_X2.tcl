# BUFBD_X2 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start BUFBD_X2 24]
set height $template(height)
set line $template(nwell_line)
set overhang $template(nwell_overhang)
set band_top [expr {$height + $overhang}]
flank::frame no_band 1 psd_top 0

# Place MP's island 0.90 um above VSS and mark it as waived
set island_left 3.72
set island_right 7.57
set island_bottom $template(island_to_edge)
set island_top 4.14
flank::rect nwell $island_left $island_bottom $island_right $island_top
flank::waiver $island_left $island_bottom $island_right $island_top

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
flank::hint PSD $notch_right $template(psd_line) $width [expr {$height - $template(psd_top_gap)}]

# Draw MN by VSS, the ptap1, and MP with the island's ntap1
set mn [flank::mos n 0.31 $template(vss_margin) 1.00 $template(nmos_length) 2]
flank::tie ptap 2.78 $template(vss_margin) 3.08 2.32
flank::tie ntap 4.34 1.52 4.64 3.52
set mp [flank::mos p 4.89 1.52 2.00 $template(pmos_length) 2]

# Draw TP in the band and the band's own ntap1 above it
set tp [flank::mos p 0.12 3.56 2.00 $template(pmos_length)]
flank::tie ntap 0.30 $band_tap_bottom 0.90 6.29

# Draw the first stage right of the island, N1 under P1
set stage_left [expr {$notch_right + 0.62}]
set n1 [flank::mos n $stage_left $template(vss_margin) 1.00 $template(nmos_length)]
set p1 [flank::mos p $stage_left 3.56 2.00 $template(pmos_length)]

# Tie MN's sources, the ptap1 and N1's source to VSS
foreach strip [list [lindex $mn 1 0] [lindex $mn 1 2] [lindex $n1 1 1]] {
    flank::rect m1 $strip 0 [expr {$strip + 0.16}] 0.50
}
flank::rect m1 2.85 0 3.01 0.50

# Tie MP's sources, the band ntap1 and P1's source to VDD
foreach strip [list [lindex $mp 1 0] [lindex $mp 1 2]] {
    flank::rect m1 $strip 3.40 [expr {$strip + 0.16}] $height
}
set p1_source [lindex $p1 1 1]
flank::rect m1 $p1_source 5.40 [expr {$p1_source + 0.16}] $height
flank::rect m1 0.37 6.20 0.83 $height

# Link TP's source to the island's ntap1
set tp_source [lindex $tp 1 1]
flank::rect m1 $tp_source 4.30 4.57 4.50
flank::rect m1 4.41 3.40 4.57 4.50

# Join the gates of N1 and P1 and bring them to the input contact
set n1_gate [lindex $n1 0 0]
set a_x [expr {22 * $template(site_width)}]
flank::rect poly [expr {$a_x - 0.15}] 1.50 [expr {$a_x + 0.15}] 3.40
flank::polycontact $a_x 2.52

# Join the output stage's gates on poly
#   MN's and TP's gates meet left of the Y pin, and one poly line over the
#   island's top carries them to MP and to the first stage.
set mn_gates [lindex $mn 0]
flank::rect poly [lindex $mn_gates 0 0] 1.50 [lindex $mn_gates 1 1] 1.66
flank::rect poly 1.63 1.50 1.83 3.85
set tp_gate [lindex $tp 0 0]
flank::rect poly [lindex $tp_gate 0] 3.22 1.83 3.38
set mp_gates [lindex $mp 0]
flank::rect poly 1.63 3.70 9.75 3.85
foreach gate $mp_gates {
    flank::rect poly [lindex $gate 0] 3.52 [lindex $gate 1] 3.85
}
flank::polycontact 9.60 3.78

# Join the first stage's drains to the inner net
set n1_drain [lindex $n1 1 0]
flank::rect m1 $n1_drain 1.26 [expr {$n1_drain + 0.16}] 3.70
flank::rect m1 9.52 3.65 [expr {$n1_drain + 0.16}] 3.91

# Join the output drains: TP and MN to the Y pin, under the island to MP
set tp_drain [lindex $tp 1 0]
set mp_drain [lindex $mp 1 1]
flank::rect m1 $tp_drain 2.48 [expr {$tp_drain + 0.16}] 3.60
flank::rect m1 $tp_drain 2.48 3.40 2.64
flank::rect m1 3.24 1.10 3.40 2.64
flank::rect m1 3.24 1.10 [expr {$mp_drain + 0.16}] 1.26
flank::rect m1 $mp_drain 1.10 [expr {$mp_drain + 0.16}] 1.60

# Label the pins and rails
flank::pin A 1 input 22 1.68 3.36
flank::pin Y 2 output 3 0.40 2.96
flank::rails 3 4

property generated_by "cells/BUFBD_X2/BUFBD_X2.tcl"
flank::finish BUFBD_X2 [file join $here BUFBD_X2]
