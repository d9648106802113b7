source [file join [file dirname [info script]] nookcell.tcl]

if {[catch {source $::env(NOOKCELL_SCRIPT)} message]} {
    puts stderr "nookcell: $::env(NOOKCELL_SCRIPT): $message"
    exit 1
}
quit -noprompt
