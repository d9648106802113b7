#!/usr/bin/env tclsh
# usage: tclsh bench/resistor_tc.tcl IN.spice OUT.spice TEMPERATURE [RS]

namespace eval resistortc {
    variable models {^sky130_fd_pr__res_xhigh_po(_(0p35|0p69|1p41|2p85|5p73))?$}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable trim 0.0592    ;# um, l - leff
    variable tnom 25.0
    variable tc2 2.7e-6
}

proc resistortc::refuse {message} {
    throw {RESISTORTC REFUSED} $message
}

# Decimal numbers only, because Tcl also reads 0x10, Inf and NaN
proc resistortc::decimal {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
          && abs(double($text)) < 1e300}
}

# Scale of the body (model resbody) at temperature against tnom
proc resistortc::factor {temperature {rs 2000}} {
    variable tnom
    variable tc2
    if {![decimal $temperature]} {
        refuse "temperature '$temperature' is not a number"
    }
    if {![decimal $rs] || !($rs > 0)} {
        refuse "rs '$rs' is not a positive number"
    }
    set tc1 [expr {-1.47e-3 - 5e-7 * $rs}]
    set step [expr {double($temperature) - $tnom}]
    set body [expr {1.0 + $tc1 * $step + $tc2 * $step * $step}]
    if {!($body > 0)} {
        refuse "the body factor at $temperature C with rs $rs is $body"
    }
    return $body
}

# Returns {mantissa unit micrometres}. A bare number is in um, as the kit
# reads it, and a number with a scale suffix is in metres.
proc resistortc::length {text where} {
    variable suffixes
    if {[decimal $text]} {
        return [list $text "" [expr {double($text)}]]
    }
    foreach {suffix scale} $suffixes {
        if {[regexp -nocase "^(\[-+0-9.eE\]+)(${suffix}\[a-z\]*)\$" $text -> mantissa unit]
            && [decimal $mantissa]} {
            return [list $mantissa $unit [expr {$mantissa * $scale / 1e-6}]]
        }
    }
    refuse "$where: l = '$text' is not a number"
}

# READING

# Returns the statements of the netlist, each {number segments joined}.
# joined is the statement with its continuation lines and without inline
# comments, and each segment {index offset start} maps a physical line
# (index from 0, content from offset) to its place in joined.
proc resistortc::statements {lines} {
    set statements [list]
    set control 0
    set index -1
    foreach line $lines {
        incr index
        set end [string length $line]
        if {[regexp -indices {;|(?:^|\s)\$} $line comment]} {
            set end [lindex $comment 0]
        }
        set text [string range $line 0 [expr {$end - 1}]]
        set trimmed [string trim $text]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex [regexp -inline {\S+} $trimmed] 0]]

        # A .control block holds commands, not elements
        if {$control} {
            if {$word eq ".endc"} {
                set control 0
            }
            continue
        }
        if {$word eq ".control"} {
            set control 1
        }

        if {[string index $trimmed 0] eq "+" && [llength $statements] > 0} {
            set offset [expr {[string first + $text] + 1}]
            lassign [lindex $statements end] number segments joined
            set start [expr {[string length $joined] + 1}]
            lappend segments [list $index $offset $start]
            append joined " " [string range $text $offset end]
            lset statements end [list $number $segments $joined]
            continue
        }
        lappend statements [list [expr {$index + 1}] [list [list $index 0 0]] $text]
    }
    return $statements
}

# Returns the tokens of a statement, each {text first last}.
proc resistortc::tokens {joined} {
    set tokens [list]
    foreach span [regexp -all -indices -inline {\{[^{}]*\}|'[^']*'|=|[^\s={}']+|\S} $joined] {
        lassign $span first last
        lappend tokens [list [string range $joined $first $last] $first $last]
    }
    return $tokens
}

# Whether any word outside a parameter value is a resistor model
proc resistortc::names_resistor {tokens} {
    variable models
    set previous ""
    foreach token $tokens {
        set word [lindex $token 0]
        if {$previous ne "=" && [regexp -nocase $models $word]} {
            return 1
        }
        set previous $word
    }
    return 0
}

# Returns {instance value} of one resistor, value being the token of l.
proc resistortc::instance {tokens where} {
    variable models
    set positional [list]
    set parameters [list]
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        set word [lindex $tokens $i 0]
        set next [lindex $tokens [expr {$i + 1}] 0]
        if {$word eq "="} {
            refuse "$where: '=' with no parameter name"
        }
        if {$next eq "="} {
            # In 'l= mult=1' the word after 'l=' is the next name
            set value [lindex $tokens [expr {$i + 2}]]
            set after [lindex $tokens [expr {$i + 3}] 0]
            if {$value eq "" || [lindex $value 0] eq "=" || $after eq "="} {
                refuse "$where: parameter '$word=' has no value"
            }
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                refuse "$where: garbled parameter '$word'"
            }
            lappend parameters [list [string tolower $word] $value]
            incr i 2
            continue
        }
        if {[llength $parameters] > 0} {
            refuse "$where: '$word' after the parameters"
        }
        lappend positional $word
    }

    set instance [lindex $positional 0]
    set model [lindex $positional end]
    if {![regexp -nocase $models $model]} {
        refuse "$where: the resistor model must be the last word before the parameters"
    }
    if {[llength $positional] != 5} {
        refuse "$where: $instance needs three nodes (r0 r1 sub) before $model"
    }
    set lengths [lsearch -all -inline -index 0 -exact $parameters l]
    if {[llength $lengths] == 0} {
        refuse "$where: $instance has no l"
    }
    if {[llength $lengths] > 1} {
        refuse "$where: $instance gives l more than once"
    }
    return [list $instance [lindex $lengths 0 1]]
}

# SCALING

# Returns text with the body of every res_xhigh_po instance scaled to the
# temperature. Only the value of l changes, and only on those lines.
proc resistortc::scale {text temperature {rs 2000}} {
    variable trim
    set body [factor $temperature $rs]
    set lines [split $text \n]
    set replacements [list]
    set convention ""

    foreach statement [statements $lines] {
        lassign $statement number segments joined
        if {![string match -nocase x* [string trimleft $joined]]} {
            continue
        }
        set tokens [tokens $joined]
        if {![names_resistor $tokens]} {
            continue
        }
        set where "line $number ([string trim $joined])"
        lassign [instance $tokens $where] name token
        lassign $token value first last
        lassign [length $value $where] mantissa unit micrometres
        if {!($micrometres > 0)} {
            refuse "$where: $name has l = $value, which is not positive"
        }
        if {$micrometres <= $trim} {
            refuse "$where: $name has l = $value, no longer than the $trim um that the kit takes off"
        }

        # One convention for the whole netlist, because a bare 4.76 and a
        # 4.76u differ by a factor of 1e6 and one of them must be wrong.
        set kind [expr {$unit eq "" ? "bare number (um)" : "number with a unit suffix (metres)"}]
        if {$convention eq ""} {
            set convention $kind
            set convention_line $number
        } elseif {$kind ne $convention} {
            refuse "$where: l = $value is a $kind, but l on line $convention_line is a $convention"
        }

        set scaled [expr {$trim + $body * ($micrometres - $trim)}]
        if {$unit ne ""} {
            set scaled [expr {$scaled * $mantissa / $micrometres}]
        }
        foreach segment $segments {
            lassign $segment index offset start
            if {$start <= $first} {
                set place [list $index [expr {$offset + $first - $start}] [expr {$offset + $last - $start}]]
            }
        }
        lappend replacements [list {*}$place "[format %.8g $scaled]$unit"]
    }

    # At tnom the text is returned as it came, to the byte
    if {$body == 1.0} {
        return $text
    }
    foreach replacement $replacements {
        lassign $replacement index first last value
        lset lines $index [string replace [lindex $lines $index] $first $last $value]
    }
    return [join $lines \n]
}

proc resistortc::main {arguments} {
    if {[llength $arguments] ni {3 4}} {
        puts stderr "usage: tclsh bench/resistor_tc.tcl IN.spice OUT.spice TEMPERATURE \[RS\]"
        return 2
    }
    lassign $arguments input output temperature rs
    if {$rs eq ""} {
        set rs 2000
    }
    try {
        factor $temperature $rs
        if {![file isfile $input]} {
            refuse "cannot read $input: no such file"
        }
        if {[catch {open $input r} channel]} {
            refuse "cannot read $input: $channel"
        }
        fconfigure $channel -translation binary
        set text [read $channel]
        close $channel
        try {
            set scaled [scale $text $temperature $rs]
        } trap {RESISTORTC REFUSED} {message} {
            refuse "$input: $message"
        }
        if {[catch {open $output w} channel]} {
            refuse "cannot write $output: $channel"
        }
    } trap {RESISTORTC REFUSED} {message} {
        puts stderr "resistor_tc: $message"
        return 1
    }
    fconfigure $channel -translation binary
    puts -nonewline $channel $scaled
    close $channel
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {resistortc::main $::argv} status options]} {
        puts stderr "resistor_tc: internal error: [dict get $options -errorinfo]"
        exit 3
    }
    exit $status
}
