package require tcltest 2
namespace import ::tcltest::*

source bench/resistor_tc.tcl

proc tc_read {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc tc_case {name} {
    tc_read tests/cases/tc_$name.spice
}

proc tc_scale {name args} {
    bench::scale_resistors [tc_case $name] {*}$args
}

# Lines that differ, each {number line}
proc tc_changes {before after} {
    set changes [list]
    set number 0
    foreach old [split $before \n] new [split $after \n] {
        incr number
        if {$old ne $new} {
            lappend changes $number $new
        }
    }
    return $changes
}

# Every value of l in the text, in um to six decimals
proc tc_lengths {text} {
    set lengths [list]
    foreach {match value} [regexp -all -inline -nocase {\ml\s*=\s*([-+0-9.eE]+)} $text] {
        lappend lengths [format %.6f $value]
    }
    return $lengths
}

proc tc_refusal {name args} {
    try {
        tc_scale $name {*}$args
    } trap {BENCH REFUSED} {message} {
        return $message
    }
    return "not refused"
}

# Whether each case comes back exactly as it was
proc tc_unchanged {names args} {
    set same [list]
    foreach name $names {
        lappend same [expr {[tc_scale $name {*}$args] eq [tc_case $name]}]
    }
    return $same
}

proc tc_line_ends {name args} {
    set text [string map [list \n \r\n] [tc_case $name]]
    tc_changes $text [bench::scale_resistors $text {*}$args]
}

proc tc_command {args} {
    set status [catch {exec tclsh bench/resistor_tc.tcl {*}$args} output]
    return [list $status $output]
}

# HAND CALCULATIONS
# tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3, dT = -40 - 25 = -65
# f = 1 + (-2.47e-3)(-65) + 2.7e-6 x 65^2 = 1 + 0.16055 + 0.0114075 = 1.1719575
# l = 0.0592 + 1.1719575 x (4.76 - 0.0592) = 0.0592 + 5.509138 = 5.568338
test resistor_tc-cold "the body at -40 C against the hand figure" -body {
    tc_lengths [tc_scale segment -40]
} -result {5.568338 4.760000}

# dT = 125 - 25 = 100
# f = 1 + (-2.47e-3)(100) + 2.7e-6 x 100^2 = 1 - 0.247 + 0.027 = 0.780
# l = 0.0592 + 0.780 x 4.7008 = 0.0592 + 3.666624 = 3.725824
test resistor_tc-hot "the body at 125 C against the hand figure" -body {
    tc_lengths [tc_scale segment 125]
} -result {3.725824 4.760000}

# rs = 2300 (parameters_res_high): tc1 = -1.47e-3 - 1.15e-3 = -2.62e-3
# f = 1 + (-2.62e-3)(-65) + 0.0114075 = 1 + 0.1703 + 0.0114075 = 1.1817075
# l = 0.0592 + 1.1817075 x 4.7008 = 0.0592 + 5.554971 = 5.614171
test resistor_tc-rs-high "rs of 2300 at -40 C against the hand figure" -body {
    tc_lengths [tc_scale segment -40 2300]
} -result {5.614171 4.760000}

# rs = 1700 (parameters_res_low): tc1 = -1.47e-3 - 0.85e-3 = -2.32e-3
# f = 1 - 0.232 + 0.027 = 0.795, l = 0.0592 + 0.795 x 4.7008 = 3.796336
test resistor_tc-rs-low "rs of 1700 at 125 C against the hand figure" -body {
    tc_lengths [tc_scale segment 125 1700]
} -result {3.796336 4.760000}

test resistor_tc-only-length "only the value of l changes" -body {
    tc_changes [tc_case segment] [tc_scale segment -40]
} -result {3 {XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.5683378 mult=1}}

# f(-40) = 1.1719575, l = 0.0592 + 1.1719575 x (2.36 - 0.0592) = 2.755640
test resistor_tc-fixed-width "every fixed-width cell, upper case and any order" -body {
    tc_lengths [tc_scale fixed -40]
} -result {2.755640 2.755640 2.755640 2.755640 2.755640}

test resistor_tc-continuation "l on a continuation line after a comment" -body {
    tc_changes [tc_case continuation] [tc_scale continuation 125]
} -result {7 {+ l=3.725824 mult=1 ; l=1 in a comment} 8 {XR2 b vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.725824 $ l=1 in a comment}}

# In metres: 59.2n + 1.1719575 x (2360n - 59.2n) = 2755.6398n
test resistor_tc-units "a suffixed l keeps its suffix" -body {
    tc_changes [tc_case units] [tc_scale units -40]
} -result {3 {XR1 a m vss sky130_fd_pr__res_xhigh_po w=0.69u l=5.5683378u} 4 {XR2 m b vss sky130_fd_pr__res_xhigh_po_0p69 l=2755.6398N}}

test resistor_tc-line-ends "CR LF line ends stay as they were" -body {
    tc_line_ends segment 125
} -result [list 3 "XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=3.725824 mult=1\r"]

# UNCHANGED
test resistor_tc-tnom "nothing changes at 25 C" -body {
    list [tc_unchanged {segment fixed continuation units} 25] [tc_unchanged segment 25.0 2300]
} -result {{1 1 1 1} 1}

test resistor_tc-none "a netlist with no res_xhigh_po comes back as it was" -body {
    list [tc_unchanged none -40] [tc_unchanged none 125]
} -result {1 1}

test resistor_tc-empty "an empty netlist comes back empty" -body {
    bench::scale_resistors "" -40
} -result ""

# REFUSED INSTANCES
foreach {name pattern} {
    few_nodes    "line 3 (*): XR1 needs three nodes (r0 r1 sub) before sky130_fd_pr__res_xhigh_po"
    many_nodes   "line 3 (*): XR1 needs three nodes (r0 r1 sub) before sky130_fd_pr__res_xhigh_po"
    model_inside "line 3 (*): the resistor model must be the last word before the parameters"
    empty_value  "line 3 (*): parameter 'l=' has no value"
    empty_last   "line 3 (*): parameter 'l=' has no value"
    no_length    "line 3 (*): XR1 has no l"
    twice        "line 3 (*): XR1 gives l more than once"
    word_length  "line 3 (*): l = 'long' is not a number"
    expression   "line 3 (*): l = '{length_res}' is not a number"
    zero         "line 3 (*): XR1 has l = 0, which is not positive"
    negative     "line 3 (*): XR1 has l = -4.76, which is not positive"
    short        "line 3 (*): XR1 has l = 0.05, no longer than the 0.0592 um that the kit takes off"
    mixed        "line 4 (*): l = 4.76 is a bare number (um), but l on line 3 is a number with a unit suffix (metres)"
} {
    test resistor_tc-refuses-$name "the $name case is refused" \
        -body [list tc_refusal $name -40] -match glob -result $pattern
}

# REFUSED ARGUMENTS
foreach {name temperature} {word hot blank "" unit 25C nan NaN} {
    test resistor_tc-temperature-$name "a temperature of '$temperature' is refused" \
        -body [list tc_refusal segment $temperature] \
        -result "temperature '$temperature' is not a number"
}

test resistor_tc-rs-refused "an rs that is not a positive number is refused" -body {
    list [tc_refusal segment -40 cheap] [tc_refusal segment -40 -2000]
} -result {{rs 'cheap' is not a positive number} {rs '-2000' is not a positive number}}

# COMMAND LINE
test resistor_tc-command "the command writes the scaled netlist" -setup {
    file delete build/test/tc_segment.spice
} -body {
    list [tc_command tests/cases/tc_segment.spice build/test/tc_segment.spice -40] \
        [expr {[tc_read build/test/tc_segment.spice] eq [tc_scale segment -40]}]
} -cleanup {
    file delete build/test/tc_segment.spice
} -result {{0 {}} 1}

test resistor_tc-command-rs "the command passes rs on" -setup {
    file delete build/test/tc_segment.spice
} -body {
    tc_command tests/cases/tc_segment.spice build/test/tc_segment.spice -40 2300
    tc_lengths [tc_read build/test/tc_segment.spice]
} -cleanup {
    file delete build/test/tc_segment.spice
} -result {5.614171 4.760000}

test resistor_tc-command-missing "a missing input file fails" -body {
    tc_command tests/cases/tc_absent.spice build/test/tc_absent.spice -40
} -result {1 {resistor_tc: cannot read tests/cases/tc_absent.spice: no such file}}

test resistor_tc-command-refused "a refused instance fails and names the file and line" -body {
    list [tc_command tests/cases/tc_few_nodes.spice build/test/tc_few_nodes.spice -40] \
        [file exists build/test/tc_few_nodes.spice]
} -match glob -result {{1 {resistor_tc: tests/cases/tc_few_nodes.spice: line 3 (*): XR1 needs three nodes*}} 0}

test resistor_tc-command-temperature "a temperature that is not a number fails" -body {
    tc_command tests/cases/tc_segment.spice build/test/tc_segment.spice hot
} -result {1 {resistor_tc: temperature 'hot' is not a number}}

test resistor_tc-command-usage "too few arguments fail with the usage" -body {
    tc_command tests/cases/tc_segment.spice
} -match glob -result {1 {usage: tclsh bench/resistor_tc.tcl *}}
