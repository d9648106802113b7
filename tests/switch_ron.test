package require tcltest 2
namespace import ::tcltest::*

source bench/switch/ron.tcl

namespace eval switchrontest {
    proc points {name} {
        switchron::parse [bench::read_text tests/cases/switch_ron_$name.txt] $name
    }

    # Resistance and capacitance points at the given levels, ron values in
    # the order given and every capacitance 1 pF unless listed
    proc made {levels rons {caps {}}} {
        set result [dict create resistance {} capacitance {} device {}]
        foreach level $levels ron $rons {
            dict lappend result resistance [dict create level $level ron $ron]
            set cap [expr {[dict exists $caps $level] ? [dict get $caps $level] : 1e-12}]
            dict lappend result capacitance [dict create level $level cap_a_on $cap cap_b_on 1e-12 \
                                                 cap_both_on 1e-12 cap_a_off 1e-12 cap_b_off 1e-12]
        }
        return $result
    }

    variable device {vth 0.754841 vgs 1.32075 vds 0.000608918 gm 5.50414e-06 gds 0.00638962
                     weff 4.903e-06 leff 1.3695e-07}
}

# READING
test switch_ron-good "a whole log gives every point" -body {
    set points [switchrontest::points good]
    list [llength [dict get $points resistance]] [llength [dict get $points capacitance]] \
        [llength [dict get $points device]] [dict get [lindex [dict get $points resistance] 2] ron]
} -result {5 4 4 1316.6}

foreach {name message} {
    garbled       "garbled: line 9: cannot read 'ron=13.16.6' in: resistance level=0.86 ron=13.16.6"
    nan           "nan: line 10: cannot read 'ron=nan' in: resistance level=1.1 ron=nan"
    truncated     "truncated: the run did not finish (no 'switch_ron done')"
    error         "error: line 12: ngspice reports: Error: no such vector m.xa_below.x1.x0.msky130_fd_pr__nfet_01v8_lvt"
    negative      "negative: line 7: ron must be positive, got: resistance level=0.3 ron=-130.68"
    missing_key   "missing_key: line 15: a capacitance line needs level cap_a_on cap_b_on cap_both_on cap_a_off cap_b_off, got: capacitance level=0.80 cap_a_on=7.0E-14 cap_b_on=3.8E-14 cap_both_on=1.0E-13 cap_a_off=4.8E-14"
    empty_value   "empty_value: line 12: cannot read 'vth=' in: device level=0.30 vth= vgs=1.32075 vds=0.000608918 gm=5.50414E-06 gds=0.00638962 weff=4.903E-06 leff=1.3695E-07"
} {
    test switch_ron-$name "a $name log fails" -body [list switchrontest::points $name] \
        -returnCodes error -result $message
}

test switch_ron-no-file "a missing log fails" -body {
    bench::read_text tests/cases/switch_ron_none.txt
} -returnCodes error -result "cannot read tests/cases/switch_ron_none.txt: no such file"

test switch_ron-empty "a log with no point fails" -body {
    switchron::parse "switch_ron done\n" empty
} -returnCodes error -result "empty: no resistance point"

# JUDGING
test switch_ron-budget-past "1001 ohm on 1 pF misses a 1 ns budget" -body {
    dict get [switchron::judge [switchrontest::made {0.3 0.8} {1001 500}] \
                  {range {0.3 1.3} cap 1e-12 budget 1e-9}] pass
} -result 0

test switch_ron-budget-inside "999 ohm on 1 pF meets a 1 ns budget" -body {
    dict get [switchron::judge [switchrontest::made {0.3 0.8} {999 500}] \
                  {range {0.3 1.3} cap 1e-12 budget 1e-9}] pass
} -result 1

test switch_ron-worst-first "the worst resistance is found when it comes first" -body {
    set result [switchron::judge [switchrontest::made {0.5 0.9} {1200 900}] \
                    {range {0.3 1.3} cap 1e-12 budget 1e-9}]
    list [dict get $result ron] [dict get $result ron_level] [dict get $result pass]
} -result {1200 0.5 0}

test switch_ron-worst-last "the worst resistance is found when it comes last" -body {
    set result [switchron::judge [switchrontest::made {0.5 0.9} {900 1200}] \
                    {range {0.3 1.3} cap 1e-12 budget 1e-9}]
    list [dict get $result ron] [dict get $result ron_level] [dict get $result pass]
} -result {1200 0.9 0}

test switch_ron-capacitance-orders "the largest capacitance is taken in either order" -body {
    lmap caps {{0.5 2e-13 0.9 3e-13} {0.5 3e-13 0.9 2e-13}} {
        dict get [switchron::judge [switchrontest::made {0.5 0.9} {100 100} $caps] \
                      {range {0.3 1.3} cap 1e-12 budget 1e-9}] cap_a_on
    }
} -result {3e-13 3e-13}

test switch_ron-outside-range "a point outside the range does not count" -body {
    dict get [switchron::judge [switchrontest::made {0.3 0.85 1.3} {900 5000 800}] \
                  {range {0.3 0.8} cap 1e-12 budget 1e-9}] ron
} -result 900

test switch_ron-levels "exact levels take only their own points" -body {
    set result [switchron::judge [switchrontest::points good] {levels {0.3 0.8 1.3} cap 40e-15 budget 0.3e-9}]
    list [dict get $result ron] [dict get $result ron_level] [dict get $result cap_b_off]
} -result {941.436 0.8 1.94e-14}

test switch_ron-missing-level "a level that the log lacks fails" -body {
    switchron::judge [switchrontest::made {0.3 0.8} {100 100}] {levels {0.3 1.3} cap 1e-12 budget 1e-9}
} -returnCodes error -result "no point at 1.3 V"

test switch_ron-empty-range "a range with no point fails" -body {
    switchron::judge [switchrontest::made {0.3 0.8} {100 100}] {range {0.45 0.75} cap 1e-12 budget 1e-9}
} -returnCodes error -result "no point from 0.45 to 0.75 V"

# HAND CHECK
# gm/VDS = 5.50414e-6 / 0.000608918 = 9.03921e-3 S/V, times 2 fingers
# times VGS - VTH = 0.565909 V gives 1.02308e-2 S, so 97.744 ohm.
test switch_ron-hand "the hand figure of the input switch at 0.3 V" -body {
    set check [switchron::hand_check $switchrontest::device 2 130.68 0.30]
    list [format %.2f [dict get $check hand]] [format %.2f [dict get $check channel]] \
        [dict get $check pass]
} -result {97.74 78.25 1}

test switch_ron-hand-past "a hand figure 30.1% under the simulated one fails" -body {
    dict get [switchron::hand_check $switchrontest::device 2 [expr {97.744 / 0.699}] 0.30] pass
} -result 0

test switch_ron-hand-inside "a hand figure 29.9% under the simulated one passes" -body {
    dict get [switchron::hand_check $switchrontest::device 2 [expr {97.744 / 0.701}] 0.30] pass
} -result 1

test switch_ron-hand-over "a hand figure 30.1% over the simulated one fails" -body {
    dict get [switchron::hand_check $switchrontest::device 2 [expr {97.744 / 1.301}] 0.30] pass
} -result 0

test switch_ron-hand-off "a finger that is not on fails" -body {
    switchron::hand_check [dict replace $switchrontest::device vgs 0.7] 2 130.68 0.30
} -returnCodes error -result "the finger is not in triode with a positive VDS: vgs 0.7, vth 0.754841, vds 0.000608918, gm 5.50414e-06"

# NETLIST
test switch_ron-fingers "active NMOS fingers are counted, pieces of nets too" -body {
    switchron::fingers [bench::read_text tests/cases/switch_ron_netlist.spice]
} -result 2

test switch_ron-no-fingers "a netlist with no finger on CK fails" -body {
    switchron::fingers "X0 A VSS B VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n"
} -returnCodes error -result "no NMOS finger with its gate on CK in the netlist"

test switch_ron-size "the size sums the active fingers only" -body {
    switchron::size [bench::read_text tests/cases/switch_ron_netlist.spice]
} -result {10/20 um, 2 fingers}

# WHOLE RUN
test switch_ron-main "a run over one switch writes its table" -setup {
    set saved $switchron::paths
    set switchron::paths {switch_input {path "INP onto Cs1" range {0.3 1.3} cap 0.64e-12 budget 1.0e-9}}
    set folder build/test/switch_ron
    file delete -force $folder
    foreach corner {ss_high ff_low} {
        file mkdir $folder/$corner/switch_input
        file copy tests/cases/switch_ron_good.txt $folder/$corner/switch_input/ron.log
    }
    file mkdir $folder/extracted
    file copy tests/cases/switch_ron_netlist.spice $folder/extracted/switch_input.spice
} -body {
    set status [switchron::main $folder $folder/extracted]
    set table [bench::read_text $folder/table.md]
    list $status [llength [regexp -all -inline {\| switch_input \|} $table]] \
        [string match "*1317 ohm at 0.86 V*0.843 ns | 1.00 ns | meets*" $table]
} -cleanup {
    set switchron::paths $saved
} -output "*Hand check, switch_input at ss_high, 0.3 V:*" -match glob -result {0 2 1}

test switch_ron-main-missing "a run with a log missing fails" -setup {
    set saved $switchron::paths
    set switchron::paths {switch_input {path "INP onto Cs1" range {0.3 1.3} cap 0.64e-12 budget 1.0e-9}}
    set folder build/test/switch_ron
    file delete -force $folder/ff_low
} -body {
    switchron::main $folder $folder/extracted
} -cleanup {
    set switchron::paths $saved
} -returnCodes error -result "cannot read build/test/switch_ron/ff_low/switch_input/ron.log: no such file"
