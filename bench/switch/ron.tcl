#!/usr/bin/env tclsh
# usage: tclsh bench/switch/ron.tcl FOLDER EXTRACTED

source [file join [file dirname [info script]] .. common.tcl]

namespace eval switchron {
    # Each switch's path in the integrators: what it passes (a range of
    # the resistance sweep, or exact levels), the capacitance it charges at
    # cap high and the time constant it may add. A 3.5 x 3.5 um MiM unit is
    # 2.23 fF/um2 over sides grown by 0.245 um there, 31.28 fF. A bit of N/2
    # units has two switch_dacN in series, the P2D switch and the code
    # switch, each held to half of the 0.3 ns of a DAC path.
    variable paths {
        switch_top    {path "DAC top plate to VCMI, P1" range {1.1 1.1} cap 1.001e-12 budget 1.0e-9}
        switch_series {path "top plate to the OTA input, P2" range {1.1 1.1} cap 1.001e-12 budget 0.3e-9}
        switch_input  {path "INP or INN onto the DAC's MSB group, P1D" range {0.3 1.3} cap 0.500e-12
                       budget 1.0e-9}
        switch_dac    {path "DAC unit to REFP, REFN or VCM, P2D and P1D" levels {0.3 0.8 1.3} cap 31.28e-15
                       budget 0.3e-9}
        switch_reset  {path "Ci1 plates to VCMI and VCM, RST" levels {0.8 1.1} cap 1.001e-12 budget 10e-9}
        switch_cmfb   {path "CMFB refresh capacitor, P1 and P2" range {0.45 1.1} cap 31.28e-15 budget 1.0e-9}
        switch_dac2   {path "one of two in series, a bit of 1 unit" levels {0.3 0.8 1.3} cap 31.28e-15
                       budget 0.15e-9}
        switch_dac4   {path "one of two in series, a bit of 2 units" levels {0.3 0.8 1.3} cap 62.56e-15
                       budget 0.15e-9}
        switch_dac8   {path "one of two in series, a bit of 4 units" levels {0.3 0.8 1.3} cap 125.12e-15
                       budget 0.15e-9}
        switch_dac16  {path "one of two in series, a bit of 8 units" levels {0.3 0.8 1.3} cap 250.24e-15
                       budget 0.15e-9}
        switch_dac32  {path "one of two in series, a bit of 16 units" levels {0.3 0.8 1.3} cap 500.48e-15
                       budget 0.15e-9}
        switch_top2   {path "Cs2 top plate to VCMI, P1" range {1.1 1.1} cap 0.250e-12 budget 1.0e-9}
        switch_series2 {path "Cs2 top plate to the OTA input, P2" range {1.1 1.1} cap 0.250e-12
                       budget 0.3e-9}
        switch_input2 {path "X1P or X1N onto Cs2, P1D" range {0.55 1.05} cap 0.250e-12 budget 1.0e-9}
        switch_common2 {path "Cs2 bottom plate to VCM, P2D" range {0.8 0.8} cap 0.250e-12 budget 0.3e-9}
    }

    # The sizing point, where the budgets hold, and the fast point
    variable corners {
        ss_high {label "ss, res and cap high, -40 C, 1.62 V" judged 1}
        ff_low  {label "ff, res and cap low, 125 C, 1.98 V" judged 0}
    }

    # The point compared with 1/(uCox (W/L)(VGS - VTH)). At 0.3 V the PMOS
    # of the input switch has 0.3 V of VSG and is off, so the NMOS alone
    # sets the resistance. The formula leaves out the source, drain and
    # wire resistance, which the simulated figure holds, and the mobility's
    # fall with the gate field, which makes gm/VDS read uCox low; the two
    # pull opposite ways by about a quarter each here, hence 30%.
    variable hand {cell switch_input corner ss_high level 0.3 tolerance 0.30}

    variable keys {
        resistance {level ron}
        capacitance {level cap_a_on cap_b_on cap_both_on cap_a_off cap_b_off}
        device {level vth vgs vds gm gds weff leff}
    }
}

# Points of one ngspice log: a dict from kind (resistance, capacitance,
# device) to a list of dicts, one a point, in the order printed.
proc switchron::parse {text {source log}} {
    variable keys
    set points [dict create resistance {} capacitance {} device {}]
    set done 0
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        if {[regexp -nocase {(^|\W)error\M} $line]} {
            bench::fail "$source: line $index: ngspice reports: $line"
        }
        if {$line eq "switch_ron done"} {
            set done 1
            continue
        }
        set kind [lindex [split $line] 0]
        if {![dict exists $keys $kind]} {
            continue
        }
        set point [dict create]
        foreach field [lrange [split $line] 1 end] {
            if {![regexp {^([a-z_]+)=(.*)$} $field -> key value] || ![regexp $number $value]} {
                bench::fail "$source: line $index: cannot read '$field' in: $line"
            }
            dict set point $key [expr {double($value)}]
        }
        if {[lsort [dict keys $point]] ne [lsort [dict get $keys $kind]]} {
            bench::fail "$source: line $index: a $kind line needs [dict get $keys $kind], got: $line"
        }
        foreach key [lrange [dict get $keys $kind] 1 end] {
            if {$kind ne "device" && [dict get $point $key] <= 0} {
                bench::fail "$source: line $index: $key must be positive, got: $line"
            }
        }
        dict lappend points $kind $point
    }
    if {!$done} {
        bench::fail "$source: the run did not finish (no 'switch_ron done')"
    }
    foreach kind {resistance capacitance} {
        if {[llength [dict get $points $kind]] == 0} {
            bench::fail "$source: no $kind point"
        }
    }
    return $points
}

# The points that a path's range or levels take, each level of a levels
# list required.
proc switchron::select {points spec} {
    set taken [list]
    if {[dict exists $spec levels]} {
        foreach level [dict get $spec levels] {
            set match ""
            foreach point $points {
                if {abs([dict get $point level] - $level) < 1e-6} {
                    set match $point
                    break
                }
            }
            if {$match eq ""} {
                bench::fail "no point at $level V"
            }
            lappend taken $match
        }
    } else {
        lassign [dict get $spec range] low high
        foreach point $points {
            set level [dict get $point level]
            if {$level >= $low - 1e-6 && $level <= $high + 1e-6} {
                lappend taken $point
            }
        }
        if {[llength $taken] == 0} {
            bench::fail "no point from $low to $high V"
        }
    }
    return $taken
}

# The point with the largest value of key; the first of equal ones.
proc switchron::largest {points key} {
    set best ""
    foreach point $points {
        if {$best eq "" || [dict get $point $key] > [dict get $best $key]} {
            set best $point
        }
    }
    return $best
}

# Worst on-resistance and largest capacitance of each terminal over what
# the path passes, and the time constant added to the path.
proc switchron::judge {points spec} {
    set worst [largest [select [dict get $points resistance] $spec] ron]
    set result [dict create ron [dict get $worst ron] ron_level [dict get $worst level]]
    set caps [select [dict get $points capacitance] $spec]
    foreach key {cap_a_on cap_b_on cap_both_on cap_a_off cap_b_off} {
        dict set result $key [dict get [largest $caps $key] $key]
    }
    set tau [expr {[dict get $worst ron] * [dict get $spec cap]}]
    dict set result tau $tau
    dict set result pass [expr {$tau <= [dict get $spec budget]}]
    return $result
}

# Active NMOS fingers of a switch: gate CK, bulk VSS, or pieces of them
# (CK__n) in a netlist with wire resistance.
proc switchron::fingers {netlist} {
    set count 0
    foreach line [split $netlist \n] {
        if {[regexp {^[Xx]\S*\s+\S+\s+CK(__\S*)?\s+\S+\s+VSS(__\S*)?\s+sky130_fd_pr__nfet_01v8_lvt\s} $line]} {
            incr count
        }
    }
    if {$count == 0} {
        bench::fail "no NMOS finger with its gate on CK in the netlist"
    }
    return $count
}

# 1/(uCox (W/L)(VGS - VTH)) for the NMOS fingers at one point, with uCox
# from the finger's gm at its small VDS (in triode gm = uCox (W/L) VDS)
# and W/L the effective one of the operating point. It is held against
# the simulated on-resistance ron; the channel alone, 1/(fingers gds), is
# given beside it.
proc switchron::hand_check {device fingers ron tolerance} {
    foreach key {vth vgs vds gm gds weff leff} {
        set $key [dict get $device $key]
    }
    if {$vds <= 0 || $gm <= 0 || $vgs <= $vth} {
        bench::fail "the finger is not in triode with a positive VDS: vgs $vgs, vth $vth, vds $vds, gm $gm"
    }
    set ratio_wl [expr {$weff / $leff}]
    set mucox [expr {$gm / ($ratio_wl * $vds)}]
    set hand [expr {1.0 / ($mucox * $fingers * $ratio_wl * ($vgs - $vth))}]
    set error [expr {$hand / $ron - 1}]
    return [dict create mucox $mucox ratio_wl $ratio_wl overdrive [expr {$vgs - $vth}] \
                fingers $fingers hand $hand simulated $ron error $error \
                channel [expr {1.0 / ($fingers * $gds)}] pass [expr {abs($error) <= $tolerance}]]
}

# Size of the drawn switch from its netlist: NMOS and PMOS width and the
# finger count.
proc switchron::size {netlist} {
    set widths [dict create nfet 0.0 pfet 0.0]
    set count 0
    foreach line [split $netlist \n] {
        if {[regexp {^[Xx]\S*\s+\S+\s+CKB?(?:__\S*)?\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet)_01v8_lvt\s.*\mw=([0-9.eE+-]+)} \
                 $line -> kind width]} {
            dict set widths $kind [expr {[dict get $widths $kind] + $width}]
            if {$kind eq "nfet"} {
                incr count
            }
        }
    }
    return [format "%g/%g um, %d fingers" [dict get $widths nfet] [dict get $widths pfet] $count]
}

proc switchron::table {results} {
    variable paths
    variable corners
    set lines [list \
        "| switch | NMOS/PMOS W | point | worst on-resistance | C_A on | C_B on | C_A+B on | C_A off | C_B off | added time constant | budget | |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach cell [dict keys $paths] {
        foreach corner [dict keys $corners] {
            if {![dict exists $results $cell $corner]} {
                continue
            }
            set result [dict get $results $cell $corner]
            set spec [dict get $paths $cell]
            set verdict [expr {[dict get $corners $corner judged]
                               ? ([dict get $result pass] ? "meets" : "MISSES") : "not judged"}]
            set row [list $cell [dict get $result size] $corner \
                         [format "%.0f ohm at %.2f V" [dict get $result ron] [dict get $result ron_level]]]
            foreach key {cap_a_on cap_b_on cap_both_on cap_a_off cap_b_off} {
                lappend row [format "%.4f pF" [expr {[dict get $result $key] * 1e12}]]
            }
            lappend row [format "%.3f ns" [expr {[dict get $result tau] * 1e9}]] \
                [format "%.2f ns" [expr {[dict get $spec budget] * 1e9}]] $verdict
            lappend lines "| [join $row { | }] |"
        }
    }
    return [join $lines \n]
}

proc switchron::hand_text {check spec device} {
    return [join [list \
        "Hand check, [dict get $spec cell] at [dict get $spec corner], [dict get $spec level] V:" \
        [format "  NMOS finger: VGS %.4f V, VTH %.4f V, VDS %.4g V, gm %.4g S, W/L %.2f (effective)" \
             [dict get $device vgs] [dict get $device vth] [dict get $device vds] \
             [dict get $device gm] [dict get $check ratio_wl]] \
        [format "  uCox = gm / ((W/L) VDS) = %.4g A/V^2" [dict get $check mucox]] \
        [format "  1/(uCox (W/L) (VGS - VTH)) over %d fingers = %.2f ohm" \
             [dict get $check fingers] [dict get $check hand]] \
        [format "  simulated %.2f ohm between A and B, %+.1f%% (tolerance %.0f%%)" \
             [dict get $check simulated] [expr {100 * [dict get $check error]}] \
             [expr {100 * [dict get $spec tolerance]}]] \
        [format "  the channels alone, 1/(%d gds) = %.2f ohm, so the formula reads %+.1f%% on them" \
             [dict get $check fingers] [dict get $check channel] \
             [expr {100 * ([dict get $check hand] / [dict get $check channel] - 1)}]]] \n]
}

# Reads FOLDER/CORNER/CELL/ron.log for every switch and point and the
# extracted netlists in EXTRACTED, writes FOLDER/table.md and prints it.
# Returns 1 when a switch misses its budget at the judged point or the
# hand check is off by more than its tolerance.
proc switchron::main {folder extracted} {
    variable paths
    variable corners
    variable hand
    set results [dict create]
    set status 0
    foreach cell [dict keys $paths] {
        set netlist [bench::read_text [file join $extracted $cell.spice]]
        foreach corner [dict keys $corners] {
            set log [file join $folder $corner $cell ron.log]
            set points [parse [bench::read_text $log] $log]
            if {[catch {judge $points [dict get $paths $cell]} result]} {
                bench::fail "$log: $result"
            }
            dict set result size [size $netlist]
            dict set results $cell $corner $result
            if {[dict get $corners $corner judged] && ![dict get $result pass]} {
                set status 1
            }
            if {$cell eq [dict get $hand cell] && $corner eq [dict get $hand corner]} {
                set device [select [dict get $points device] [dict create levels [dict get $hand level]]]
                set check [hand_check [lindex $device 0] [fingers $netlist] \
                               [dict get [lindex [select [dict get $points resistance] \
                                                     [dict create levels [dict get $hand level]]] 0] ron] \
                               [dict get $hand tolerance]]
                set hand_lines [hand_text $check $hand [lindex $device 0]]
                if {![dict get $check pass]} {
                    set status 1
                }
            }
        }
    }
    set text "[table $results]\n\n$hand_lines\n"
    set channel [open [file join $folder table.md] w]
    puts -nonewline $channel $text
    close $channel
    puts -nonewline $text
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run switch_ron {
        if {[llength $::argv] != 2} {
            bench::usage "usage: tclsh bench/switch/ron.tcl FOLDER EXTRACTED"
        }
        switchron::main {*}$::argv
    }
}
