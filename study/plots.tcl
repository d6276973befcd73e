# BUFBD study plots

source [file join [file dirname [file normalize [info script]]] run_deck.tcl]

namespace eval plots {
    variable root $characterize::root

    # Rise of the three buffers at one load and corner, at two supplies
    variable corner tt
    variable load_pf 3
    variable supplies {high 3.3 low 2.2}
}

# Stop with a message
proc plots::fail {message} {
    characterize::fail $message
}

# Run the edge deck at one supply; returns the waveform file that the deck writes
proc plots::waveforms {work config label vdd} {
    variable corner
    variable load_pf
    set point [study::corner $config $corner]
    dict set point vdd $vdd
    set body [study::deck_body [file join $study::root study edges.sp]]
    set deck [study::deck_text "edges at $vdd V for the plot" $point [study::netlists] $body [list cload_pf $load_pf]]
    set folder [file join $work $label]
    puts "plots: running study/edges.sp at $corner, $vdd V, $load_pf pF"
    flush stdout
    study::run $folder $deck {bufbd_rise_ns}
    set data [file join $folder rise.txt]
    if {![file readable $data] || [file size $data] == 0} {
        fail "ngspice wrote no waveforms in $data"
    }
    return $data
}

# Run both supplies and draw the picture
proc plots::main {arguments} {
    variable root
    variable supplies
    set options [dict create -config [file join $root signoff flank.toml] -work [file join $root build study plots] \
        -out [file join $root build plots bufbd_rise_3pF.png]]
    set options [study::script_options $options $arguments "plots.tcl ?-config FILE? ?-work DIR? ?-out FILE?" {ngspice gnuplot}]
    set work [dict get $options -work]
    set files [dict create]
    foreach {label vdd} $supplies {
        dict set files $label [waveforms $work [dict get $options -config] $label $vdd]
    }

    # Draw the rising outputs
    set out [file normalize [dict get $options -out]]
    file mkdir [file dirname $out]
    file delete $out
    set script [file join $root study rise.gp]
    if {[catch {exec gnuplot -e "high='[dict get $files high]'; low='[dict get $files low]'; out='$out'" $script 2>@1} message]} {
        fail "gnuplot failed: $message"
    }
    if {![file exists $out] || [file size $out] == 0} {
        fail "gnuplot wrote no $out"
    }
    puts "plots: wrote $out"
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots: error: $message"
        exit 1
    }
}
