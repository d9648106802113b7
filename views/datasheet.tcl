#!/usr/bin/env tclsh
# usage: tclsh views/datasheet.tcl copy SIGNOFF_FOLDER CONFIG PENDING RUN_FOLDER
#        tclsh views/datasheet.tcl write RUN_FOLDER OUTPUT

package require csv
package require json

source [file join [file dirname [info script]] symbol.tcl]
source [file join [file dirname [info script]] .. bench common.tcl]

namespace eval datasheet {
    variable table_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    variable values_header {row where value unit netlist}
    variable statuses {met missed {not measured} measured}
    # Function of each group of the port table
    variable functions {
        input  "differential input, sampled when P1D falls"
        output "outputs of the two integrators (x1, x2) to the quantizer summer"
        level  "references and common modes, driven from outside the block"
        code   "DAC code from the digital adder, D4 the MSB"
        phase  "non-overlapping phases, delayed phases and their complements"
        reset  "while high, takes each feedback capacitor's input plate to VCMI and its output plate to VCM"
        supply "supply and ground"
    }
}

proc datasheet::fail {message} {
    throw {DATASHEET REFUSED} $message
}

proc datasheet::read_file {path} {
    if {![file isfile $path]} {
        fail "cannot read $path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc datasheet::number {text context} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        fail "$context: '$text' is not a number"
    }
    return $text
}

# SIGNOFF TABLES

# "at least 40", "at most 20", "at least -50, at most 50" or "no limit".
proc datasheet::parse_limit {text context} {
    set limit [dict create]
    if {$text eq "no limit"} {
        return $limit
    }
    foreach part [split $text ,] {
        if {![regexp {^\s*at (least|most) (\S+)\s*$} $part -> word bar]} {
            fail "$context: cannot read the limit '$text'"
        }
        dict set limit [expr {$word eq "least" ? "min" : "max"}] [number $bar $context]
    }
    return $limit
}

# The rows of spec/table.md in their order, each a dict of about, limit
# (min and max), worst, unit, where and status (stretch apart).
proc datasheet::parse_table {path} {
    variable table_header
    variable statuses
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne $table_header || ![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
        fail "$path: not the table of a signoff run"
    }
    set rows [list]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [split [string map {{ | } \x01} [string trim [string range $line 1 end-1]]] \x01]
        if {![string match {| * |} $line] || [llength $cells] != 8} {
            fail "$path:$number: cannot read '$line'"
        }
        lassign [lmap cell $cells {string trim $cell}] about limit worst unit where least greatest status
        set stretch [regsub { \(stretch\)$} $status {} status]
        set schematic [regsub { on the schematic$} $status {} status]
        if {$status ni $statuses} {
            fail "$path:$number: unknown status '$status'"
        }
        if {$worst ne ""} {
            number $worst "$path:$number"
        }
        lappend rows [dict create about [string map {\\| |} $about] limit [parse_limit $limit "$path:$number"] \
                          limit_text $limit worst $worst unit $unit where $where status $status stretch $stretch \
                          schematic $schematic]
    }
    if {[llength $rows] == 0} {
        fail "$path holds no row"
    }
    return $rows
}

# Each row's values of spec/values.csv, as a dict of name to a list of
# {value where}, in the file's order.
proc datasheet::parse_values {path} {
    variable values_header
    set lines [split [string trim [read_file $path]] \n]
    if {[csv::split [lindex $lines 0]] ne $values_header} {
        fail "$path: not the values of a signoff run"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail "$path:$number: cannot read '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            fail "$path:$number: cannot read '$line'"
        }
        dict lappend values $row [list [number $value "$path:$number"] $where]
    }
    return $values
}

# CONFIGURATION

# Name, about, stretch and samples of every [[spec]] of a configuration
# and of the files it includes.
proc datasheet::config_rows {path} {
    set rows [list]
    set block ""
    set entry [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[regexp {^\s*\[\[?([A-Za-z_.]+)\]\]?\s*$} $line -> name]} {
            if {$block eq "spec"} {
                lappend rows $entry
            }
            set block $name
            set entry [dict create stretch 0 samples 0]
            continue
        }
        if {$block eq "" && [regexp {^include\s*=\s*"([^"]+)"\s*$} $line -> included]} {
            lappend rows {*}[config_rows $included]
        }
        if {$block ne "spec"} {
            continue
        }
        if {[regexp {^(name|about)\s*=\s*"((?:[^"\\]|\\.)*)"\s*$} $line -> key value]} {
            dict set entry $key [subst -nocommands -novariables $value]
        } elseif {[regexp {^(name|about)\s*=} $line]} {
            fail "$path:$number: cannot read '$line'"
        } elseif {[regexp {^stretch\s*=\s*true\s*$} $line]} {
            dict set entry stretch 1
        } elseif {[regexp {^samples\s*=\s*(\d+)\s*$} $line -> count]} {
            dict set entry samples $count
        }
    }
    if {$block eq "spec"} {
        lappend rows $entry
    }
    # A row without about is shown by its name, as signoff does.
    return [lmap entry $rows {
        if {![dict exists $entry name]} {
            fail "$path: a \[\[spec\]\] has no name"
        }
        if {![dict exists $entry about]} {
            dict set entry about [dict get $entry name]
        }
        set entry
    }]
}

# PENDING

# Rows {key reason} of a pending list.
proc datasheet::parse_pending {path} {
    set rows [list]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            fail "$path:$number: a pending row needs a key and a reason"
        }
        lappend rows [list $key [string trim $reason]]
    }
    return $rows
}

# The reason that a pending row gives for a spec row of a configuration,
# or "" when none covers it.
proc datasheet::pending_reason {pending config row} {
    foreach entry $pending {
        lassign $entry key reason
        set parts [split $key :]
        if {[llength $parts] == 3 && [string match [lindex $parts 0] $config]
            && [lindex $parts 1] eq "spec" && [string match [lindex $parts 2] $row]} {
            return $reason
        }
        if {[llength $parts] == 2 && [string match [lindex $parts 0] $config] && [lindex $parts 1] eq "spec"} {
            return $reason
        }
    }
    return ""
}

# FIGURES

# How far a value lies inside its limit, negative outside.
proc datasheet::margin {value limit} {
    set margins [list]
    if {[dict exists $limit min]} {
        lappend margins [expr {$value - [dict get $limit min]}]
    }
    if {[dict exists $limit max]} {
        lappend margins [expr {[dict get $limit max] - $value}]
    }
    if {[llength $margins] == 0} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The value of the least margin and its point, the first of equals.
proc datasheet::worst {values limit} {
    if {[llength $values] == 0} {
        fail "no value to judge"
    }
    set best ""
    foreach item $values {
        lassign $item value where
        set inside [margin $value $limit]
        if {$best eq "" || ($inside ne "" && $inside < [lindex $best 2])} {
            set best [list $value $where $inside]
        }
    }
    return $best
}

# Count, least, median, greatest, mean and standard deviation.
proc datasheet::distribution {numbers} {
    set count [llength $numbers]
    if {$count < 2} {
        fail "a distribution needs 2 or more samples, got $count"
    }
    set sorted [lsort -real $numbers]
    set middle [expr {$count / 2}]
    set median [expr {$count % 2 ? [lindex $sorted $middle]
                      : ([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / double($count)}]
    set squares 0.0
    foreach number $numbers {
        set squares [expr {$squares + ($number - $mean) ** 2}]
    }
    return [list $count [lindex $sorted 0] $median [lindex $sorted end] $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Every row of the run, the table's rows joined with their names, values
# and pending reasons. A figure of the table that the values do not give
# fails.
proc datasheet::rows {folder} {
    set table [parse_table [file join $folder table.md]]
    set values [parse_values [file join $folder values.csv]]
    set named [dict create]
    foreach entry [read_rows [file join $folder rows.txt]] {
        dict set named [dict get $entry about] $entry
    }
    set pending [parse_pending [file join $folder pending]]
    set config [lindex [read_run $folder] 1]
    set rows [list]
    set used [list]
    foreach row $table {
        set about [dict get $row about]
        if {![dict exists $named $about]} {
            fail "[file join $folder table.md]: no row of the configuration is about '$about'"
        }
        set entry [dict get $named $about]
        set name [dict get $entry name]
        dict set row name $name
        dict set row samples [dict get $entry samples]
        if {[dict get $entry stretch] != [dict get $row stretch]} {
            fail "[file join $folder table.md]: $name is stretch in one file and not in the other"
        }
        dict set row reason [pending_reason $pending $config $name]
        set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        lappend used $name
        if {[dict get $row worst] eq ""} {
            if {[llength $found] > 0} {
                fail "[file join $folder values.csv]: $name has values, and the table gives it no figure"
            }
            dict set row values {}
            lappend rows $row
            continue
        }
        if {[llength $found] == 0} {
            fail "[file join $folder values.csv]: no value of $name, which the table gives as [dict get $row worst]"
        }
        lassign [worst $found [dict get $row limit]] value where inside
        if {[format %.5g $value] != [dict get $row worst] || $where ne [dict get $row where]} {
            fail "$name: the values give [format %.5g $value] at $where, the table [dict get $row worst] at [dict get $row where]"
        }
        dict set row values $found
        dict set row value $value
        dict set row where $where
        dict set row margin $inside
        lappend rows $row
    }
    foreach name [dict keys $values] {
        if {$name ni $used} {
            fail "[file join $folder values.csv]: $name is not a row of the table"
        }
    }
    return $rows
}

# RUN FOLDER

proc datasheet::read_rows {path} {
    set rows [list]
    set number 0
    foreach line [split [string trim [read_file $path]] \n] {
        incr number
        if {[catch {llength $line} count] || $count != 4} {
            fail "$path:$number: cannot read '$line'"
        }
        lassign $line name about stretch samples
        lappend rows [dict create name $name about $about stretch $stretch samples $samples]
    }
    return $rows
}

# Lines "key value" of run.txt, and the configuration's name.
proc datasheet::read_run {folder} {
    set path [file join $folder run.txt]
    set run [dict create]
    foreach line [split [string trim [read_file $path]] \n] {
        if {![regexp {^(\S+) (.*)$} $line -> key value]} {
            fail "$path: cannot read '$line'"
        }
        dict set run $key $value
    }
    foreach key {configuration signoff commit verdict spec} {
        if {![dict exists $run $key]} {
            fail "$path gives no $key"
        }
    }
    return [list $run [dict get $run configuration]]
}

# Copies the spec tables of the last run in a signoff folder, with the
# pending list and the rows of the configuration, and records the run.
# A netlist that differs from the one the run read fails the copy.
proc datasheet::copy {signoff config pending folder} {
    set report_path [file join $signoff report.json]
    set text [read_file $report_path]
    if {![json::validate $text] || [catch {json::json2dict $text} report]} {
        fail "$report_path is not JSON"
    }
    foreach key {version name verdict not_run checks inputs} {
        if {![dict exists $report $key]} {
            fail "$report_path gives no $key"
        }
    }
    if {![dict exists $report checks spec status]} {
        fail "$report_path: the run left out spec"
    }
    set changed [list]
    dict for {input hash} [dict get $report inputs] {
        if {[string match build/* $input]} {
            continue
        }
        if {![file isfile $input] || [lindex [exec sha256sum $input] 0] ne $hash} {
            lappend changed $input
        }
    }
    if {[llength $changed] > 0} {
        fail "the run read other versions of [join $changed {, }]"
    }
    set rows [config_rows $config]
    set table [parse_table [file join $signoff spec table.md]]
    parse_values [file join $signoff spec values.csv]
    parse_pending $pending

    file mkdir $folder
    foreach name {table.md values.csv} {
        file copy -force [file join $signoff spec $name] [file join $folder $name]
    }
    file copy -force $pending [file join $folder pending]
    write_file [file join $folder rows.txt] \
        [join [lmap entry $rows {list [dict get $entry name] [dict get $entry about] [dict get $entry stretch] [dict get $entry samples]}] \n]\n
    set commit [string trim [exec git rev-parse --short HEAD]]
    set lines [list "configuration [dict get $report name]" \
                   "signoff [dict get $report version]" \
                   "commit $commit" \
                   "verdict [dict get $report verdict]" \
                   "spec [dict get $report checks spec status], [format %.0f [dict get $report checks spec seconds]] s" \
                   "not_run [expr {[llength [dict get $report not_run]] ? [join [dict get $report not_run] {, }] : "none"}]"]
    write_file [file join $folder run.txt] [join $lines \n]\n
    datasheet::rows $folder
}

# MARKDOWN

proc datasheet::figure {value} {
    format %.5g $value
}

proc datasheet::signed {value} {
    set text [format %.4g $value]
    if {$value > 0} {
        return +$text
    }
    return $text
}

proc datasheet::status_text {row} {
    set status [dict get $row status]
    if {[dict get $row schematic]} {
        append status " on the schematic"
    }
    set reason [dict get $row reason]
    if {[dict get $row stretch]} {
        return "stretch, $status"
    }
    if {$status eq "met"} {
        return met
    }
    if {$reason ne ""} {
        return "pending: $reason"
    }
    return $status
}

proc datasheet::design {rows} {
    set lines [list "## Design" "" \
                   "stage1 is the first stage of the Proposed I 2-2 cascade sigma-delta modulator at fs = 20 MHz: two delaying, fully differential switched-capacitor integrators (a1 = 0.5, a2 = 1) with folded-cascode OTAs, their own constant-gm bias and switched-capacitor CMFB, and the 5-bit binary MiM DAC of the first integrator, whose MSB group also samples the input. The clock drivers and the references are outside the block." \
                   "" "### Ports" "" "| port | direction | function |" "|---|---|---|"]
    set groups [list]
    foreach {name direction group} $symbol::ports {
        if {[llength $groups] > 0 && [lindex $groups end 0] eq $group} {
            lset groups end 2 [concat [lindex $groups end 2] $name]
        } else {
            lappend groups [list $group $direction $name]
        }
    }
    foreach item $groups {
        lassign $item group direction names
        set word [expr {$group eq "supply" ? "supply" : [dict get {in input out output inout inout} $direction]}]
        lappend lines "| [join $names {, }] | $word | [dict get $datasheet::functions $group] |"
    }

    set supplies [list]
    set temperatures [list]
    foreach row $rows {
        foreach item [dict get $row values] {
            regexp {vdd=(\S+)} [lindex $item 1] -> vdd
            regexp {temp=(\S+)} [lindex $item 1] -> temperature
            if {[info exists vdd]} {
                lappend supplies $vdd
            }
            if {[info exists temperature]} {
                lappend temperatures $temperature
            }
            unset -nocomplain vdd temperature
        }
    }
    lappend lines "" "### Supplies and levels" "" "| node | value |" "|---|---|"
    if {[llength $supplies] > 0} {
        lappend lines "| VDD | [tcl::mathfunc::min {*}$supplies] to [tcl::mathfunc::max {*}$supplies] V (the run's points) |"
    }
    if {[llength $temperatures] > 0} {
        lappend lines "| temperature | [tcl::mathfunc::min {*}$temperatures] to [tcl::mathfunc::max {*}$temperatures] C (the run's points) |"
    }
    lappend lines "| REFP, REFN | $bench::refp V, $bench::refn V |" \
        "| VCM | $bench::vcm V, output and sampling common mode |" \
        "| VCMI | $bench::vcmi V, OTA input common mode |" \
        "| full scale | $bench::full_scale V differential peak |"

    set period [expr {$bench::period * 1e9}]
    lappend lines "" "### Timing" "" \
        "The period is [format %g $period] ns. Each phase and its complement switch together, and the testbenches drive them with edges of [format %g [expr {$bench::edge * 1e9}]] ns." \
        "" "| phase | rises | falls |" "|---|---|---|"
    foreach {name edges} $bench::phases {
        lassign $edges rise fall
        lappend lines [format "| %s, %sB | %g ns | %g ns |" $name $name [expr {$rise * 1e9}] [expr {$fall * 1e9}]]
    }
    lappend lines "| D0 to D4 | valid from 28 ns | may change after 49.5 ns |"
    return $lines
}

proc datasheet::specification {rows} {
    set lines [list "## Specification" "" \
                   "Each row is judged at every point of the run, on the extracted netlists unless its status names the schematic. The first stage's testbenches load each side of x1 with [format %g [expr {[dict get $bench::summer x1] * 1e12}]] pF and each side of x2 with [format %g [expr {[dict get $bench::summer x2] * 1e12}]] pF, the input capacitors of the quantizer summer. The margin is the distance of the worst figure from its limit, negative where it is missed." \
                   "" "| row | limit | worst | at | margin | status |" "|---|---|---|---|---|---|"]
    set distributions [list]
    foreach row $rows {
        set unit [dict get $row unit]
        set limit [dict get $row limit_text]
        if {[dict get $row values] eq ""} {
            lappend lines "| [dict get $row name] | $limit $unit | not measured | | | [status_text $row] |"
            continue
        }
        set margin [dict get $row margin]
        lappend lines "| [dict get $row name] | $limit $unit | [figure [dict get $row value]] $unit | [dict get $row where] | [expr {$margin eq "" ? "" : "[signed $margin] $unit"}] | [status_text $row] |"
        if {[dict get $row samples] > 1} {
            lappend distributions $row
        }
    }
    foreach row $rows {
        if {[dict get $row samples] > 1 && [dict get $row values] eq ""} {
            lappend lines "" "The Monte Carlo row [dict get $row name] ([dict get $row samples] samples) was not measured in this run, so its distribution is not given."
        }
    }
    foreach row $distributions {
        set numbers [lmap item [dict get $row values] {lindex $item 0}]
        lassign [distribution $numbers] count least median greatest mean sigma
        set unit [dict get $row unit]
        set outside 0
        foreach number $numbers {
            if {[margin $number [dict get $row limit]] < 0} {
                incr outside
            }
        }
        lappend lines "" "### [dict get $row name] distribution" "" \
            "| samples | outside the limit | least | median | greatest | mean | standard deviation |" \
            "|---|---|---|---|---|---|---|" \
            "| $count | $outside | [figure $least] $unit | [figure $median] $unit | [figure $greatest] $unit | [figure $mean] $unit | [figure $sigma] $unit |"
    }
    return $lines
}

proc datasheet::text {folder} {
    lassign [read_run $folder] run config
    set rows [rows $folder]
    set lines [list "# First stage datasheet" "" \
                   "Generated by `tclsh views/datasheet.tcl write $folder OUTPUT` from the signoff run copied into $folder: signoff [dict get $run signoff] on configuration [dict get $run configuration], with the netlists of commit [dict get $run commit], verdict [dict get $run verdict], spec [dict get $run spec], not run: [dict get $run not_run]. Edit the generator, not this file." \
                   ""]
    lappend lines {*}[design $rows] "" {*}[specification $rows]
    return [join $lines \n]\n
}

proc datasheet::main {arguments} {
    set usage "usage: tclsh views/datasheet.tcl copy SIGNOFF_FOLDER CONFIG PENDING RUN_FOLDER\n       tclsh views/datasheet.tcl write RUN_FOLDER OUTPUT"
    set command [lindex $arguments 0]
    if {!($command eq "copy" && [llength $arguments] == 5) && !($command eq "write" && [llength $arguments] == 3)} {
        puts stderr $usage
        return 2
    }
    try {
        if {$command eq "copy"} {
            copy {*}[lrange $arguments 1 end]
        } else {
            lassign $arguments - folder output
            write_file $output [text $folder]
        }
    } trap {DATASHEET REFUSED} {message} {
        puts stderr "datasheet: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [datasheet::main $::argv]
}
