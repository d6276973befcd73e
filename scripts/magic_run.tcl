# Run one Magic Tcl script and exit non-zero on any error

if {![info exists env(FLANK_SCRIPT)]} {
    puts stderr "magic_run: FLANK_SCRIPT is not set"
    exit 2
}

# Report the error with its trace, because Magic's own report is empty
if {[catch {source $env(FLANK_SCRIPT)} message]} {
    puts stderr "magic_run: $env(FLANK_SCRIPT): $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
