#!/usr/bin/env tclsh
# usage: tclsh views/symbol.tcl NETLIST [SYMBOL]

namespace eval symbol {
    variable version "xschem version=3.4.7 file_version=1.2"
    variable pitch 20
    variable half_width 140
    variable stub 20

    # PORT TABLE
    # Direction and group of every first-stage port. Supplies are inout,
    # because xschem has no supply direction.
    variable ports {
        INP  in    input
        INN  in    input
        X1P  out   output
        X1N  out   output
        X2P  out   output
        X2N  out   output
        REFP in    level
        REFN in    level
        VCM  in    level
        VCMI in    level
        D0   in    code
        D1   in    code
        D2   in    code
        D3   in    code
        D4   in    code
        P1   in    phase
        P1B  in    phase
        P1D  in    phase
        P1DB in    phase
        P2   in    phase
        P2B  in    phase
        P2D  in    phase
        P2DB in    phase
        RST  in    reset
        VDD  inout supply
        VSS  inout supply
    }
}

proc symbol::fail {message} {
    throw {SYMBOL REFUSED} $message
}

# NETLIST

# The name and ports of the subcircuit in a SPICE file, continuation
# lines joined. With cell, that subcircuit; otherwise the file's only one.
proc symbol::subcircuit {path {cell ""}} {
    if {![file isfile $path]} {
        fail "cannot read $path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [list]
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            set ports [regexp -all -inline {\S+} $rest]
            if {[lsearch -glob $ports *=*] >= 0} {
                set ports [lrange $ports 0 [expr {[lsearch -glob $ports *=*] - 1}]]
            }
            lappend found $name $ports
        }
    }
    if {$cell ne ""} {
        foreach {name ports} $found {
            if {$name eq $cell} {
                return [list $name $ports]
            }
        }
        fail "$path holds no subcircuit $cell"
    }
    if {[llength $found] != 2} {
        fail "$path holds [expr {[llength $found] / 2}] subcircuits, one is needed"
    }
    return $found
}

# Checks the netlist's ports against the table and returns, for each port
# in the netlist's order, its name, direction and group.
proc symbol::pins {ports} {
    set table [dict create]
    foreach {name direction group} $symbol::ports {
        dict set table $name [list $direction $group]
    }
    set pins [list]
    foreach port $ports {
        if {[lsearch -exact $pins $port] >= 0} {
            fail "port $port appears twice"
        }
        if {![dict exists $table $port]} {
            fail "port $port of the netlist has no direction in the port table"
        }
        lappend pins $port {*}[dict get $table $port]
    }
    dict for {name entry} $table {
        if {$name ni $ports} {
            fail "port $name of the port table is not in the netlist"
        }
    }
    return $pins
}

# DRAWING

proc symbol::box {x y} {
    format "B 5 %.1f %.1f %.1f %.1f" [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]
}

# Inputs stand on the left and outputs on the right, each group a pitch
# apart from the next, with VDD on top and the other supplies below.
proc symbol::placement {pins} {
    variable pitch
    variable half_width
    variable stub
    set sides {left {} right {} top {} bottom {}}
    foreach {name direction group} $pins {
        if {$group eq "supply"} {
            set side [expr {[string match VDD* $name] ? "top" : "bottom"}]
        } elseif {$direction eq "out"} {
            set side right
        } else {
            set side left
        }
        dict lappend sides $side [list $name $group]
    }
    set slots [dict create]
    set tallest 0
    foreach side {left right} {
        set count 0
        set previous ""
        foreach item [dict get $sides $side] {
            lassign $item name group
            if {$previous ne "" && $group ne $previous} {
                incr count
            }
            dict set slots $name [list $side $count]
            set previous $group
            incr count
        }
        set tallest [expr {max($tallest, $count)}]
    }
    set top [expr {-($tallest / 2) * $pitch}]
    set height [expr {$tallest * $pitch}]
    set places [dict create]
    foreach {name direction group} $pins {
        if {[dict exists $slots $name]} {
            lassign [dict get $slots $name] side slot
            set x [expr {$side eq "left" ? -$half_width - $stub : $half_width + $stub}]
            dict set places $name [list $side $x [expr {$top + $slot * $pitch}]]
        }
    }
    foreach side {top bottom} {
        set items [dict get $sides $side]
        set first [expr {-([llength $items] - 1) * $pitch * 2}]
        set index 0
        foreach item $items {
            set x [expr {$first + $index * $pitch * 4}]
            set y [expr {$side eq "top" ? $top - $pitch - $stub : $top + $height + $stub}]
            dict set places [lindex $item 0] [list $side $x $y]
            incr index
        }
    }
    return [list $places $top [expr {$top + $height - $pitch}]]
}

proc symbol::text {netlist cell pins} {
    variable version
    variable pitch
    variable half_width
    variable stub
    lassign [placement $pins] places first last
    set upper [expr {$first - $pitch}]
    set lower [expr {$last + $pitch}]
    set lines [list "v {$version generated by views/symbol.tcl from $netlist" \
                   "}" \
                   "G {}" \
                   "K {type=subcircuit" \
                   "format=\"@name @pinlist @symname\"" \
                   "template=\"name=x1\"" \
                   "spice_sym_def=\"** $cell is defined in $netlist or its extraction\"" \
                   "}" \
                   "V {}" "S {}" "E {}"]
    foreach {x0 y0 x1 y1} [list -$half_width $upper $half_width $upper $half_width $upper $half_width $lower \
                               $half_width $lower -$half_width $lower -$half_width $lower -$half_width $upper] {
        lappend lines [format "L 4 %d %d %d %d {}" $x0 $y0 $x1 $y1]
    }
    foreach {name direction group} $pins {
        lassign [dict get $places $name] side x y
        switch -- $side {
            left {
                lappend lines [format "L 4 %d %d %d %d {}" $x $y [expr {$x + $stub}] $y]
                lappend lines [format "T {%s} %d %d 0 0 0.2 0.2 {}" $name [expr {$x + $stub + 5}] [expr {$y - 6}]]
            }
            right {
                lappend lines [format "L 4 %d %d %d %d {}" [expr {$x - $stub}] $y $x $y]
                lappend lines [format "T {%s} %d %d 0 1 0.2 0.2 {}" $name [expr {$x - $stub - 5}] [expr {$y - 6}]]
            }
            top {
                lappend lines [format "L 4 %d %d %d %d {}" $x $y $x [expr {$y + $stub}]]
                lappend lines [format "T {%s} %d %d 0 0 0.2 0.2 {}" $name [expr {$x - 10}] [expr {$y + $stub + 2}]]
            }
            bottom {
                lappend lines [format "L 4 %d %d %d %d {}" $x [expr {$y - $stub}] $x $y]
                lappend lines [format "T {%s} %d %d 0 0 0.2 0.2 {}" $name [expr {$x - 10}] [expr {$y - $stub - 14}]]
            }
        }
    }
    foreach {name direction group} $pins {
        lassign [dict get $places $name] side x y
        lappend lines "[box $x $y] {name=$name dir=$direction}"
    }
    lappend lines [format "T {@symname} %d %d 0 0 0.3 0.3 {}" [expr {-$half_width}] [expr {$lower + 30}]]
    lappend lines [format "T {@name} %d %d 0 0 0.3 0.3 {}" [expr {-$half_width}] [expr {$upper - 50}]]
    return [join $lines \n]\n
}

proc symbol::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh views/symbol.tcl NETLIST \[SYMBOL\]"
        return 2
    }
    lassign $arguments netlist output
    try {
        lassign [subcircuit $netlist] cell ports
        set text [text $netlist $cell [pins $ports]]
    } trap {SYMBOL REFUSED} {message} {
        puts stderr "symbol: $message"
        return 1
    }
    if {$output eq ""} {
        puts -nonewline $text
    } else {
        file mkdir [file dirname $output]
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [symbol::main $::argv]
}
