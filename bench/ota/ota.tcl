#!/usr/bin/env tclsh
# usage: tclsh bench/ota/ota.tcl ac|swing|startup CELL [RANGES]
# The extracted OTA runs at VCMI with a 1.4 pF load a side. A testbench
# source closes the common-mode loop: it drives CMFB from the output
# common mode against VCM, as the integrator's switched-capacitor CMFB will.

source [file join [file dirname [info script]] .. bias bias.tcl]

namespace eval otabench {
    variable vcmi 1.1
    variable vcm 0.8
    variable load 1.4e-12
    variable limit_gain 37.0     ;# dB, the swing rows
}

proc otabench::testbench {cell {ramp 0}} {
    variable vcmi
    variable vcm
    variable load
    if {$ramp > 0} {
        set supply "pwl(0 0 $ramp $::env(SIGNOFF_VDD))"
        set common "pwl(0 0 $ramp $vcmi)"
    } else {
        set supply $::env(SIGNOFF_VDD)
        set common $vcmi
    }
    return ".include $::env(SIGNOFF_HEADER)
.include scaled.spice
vsupply vdd 0 $supply
vid vid 0 dc 0 ac 1
einp inp vcmi vid 0 0.5
einn inn vcmi vid 0 -0.5
vcmi vcmi 0 $common
* common-mode loop of the testbench
bcmfb cmfb 0 v = max(0, min($::env(SIGNOFF_VDD), 0.7 + 5 * ((v(outp) + v(outn)) / 2 - $vcm)))
cloadp outp 0 $load
cloadn outn 0 $load
xdut inp inn outp outn cmfb vdd 0 $cell
"
}

# Values of a list of ngspice expressions, printed one a line as name = value.
proc otabench::printed {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        set at [string first " = " $line]
        if {$at > 0} {
            dict set found [string trim [string range $line 0 $at]] \
                [string trim [string range $line $at+3 end]]
        }
    }
    set values [list]
    foreach name $names {
        if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
            biasbench::fail "no $name in the ngspice output"
        }
        lappend values [dict get $found $name]
    }
    return $values
}

proc otabench::ac {cell} {
    set folder [biasbench::prepare]
    set scaled [file join $folder scaled.spice]
    set pair [biasbench::core_devices $scaled inp {fa tail}]
    set tails [concat [biasbench::core_devices $scaled bn {tail VSS}] \
                   [biasbench::core_devices $scaled cmfb {tail VSS}]]
    set parameter {@m.xdut.%s.msky130_fd_pr__nfet_01v8[%s]}
    set gms [lmap device $pair {format $parameter $device gm}]
    set drains [lmap device $tails {format $parameter $device vds}]
    set saturations [lmap device $tails {format $parameter $device vdsat}]
    set lines [lmap name [concat $gms $drains $saturations] {string cat "print " $name}]
    biasbench::write [file join $folder ac.spice] "* $cell open-loop gain
[testbench $cell]
.control
op
[join $lines \n]
let supply = -i(vsupply)
let common = (v(outp) + v(outn)) / 2
print supply common
ac dec 50 1 10g
let gain = vdb(outp, outn)
let phase = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
meas ac phase_ugf find phase when gain=0
.endc
.end
"
    # As in the swing, an abandoned trial step may overflow in the bias
    # resistor; every printed value must still be there.
    set text [biasbench::ngspice [file join $folder ac.spice] {{Error: * out of range for ^}}]
    set figures [ac_figures $text $gms $drains $saturations]
    puts [format "gain_db = %.3f" [dict get $figures gain_db]]
    puts [format "ugf_mhz = %.2f" [dict get $figures ugf_mhz]]
    puts [format "phase_margin_deg = %.2f" [dict get $figures phase_margin_deg]]
    puts [format "gm_ms = %.4f" [dict get $figures gm_ms]]
    puts [format "tail_margin_v = %.4f" [dict get $figures tail_margin_v]]
    puts [format "supply_ma = %.4f" [dict get $figures supply_ma]]
    return 0
}

# Figures of the ac run from the printed values: the pair's gm summed, the
# least VDS - VDSAT over the tail fingers, and the loop's own figures.
proc otabench::ac_figures {text gms drains saturations} {
    variable vcm
    set gm [tcl::mathop::+ {*}[printed $text $gms]]
    set margin ""
    foreach drain [printed $text $drains] saturation [printed $text $saturations] {
        # Magic may write a finger's source first, which turns vds negative
        set value [expr {abs($drain) - $saturation}]
        if {$margin eq "" || $value < $margin} {
            set margin $value
        }
    }
    if {$margin eq ""} {
        biasbench::fail "no tail device"
    }
    lassign [printed $text {supply common gain_db ugf_hz phase_ugf}] supply common gain ugf phase
    if {abs($common - $vcm) > 0.05} {
        biasbench::fail "the common-mode loop did not settle, the outputs sit at $common V"
    }
    return [dict create gain_db $gain ugf_mhz [expr {$ugf / 1e6}] \
                phase_margin_deg [expr {180 + $phase}] gm_ms [expr {$gm * 1e3}] \
                tail_margin_v $margin supply_ma [expr {$supply * 1e3}]]
}

# Widest output range centred on zero over which the incremental gain
# stays at or above the limit, and the lowest gain over each given range.
# outputs rise with inputs; both in V.
proc otabench::swing_figures {inputs outputs {ranges {0.4 0.6}}} {
    variable limit_gain
    if {[llength $inputs] < 10 || [llength $inputs] != [llength $outputs]} {
        biasbench::fail "a swing needs at least 10 points of input and output"
    }
    set points [list]
    foreach in0 [lrange $inputs 0 end-1] in1 [lrange $inputs 1 end] \
        out0 [lrange $outputs 0 end-1] out1 [lrange $outputs 1 end] {
        if {$in1 <= $in0} {
            biasbench::fail "the input sweep does not rise"
        }
        set slope [expr {($out1 - $out0) / ($in1 - $in0)}]
        set gain [expr {$slope > 0 ? 20 * log10($slope) : -1e9}]
        lappend points [list [expr {($out0 + $out1) / 2}] $gain $out0 $out1]
    }
    if {[lindex $points 0 0] > 0 || [lindex $points end 0] < 0} {
        biasbench::fail "the output does not cross zero in the sweep"
    }
    set low -1e9
    set high 1e9
    # A step under the limit ends the range at its end nearer to zero
    foreach point $points {
        lassign $point output gain out0 out1
        if {$gain < $limit_gain} {
            if {$output < 0} {
                set low [expr {max($low, max($out0, $out1))}]
            } else {
                set high [expr {min($high, min($out0, $out1))}]
            }
        }
    }
    if {$low == -1e9 || $high == 1e9} {
        biasbench::fail "the sweep does not reach the ends of the output range"
    }
    set figures [list [expr {2 * min(-$low, $high)}]]
    foreach range $ranges {
        set least 1e9
        foreach point $points {
            lassign $point output gain
            if {abs($output) <= $range / 2} {
                set least [expr {min($least, $gain)}]
            }
        }
        if {$least == 1e9} {
            biasbench::fail "no point inside $range Vpp"
        }
        lappend figures $least
    }
    return $figures
}

# The OTA runs as an inverting amplifier with 1 MOhm resistors, input and
# feedback, so that every point of the sweep converges; the incremental
# gain is the output over the difference at the OTA's own inputs. ngspice
# needs gmin stepping at every point of the extracted cell, about 0.7 s a
# point, so the sweep takes 50 mV steps. It runs from the balanced point
# outwards in two halves, because a sweep that starts with the outputs on
# the rails can overflow in the res_xhigh_po body of the bias. The
# sources sit at 1.4 V, which puts the inputs at VCMI with the outputs at VCM.
proc otabench::swing {cell {ranges {0.4 0.6}}} {
    variable vcm
    set folder [biasbench::prepare]
    biasbench::write [file join $folder swing.spice] "* $cell swing
.include $::env(SIGNOFF_HEADER)
.include scaled.spice
.option reltol=1e-5 vntol=1e-8
vsupply vdd 0 $::env(SIGNOFF_VDD)
vdrive drive 0 dc 0
esourcep sourcep center drive 0 0.5
esourcen sourcen center drive 0 -0.5
vcenter center 0 1.4
rinp sourcep inp 1meg
rinn sourcen inn 1meg
rfbp outn inp 1meg
rfbn outp inn 1meg
bcmfb cmfb 0 v = max(0, min($::env(SIGNOFF_VDD), 0.7 + 5 * ((v(outp) + v(outn)) / 2 - $vcm)))
xdut inp inn outp outn cmfb vdd 0 $cell
.control
dc vdrive 0 1.8 0.05
let output = v(outp) - v(outn)
let error = v(inp) - v(inn)
wrdata swing_output_up.txt output
wrdata swing_error_up.txt error
dc vdrive 0 -1.8 -0.05
let output = v(outp) - v(outn)
let error = v(inp) - v(inn)
wrdata swing_output_down.txt output
wrdata swing_error_down.txt error
.endc
.end
"
    # A trial step of gmin stepping can overflow in the res_xhigh_po body
    # and be abandoned while the sweep goes on, so that message is let
    # through and each half must then hold all its points.
    biasbench::ngspice [file join $folder swing.spice] {{Error: * out of range for ^}}
    set outputs [list]
    set errors [list]
    foreach half {down up} {
        lassign [biasbench::read_wrdata [file join $folder swing_output_$half.txt]] drives half_outputs
        lassign [biasbench::read_wrdata [file join $folder swing_error_$half.txt]] drives half_errors
        if {[llength $half_outputs] != 37 || [llength $half_errors] != 37} {
            biasbench::fail "the $half half of the sweep holds [llength $half_outputs] of its 37 points"
        }
        if {$half eq "down"} {
            set outputs [lreverse $half_outputs]
            set errors [lreverse $half_errors]
        } else {
            lappend outputs {*}[lrange $half_outputs 1 end]
            lappend errors {*}[lrange $half_errors 1 end]
        }
    }

    # The amplifier inverts, so the errors fall along the sweep
    if {[lindex $errors 0] > [lindex $errors end]} {
        set errors [lreverse $errors]
        set outputs [lreverse $outputs]
    }
    set figures [swing_figures $errors $outputs $ranges]
    puts [format "range_vpp = %.4f" [lindex $figures 0]]
    foreach name [lrange {min_gain_db min_gain_loop_db} 0 [llength $figures]-2] gain [lrange $figures 1 end] {
        puts [format "$name = %.3f" $gain]
    }
    return 0
}

# Start-up of the bias inside the OTA, judged as bench/bias/startup.tcl
# judges the bias cell alone: VDD and VCMI ramp from 0 V in 1 us, every
# node starts at 0 V, and the core current of the bias must settle. The
# common-mode loop of the testbench is closed, as in the other benches.
proc otabench::startup {cell} {
    set folder [biasbench::prepare]
    set scaled [file join $folder scaled.spice]
    set devices [biasbench::core_devices $scaled xbias_vgn {xbias_x1 VSS}]
    set saves [lmap device $devices {format "@m.xdut.%s.msky130_fd_pr__nfet_01v8\[id\]" $device}]
    biasbench::write [file join $folder startup.spice] "* $cell start-up
[testbench $cell $biasbench::ramp]
.control
save [join $saves]
tran 2n $biasbench::stop uic
let core = [join $saves { + }]
wrdata startup.txt core
.endc
.end
"
    biasbench::ngspice [file join $folder startup.spice]
    lassign [biasbench::read_wrdata [file join $folder startup.txt]] times values
    puts "* bias core current at the end: [format %.4g [expr {[lindex $values end] * 1e6}]] uA"
    puts [format "settled_us = %.4f" [biasbench::settled $times $values]]
    return 0
}

proc otabench::main {arguments} {
    if {[llength $arguments] ni {2 3} || [lindex $arguments 0] ni {ac swing startup}
        || ([llength $arguments] == 3 && [lindex $arguments 0] ne "swing")} {
        puts stderr "usage: tclsh bench/ota/ota.tcl ac|swing|startup CELL \[RANGES\]"
        return 2
    }
    return [[lindex $arguments 0] {*}[lrange $arguments 1 end]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    netlist::run ota {otabench::main $::argv}
}
