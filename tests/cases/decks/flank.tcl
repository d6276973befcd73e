# Harness stand-in for the deck stage tests
#   Prints one marker for each DECK:CELL entry of FLANK_DECKS_STUB that names
#   its deck, charged to CELL, and exits with the status that a DECK:STATUS
#   entry of FLANK_DECKS_STATUS gives, else 1 with markers and 0 without.

set arguments $argv
while {[lindex $arguments 0] in {-template -limits}} {
    set arguments [lrange $arguments 2 end]
}
lassign $arguments deck gds top
set name [file rootname [file tail $deck]]
puts "flank: running $name on $gds ($top)"

# Print the planted markers
set count 0
foreach entry [split [expr {[info exists env(FLANK_DECKS_STUB)] ? $env(FLANK_DECKS_STUB) : ""}] ,] {
    lassign [split $entry :] stub_deck cell
    if {$stub_deck eq $name} {
        puts "flank: planted in $cell at (0.000, 0.000) stand-in marker"
        incr count
    }
}

# Exit as asked, or as the markers say
foreach entry [split [expr {[info exists env(FLANK_DECKS_STATUS)] ? $env(FLANK_DECKS_STATUS) : ""}] ,] {
    lassign [split $entry :] stub_deck status
    if {$stub_deck eq $name} {
        exit $status
    }
}
exit [expr {$count > 0 ? 1 : 0}]
