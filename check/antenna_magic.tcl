crashbackups stop
drc off
units internal
fconfigure stdout -buffering line

set layout $::env(NOOKCELL_ANTENNA_CELL)
set directory [file dirname $layout]
set cell [file rootname [file tail $layout]]
puts "antenna: cell $cell"

# LOAD AND EXTRACT
path search $directory
load $cell -dereference
extract path $directory
extract no all
extract all

# DEVICES
# antennacheck visits the MOS classes only.
if {[catch {open [file join $directory $cell.ext]} channel]} {
    puts "antenna: no extraction"
} else {
    set devices 0
    set mos 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^(device|fet) } $line]} {
            incr devices
        }
        if {[regexp {^(device (msubckt|mosfet|asymmetric)|fet) } $line]} {
            incr mos
        }
    }
    close $channel
    puts "antenna: $mos MOS devices of $devices"
}

# CHECK
# A missing .ext file is reported in the command's result, not printed.
antennacheck debug
set result [string trim [antennacheck]]
if {$result ne ""} {
    puts "antenna: magic says $result"
}

# NETS
# Magic names the gate of a violation but not its net, so the gate
# rectangles are read back from this run's own log and named with getnode.
set gate_layers nmos,pmos,nnmos,mvnmos,mvpmos,mvnnmos,nmoslvt,pmoslvt,pmosmvt,pmoshvt,varactor,mvvaractor,varactorhvt
if {[info exists ::env(NOOKCELL_ANTENNA_LOG)]} {
    set channel [open $::env(NOOKCELL_ANTENNA_LOG)]
    set text [read $channel]
    close $channel
    set pattern {^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$}
    set named [list]
    foreach {match x0 y0 x1 y1} [regexp -all -inline -line $pattern $text] {
        set rect [list $x0 $y0 $x1 $y1]
        if {$rect in $named} {
            continue
        }
        lappend named $rect
        box values {*}$rect
        select clear
        select area $gate_layers
        puts "antenna: gate $rect net [getnode]"
    }
    select clear
}

puts "antenna: done"
quit -noprompt
