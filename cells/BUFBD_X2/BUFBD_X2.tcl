# BUFBD_X2 layout generator

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. scripts draw.tcl]

set width [flank::start BUFBD_X2 28]
set height $template(height)
set line $template(nwell_line)
set overhang $template(nwell_overhang)
set band_top [expr {$height + $overhang}]
flank::frame no_band 1 psd_top 0

# Place MP's island 0.90 um above VSS and mark it as waived
#   MP has four 1.0 um fingers so that the island stays low. The notch over it
#   then leaves enough band for the kit's generated nBuLay to run through
#   unbroken when a row mirrored across VDD has a notch elsewhere (NBL.b).
set tp_left 0.18
set tp_right [expr {$tp_left + 1.18}]
set island_left [expr {$tp_right + 0.62 + $template(island_to_band)}]
set island_tap_left [expr {$island_left + 0.62}]
set mp_left [expr {$island_tap_left + 0.55}]
set mp_bottom 1.52
set mp_width 1.00
set island_bottom $template(island_to_edge)
set island_top [expr {$mp_bottom + $mp_width + 0.62}]
set mp [flank::mos p $mp_left $mp_bottom $mp_width $template(pmos_length) 4]
set mp_right [expr {[lindex $mp 1 end] + 0.23}]
set island_right [expr {$mp_right + 0.62}]
flank::rect nwell $island_left $island_bottom $island_right $island_top
flank::waiver $island_left $island_bottom $island_right $island_top
flank::tie ntap $island_tap_left $mp_bottom [expr {$island_tap_left + 0.30}] [expr {$mp_bottom + $mp_width}]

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

# Draw MN by VSS and a ptap1 on each side of the island
set mn [flank::mos n 0.31 $template(vss_margin) 1.00 $template(nmos_length) 2]
set right_tap [expr {$island_right + 0.62}]
flank::tie ptap 2.78 $template(vss_margin) 3.08 2.32
flank::tie ptap $right_tap $template(vss_margin) [expr {$right_tap + 0.30}] 2.32

# Draw TP in the band and the band's own ntap1 above it
set tp [flank::mos p $tp_left 3.56 2.00 $template(pmos_length)]
flank::tie ntap 0.30 $band_tap_bottom 0.90 6.29

# Draw the first stage right of the island, N1 under P1
set stage_left [expr {$notch_right + 0.62}]
set n1 [flank::mos n $stage_left $template(vss_margin) 1.00 $template(nmos_length)]
set p1 [flank::mos p $stage_left 3.56 2.00 $template(pmos_length)]

# Tie MN's sources, the ptap1 and N1's source to VSS
foreach strip [list [lindex $mn 1 0] [lindex $mn 1 2] [lindex $n1 1 1]] {
    flank::rect m1 $strip 0 [expr {$strip + 0.16}] 0.50
}
foreach strip [list 2.85 [expr {$right_tap + 0.07}]] {
    flank::rect m1 $strip 0 [expr {$strip + 0.16}] 0.50
}

# Tie MP's sources, the band ntap1 and P1's source to VDD
foreach strip [list [lindex $mp 1 0] [lindex $mp 1 2] [lindex $mp 1 4]] {
    flank::rect m1 $strip 2.40 [expr {$strip + 0.16}] $height
}
set p1_source [lindex $p1 1 1]
flank::rect m1 $p1_source 5.40 [expr {$p1_source + 0.16}] $height
flank::rect m1 0.37 6.20 0.83 $height

# Link TP's source to the island's ntap1
set tp_source [lindex $tp 1 1]
set link [expr {$island_tap_left + 0.07}]
flank::rect m1 $tp_source 4.30 [expr {$link + 0.16}] 4.50
flank::rect m1 $link 2.40 [expr {$link + 0.16}] 4.50

# Join the gates of N1 and P1 and bring them to the input contact
set a_track 26
set a_x [expr {$a_track * $template(site_width)}]
flank::rect poly [expr {$a_x - 0.15}] 1.50 [expr {$a_x + 0.15}] 3.40
flank::polycontact $a_x 2.52

# Join the output stage's gates on poly
#   MN's and TP's gates meet left of the Y pin, and one poly line over MP
#   carries them to MP's gates and to the first stage.
set mn_gates [lindex $mn 0]
flank::rect poly [lindex $mn_gates 0 0] 1.50 [lindex $mn_gates 1 1] 1.66
flank::rect poly 1.63 1.50 1.83 3.38
set tp_gate [lindex $tp 0 0]
flank::rect poly [lindex $tp_gate 0] 3.22 1.83 3.38
set inner_contact [expr {$stage_left - 0.39}]
flank::rect poly 1.63 2.70 [expr {$inner_contact + 0.15}] 2.85
foreach gate [lindex $mp 0] {
    flank::rect poly [lindex $gate 0] 2.52 [lindex $gate 1] 2.85
}
flank::polycontact $inner_contact 2.78

# Join the first stage's drains to the inner net
set n1_drain [lindex $n1 1 0]
flank::rect m1 $n1_drain 1.26 [expr {$n1_drain + 0.16}] 3.70
flank::rect m1 [expr {$inner_contact - 0.08}] 2.65 [expr {$n1_drain + 0.16}] 2.91

# Join the output drains: TP and MN to the Y pin, under the island to MP
set tp_drain [lindex $tp 1 0]
set mp_drains [list [lindex $mp 1 1] [lindex $mp 1 3]]
flank::rect m1 $tp_drain 2.48 [expr {$tp_drain + 0.16}] 3.60
flank::rect m1 $tp_drain 2.48 3.40 2.64
flank::rect m1 3.24 1.10 3.40 2.64
flank::rect m1 3.24 1.10 [expr {[lindex $mp_drains end] + 0.16}] 1.26
foreach drain $mp_drains {
    flank::rect m1 $drain 1.10 [expr {$drain + 0.16}] 1.60
}

# Label the pins and rails
flank::pin A 1 input $a_track 1.68 3.36
flank::pin Y 2 output 3 0.40 2.96
flank::rails 3 4

property generated_by "cells/BUFBD_X2/BUFBD_X2.tcl"
flank::finish BUFBD_X2 [file join $here BUFBD_X2]
