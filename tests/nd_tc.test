package require tcltest 2
namespace import ::tcltest::*

# ngspice keeps tc1 and tc2 of the kit's res_generic_nd (tref 30 C). A kit
# update that dropped them would change the bias spread without a sign.
# 10 uA keeps the leakage of the end diodes at 125 C under 0.01% of the
# reading, where 1 uA left 0.1%.
proc nd_segment {temperature} {
    set folder build/test/nd_tc
    file mkdir $folder
    set channel [open $folder/segment.spice w]
    puts $channel "* res_generic_nd segment, w 0.42 um, l 100 um
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp $temperature
isegment 0 end 10u
xsegment end 0 0 sky130_fd_pr__res_generic_nd w=0.42 l=100
.control
op
let resistance = v(end) / 10e-6
print resistance
.endc
.end"
    close $channel
    set channel [open $folder/.spiceinit w]
    puts $channel "set ngbehavior=hsa\nset num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    catch {exec ngspice -b segment.spice} output
    cd $here
    if {![regexp {resistance = (\S+)} $output -> value]} {
        error "no resistance from ngspice at $temperature C: $output"
    }
    return $value
}

proc nd_factor {temperature} {
    set step [expr {$temperature - 30.0}]
    expr {1 + 1.422e-3 * $step + 6.569e-7 * $step * $step}
}

test nd_tc-room "the segment reads 27.5 kOhm at 27 C" -body {
    expr {abs([nd_segment 27] / 27500.0 - 1) < 0.02}
} -result 1

# By hand: f(-40) / f(27) = 0.90368 / 0.99574 and f(125) / f(27) = 1.14102 / 0.99574
foreach temperature {-40 125} {
    test nd_tc-$temperature "tc1 and tc2 hold at $temperature C" -body [list \
        expr "abs(\[nd_segment $temperature\] / \[nd_segment 27\] / (\[nd_factor $temperature\] / \[nd_factor 27\]) - 1) < 1e-3"
    ] -result 1
}
