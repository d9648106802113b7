#!/usr/bin/env tclsh
# usage: tclsh bench/ota/ota.tcl ac|swing|startup|step CELL [RANGES]

source [file join [file dirname [info script]] .. common.tcl]

namespace eval otabench {
    variable load 1.4e-12
    variable limit_gain 37.0     ;# dB, the swing rows
    variable lost_common 0.2     ;# V, a common mode this far from VCM is a loop that never settled

    # Integrating phase of each OTA's integrator, a side: MiM units on the
    # input and in feedback, and the fixed capacitances of the switches,
    # the CMFB and the summer. The next sampling capacitor is not on the
    # output in this phase, only its open switch.
    variable unit 3.5
    variable integrators {
        ota  {input 32 feedback 32 input_fixed 0.40e-12 output_fixed 0.41e-12}
        ota2 {input 8 feedback 8 input_fixed 0.10e-12 output_fixed 0.37e-12}
    }
    variable step 0.5            ;# V, differential output step
    variable hold 60e-9          ;# s, each level is held this long
    variable edge 0.1e-9         ;# s, rise of the stepping source
    variable bias_resistor 1e9   ;# ohm, sets the DC point without loading the step
    variable swing_ramp 1e-3     ;# s, each half of the swing's drive
    variable swing_hold 28e-6    ;# s, start-up, and the drive's rest between the halves
}

# A testbench source closes the common-mode loop as the integrator's
# switched-capacitor CMFB will: it holds CMFB at the sink bias plus the
# output common mode's distance from VCM, so the common mode settles where
# the integrator's will.
proc otabench::cmfb_source {} {
    return "bcmfb cmfb 0 v = max(0, min($::env(SIGNOFF_VDD), v(sinkbias) + (v(outp) + v(outn)) / 2 - $bench::vcm))"
}

# The extracted OTA at VCMI with its outputs loaded.
proc otabench::testbench {cell {ramp 0}} {
    variable load
    set vcmi $bench::vcmi
    if {$ramp > 0} {
        set supply "pwl(0 0 $ramp $::env(SIGNOFF_VDD))"
        set common "pwl(0 0 $ramp $vcmi)"
    } else {
        set supply $::env(SIGNOFF_VDD)
        set common $vcmi
    }
    return "[bench::head]
vsupply vdd 0 $supply
vid vid 0 dc 0 ac 1
einp inp vcmi vid 0 0.5
einn inn vcmi vid 0 -0.5
vcmi vcmi 0 $common
* common-mode loop of the testbench
[cmfb_source]
cloadp outp 0 $load
cloadn outn 0 $load
xdut inp inn outp outn cmfb sinkbias vdd 0 $cell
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
            bench::fail "no $name in the ngspice output"
        }
        lappend values [dict get $found $name]
    }
    return $values
}

proc otabench::ac {cell} {
    set folder [bench::prepare]
    set scaled [file join $folder scaled.spice]
    set pair [bench::core_devices $scaled inp {fa tail}]
    set tails [bench::core_devices $scaled sinkbias {tail VSS}]
    set parameter {@m.xdut.%s.msky130_fd_pr__nfet_01v8[%s]}
    set gms [lmap device $pair {format $parameter $device gm}]
    set drains [lmap device $tails {format $parameter $device vds}]
    set saturations [lmap device $tails {format $parameter $device vdsat}]
    set lines [lmap name [concat $gms $drains $saturations] {string cat "print " $name}]
    bench::write [file join $folder ac.spice] "* $cell open-loop gain
[testbench $cell]
.control
op
[join $lines \n]
let supply = -i(vsupply)
let common = (v(outp) + v(outn)) / 2
let cmfb_gate = v(cmfb)
let sink_bias = v(sinkbias)
print supply common cmfb_gate sink_bias
ac dec 50 1 10g
let gain = vdb(outp, outn)
let phase = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
meas ac phase_ugf find phase when gain=0
meas ac pole2_hz when phase=-135
.endc
.end
"
    # As in the swing, an abandoned trial step may overflow in the bias
    # resistor; every printed value must still be there.
    set text [bench::ngspice [file join $folder ac.spice] {{Error: * out of range for ^}}]
    set figures [ac_figures $text $gms $drains $saturations]
    puts [format "gain_db = %.3f" [dict get $figures gain_db]]
    puts [format "ugf_mhz = %.2f" [dict get $figures ugf_mhz]]
    puts [format "phase_margin_deg = %.2f" [dict get $figures phase_margin_deg]]
    puts [format "gm_ms = %.4f" [dict get $figures gm_ms]]
    puts [format "tail_margin_v = %.4f" [dict get $figures tail_margin_v]]
    puts [format "supply_ma = %.4f" [dict get $figures supply_ma]]
    puts [format "pole2_mhz = %.2f" [dict get $figures pole2_mhz]]
    puts [format "cmfb_v = %.4f" [dict get $figures cmfb_v]]
    puts [format "sinkbias_v = %.4f" [dict get $figures sinkbias_v]]
    puts [format "cm_offset_mv = %.2f" [dict get $figures cm_offset_mv]]
    return 0
}

# Figures of the ac run from the printed values: the pair's gm summed, the
# least VDS - VDSAT over the tail fingers, the loop's own figures, and the
# CMFB gate against the sink bias, whose difference is the common mode's
# distance from VCM. pole2_mhz is where the phase reaches -135 degrees,
# the second pole when the first lies far below it.
proc otabench::ac_figures {text gms drains saturations} {
    variable lost_common
    set vcm $bench::vcm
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
        bench::fail "no tail device"
    }
    lassign [printed $text {supply common cmfb_gate sink_bias gain_db ugf_hz phase_ugf pole2_hz}] \
        supply common gate bias gain ugf phase pole2
    if {abs($common - $vcm) > $lost_common} {
        bench::fail "the common-mode loop did not settle, the outputs sit at $common V"
    }
    return [dict create gain_db $gain ugf_mhz [expr {$ugf / 1e6}] \
                phase_margin_deg [expr {180 + $phase}] gm_ms [expr {$gm * 1e3}] \
                tail_margin_v $margin supply_ma [expr {$supply * 1e3}] \
                pole2_mhz [expr {$pole2 / 1e6}] cmfb_v $gate sinkbias_v $bias \
                cm_offset_mv [expr {($common - $vcm) * 1e3}]]
}

# Widest output range centred on zero over which the incremental gain
# stays at or above the limit, and the lowest gain over each given range.
# outputs rise with inputs; both in V.
proc otabench::swing_figures {inputs outputs {ranges {0.4 0.6}}} {
    variable limit_gain
    if {[llength $inputs] < 10 || [llength $inputs] != [llength $outputs]} {
        bench::fail "a swing needs at least 10 points of input and output"
    }
    set points [list]
    foreach in0 [lrange $inputs 0 end-1] in1 [lrange $inputs 1 end] \
        out0 [lrange $outputs 0 end-1] out1 [lrange $outputs 1 end] {
        if {$in1 <= $in0} {
            bench::fail "the input sweep does not rise"
        }
        set slope [expr {($out1 - $out0) / ($in1 - $in0)}]
        set gain [expr {$slope > 0 ? 20 * log10($slope) : -1e9}]
        lappend points [list [expr {($out0 + $out1) / 2}] $gain $out0 $out1]
    }
    if {[lindex $points 0 0] > 0 || [lindex $points end 0] < 0} {
        bench::fail "the output does not cross zero in the sweep"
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
        bench::fail "the sweep does not reach the ends of the output range"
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
            bench::fail "no point inside $range Vpp"
        }
        lappend figures $least
    }
    return $figures
}

# Output and input error at each drive level of levels, interpolated
# between the samples of rows ({time drive output error}) from start to
# stop, in which the drive must move one way across every level.
proc otabench::resample {rows start stop levels} {
    set window [list]
    foreach row $rows {
        if {[lindex $row 0] >= $start && [lindex $row 0] <= $stop} {
            lappend window $row
        }
    }
    set outputs [list]
    set errors [list]
    foreach level $levels {
        set found 0
        foreach first [lrange $window 0 end-1] second [lrange $window 1 end] {
            lassign $first - drive0 output0 error0
            lassign $second - drive1 output1 error1
            if {($drive0 - $level) * ($drive1 - $level) <= 0 && $drive0 != $drive1} {
                set share [expr {($level - $drive0) / ($drive1 - $drive0)}]
                lappend outputs [expr {$output0 + $share * ($output1 - $output0)}]
                lappend errors [expr {$error0 + $share * ($error1 - $error0)}]
                set found 1
                break
            }
        }
        if {!$found} {
            bench::fail "the drive never reaches $level V"
        }
    }
    return [list $outputs $errors]
}

# The OTA runs as an inverting amplifier with 1 MOhm resistors, input and
# feedback, and the incremental gain is the output over the difference at
# the OTA's own inputs, in 50 mV steps of the drive. The sweep is a slow
# transient from a start-up with every node at 0 V: the drive ramps to
# +1.8 V, returns to 0 and ramps to -1.8 V, 1.8 V a millisecond, which
# leaves a dynamic error of a few nV at the inputs. A DC sweep of the
# extracted cell needed gmin stepping at every point, and the stepping
# settled ota2 at tt, 125 C, 1.98 V on a false solution with VBP at -0.59 V,
# and jumped to another in the middle of some sweeps. The sources sit at
# 1.4 V, which puts the inputs at VCMI with the outputs at VCM.
proc otabench::swing {cell {ranges {0.4 0.6}}} {
    variable swing_ramp
    variable swing_hold
    set folder [bench::prepare]
    set vdd $::env(SIGNOFF_VDD)
    set hold $swing_hold
    set up $hold
    set back [expr {$up + $swing_ramp}]
    set down [expr {$back + 2 * $hold}]
    set stop [expr {$down + $swing_ramp}]
    set drive [format "pwl(0 0 %.6g 0 %.6g 1.8 %.6g 0 %.6g 0 %.6g -1.8)" \
                   $up $back [expr {$back + $hold}] $down $stop]
    bench::write [file join $folder swing.spice] "* $cell swing
[bench::head {reltol=1e-5 vntol=1e-8}]
vsupply vdd 0 pwl(0 0 1u $vdd)
vdrive drive 0 $drive
esourcep sourcep center drive 0 0.5
esourcen sourcen center drive 0 -0.5
vcenter center 0 pwl(0 0 1u 1.4)
rinp sourcep inp 1meg
rinn sourcen inn 1meg
rfbp outn inp 1meg
rfbn outp inn 1meg
[cmfb_source]
xdut inp inn outp outn cmfb sinkbias vdd 0 $cell
.control
tran 2u [format %.6g $stop] 0 2u uic
let output = v(outp) - v(outn)
let error = v(inp) - v(inn)
wrdata swing.txt v(drive) output error
.endc
.end
"
    bench::ngspice [file join $folder swing.spice] {{Error: * out of range for ^}}
    set rows [bench::read_columns [file join $folder swing.txt] 3]
    set levels [list]
    for {set step 0} {$step <= 36} {incr step} {
        lappend levels [expr {$step * 0.05}]
    }
    # each window opens in the rest before its ramp, where the drive is 0
    set rest [expr {$hold / 4}]
    lassign [resample $rows [expr {$up - $rest}] $back $levels] up_outputs up_errors
    lassign [resample $rows [expr {$down - $rest}] $stop [lmap level $levels {expr {-$level}}]] \
        down_outputs down_errors
    set outputs [concat [lreverse $down_outputs] [lrange $up_outputs 1 end]]
    set errors [concat [lreverse $down_errors] [lrange $up_errors 1 end]]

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
    set folder [bench::prepare]
    set scaled [file join $folder scaled.spice]
    set devices [bench::core_devices $scaled xbias_vgn {xbias_x1 VSS}]
    set saves [lmap device $devices {format "@m.xdut.%s.msky130_fd_pr__nfet_01v8\[id\]" $device}]
    bench::write [file join $folder startup.spice] "* $cell start-up
[testbench $cell $bench::ramp]
.control
save [join $saves]
tran 2n $bench::stop uic
let core = [join $saves { + }]
wrdata startup.txt core
.endc
.end
"
    bench::ngspice [file join $folder startup.spice]
    lassign [bench::read_wrdata [file join $folder startup.txt]] times values
    puts "* bias core current at the end: [format %.4g [expr {[lindex $values end] * 1e6}]] uA"
    puts [format "settled_us = %.4f" [bench::settled $times $values]]
    return 0
}

# STEP

# The later of the up and down settling times, in ns, with both, and the
# time constant of the up step's linear tail, taken between its last exits
# from bands of 2% and 0.2% of the step.
proc otabench::step_figures {times values edges expected} {
    lassign $edges up down stop
    set rise [bench::settle_time $times $values $up $down $expected]
    set fall [bench::settle_time $times $values $down $stop [expr {-$expected}]]
    set tail [bench::tail_constant $times $values $up $down $expected]
    return [dict create step_ns [expr {max($rise, $fall) * 1e9}] \
                up_ns [expr {$rise * 1e9}] down_ns [expr {$fall * 1e9}] \
                tau_ns [expr {$tail * 1e9}]]
}

# The OTA in its integrator's integrating phase: the input capacitor,
# stepped from its bottom plate, and the feedback capacitor are the kit's
# MiM devices, so the corner's capacitance applies. Large resistors set
# the DC point with the output at minus half the step, as in the swing
# bench, and leak less than 1e-4 of the step over a hold. The output then
# steps up by the step and back down, each level held for hold.
proc otabench::step {cell} {
    variable integrators
    variable unit
    variable step
    variable hold
    variable edge
    variable bias_resistor
    if {![dict exists $integrators $cell]} {
        bench::fail "no integrator is known for $cell"
    }
    set folder [bench::prepare]
    dict with integrators $cell {}
    set vcmi $bench::vcmi
    set vcm $bench::vcm

    # each side takes half of the differential drive
    set drive [expr {$step * double($feedback) / $input / 2}]
    set up 2e-9
    set down [expr {$up + $hold}]
    set stop [expr {$down + $hold}]
    set points [list 0 0 $up 0 [expr {$up + $edge}] $drive $down $drive [expr {$down + $edge}] 0]
    set positive [join [lmap {at level} $points {format "%.4g %.6f" $at [expr {$vcm + $level}]}]]
    set negative [join [lmap {at level} $points {format "%.4g %.6f" $at [expr {$vcm - $level}]}]]
    set offset [expr {$step / 4}]
    set mim "sky130_fd_pr__cap_mim_m3_1 w=$unit l=$unit"
    bench::write [file join $folder step.spice] "* $cell step in the integrating phase
[bench::head {reltol=1e-4 vntol=1e-7}]
vsupply vdd 0 $::env(SIGNOFF_VDD)
vcmi vcmi 0 $vcmi
vbiasp biasp 0 [expr {2 * $vcmi - $vcm - $offset}]
vbiasn biasn 0 [expr {2 * $vcmi - $vcm + $offset}]
vbottomp bottomp 0 pwl($positive)
vbottomn bottomn 0 pwl($negative)
xinputp inp bottomp $mim m=$input
xinputn inn bottomn $mim m=$input
xfeedbackp outn inp $mim m=$feedback
xfeedbackn outp inn $mim m=$feedback
cinputp inp 0 $input_fixed
cinputn inn 0 $input_fixed
coutputp outp 0 $output_fixed
coutputn outn 0 $output_fixed
rbiasp inp biasp $bias_resistor
rbiasn inn biasn $bias_resistor
rfeedbackp outn inp $bias_resistor
rfeedbackn outp inn $bias_resistor
[cmfb_source]
xdut inp inn outp outn cmfb sinkbias vdd 0 $cell
.control
tran 0.2n [format %.4g $stop]
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata step_output.txt output
wrdata step_common.txt common
.endc
.end
"
    bench::ngspice [file join $folder step.spice] {{Error: * out of range for ^}}
    lassign [bench::read_wrdata [file join $folder step_output.txt]] times values
    lassign [bench::read_wrdata [file join $folder step_common.txt]] times commons
    set figures [step_figures $times $values [list $up $down [expr {$stop - $edge}]] $step]
    puts "* common mode at the end: [format %.4f [lindex $commons end]] V"
    puts [format "up_ns = %.3f" [dict get $figures up_ns]]
    puts [format "down_ns = %.3f" [dict get $figures down_ns]]
    puts [format "step_ns = %.3f" [dict get $figures step_ns]]
    puts [format "tau_ns = %.3f" [dict get $figures tau_ns]]
    return 0
}

proc otabench::main {arguments} {
    if {[llength $arguments] ni {2 3} || [lindex $arguments 0] ni {ac swing startup step}
        || ([llength $arguments] == 3 && [lindex $arguments 0] ne "swing")} {
        puts stderr "usage: tclsh bench/ota/ota.tcl ac|swing|startup|step CELL \[RANGES\]"
        return 2
    }
    return [[lindex $arguments 0] {*}[lrange $arguments 1 end]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::run ota {otabench::main $::argv}
}
