# The two sides take alternate row pairs, P in rows 0, 2, 5 and 7 and N in
# rows 1, 3, 4 and 6, so that each side is symmetric about the array
# centre. Each side holds the same map turned by 180 degrees about the
# centre: bits 4 to 0 of 16, 8, 4, 2 and 1 units and the fixed unit F.
# Edge columns hold a quarter of B4 and B3 and half of B2, and the rows
# next to a row of their own side (3 and 4) half of B4, B3 and B2 and the
# LSB and fixed unit.
set map {
    {B4 B3 B4 B1 B4 B2 B3 B4}
    {B3 B4 B4 B0 B4 B3 B4 B2}
    {B2 B4 B3 B4 FIXED B4 B4 B3}
    {B4 B3 B2 B4 B1 B4 B3 B4}
}
set groups [list]
set tops [list]
foreach {side row} {P 0 N 0 P 1 N 1 N 2 P 2 N 3 P 3} {
    set names [list]
    foreach bit [lindex $map $row] {
        lappend names ${bit}_$side
    }
    lappend groups $names
    lappend tops TOP_$side
}
nookcell::mim_array dac5 $groups 3.5 3.5 1 $tops
nookcell::write dac5
