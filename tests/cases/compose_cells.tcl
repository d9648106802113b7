# Small cells composed in Magic for tests/compose.test. Each case prints
# one line: RESULT name ok {plan} or RESULT name error {message}.
source layout/nookcell.tcl

# A 4 x 4 um part with met2 pins A (top) and B (bottom) across it, a met3
# patch between them and the shapes of extra.
proc probe_part {cell {extra {}}} {
    nookcell::open_cell $cell
    nookcell::rect metal1 0 0 4 4
    nookcell::pin A metal2 0 3.0 4 3.3 signal
    nookcell::pin B metal2 0 0.5 4 0.8 signal
    nookcell::rect metal3 1.5 1.5 2.5 2.0
    foreach item $extra {
        nookcell::rect {*}$item
    }
    nookcell::write $cell mag
}

# The last stage's plan, kept for the case to print
rename nookcell::compose_shields nookcell::compose_shields_plain
proc nookcell::compose_shields {plan} {
    set ::plan [nookcell::compose_shields_plain $plan]
    return $::plan
}

proc case {name cell parts connections ports settings} {
    set ::plan {}
    if {[catch {nookcell::compose $cell $parts $connections $ports $settings} message]} {
        puts [list RESULT $name error $message]
        return
    }
    set keys {placed offsets track_levels columns links}
    set ports [expr {[dict exists $nookcell::pins $cell] ? [dict get $nookcell::pins $cell] : {}}]
    set result [dict create ports $ports]
    foreach key $keys {
        dict set result $key [dict get $::plan $key]
    }
    puts [list RESULT $name ok $result]
}

probe_part probe
nookcell::open_cell probe_strap
nookcell::rect metal1 0 0 4 4
nookcell::pin S metal3 1.8 0.5 2.2 3.5 signal
nookcell::pin T metal3 0.3 0.5 0.7 3.5 signal
nookcell::write probe_strap mag
nookcell::open_cell probe_own
nookcell::rect metal1 0 0 4 4
nookcell::pin S metal3 1.8 0.5 2.2 1.0 signal
nookcell::rect metal4 1.855 0.7 2.145 3.5
nookcell::write probe_own mag
nookcell::load_part probe_own
probe_part probe_plate {{mimcap 1 1 3 3}}
probe_part probe_wide {{metal4 -1.5 1 5.5 3}}

# One part over a channel, one turned upside down under it, joined straight
case points points_top {{P1 probe {at {0 10}}} {P2 probe {at {0 0} flip 1}}} {
    {N1 {P1 B P2 B} {channel middle straight 1}}
    {N2 {P1 A P2 A} {channel middle}}
} {N1 signal N2 signal} {channels {middle {at 7.0}}}

# Mirrored and turned, and one in the row
case mirrored mirrored_top {{P1 probe {at {10 10} mirror 1}} {P2 probe {at {10 0} flip 1 mirror 1}} {P3 probe}} {
    {N1 {P1 B P2 B P3 A} {channel middle}}
} {N1 signal} {channels {middle {at 7.0}}}

# A net on two channels, linked by the engine and at a chosen x
case link link_top {{P1 probe {at {0 10}}} {P2 probe {at {0 0}}}} {
    {N1 {P1 B} {channel a}}
    {N1 {P2 B} {channel b link auto}}
    {N2 {P1 A} {channel a}}
    {N2 {P2 A} {channel b link {at 0.5}}}
} {N1 signal N2 signal} {channels {a {at 8.0} b {at -1.0 stack up}}}

# A feed in the lower channel that holds the port of N1, whose one pin
# joins the upper channel
case feed feed_top {{P1 probe {at {0 10}}}} {
    {N1 {} {channel b link {at 5.0}}}
    {N1 {P1 B} {channel a}}
} {N1 signal} {channels {a {at 8.0} b {at -1.0}}}

# Two nets side by side in one channel at one height, and two that meet
case level level_top {{P1 probe {at {0 10}}} {P2 probe {at {10 10}}}} {
    {N1 {P1 B} {channel a}}
    {N2 {P2 B} {channel a}}
} {} {channels {a {at 8.0 stack none}}}

case level_meet level_meet_top {{P1 probe {at {0 10}}} {P2 probe {at {10 10}}}} {
    {N1 {P1 B P2 A} {channel a}}
    {N2 {P2 B} {channel a}}
} {} {channels {a {at 8.0 stack none}}}

# A port whose track reaches past its one column to a chosen x
case reach reach_top {{P1 probe {at {0 10}}}} {
    {N1 {P1 B} {channel a reach -3.0}}
} {N1 signal} {channels {a {at 8.0}}}

# Facing straps of one net at one x, which only a shared column can join,
# and a second net whose track lies under the first
case share share_top {{P1 probe_strap {at {0 10}}} {P2 probe_strap {at {0 0}}}} {
    {N1 {P1 S P2 S} {channel a share 1}}
    {N2 {P1 T} {channel a}}
} {} {channels {a {at 7.0}}}

# Facing straps of two nets on neighbouring tracks, which share an x only
# when heights are counted from the met4 of the vias
case exact exact_top {{P1 probe_strap {at {0 10}}} {P2 probe_strap {at {0 0}}}} {
    {N1 {P1 S} {channel a}}
    {N2 {P2 S} {channel a}}
} {} {channels {a {at 7.0}} exact 1}

# A part turned upside down under the channel, whose pin has the part's
# own drop ending on it from below, shared with a join from above
case share_own share_own_top {{P1 probe_strap {at {0 10}}} {P2 probe_own {at {0 0} flip 1}}} {
    {N1 {P1 S P2 S} {channel a share 1}}
} {} {channels {a {at 7.0}} exact 1}

# REFUSALS
case exact_off exact_off_top {{P1 probe_strap {at {0 10}}} {P2 probe_strap {at {0 0}}}} {
    {N1 {P1 S} {channel a}}
    {N2 {P2 S} {channel a}}
} {} {channels {a {at 7.0}}}

case exact_garbled exact_garbled_top {{P1 probe_strap {at {0 10}}}} {
    {N1 {P1 S} {channel a}}
} {} {channels {a {at 7.0}} exact yes}

case share_off share_off_top {{P1 probe_strap {at {0 10}}} {P2 probe_strap {at {0 0}}}} {
    {N1 {P1 S P2 S} {channel a}}
    {N2 {P1 T} {channel a}}
} {} {channels {a {at 7.0}}}

case share_garbled share_garbled_top {{P1 probe_strap {at {0 10}}} {P2 probe_strap {at {0 0}}}} {
    {N1 {P1 S P2 S} {channel a share yes}}
} {} {channels {a {at 7.0}}}

case reach_garbled reach_garbled_top {{P1 probe {at {0 10}}}} {
    {N1 {P1 B} {channel a reach far}}
} {N1 signal} {channels {a {at 8.0}}}

case overlap overlap_top {{P1 probe {at {0 0}}} {P2 probe {at {3.995 0}}}} {
    {N1 {P1 B P2 B}}
} {} {}

case touching touching_top {{P1 probe {at {0 0}}} {P2 probe {at {4.0 0}}}} {
    {N1 {P1 B P2 B}}
} {} {}

case track_met3 track_met3_top {{P1 probe {at {0 10}}}} {
    {N1 {P1 B} {channel a}}
} {} {channels {a {at 11.4}}}

case track_plate track_plate_top {{P1 probe_plate {at {0 10}}}} {
    {N1 {P1 B} {channel a}}
} {} {channels {a {at 9.5}}}

case tracks_overlap tracks_overlap_top {{P1 probe {at {0 10}}}} {
    {N1 {P1 B} {channel a}}
    {N2 {P1 A} {channel b}}
} {} {channels {a {at 7.0} b {at 7.4}}}

case column_blocked column_blocked_top {{P1 probe {at {0 10}}} {P3 probe_wide {at {-1.5 5}}}} {
    {N1 {P1 B} {channel a}}
} {} {channels {a {at 4.0}}}

quit -noprompt
