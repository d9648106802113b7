#!/usr/bin/env tclsh

namespace eval ringcheck {
    variable technology sky130A

    variable families {
        nmos {tap ptap layers {nmos nmoslvt nnmos mvnmos mvnnmos scnmos npd npass
                               nsonos mvnmosesd}}
        pmos {tap ntap layers {pmos pmoslvt pmoshvt pmosmvt mvpmos scpmos scpmoshvt
                               ppu mvpmosesd}}
        pnp  {tap ntap layers {}}
        xhigh_po {tap ptap layers {xpolyres}}
        ndiff_resistor {tap ptap layers {ndiffres}}
        ndiode {tap ptap layers {ndiode ndiodec}}
    }
    # A pnp is its emitter, the p-diffusion inside the nbase marker. The
    # marker also covers the base contact ring, so it cannot stand for the
    # device itself.
    variable pnp_marker nbase
    variable pnp_emitter {pdiff pdiffc}
    variable taps {
        ptap {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        ntap {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    }

    # Magic layer name to {device family} or {tap kind}
    variable roles [dict create]
    dict for {family spec} $families {
        foreach layer [dict get $spec layers] {
            dict set roles $layer [list device $family]
        }
    }
    dict for {kind layers} $taps {
        foreach layer $layers {
            dict set roles $layer [list tap $kind]
        }
    }
    dict set roles $pnp_marker [list marker pnp]
    foreach layer $pnp_emitter {
        dict set roles $layer [list emitter pnp]
    }
}

proc ringcheck::unreadable {message} {
    throw {RINGCHECK UNREADABLE} $message
}

# READING

# Returns a dict with the scale (um per unit), the device boxes of each
# family as {x0 y0 x1 y1 layer}, and the tap boxes of each kind.
proc ringcheck::read_layout {path} {
    variable technology
    variable roles

    if {![file isfile $path]} {
        unreadable "no such file $path"
    }
    try {
        set channel [open $path r]
    } trap POSIX {message} {
        unreadable $message
    }
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set devices [dict create nmos {} pmos {} pnp {} xhigh_po {} ndiff_resistor {} ndiode {}]
    set taps [dict create ptap {} ntap {}]
    set markers [list]
    set emitters [list]
    set scale 0.01
    set tech ""
    set section ""
    set ended 0
    set number 0

    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {$number == 1} {
            if {$line ne "magic"} {
                unreadable "line 1: not a Magic layout"
            }
            continue
        }
        if {$line eq ""} {
            continue
        }
        set keyword [lindex [regexp -inline {\S+} $line] 0]
        if {$keyword in {use array transform box}} {
            unreadable "line $number: not flattened ($keyword)"
        }

        if {[regexp {^<<\s+(\S+)\s+>>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
                break
            }
            if {$tech eq ""} {
                unreadable "line $number: layers before the tech line"
            }
            continue
        }

        set parsed 0
        switch -- $section {
            "" {
                if {[regexp {^tech\s+(\S+)$} $line -> tech]} {
                    if {$tech ne $technology} {
                        unreadable "line $number: unknown technology $tech"
                    }
                    set parsed 1
                } elseif {[regexp {^magscale\s+(\d+)\s+(\d+)$} $line -> numerator denominator]
                          && $numerator > 0 && $denominator > 0} {
                    set scale [expr {0.01 * $numerator / $denominator}]
                    set parsed 1
                } elseif {[regexp {^timestamp\s+-?\d+$} $line]} {
                    set parsed 1
                }
            }
            labels {
                set parsed [regexp {^(r|f)label\s+\S+\s+(s\s+)?(-?\d+\s+){4}\d+(\s+\S.*)?$} $line]
                if {!$parsed} {
                    set parsed [regexp {^port\s+\d+(\s+\S+)*$} $line]
                }
            }
            properties {
                set parsed [regexp {^string\s+\S+(\s+\S.*)?$} $line]
            }
            default {
                if {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $line -> x0 y0 x1 y1]} {
                    if {$x0 >= $x1 || $y0 >= $y1} {
                        unreadable "line $number: empty rectangle"
                    }
                    if {[dict exists $roles $section]} {
                        lassign [dict get $roles $section] role name
                        switch -- $role {
                            device  {dict lappend devices $name [list $x0 $y0 $x1 $y1 $section]}
                            tap     {dict lappend taps $name [list $x0 $y0 $x1 $y1]}
                            marker  {lappend markers [list $x0 $y0 $x1 $y1]}
                            emitter {lappend emitters [list $x0 $y0 $x1 $y1]}
                        }
                    }
                    set parsed 1
                }
            }
        }
        if {!$parsed} {
            if {[string length $line] > 40} {
                set line "[string range $line 0 39]..."
            }
            unreadable "line $number: cannot parse \"$line\""
        }
    }

    if {$tech eq ""} {
        unreadable "no tech line"
    }
    if {!$ended} {
        unreadable "no << end >> line"
    }

    # Emitters
    foreach marker $markers {
        lassign $marker mx0 my0 mx1 my1
        foreach emitter $emitters {
            lassign $emitter ex0 ey0 ex1 ey1
            set x0 [expr {max($mx0, $ex0)}]
            set y0 [expr {max($my0, $ey0)}]
            set x1 [expr {min($mx1, $ex1)}]
            set y1 [expr {min($my1, $ey1)}]
            if {$x0 < $x1 && $y0 < $y1} {
                dict lappend devices pnp [list $x0 $y0 $x1 $y1 pnp]
            }
        }
    }
    return [dict create scale $scale devices $devices taps $taps]
}

# DEVICES

proc ringcheck::root {parentVar index} {
    upvar 1 $parentVar parent
    while {[lindex $parent $index] != $index} {
        set next [lindex $parent $index]
        lset parent $index [lindex $parent $next]
        set index $next
    }
    return $index
}

# Boxes that overlap or share a stretch of edge form one device. Boxes that
# meet only at a corner stay apart, as Magic does not connect them either.
proc ringcheck::group {boxes} {
    set count [llength $boxes]
    set parent [list]
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }

    set order [lsort -integer -index 0 -indices $boxes]
    for {set a 0} {$a < $count} {incr a} {
        set first [lindex $order $a]
        lassign [lindex $boxes $first] ax0 ay0 ax1 ay1
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set second [lindex $order $b]
            lassign [lindex $boxes $second] bx0 by0 bx1 by1
            if {$bx0 > $ax1} {
                break
            }
            set across [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set along [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$across >= 0 && $along >= 0 && $across + $along > 0} {
                lset parent [root parent $first] [root parent $second]
            }
        }
    }

    set members [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend members [root parent $index] [lindex $boxes $index]
    }
    return [dict values $members]
}

# ENCLOSURE

# Compresses the plane over the tap and device boxes, with one extra step
# on every side as the outside, and floods the cells not covered by tap.
# Cell state: 0 enclosed, 1 tap, 2 reached from outside.
proc ringcheck::flood {taps boxes} {
    set xs [list]
    set ys [list]
    foreach box [concat $taps $boxes] {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    set xindex [dict create]
    set yindex [dict create]
    set index 0
    foreach x $xs {
        dict set xindex $x $index
        incr index
    }
    set index 0
    foreach y $ys {
        dict set yindex $y $index
        incr index
    }

    # Tap cover, as a difference array summed in one pass
    set cover [lrepeat [expr {$columns * $rows}] 0]
    foreach box $taps {
        lassign $box x0 y0 x1 y1
        set i0 [dict get $xindex $x0]
        set i1 [dict get $xindex $x1]
        set j0 [dict get $yindex $y0]
        set j1 [dict get $yindex $y1]
        foreach {i j step} [list $i0 $j0 1 $i1 $j0 -1 $i0 $j1 -1 $i1 $j1 1] {
            set cell [expr {$j * $columns + $i}]
            lset cover $cell [expr {[lindex $cover $cell] + $step}]
        }
    }
    for {set j 0} {$j < $rows} {incr j} {
        set sum 0
        for {set i 0} {$i < $columns} {incr i} {
            set cell [expr {$j * $columns + $i}]
            incr sum [lindex $cover $cell]
            if {$j > 0} {
                lset cover $cell [expr {$sum + [lindex $cover [expr {$cell - $columns}]]}]
            } else {
                lset cover $cell $sum
            }
        }
    }
    set state [lmap value $cover {expr {$value > 0}}]
    unset cover

    # Flood from the border with diagonal steps. Tap pieces that meet only
    # at a corner are not one diffusion, and the flood must pass between them.
    set queue [list]
    for {set i 0} {$i < $columns} {incr i} {
        lappend queue $i [expr {($rows - 1) * $columns + $i}]
    }
    for {set j 1} {$j < $rows - 1} {incr j} {
        lappend queue [expr {$j * $columns}] [expr {$j * $columns + $columns - 1}]
    }
    foreach cell $queue {
        lset state $cell 2
    }
    set head 0
    while {$head < [llength $queue]} {
        set cell [lindex $queue $head]
        incr head
        set i [expr {$cell % $columns}]
        set j [expr {$cell / $columns}]
        foreach {di dj} {-1 -1  0 -1  1 -1  -1 0  1 0  -1 1  0 1  1 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $ni >= $columns || $nj < 0 || $nj >= $rows} {
                continue
            }
            set next [expr {$nj * $columns + $ni}]
            if {[lindex $state $next] == 0} {
                lset state $next 2
                lappend queue $next
            }
        }
    }

    return [dict create xindex $xindex yindex $yindex columns $columns \
                state $state closed [expr {[lsearch -exact $state 0] >= 0}]]
}

proc ringcheck::enclosed {grid device} {
    set xindex [dict get $grid xindex]
    set yindex [dict get $grid yindex]
    set columns [dict get $grid columns]
    set state [dict get $grid state]
    foreach box $device {
        lassign $box x0 y0 x1 y1
        for {set j [dict get $yindex $y0]} {$j < [dict get $yindex $y1]} {incr j} {
            for {set i [dict get $xindex $x0]} {$i < [dict get $xindex $x1]} {incr i} {
                if {[lindex $state [expr {$j * $columns + $i}]] == 2} {
                    return 0
                }
            }
        }
    }
    return 1
}

# REPORT

# Two decimals, more only when the grid needs them.
proc ringcheck::um {value} {
    set text [string trimright [format %.4f $value] 0]
    regexp {\.(\d*)$} $text -> fraction
    return $text[string repeat 0 [expr {2 - [string length $fraction]}]]
}

# Prints the verdict for one file and returns 1 when it passed.
proc ringcheck::check_cell {path} {
    variable families

    set cell [file rootname [file tail $path]]
    try {
        set layout [read_layout $path]
    } trap {RINGCHECK UNREADABLE} {message} {
        puts "FAIL $cell: unreadable: $message"
        return 0
    }
    set scale [dict get $layout scale]
    set taps [dict get $layout taps]

    set boxes [list]
    dict for {family family_boxes} [dict get $layout devices] {
        lappend boxes {*}$family_boxes
    }
    if {[llength $boxes] == 0} {
        puts "FAIL $cell: no device"
        return 0
    }

    set grids [dict create]
    dict for {kind tap_boxes} $taps {
        if {[llength $tap_boxes] > 0} {
            dict set grids $kind [flood $tap_boxes $boxes]
        }
    }

    set total 0
    set failures [list]
    dict for {family family_boxes} [dict get $layout devices] {
        set right [dict get $families $family tap]
        set other [expr {$right eq "ptap" ? "ntap" : "ptap"}]
        foreach device [group $family_boxes] {
            incr total
            if {[dict exists $grids $right] && [enclosed [dict get $grids $right] $device]} {
                continue
            }
            if {[dict exists $grids $other] && [enclosed [dict get $grids $other] $device]} {
                set reason "wrong ring kind"
            } elseif {![dict exists $grids $right]} {
                set reason "missing ring"
            } elseif {![dict get $grids $right closed]} {
                set reason "open ring"
            } else {
                set reason "outside ring"
            }

            set x [tcl::mathfunc::min {*}[lmap box $device {lindex $box 0}]]
            set y [tcl::mathfunc::min {*}[lmap box $device {lindex $box 1}]]
            set layers [lsort -unique [lmap box $device {lindex $box 4}]]
            lappend failures [list $x $y "[join $layers /] device at\
                ([um [expr {$x * $scale}]], [um [expr {$y * $scale}]]) um: $reason"]
        }
    }

    if {[llength $failures] == 0} {
        set noun [expr {$total == 1 ? "device" : "devices"}]
        puts "PASS $cell: $total $noun enclosed"
        return 1
    }
    foreach failure [lsort -integer -index 0 [lsort -integer -index 1 $failures]] {
        puts "FAIL $cell: [lindex $failure 2]"
    }
    return 0
}

proc ringcheck::main {arguments} {
    if {[llength $arguments] == 0} {
        puts stderr "usage: tclsh check/ring.tcl FILE.mag \[FILE.mag ...\]"
        return 2
    }
    set failed 0
    foreach path $arguments {
        if {![check_cell $path]} {
            incr failed
        }
    }
    puts "ring check: [llength $arguments] cells checked, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ringcheck::main $::argv} status options]} {
        puts stderr "ring check: internal error: [dict get $options -errorinfo]"
        exit 3
    }
    exit $status
}
