#!/usr/bin/env tclsh
# usage: tclsh bench/bias/spread.tcl EXTRACTED FOLDER [JOBS]

source [file join [file dirname [info script]] .. common.tcl]

namespace eval biasbench {
    variable corners {
        tt {process tt res nom res_corner typ}
        ss {process ss res high res_corner high}
        ff {process ff res low res_corner low}
    }
    variable temperatures {-40 27 125}
    variable supplies {1.62 1.98}
    variable lowest_point {ss -40 1.62}
    variable highest_point {ff 125 1.98}
    # One n-diffusion segment of 13.7 um has about the value of 1.196 um
    # of 0.69 um res_xhigh_po body and its two heads.
    variable xhigh_for_nd "sky130_fd_pr__res_xhigh_po_0p69 l=1.196"
}

# The model lines of a corner of the table at one temperature and supply.
proc biasbench::header {corner temperature vdd} {
    variable corners
    set spec [dict get $corners $corner]
    return [bench::models [dict get $spec process] [dict get $spec res] $temperature $vdd]
}

# The lowest and the highest of {point current} pairs.
proc biasbench::extremes {results} {
    if {[llength $results] == 0} {
        bench::fail "no operating point to compare"
    }
    set lowest [lindex $results 0]
    set highest [lindex $results 0]
    foreach result $results {
        if {[lindex $result 1] < [lindex $lowest 1]} {
            set lowest $result
        }
        if {[lindex $result 1] > [lindex $highest 1]} {
            set highest $result
        }
    }
    return [list $lowest $highest]
}

proc biasbench::spread_decks {extracted folder variant} {
    variable corners
    variable temperatures
    variable supplies
    variable xhigh_for_nd
    set text [bench::read_text $extracted]
    if {$variant eq "xhigh"} {
        set count [regsub -all -nocase {sky130_fd_pr__res_generic_nd\s+w=0\.42\s+l=13\.7} $text \
                       $xhigh_for_nd text]
        if {$count == 0} {
            bench::fail "$extracted holds no 0.42 x 13.7 um n-diffusion segment to replace"
        }
    }
    set devices [bench::core_devices $extracted vgn {x1 VSS}]
    set saves [lmap device $devices {format "@m.xdut.%s.msky130_fd_pr__nfet_01v8" $device}]
    set points [list]
    foreach corner [dict keys $corners] {
        foreach temperature $temperatures {
            foreach vdd $supplies {
                set point [file join $folder $variant ${corner}_${temperature}_$vdd]
                file mkdir $point
                set rs [bench::sheet_resistance [dict get $corners $corner res_corner]]
                if {[catch {bench::scale_resistors $text $temperature $rs} scaled]} {
                    bench::fail "$extracted: $scaled"
                }
                bench::write [file join $point cell.spice] $scaled
                bench::write [file join $point header.spice] [header $corner $temperature $vdd]
                bench::write [file join $point .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
                # A ramped start stands in for the operating point, because
                # the DC solver overflows in the res_xhigh_po body at some points.
                bench::write [file join $point op.spice] "* cgm_bias operating point
.include header.spice
.include cell.spice
vsupply vdd 0 pwl(0 0 1u $vdd)
xdut vdd 0 vbn vcn vbp vcp cgm_bias
.control
save [join [lmap save $saves {string cat $save {[id] } $save {[gm]}}]] v(xdut.sr) i(vsupply) vbn vcn vbp vcp
tran 5n 6u uic
let current = [join [lmap save $saves {string cat $save {[id]}}] { + }]
let gm = [join [lmap save $saves {string cat $save {[gm]}}] { + }]
let ratio = v(xdut.sr) / current
let supply = -i(vsupply)
meas tran core_current find current at=6u
meas tran core_gm find gm at=6u
meas tran resistance find ratio at=6u
meas tran supply_current find supply at=6u
meas tran vbn find v(vbn) at=6u
meas tran vcn find v(vcn) at=6u
meas tran vbp find v(vbp) at=6u
meas tran vcp find v(vcp) at=6u
.endc
.end
"
                lappend points [list $point $corner $temperature $vdd]
            }
        }
    }
    return $points
}

proc biasbench::read_point {point} {
    set text [bench::ngspice [file join $point op.spice]]
    set values [dict create]
    foreach name {core_current core_gm resistance supply_current vbn vcn vbp vcp} {
        set pattern "\n$name\\s+=\\s+(\\S+)"
        if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
            bench::fail "$point: no $name in the output"
        }
        dict set values $name $value
    }
    return $values
}

proc biasbench::spread {arguments} {
    variable lowest_point
    variable highest_point
    if {[llength $arguments] ni {2 3}} {
        puts stderr "usage: tclsh bench/bias/spread.tcl EXTRACTED FOLDER \[JOBS\]"
        return 2
    }
    lassign $arguments extracted folder jobs
    if {$jobs eq ""} {
        set jobs 2
    }
    if {![info exists ::env(PDK_ROOT)]} {
        bench::fail "PDK_ROOT is not set"
    }
    file delete -force $folder
    set figures [dict create]
    set lines [list]
    foreach variant {composite xhigh} {
        set points [spread_decks $extracted $folder $variant]

        # One ngspice thread a run, jobs runs at a time
        set runner [open "|xargs -P $jobs -n 1 sh -c {cd \"\$0\" && ngspice -b op.spice > op.log 2>&1 || true}" w]
        foreach point $points {
            puts $runner [lindex $point 0]
        }
        close $runner

        set results [list]
        lappend lines "" "### [expr {$variant eq "xhigh" ? "xhigh_po only" : "xhigh_po and n-diffusion"}]" "" \
            "| corner | temperature | VDD | core current | core gm | R | supply current |" \
            "|---|---|---|---|---|---|---|"
        foreach point $points {
            lassign $point path corner temperature vdd
            set values [read_point $path]
            dict set figures $variant [list $corner $temperature $vdd] $values
            lappend results [list [list $corner $temperature $vdd] [dict get $values core_current]]
            lappend lines [format "| %s | %s C | %s V | %.3f uA | %.2f uS | %.2f kΩ | %.2f uA |" \
                               $corner $temperature $vdd [expr {[dict get $values core_current] * 1e6}] \
                               [expr {[dict get $values core_gm] * 1e6}] \
                               [expr {[dict get $values resistance] / 1e3}] \
                               [expr {[dict get $values supply_current] * 1e6}]]
        }
        lassign [extremes $results] lowest highest
        set low [dict get $figures $variant $lowest_point]
        set high [dict get $figures $variant $highest_point]
        set ratio [expr {[dict get $high core_current] / [dict get $low core_current]}]
        set by_hand [expr {(125 + 273.15) / (-40 + 273.15)
                           * [dict get $low resistance] / [dict get $high resistance]}]
        lappend lines "" \
            "Lowest current at [join [lindex $lowest 0] {, }], highest at [join [lindex $highest 0] {, }]." \
            [format "Spread between %s and %s: %.3f (temperature ratio times resistor ratio %.3f)." \
                 [join $lowest_point {, }] [join $highest_point {, }] $ratio $by_hand]
        puts "spread_$variant = [format %.4f $ratio]"
        puts "spread_${variant}_by_hand = [format %.4f $by_hand]"
        puts "lowest_${variant}_ua = [format %.4f [expr {[dict get $low core_current] * 1e6}]]"
        puts "highest_${variant}_ua = [format %.4f [expr {[dict get $high core_current] * 1e6}]]"
    }

    # Core current at tt, 27 C against the weak-inversion formula, at both
    # supplies of the run
    set unit 0.025852   ;# kT/q at 27 C, V
    set slope 1.3       ;# subthreshold slope factor n of nfet_01v8
    foreach vdd {1.62 1.98} {
        set values [dict get $figures composite [list tt 27 $vdd]]
        set current [dict get $values core_current]
        set by_hand [expr {$slope * $unit * log(4) / [dict get $values resistance]}]
        lappend lines [format "At tt, 27 C, %s V: %.3f uA against n UT ln 4 / R = %.3f uA with n = %.1f and R = %.2f kΩ, at gm/ID = %.1f /V." \
                           $vdd [expr {$current * 1e6}] [expr {$by_hand * 1e6}] $slope \
                           [expr {[dict get $values resistance] / 1e3}] \
                           [expr {[dict get $values core_gm] / $current}]]
        puts "core_tt_${vdd}_ua = [format %.4f [expr {$current * 1e6}]]"
        puts "core_tt_${vdd}_by_hand_ua = [format %.4f [expr {$by_hand * 1e6}]]"
    }
    bench::write [file join $folder report.md] "[join $lines \n]\n"
    puts "* table in [file join $folder report.md]"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run spread {biasbench::spread $::argv}
}
