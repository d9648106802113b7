namespace eval bench {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable sheet {high 2300 low 1700 typ 2000 nom 2000 "" 2000}  ;# res_xhigh_po rs, ohm/sq

    # FIXED LEVELS
    variable vcm 0.8
    variable vcmi 1.1
    variable refp 1.3
    variable refn 0.3
    variable full_scale 1.0      ;# V, differential, the most an input may take

    # SUMMER LOAD
    # Input capacitors of the quantizer's summer, each side, which scale
    # with b1 : b2 = 4 : 2. They are ideal and stand in for a block that
    # is not built yet.
    variable summer {x1 0.15e-12 x2 0.075e-12}

    # PHASE PLAN
    variable period 50e-9
    variable edge 0.1e-9
    variable start 1e-9          ;# first P1 rise
    # rise and fall of each phase in a period, s
    variable phases {
        P1  {0 19.5e-9}
        P1D {0 20.0e-9}
        P2  {29.0e-9 49.0e-9}
        P2D {29.0e-9 49.5e-9}
    }
    variable reset_release 10e-9 ;# into period 0, while the integrators sample

    # SETTLING
    variable band 0.001          ;# settled within 0.1% of the step

    # START-UP
    variable ramp 1e-6           ;# VDD ramp, s
    variable stop 10e-6          ;# end of the start-up run, s
    variable current_band 0.01   ;# settled within 1% of the final current
    variable quiet 1e-6          ;# a run that leaves the band this close to its end never settled
    variable least 1e-9          ;# A, a final current under this is the zero-current state

    # RESISTOR BODIES
    variable resistor_models {^sky130_fd_pr__res_xhigh_po(_(0p35|0p69|1p41|2p85|5p73))?$}
    variable body_trim 0.0592    ;# um, l - leff
    variable tnom 25.0
    variable tc2 2.7e-6
}

# FAILING AND RUNNING

proc bench::fail {message} {
    throw {BENCH REFUSED} $message
}

proc bench::usage {message} {
    throw {BENCH USAGE} $message
}

# Runs body, a bench's main, with its usual exits: 1 on a refused input,
# 2 on a usage error, 3 on an internal error.
proc bench::run {name body} {
    if {[catch {uplevel 1 $body} status options]} {
        set code [dict get $options -errorcode]
        if {[lrange $code 0 1] eq {BENCH REFUSED}} {
            puts stderr "$name: $status"
            exit 1
        }
        if {[lrange $code 0 1] eq {BENCH USAGE}} {
            puts stderr $status
            exit 2
        }
        puts stderr "$name: internal error: [dict get $options -errorinfo]"
        exit 3
    }
    exit $status
}

proc bench::read_text {path {missing ""}} {
    if {![file isfile $path]} {
        fail [expr {$missing eq "" ? "cannot read $path: no such file" : $missing}]
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Decimal numbers only, because Tcl also reads 0x10, Inf and NaN
proc bench::decimal {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
          && abs(double($text)) < 1e300}
}

# A SPICE number with an optional scale suffix.
proc bench::number {text context} {
    variable suffixes
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    foreach {suffix scale} $suffixes {
        if {[regexp "^(\[-+0-9.eE\]+)${suffix}\[a-z\]*\$" $text -> mantissa]
            && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    fail "$context: '$text' is not a number"
}

# NGSPICE

# Runs ngspice on deck in its folder; any error line fails the run, but
# for those that match a pattern of tolerated.
proc bench::ngspice {deck {tolerated {}}} {
    set folder [file dirname $deck]
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    # stdout and stderr apart, because ngspice's notes on stderr can land
    # in the middle of a printed line
    set errors [file rootname $log].err
    set status [catch {exec ngspice -b [file tail $deck] > [file tail $log] 2> [file tail $errors] << ""} message]
    cd $here
    set text [read_text $log]
    set diagnostics [read_text $errors]
    foreach line [split "$text\n$diagnostics" \n] {
        set known 0
        foreach pattern $tolerated {
            if {[string match $pattern $line]} {
                set known 1
            }
        }
        if {$known} {
            continue
        }
        if {[regexp -nocase {^\s*error} $line] || [string match "*could not find*" $line]} {
            fail "ngspice: $deck: [string trim $line]"
        }
    }
    if {$status} {
        fail "ngspice: $deck ended with an error: $message"
    }
    return $text
}

# Reads ngspice wrdata output of one vector: time and value a line.
proc bench::read_wrdata {path} {
    set text [read_text $path "no simulation output $path"]
    set times [list]
    set values [list]
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]} {
            fail "$path:$number: cannot read '$line'"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    if {[llength $times] < 10} {
        fail "$path holds [llength $times] samples"
    }
    return [list $times $values]
}

# Rows of a wrdata file of several vectors, each written as time and
# value, as lists of time and the values.
proc bench::read_columns {path count} {
    set text [read_text $path "no simulation output $path"]
    set rows [list]
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            fail "$path:$number: cannot read '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "$path:$number: cannot read '$line'"
            }
        }
        lappend rows [concat [lindex $fields 0] [lmap {time value} $fields {set value}]]
    }
    if {[llength $rows] < 10} {
        fail "$path holds [llength $rows] samples"
    }
    return $rows
}

# DECKS

# Model lines of one point of the kit. res and cap move together, and nom
# takes the typical resistors and capacitors. A sample above 0 turns the
# kit's mismatch on with that seed, as a Monte Carlo sample of signoff does.
proc bench::models {process res temp vdd {sample 0}} {
    if {![string is digit -strict $sample]} {
        fail "sample '$sample' is not a whole number"
    }
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_$res"}]
    set root $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set title [expr {$sample > 0 ? "$process sample $sample" : $process}]
    set lines [list "* $title res=$res temp=$temp vdd=$vdd"]
    lappend lines ".param MC_MM_SWITCH=[expr {$sample > 0}]" ".param MC_PR_SWITCH=0"
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list continuous/parameters_fet_$process continuous/parameters_res_$res \
                      continuous/parameters_cap_$res continuous/models_global continuous/models_fet \
                      continuous/models_bjt continuous/models_diodes continuous/models_resistors \
                      continuous/models_capacitors corners/$process corners/$process/specialized_cells \
                      rescap/$rescap rescap/${rescap}__lin] {
        if {![file isfile $root/$file.spice]} {
            fail "no model file $root/$file.spice"
        }
        lappend lines ".include $root/$file.spice"
    }
    lappend lines ".option seed=[expr {$sample > 0 ? $sample : 1}]" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]\n
}

# The point's models and the cell, with the simulator options if given.
proc bench::head {{options ""}} {
    set lines [list ".include $::env(SIGNOFF_HEADER)" ".include scaled.spice"]
    if {$options ne ""} {
        lappend lines ".option $options"
    }
    return [join $lines \n]
}

proc bench::levels {vdd} {
    variable vcm
    variable vcmi
    variable refp
    variable refn
    return "vsupply vdd 0 $vdd
vcm vcm 0 $vcm
vcmi vcmi 0 $vcmi
vrefp refp 0 $refp
vrefn refn 0 $refn"
}

# The summer's capacitors on both sides of x1 or x2, nodes given as
# {signal positive negative ...}.
proc bench::summer_loads {nodes} {
    variable summer
    set lines [list]
    foreach {signal positive negative} $nodes {
        if {![dict exists $summer $signal]} {
            fail "no summer load for $signal"
        }
        set value [dict get $summer $signal]
        foreach node [list $positive $negative] {
            lappend lines [format "csummer_%s %s 0 %g" $node $node $value]
        }
    }
    return [join $lines \n]
}

# PREPARATION

proc bench::sheet_resistance {res} {
    variable sheet
    if {![dict exists $sheet $res]} {
        fail "no res_xhigh_po sheet resistance for the res corner '$res'"
    }
    return [dict get $sheet $res]
}

# Checks the environment of a signoff command bench, writes the extracted
# netlist with its res_xhigh_po bodies scaled for the run's temperature
# and res corner as scaled.spice, its parallel fingers merged when merge
# is set, and returns the run's folder.
proc bench::prepare {{merge 0}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_RES} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set text [read_text $::env(SIGNOFF_NETLIST)]
    set rs [sheet_resistance $::env(SIGNOFF_RES)]
    if {[catch {scale_resistors $text $::env(SIGNOFF_TEMP) $rs} scaled]} {
        fail "$::env(SIGNOFF_NETLIST): $scaled"
    }
    if {$merge} {
        set scaled [merge_parallel $scaled]
    }
    write [file join $folder scaled.spice] $scaled
    write [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    return $folder
}

# An extracted netlist with every group of parallel MOS fingers of one
# model, W and L (drain and source in either order) as one instance with
# m fingers, and every group of MiM units between the same two nets as one
# with m units. The junction areas and perimeters of a group are averaged
# over its fingers, so their totals stay. Magic writes each finger as a
# device of its own, which made a period of the first integrator take
# about 20 s. A merged instance draws its mismatch once, so it also takes
# mult, which the kit's models divide that draw's sigma by the root of;
# with m alone a group of n fingers would mismatch as one finger does.
proc bench::merge_parallel {text} {
    set kept [list]
    set groups [dict create]
    set order [list]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp {^[Xx]} $line] && [llength $fields] == 12
            && [regexp {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]} {
            lassign $fields name drain gate source bulk model
            set values [dict create]
            foreach field [lrange $fields 6 end] {
                if {![regexp {^(ad|pd|as|ps|w|l)=(\S+)$} $field -> key value]
                    || [catch {number $value $name} number]} {
                    fail "cannot read '$field' in '$line'"
                }
                dict set values $key [expr {$key in {w l} ? $value : $number}]
            }
            if {[dict size $values] != 6} {
                fail "cannot read '$line'"
            }
            # the group's own order of drain and source
            if {[string compare $drain $source] > 0} {
                lassign [list $source $drain] drain source
                lassign [list [dict get $values as] [dict get $values ps] \
                             [dict get $values ad] [dict get $values pd]] ad pd as ps
                dict set values ad $ad
                dict set values pd $pd
                dict set values as $as
                dict set values ps $ps
            }
            set key [list mos $drain $gate $source $bulk $model [dict get $values w] [dict get $values l]]
        } elseif {[regexp {^[Xx]} $line] && [llength $fields] == 6
                  && [lindex $fields 3] eq "sky130_fd_pr__cap_mim_m3_1"
                  && [regexp {^l=(\S+)$} [lindex $fields 4] -> long]
                  && [regexp {^w=(\S+)$} [lindex $fields 5] -> wide]} {
            set key [list mim [lindex $fields 1] [lindex $fields 2] $wide $long]
            set values {}
        } else {
            lappend kept $line
            continue
        }
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [list]
        }
        dict lappend groups $key $values
    }

    set merged [list]
    set index 0
    foreach key $order {
        set members [dict get $groups $key]
        set count [llength $members]
        if {[lindex $key 0] eq "mim"} {
            lassign $key - top bottom wide long
            lappend merged "xmerged[incr index] $top $bottom sky130_fd_pr__cap_mim_m3_1 l=$long w=$wide mult=$count m=$count"
            continue
        }
        lassign $key - drain gate source bulk model wide long
        set sums [dict create ad 0.0 pd 0.0 as 0.0 ps 0.0]
        foreach values $members {
            foreach name {ad pd as ps} {
                dict set sums $name [expr {[dict get $sums $name] + [dict get $values $name]}]
            }
        }
        set averages [lmap name {ad pd as ps} {format "%s=%.6g" $name [expr {[dict get $sums $name] / $count}]}]
        lappend merged "xmerged[incr index] $drain $gate $source $bulk $model [join $averages] w=$wide l=$long mult=$count m=$count"
    }

    # the merged devices go in before the end of the subcircuit
    set end [lsearch -regexp $kept {^\.ends}]
    if {$end < 0} {
        fail "the netlist has no .ends"
    }
    return [join [concat [lrange $kept 0 $end-1] $merged [lrange $kept $end end]] \n]
}

# SPICE READER

# The subcircuits of a netlist in the order of the file, each with its
# ports, its instances as {instance nodes model parameters where}, its
# parasitics as {kind first second value where} (the C and R lines of an
# extraction) and the where of its .subckt line. fold reads the netlist in
# lower case. Reading stops at .end.
proc bench::read_spice {path {fold 0}} {
    set text [read_text $path]

    # Continuation lines join the line before them
    set lines [list]
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {[string match +* $line]} {
            if {[llength $lines] == 0} {
                fail "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set subckts [dict create]
    set current ""
    foreach item $lines {
        lassign $item number line
        set where "$path:$number"
        if {$line eq "" || [string match {[*$]*} $line]} {
            continue
        }
        if {$fold} {
            set line [string tolower $line]
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            if {$current ne ""} {
                fail "$where: .subckt inside $current"
            }
            if {$name eq ""} {
                fail "$where: .subckt with no name"
            }
            if {[dict exists $subckts $name]} {
                fail "$where: a second subcircuit $name"
            }
            set current $name
            set opened $where
            set ports [lrange $words 2 end]
            set instances [list]
            set parasitics [list]
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                fail "$where: .ends before any .subckt"
            }
            dict set subckts $current [dict create ports $ports instances $instances \
                                           parasitics $parasitics where $opened]
            set current ""
            continue
        }
        if {$first eq ".end"} {
            break
        }
        if {$current eq ""} {
            fail "$where: line outside a subcircuit: $line"
        }
        switch -regexp -- $first {
            {^[cr]} {
                if {[llength $words] != 4} {
                    fail "$where: a parasitic needs two nets and a value: $line"
                }
                lassign $words element first_net second_net value
                lappend parasitics [list [string index $first 0] $first_net $second_net \
                                        [number $value "$where value"] $where]
                continue
            }
            {^x} {}
            default {
                fail "$where: cannot read: $line"
            }
        }
        set positional [list]
        set parameters [dict create]
        foreach word $words {
            if {[regexp {^([A-Za-z_]+)=(.+)$} $word -> key value]} {
                dict set parameters $key $value
            } elseif {[string first = $word] >= 0} {
                fail "$where: garbled parameter '$word'"
            } elseif {[dict size $parameters] > 0} {
                fail "$where: net or model after the parameters: $line"
            } else {
                lappend positional $word
            }
        }
        if {[llength $positional] < 3} {
            fail "$where: an instance needs nets and a model: $line"
        }
        lappend instances [list [lindex $positional 0] [lrange $positional 1 end-1] \
                               [lindex $positional end] $parameters $where]
    }
    if {$current ne ""} {
        fail "$path: subcircuit $current has no .ends"
    }
    return $subckts
}

# The one subcircuit of an extracted netlist or a schematic, in lower
# case, as a dict of name, ports, instances and parasitics.
proc bench::subcircuit {path} {
    set subckts [read_spice $path 1]
    if {[dict size $subckts] == 0} {
        fail "$path: no subcircuit"
    }
    if {[dict size $subckts] > 1} {
        fail "[dict get [lindex [dict values $subckts] 1] where]: a second subcircuit; the bench reads one"
    }
    set name [lindex [dict keys $subckts] 0]
    return [dict merge [dict create name $name] [dict get $subckts $name]]
}

# A positive number parameter of an instance, or the default when absent.
proc bench::parameter {instance key {default ""}} {
    lassign $instance name nodes model parameters where
    if {![dict exists $parameters $key]} {
        if {$default eq ""} {
            fail "$where: $name has no $key"
        }
        return $default
    }
    set value [number [dict get $parameters $key] "$where $key"]
    if {!($value > 0)} {
        fail "$where: $name has $key = $value"
    }
    return $value
}

# Instances of the MOS devices whose gate is gate and whose drain and
# source are the two nets of pair, in either order.
proc bench::core_devices {path gate pair} {
    set netlist [subcircuit $path]
    set pair [lsort [string tolower $pair]]
    set found [list]
    foreach instance [dict get $netlist instances] {
        lassign $instance name nodes model
        if {![regexp {^sky130_fd_pr__[np]fet_} $model] || [llength $nodes] != 4} {
            continue
        }
        lassign $nodes drain device_gate source
        if {$device_gate eq [string tolower $gate] && [lsort [list $drain $source]] eq $pair} {
            lappend found $name
        }
    }
    if {[llength $found] == 0} {
        fail "$path holds no device with gate $gate between [join $pair { and }]"
    }
    return $found
}

# RESISTOR BODIES
# ngspice drops the kit's temperature coefficients of the res_xhigh_po
# body, so each body's l is scaled to the run's temperature instead.

# Scale of the body (model resbody) at temperature against tnom
proc bench::body_factor {temperature {rs 2000}} {
    variable tnom
    variable tc2
    if {![decimal $temperature]} {
        fail "temperature '$temperature' is not a number"
    }
    if {![decimal $rs] || !($rs > 0)} {
        fail "rs '$rs' is not a positive number"
    }
    set tc1 [expr {-1.47e-3 - 5e-7 * $rs}]
    set step [expr {double($temperature) - $tnom}]
    set body [expr {1.0 + $tc1 * $step + $tc2 * $step * $step}]
    if {!($body > 0)} {
        fail "the body factor at $temperature C with rs $rs is $body"
    }
    return $body
}

# Returns {mantissa unit micrometres}. A bare number is in um, as the kit
# reads it, and a number with a scale suffix is in metres.
proc bench::resistor_length {text where} {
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
    fail "$where: l = '$text' is not a number"
}

# Returns the statements of the netlist, each {number segments joined}.
# joined is the statement with its continuation lines and without inline
# comments, and each segment {index offset start} maps a physical line
# (index from 0, content from offset) to its place in joined.
proc bench::statements {lines} {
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
proc bench::tokens {joined} {
    set tokens [list]
    foreach span [regexp -all -indices -inline {\{[^{}]*\}|'[^']*'|=|[^\s={}']+|\S} $joined] {
        lassign $span first last
        lappend tokens [list [string range $joined $first $last] $first $last]
    }
    return $tokens
}

# Whether any word outside a parameter value is a resistor model
proc bench::names_resistor {tokens} {
    variable resistor_models
    set previous ""
    foreach token $tokens {
        set word [lindex $token 0]
        if {$previous ne "=" && [regexp -nocase $resistor_models $word]} {
            return 1
        }
        set previous $word
    }
    return 0
}

# Returns {instance value} of one resistor, value being the token of l.
proc bench::resistor_instance {tokens where} {
    variable resistor_models
    set positional [list]
    set parameters [list]
    set count [llength $tokens]
    for {set i 0} {$i < $count} {incr i} {
        set word [lindex $tokens $i 0]
        set next [lindex $tokens [expr {$i + 1}] 0]
        if {$word eq "="} {
            fail "$where: '=' with no parameter name"
        }
        if {$next eq "="} {
            # In 'l= mult=1' the word after 'l=' is the next name
            set value [lindex $tokens [expr {$i + 2}]]
            set after [lindex $tokens [expr {$i + 3}] 0]
            if {$value eq "" || [lindex $value 0] eq "=" || $after eq "="} {
                fail "$where: parameter '$word=' has no value"
            }
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                fail "$where: garbled parameter '$word'"
            }
            lappend parameters [list [string tolower $word] $value]
            incr i 2
            continue
        }
        if {[llength $parameters] > 0} {
            fail "$where: '$word' after the parameters"
        }
        lappend positional $word
    }

    set instance [lindex $positional 0]
    set model [lindex $positional end]
    if {![regexp -nocase $resistor_models $model]} {
        fail "$where: the resistor model must be the last word before the parameters"
    }
    if {[llength $positional] != 5} {
        fail "$where: $instance needs three nodes (r0 r1 sub) before $model"
    }
    set lengths [lsearch -all -inline -index 0 -exact $parameters l]
    if {[llength $lengths] == 0} {
        fail "$where: $instance has no l"
    }
    if {[llength $lengths] > 1} {
        fail "$where: $instance gives l more than once"
    }
    return [list $instance [lindex $lengths 0 1]]
}

# Returns text with the body of every res_xhigh_po instance scaled to the
# temperature. Only the value of l changes, and only on those lines.
proc bench::scale_resistors {text temperature {rs 2000}} {
    variable body_trim
    set body [body_factor $temperature $rs]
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
        lassign [resistor_instance $tokens $where] name token
        lassign $token value first last
        lassign [resistor_length $value $where] mantissa unit micrometres
        if {!($micrometres > 0)} {
            fail "$where: $name has l = $value, which is not positive"
        }
        if {$micrometres <= $body_trim} {
            fail "$where: $name has l = $value, no longer than the $body_trim um that the kit takes off"
        }

        # One convention for the whole netlist, because a bare 4.76 and a
        # 4.76u differ by a factor of 1e6 and one of them must be wrong.
        set kind [expr {$unit eq "" ? "bare number (um)" : "number with a unit suffix (metres)"}]
        if {$convention eq ""} {
            set convention $kind
            set convention_line $number
        } elseif {$kind ne $convention} {
            fail "$where: l = $value is a $kind, but l on line $convention_line is a $convention"
        }

        set scaled [expr {$body_trim + $body * ($micrometres - $body_trim)}]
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

# PHASE PLAN

# Time from one edge of the plan's table to another, to the femtosecond,
# so that a length taken from the table is the number it stands for.
proc bench::interval {from to} {
    expr {round(($to - $from) * 1e15) / 1e15}
}

proc bench::edge_of {name which} {
    variable phases
    lindex [dict get $phases $name] [expr {$which eq "rise" ? 0 : 1}]
}

# High times of P1 and P2 in a normal period.
proc bench::normal {} {
    list [interval [edge_of P1 rise] [edge_of P1 fall]] [interval [edge_of P2 rise] [edge_of P2 fall]]
}

# A pulse source for a phase, or for its complement, repeating each period.
proc bench::pulse {name vdd {complement 0}} {
    variable phases
    variable period
    variable edge
    variable start
    lassign [dict get $phases $name] rise fall
    lassign [expr {$complement ? [list $vdd 0] : [list 0 $vdd]}] low high
    set node [string tolower $name][expr {$complement ? "b" : ""}]
    return [format "v%s %s 0 pulse(%s %s %.6g %.6g %.6g %.6g %.6g)" $node $node $low $high \
                [expr {$start + $rise}] $edge $edge [expr {$fall - $rise - $edge}] $period]
}

# Edges of a run of periods, each given as the lengths of its P1 and P2
# high times. The delayed phases rise with their phases and keep their
# delays, and P2 and the next period keep their gaps, as in the table.
# Returns one dict a period: start, the rise and fall of P1, P1D, P2 and
# P2D, and end.
proc bench::plan {periods} {
    variable start
    variable period
    if {[llength $periods] == 0} {
        fail "no period in the plan"
    }
    set p1_delay [interval [edge_of P1 fall] [edge_of P1D fall]]
    set gap [interval [edge_of P1 fall] [edge_of P2 rise]]
    set p2_delay [interval [edge_of P2 fall] [edge_of P2D fall]]
    set tail [interval [edge_of P2 fall] $period]
    set at $start
    set edges [list]
    foreach lengths $periods {
        if {[llength $lengths] != 2} {
            fail "a period takes two phase lengths, got '$lengths'"
        }
        lassign $lengths first second
        foreach length $lengths {
            if {![string is double -strict $length] || $length < 1e-9} {
                fail "phase length '$length' is not a time of 1 ns or more"
            }
        }
        set p2 [expr {$at + $first + $gap}]
        lappend edges [dict create start $at \
                           P1 [list $at [expr {$at + $first}]] \
                           P1D [list $at [expr {$at + $first + $p1_delay}]] \
                           P2 [list $p2 [expr {$p2 + $second}]] \
                           P2D [list $p2 [expr {$p2 + $second + $p2_delay}]] \
                           end [expr {$p2 + $second + $tail}]]
        set at [expr {$p2 + $second + $tail}]
    }
    return $edges
}

# PWL points of a phase over the plan, low or high first.
proc bench::phase_points {edges name low high} {
    variable edge
    set points [list 0 $low]
    foreach period $edges {
        lassign [dict get $period $name] rise fall
        lappend points $rise $low [expr {$rise + $edge}] $high $fall $high [expr {$fall + $edge}] $low
    }
    return $points
}

# PWL points of a value that changes once a period, at offset from the
# reference edge of each period; values holds one value a period.
proc bench::stepped {edges values reference offset} {
    variable edge
    if {[llength $values] != [llength $edges]} {
        fail "[llength $values] values for [llength $edges] periods"
    }
    set points [list 0 [lindex $values 0]]
    set previous [lindex $values 0]
    foreach period $edges value $values {
        set at [lindex [dict get $period $reference] 0]
        set at [expr {$at + $offset}]
        if {$value != $previous} {
            lappend points $at $previous [expr {$at + $edge}] $value
        }
        set previous $value
    }
    return $points
}

proc bench::pwl {name node points} {
    set pairs [lmap {at value} $points {format "%.6g %.6g" $at $value}]
    return "$name $node 0 pwl([join $pairs { }])"
}

# The ideal sources of a run of the plan: the phases and their
# complements, pulsed for a run of normal periods or else piecewise, the
# reset in period 0 and in each {rise fall} of resets, one differential
# input and one code a period. input and code give where each changes,
# {reference offset} from an edge of its period.
proc bench::sources {edges inputs codes input code {pulsed 0} {resets {}}} {
    variable edge
    variable start
    variable reset_release
    variable full_scale
    set vdd $::env(SIGNOFF_VDD)
    foreach value $inputs {
        if {![string is double -strict $value] || abs($value) > $full_scale} {
            fail "input '$value' is not a differential level within $full_scale V"
        }
    }
    foreach value $codes {
        if {![string is integer -strict $value] || $value < 0 || $value > 31} {
            fail "code '$value' is not a 5-bit code"
        }
    }
    set lines [list]
    foreach name {P1 P1D P2 P2D} {
        set node [string tolower $name]
        if {$pulsed} {
            lappend lines [pulse $name $vdd] [pulse $name $vdd 1]
        } else {
            lappend lines [pwl v$node $node [phase_points $edges $name 0 $vdd]] \
                [pwl v${node}b ${node}b [phase_points $edges $name $vdd 0]]
        }
    }
    set release [expr {$start + $reset_release}]
    set points [list 0 $vdd $release $vdd [expr {$release + $edge}] 0]
    foreach window $resets {
        lassign $window rise fall
        if {[llength $window] != 2 || ![string is double -strict $rise] || ![string is double -strict $fall]
            || $rise <= [lindex $points end-1] + $edge || $fall <= $rise + $edge} {
            fail "reset '$window' does not follow the one before it"
        }
        lappend points $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
    }
    lappend lines [pwl vrst rst $points]
    lappend lines [pwl vin in [stepped $edges $inputs {*}$input]]
    foreach bit {0 1 2 3 4} {
        set levels [lmap value $codes {expr {($value >> $bit) & 1 ? $vdd : 0}}]
        lappend lines [pwl vd$bit d$bit [stepped $edges $levels {*}$code]]
    }
    lappend lines "einp inp vcm in 0 0.5" "einn inn vcm in 0 -0.5"
    return [join $lines \n]
}

# POWER-UP SEED

# A deck turned into a power-up: VDD ramps from 0 V in 1 us and every
# other source holds its value at time 0, so the reset stays asserted and
# no phase switches.
proc bench::power_up {deck_text} {
    set lines [list]
    foreach line [split $deck_text \n] {
        if {[regexp {^vsupply (\S+) (\S+) (\S+)$} $line -> plus minus value]} {
            set line "vsupply $plus $minus pwl(0 0 1e-6 $value)"
        } elseif {[regexp {^(v\S+ \S+ \S+) pwl\(0 (\S+)( .*)?\)$} $line -> head value]} {
            set line "$head $value"
        } elseif {[regexp {^(v\S+ \S+ \S+) pulse\((\S+) .*\)$} $line -> head value]} {
            set line "$head $value"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Node voltages at the end of a record that ngspice wrote with its vector
# names and one scale; branch currents and device internals are left out.
proc bench::final_state {path} {
    set lines [split [string trim [read_text $path "no simulation output $path"]] \n]
    if {[llength $lines] < 2} {
        fail "$path holds no rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines end]]
    if {[lindex $names 0] ne "time" || [llength $values] != [llength $names]} {
        fail "cannot read the last row of $path"
    }
    set voltages [dict create]
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        if {![string is double -strict $value]} {
            fail "cannot read $name = '$value' in $path"
        }
        if {[regexp {^[A-Za-z0-9_]+(\.[A-Za-z0-9_]+)+$} $name] && ![string match m.* $name]} {
            dict set voltages $name $value
        }
    }
    return $voltages
}

# A node more than 0.3 V outside the supply after the power-up is a state
# that no circuit holds. With the sources held at their values from time 0
# and every node at 0 V (uic), ngspice left the extracted integrator1 at
# ff, 125 C, 1.98 V with VBP at 2.75 V.
proc bench::within_rails {voltages vdd} {
    dict for {name value} $voltages {
        if {$value < -0.3 || $value > $vdd + 0.3} {
            fail "the power-up left $name at [format %.3f $value] V, outside the supply of $vdd V"
        }
    }
}

# The operating point of the transient is seeded with every node voltage of
# the cell after a power-up with the reset asserted. Without the seed
# ngspice settled the extracted integrator1 at ff, 125 C, with or without
# KLU, in a state with VBP at -0.6 V, which no circuit holds. Each CMFB
# gate of gates ({gate bias ...}) starts at its sink bias, where the
# switched-capacitor CMFB holds it with the outputs at VCM, because from
# anywhere else its refresh capacitor of a fifth of the loop takes some
# twenty periods to bring it there. Returns the lines to add to the
# transient's deck.
proc bench::initial {folder deck_text gates} {
    set control "tran 10n 4u 0 50n
set wr_vecnames
set wr_singlescale
wrdata power_up.txt all"
    set deck_text [string map [list "\n.control\n" "\n.control\n$control\n"] [power_up $deck_text]]
    write [file join $folder power_up.spice] $deck_text
    ngspice [file join $folder power_up.spice] {{Error: * out of range for ^}}
    set voltages [final_state [file join $folder power_up.txt]]
    within_rails $voltages $::env(SIGNOFF_VDD)
    set lines [list]
    dict for {name value} $voltages {
        lappend lines ".nodeset v($name)=$value"
    }
    set conditions [list]
    foreach {gate bias} $gates {
        if {![dict exists $voltages $bias]} {
            fail "no $bias after the power-up"
        }
        lappend conditions "v($gate)=[dict get $voltages $bias]"
    }
    if {[llength $conditions] > 0} {
        lappend lines ".ic [join $conditions]"
    }
    return [join $lines \n]
}

# SETTLING

# Time from start until the output stays within the band of its final
# value, the value at stop, with the band a fraction of the step taken
# from start. The crossing out of the band is interpolated between
# samples. An output whose step is under half of the expected one, or
# that still leaves the band within quiet of stop, fails.
proc bench::settle_time {times values start stop expected {quiet 10e-9} {band ""} {unsettled fail}} {
    if {$band eq ""} {
        set band $bench::band
    }
    if {$unsettled ni {fail hold}} {
        fail "an unsettled mode is either fail or hold, got '$unsettled'"
    }
    set initial ""
    set final ""
    set window [list]
    foreach time $times value $values {
        if {$time <= $start} {
            set initial $value
        }
        if {$time >= $start && $time <= $stop} {
            lappend window $time $value
            set final $value
        }
    }
    if {$initial eq "" || [llength $window] < 20 || [lindex $times end] < $stop - 1e-12} {
        fail "the output record does not cover [format %.1f [expr {$start * 1e9}]] to [format %.1f [expr {$stop * 1e9}]] ns"
    }
    set step [expr {$final - $initial}]
    if {abs($step) < 0.5 * abs($expected) || $step * $expected < 0} {
        fail "the output moves by [format %.4f $step] V where a step of $expected V was driven"
    }
    set width [expr {$band * abs($step)}]
    set left $start
    set previous ""
    foreach {time value} $window {
        set error [expr {abs($value - $final)}]
        if {$previous ne ""} {
            lassign $previous time0 error0
            if {$error0 > $width && $error <= $width} {
                set left [expr {$time0 + ($time - $time0) * ($error0 - $width) / ($error0 - $error)}]
            } elseif {$error > $width} {
                set left $time
            }
        }
        set previous [list $time $error]
    }
    if {$left > $stop - $quiet} {
        set message "the output never settles: it leaves the band at [format %.2f [expr {($left - $start) * 1e9}]] ns of a [format %.1f [expr {($stop - $start) * 1e9}]] ns hold"
        if {$unsettled eq "fail"} {
            fail $message
        }
        puts stderr "$message, so the hold is taken as its settling time"
        return [expr {$stop - $start}]
    }
    return [expr {$left - $start}]
}

# Time constant of a step's linear tail, from its last exits from bands
# of 2% and 0.2% of the step.
proc bench::tail_constant {times values start stop expected} {
    set wide [settle_time $times $values $start $stop $expected 10e-9 0.02]
    set narrow [settle_time $times $values $start $stop $expected 10e-9 0.002]
    return [expr {($narrow - $wide) / log(10)}]
}

# Time in us from the end of the VDD ramp until a start-up current stays
# within the band of its final value, the value at the end of the run.
proc bench::settled {times values} {
    variable current_band
    variable ramp
    variable quiet
    variable least
    set end [lindex $times end]
    set final [lindex $values end]
    if {abs($final) < $least} {
        fail "the current ends at [format %.3g $final] A, the zero-current state"
    }
    set last_out $ramp
    foreach time $times value $values {
        if {abs($value - $final) > $current_band * abs($final)} {
            set last_out [expr {max($last_out, $time)}]
        }
    }
    if {$last_out > $end - $quiet} {
        fail "the current never settles: it leaves the 1% band at [format %.3f [expr {$last_out * 1e6}]] us of a [format %.1f [expr {$end * 1e6}]] us run"
    }
    return [expr {($last_out - $ramp) * 1e6}]
}
