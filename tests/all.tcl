package require tcltest 2
namespace import ::tcltest::*

# Every suite runs in this interpreter from the project root. tcltest's own
# summary goes to a file, because we need the names of the failed tests to
# hold them against tests/misses.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/test
set output [file join build test tcltest.out]
file delete $output
configure -outfile $output -verbose {body error}

set broken [list]
foreach suite [lsort [glob -nocomplain -directory tests *.test]] {
    if {[catch {source $suite} message]} {
        lappend broken "[file tail $suite]: $message"
    }
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests

set channel [open $output]
set log [read $channel]
close $channel
puts -nonewline $log

# MISSES
set misses [dict create]
if {[file exists tests/misses]} {
    set channel [open tests/misses]
    foreach line [split [read $channel] "\n"] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        # pytest's misses carry their file, tests/model/test_x.py::name
        if {[string first :: $name] < 0} {
            dict set misses $name $reason
        }
    }
    close $channel
}
set names [list]
foreach {match name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $log] {
    lappend names $name
}
set names [lsort -unique $names]

set status 0
foreach name $names {
    if {![dict exists $misses $name]} {
        puts "failed: $name"
        set status 1
    }
}
dict for {name reason} $misses {
    if {$name in $names} {
        puts "listed miss: $name ($reason)"
    } else {
        puts "listed miss $name no longer fails: remove it from tests/misses"
        set status 1
    }
}
foreach line $broken {
    puts "suite did not load: $line"
    set status 1
}
if {$passed + $failed == 0} {
    puts "no test ran"
    set status 1
}
if {$skipped > 0} {
    puts "$skipped skipped"
    set status 1
}
puts "tests/misses: [dict size $misses] tcltest cases listed"
puts "$passed passed, $failed failed"
exit $status
