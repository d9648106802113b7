crashbackups stop
drc off
units internal
fconfigure stdout -buffering line

set layout $::env(NOOKCELL_ANTENNA_CELL)
set directory [file dirname $layout]
set cell [file rootname [file tail $layout]]
puts "antenna: cell $cell"

# Each plane is checked with every layer above it erased, from the top down.
# Magic's check of a plane follows a stacked via past that plane, so a net
# that reaches diffusion only through a higher metal would pass although
# it floats while the plane is etched. Erasing a metal leaves the vias
# under it as the metal below, so no hole is cut in the plane.
set sections {
    metal5 {metalrdl}
    metal4 {metal5 mimcap2}
    metal3 {metal4 mimcap}
    metal2 {metal3}
    metal1 {metal2}
    locali {metal1}
}
set gate_layers nmos,pmos,nnmos,mvnmos,mvpmos,mvnnmos,nmoslvt,pmoslvt,pmosmvt,pmoshvt,varactor,mvvaractor,varactorhvt

# antennacheck visits the MOS classes only.
proc count_devices {path} {
    if {[catch {open $path} channel]} {
        puts "antenna: no extraction"
        return
    }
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

# LOAD
path search $directory
load $cell -dereference
select top cell
set bbox [select bbox]
select clear
extract path $directory
extract no all

# CHECK EACH PLANE
# A missing .ext file is reported in the command's result, not printed.
set first 1
foreach {plane layers} $sections {
    puts "antenna: up to $plane"
    box values {*}$bbox
    erase [join $layers ,]
    file delete [file join $directory $cell.ext]
    extract all
    if {$first} {
        count_devices [file join $directory $cell.ext]
        set first 0
    }
    antennacheck debug
    set result [string trim [antennacheck]]
    if {$result ne ""} {
        puts "antenna: magic says $result"
    }
}

# NETS
# Magic names the gate of a violation but not its net, so the gate
# rectangles are read back from this run's own log and named with getnode
# on the layout as read.
flush $cell -noprompt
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
