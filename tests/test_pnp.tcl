# Parasitic pnp bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
require_env PDK_ROOT pnp
require_env PYTHON_EXE pnp
set scratch [file join $root build tests pnp.[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root study pnp.tcl]
set extracted [file join $root build extracted BUFBD_X2.spice]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# Run a Tcl script that must fail; returns the problems
proc refused {label script pattern} {
    set problems [uplevel 1 [list expect_error $label $script $pattern]]
    puts "test_pnp: $label: [expr {[llength $problems] == 0 ? "refused as expected" : [join $problems {; }]}]"
    return $problems
}

# Read the card's gain, and refuse a missing file, card or gain and a garbled gain
proc gain_case {} {
    global models
    if {[catch {pnp::card_gain [file join $models sg13g2_hbt_mod.lib]} gain]} {
        return [list "card_gain failed: $gain"]
    }
    puts "test_pnp: bf of pnpMPA_mod is '$gain'"
    return [expr {$gain eq "1.10*sgp_mpa_bf" ? {} : [list "bf is '$gain', expected '1.10*sgp_mpa_bf'"]}]
}
report_case pnp card/gain [gain_case]
report_case pnp card/missing_file [refused missing_file {pnp::card_gain [file join $scratch none.lib]} "no model file*"]
write_text [file join $scratch no_card.lib] ".model other_mod pnp\n+ bf = 2\n"
report_case pnp card/no_card [refused no_card {pnp::card_gain [file join $scratch no_card.lib]} "*holds no card pnpMPA_mod"]
write_text [file join $scratch no_gain.lib] ".model pnpMPA_mod pnp\n+ is = 1e-19\n.model other_mod pnp\n+ bf = 2\n"
report_case pnp card/no_gain [refused no_gain {pnp::card_gain [file join $scratch no_gain.lib]} "*has no bf"]
write_text [file join $scratch garbled_gain.lib] ".model pnpMPA_mod pnp\n+ bf = 1.1.0\n"
report_case pnp card/garbled_gain [refused garbled_gain {pnp::card_gain [file join $scratch garbled_gain.lib]} "*'1.1.0' is not a number"]

# Size the emitter from MP's VDD terminals (0.34 + 0.19 + 0.34 + 0.19 um2, 2.68 + 1.38 + 2.68 + 1.38 um)
proc emitter_case {} {
    global extracted
    if {[catch {pnp::emitter_size [bufbd_dc::island_pmos $extracted]} size]} {
        return [list "emitter_size failed: $size"]
    }
    lassign $size area perimeter
    puts "test_pnp: emitter $area um2, $perimeter um"
    return [concat [within area $area 1.06 1e-9] [within perimeter $perimeter 8.12 1e-9]]
}
report_case pnp emitter/size [emitter_case]
write_text [file join $scratch no_area.spice] ".subckt BUFBD_X2 A Y VDD VSS\nX3 Y inner VDD island sg13_hv_pmos ad=0.19p pd=1.38u w=1u l=0.5u\n.ends BUFBD_X2\n"
report_case pnp emitter/no_area [refused no_area {pnp::emitter_size [bufbd_dc::island_pmos [file join $scratch no_area.spice]]} "*has no as"]

# Write each form and check its lines
proc variant_case {form collector} {
    global extracted scratch
    set out [file join $scratch BUFBD_X2_$form$collector.spice]
    if {[catch {pnp::variant $extracted $out $form $collector 1.10*sgp_mpa_bf {1.06 8.12 12.57 15.7}} message]} {
        return [list "variant failed: $message"]
    }
    set text [read_text $out]
    set problems {}
    foreach line {"vmp mp_y Y 0" "vtp tp_y Y 0" "vmn mn_y Y 0" "vbody mp_body island 0"
            "X2 island inner tp_y VDD sg13_hv_pmos" "X0 mn_y inner VSS VSS sg13_hv_nmos"} {
        if {[string first $line $text] < 0} {
            lappend problems "no '$line'"
        }
    }
    set fingers [regexp -all -line -inline {^X[3567] .*$} $text]
    foreach finger $fingers {
        if {![string match "* mp_body sg13_hv_pmos *" $finger] || [string first mp_y $finger] < 0} {
            lappend problems "finger not rewired: $finger"
        }
        set vdd_side [expr {[lindex $finger 1] eq "VDD" ? "d" : "s"}]
        set other_side [expr {$vdd_side eq "d" ? "s" : "d"}]
        if {$form eq "card"} {
            if {![string match "* a$vdd_side=1e-40 *" $finger] || ![string match "* p$vdd_side=0 *" $finger]} {
                lappend problems "VDD side not taken off PSP: $finger"
            }
        } elseif {[string match "*=1e-40*" $finger]} {
            lappend problems "junction taken off in the $form form: $finger"
        }
        if {[string match "* a$other_side=1e-40 *" $finger]} {
            lappend problems "Y side taken off PSP: $finger"
        }
    }
    if {[llength $fingers] != 4} {
        lappend problems "[llength $fingers] fingers of MP, expected 4"
    }
    switch -- $form {
        none {
            if {[regexp {fpnp|xpnp|vcollector} $text]} {
                lappend problems "the plain form holds a pnp"
            }
        }
        beta {
            foreach line [list "fpnp VDD pnp_collector vbody {1.10*sgp_mpa_bf}" "vcollector pnp_collector $collector 0"] {
                if {[string first $line $text] < 0} {
                    lappend problems "no '$line'"
                }
            }
        }
        card {
            foreach line [list "xpnp pnp_collector island VDD pnpMPA a=1.06p p=8.12u ac=12.57p pc=15.7u" "vcollector pnp_collector $collector 0"] {
                if {[string first $line $text] < 0} {
                    lappend problems "no '$line'"
                }
            }
        }
    }
    return $problems
}
foreach {form collector} {none "" beta Y beta VSS card Y card VSS} {
    report_case pnp variant/$form$collector [variant_case $form $collector]
}
write_text [file join $scratch no_pulldown.spice] ".subckt BUFBD_X2 A Y VDD VSS\nX2 island inner Y VDD sg13_hv_pmos w=2u l=0.5u\nX3 Y inner VDD island sg13_hv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u\n.ends BUFBD_X2\n"
report_case pnp variant/no_pulldown [refused no_pulldown \
    {pnp::variant [file join $scratch no_pulldown.spice] [file join $scratch out.spice] none "" 1 {1 1 1 1}} "*has no sg13_hv_nmos on Y"]

# Integrate and find peaks over a window, with unequal peaks in both orders
proc integral_case {} {
    set times {0 1 2 3 4}
    set problems {}
    lappend problems {*}[within "constant" [pnp::window_integral $times {2 2 2 2 2} 1.0 3.0] 4.0 1e-12]
    lappend problems {*}[within "ramp" [pnp::window_integral $times {0 1 2 3 4} 0.5 2.5] 3.0 1e-12]
    lappend problems {*}[within "first peak" [pnp::window_peak $times {0 5 3 1 0} 0.0 4.0] 5.0 1e-12]
    lappend problems {*}[within "last peak" [pnp::window_peak $times {0 1 3 5 0} 0.0 4.0] 5.0 1e-12]
    lappend problems {*}[within "peak inside" [pnp::window_peak $times {0 1 3 9 0} 0.0 2.5] 3.0 1e-12]
    return $problems
}
report_case pnp window/integral_and_peak [integral_case]
report_case pnp window/empty [refused empty {pnp::window_integral {0 1 2} {0 1 2} 1.0 1.0} "*is empty"]

# Split a made-up rise: 1 pF charged to 3.3 V in 10 ns by 0.3 mA through MP and 0.03 mA through TP
#   The input crosses half of VDD at 0.95 ns, where the rise starts. share
#   scales the current through MP, so that the charges miss C x swing by a
#   known share.
proc rise_columns {share} {
    set columns [dict create]
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 0.05e-9}]
        set moving [expr {$index >= 19 && $index < 219}]
        set input [expr {$index < 19 ? 0.0 : ($index == 19 ? 1.65 : ($index < 380 ? 3.3 : 0.0))}]
        dict lappend columns time $time
        dict lappend columns v(a) $input
        dict lappend columns v(ybd) [expr {$index < 19 ? 0.0 : min(3.3, 0.33e9 * ($time - 0.95e-9))}]
        dict lappend columns i(v.xbd.vmp) [expr {$moving ? 0.3e-3 * $share : 0.0}]
        dict lappend columns i(v.xbd.vtp) [expr {$moving ? 0.03e-3 : 0.0}]
        dict lappend columns i(v.xbd.vmn) 0.0
        dict lappend columns i(v.xbd.vbody) [expr {$moving ? 0.03e-3 : 0.0}]
        dict lappend columns i(v.xbd.vcollector) [expr {$moving ? 0.033e-3 : 0.0}]
    }
    return $columns
}
proc charges_case {} {
    if {[catch {pnp::charges case [rise_columns 1.0] 3.3 1 VSS} figures]} {
        return [list "charges failed: $figures"]
    }
    set problems {}
    lappend problems {*}[within "TP share" [dict get $figures tp_share_50] [expr {100.0 / 11.0}] 1e-3]
    lappend problems {*}[within "MP share" [dict get $figures mp_share_90] [expr {1000.0 / 11.0}] 1e-3]
    lappend problems {*}[within "collector peak" [dict get $figures collector_peak] 0.033e-3 1e-9]
    lappend problems {*}[within "collector charge" [dict get $figures collector_charge] 0.33e-12 1e-2]
    return $problems
}
report_case pnp charges/split [charges_case]
foreach share {1.019 0.981} {
    set problems {}
    if {[catch {pnp::charges case [rise_columns [expr {($share * 1.1 - 0.1)}]] 3.3 1 VSS} message]} {
        set problems [list "refused a balance of $share: $message"]
    }
    report_case pnp charges/inside_$share $problems
}
foreach share {1.021 0.979 2.0} {
    report_case pnp charges/outside_$share [refused balance_$share \
        [list pnp::charges case [rise_columns [expr {($share * 1.1 - 0.1)}]] 3.3 1 VSS] "*but the load takes*"]
}
proc flat_columns {} {
    set columns [rise_columns 1.0]
    dict set columns v(ybd) [lrepeat [llength [dict get $columns time]] 0.0]
    return $columns
}
report_case pnp charges/never_rises [refused never_rises {pnp::charges case [flat_columns] 3.3 1 VSS} "*never rises through 50*"]

# Refuse a collector-on-VSS run faster than the plain one, and take a slower one
foreach {label vertical plain pattern} {
    inside  4.99951 5.0 ""
    slower  5.2 5.0 ""
    outside 4.99949 5.0 "*faster than without the pnp*counted twice"
} {
    if {$pattern eq ""} {
        set problems {}
        if {[catch {pnp::counted_once $label $vertical $plain} message]} {
            set problems [list "refused: $message"]
        }
    } else {
        set problems [refused counted_$label [list pnp::counted_once $label $vertical $plain] $pattern]
    }
    report_case pnp counted_once/$label $problems
}

# Collector charge against bf times the body charge, just inside and just past 1 % either way
foreach share {0.009 -0.009} {
    set problems {}
    if {[catch {pnp::gain_agreement case [expr {1.1e-12 * (1.0 + $share)}] 1e-12 1.1} message]} {
        set problems [list "refused a charge [expr {$share * 100}]% off: $message"]
    }
    report_case pnp gain/inside_$share $problems
}
foreach share {0.011 -0.011 1.0 -0.5} {
    report_case pnp gain/outside_$share [refused gain_$share \
        [list pnp::gain_agreement case [expr {1.1e-12 * (1.0 + $share)}] 1e-12 1.1] "*times the body charge*"]
}
report_case pnp gain/no_body [refused no_body {pnp::gain_agreement case 1e-12 0.0 1.1} "*times the body charge*"]

# Refuse a missing, garbled or short waveform file
write_text [file join $scratch waves.txt] "time v(a)\n0 0\n1e-9 1\n"
report_case pnp waves/missing [refused missing {study::read_waves [file join $scratch none.txt] {time v(a)}} "no waveform file*"]
report_case pnp waves/header [refused header {study::read_waves [file join $scratch waves.txt] {time v(a) v(b)}} "*:1: 'time v(a)' does not name the vectors time v(a) v(b)"]
write_text [file join $scratch garbled.txt] "time v(a)\n0 0\n1e-9 x1\n"
report_case pnp waves/garbled [refused garbled {study::read_waves [file join $scratch garbled.txt] {time v(a)}} "*:3: 'x1' is not a number"]
report_case pnp waves/short [refused short {study::read_waves [file join $scratch waves.txt] {time v(a)}} "*holds 2 time points, too few"]

# Run the bench at tt and 1 pF, and compare its plain rise with the edge bench's
#   The plain copy differs from the extracted cell only by zero-volt sources,
#   so both rises must agree.
proc bench_case {} {
    global root scratch
    set work [file join $scratch bench]
    if {[catch {exec [info nameofexecutable] [file join $root study pnp.tcl] -corner tt -load 1 -work $work 2>@1} output]} {
        return [list "pnp.tcl failed: [lindex [split $output \n] end]"]
    }
    set problems {}
    foreach name {plain_rise_ns lateral_rise_ns vertical_change_ps vertical_substrate_charge_pc plain_tp_share_50_pct pnp_beta emitter_area_um2} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            lappend problems "no $name printed"
        } else {
            dict set printed $name $value
        }
    }
    if {[llength $problems] > 0} {
        return $problems
    }
    set point [study::corner [file join $root signoff flank.toml] tt]
    set body [study::deck_body [file join $root study edges.sp]]
    set deck [study::deck_text "edges at 1 pF" $point [study::netlists] $body {cload_pf 1}]
    set values [study::run [file join $scratch edges] $deck {bufbd_rise_ns}]
    puts "test_pnp: plain rise [dict get $printed plain_rise_ns] ns in the pnp bench, [dict get $values bufbd_rise_ns] ns in the edge bench"
    lappend problems {*}[within "plain rise" [dict get $printed plain_rise_ns] [dict get $values bufbd_rise_ns] 1e-3]
    if {[dict get $printed lateral_rise_ns] >= [dict get $printed plain_rise_ns]} {
        lappend problems "the lateral run is no faster than the plain run"
    }
    return $problems
}
report_case pnp bench/tt_1pf [bench_case]

file delete -force $scratch
