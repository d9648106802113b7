# Side P takes rows 0, 3, 5 and 6 and side N rows 1, 2, 4 and 7, one edge
# row each, as in ci1, and side N mirrors side P about the middle of the
# array. A side's rows are then an edge row, a row between two of the other
# side and two rows next to each other. Bits 4 to 0 of 16, 8, 4, 2 and 1
# units and the fixed unit F follow the map below, whose first and last
# rows, and second and third, are each other turned by 180 degrees. Edge
# columns hold a quarter of B4 and B3 and half of B2. The two rows next to
# each other, whose units see more of their own top plate, hold half of B4,
# B3, B2 and B1 and the LSB. The LSB and the fixed unit lie in the two rows
# nearest the middle.
set map {
    {B4 B3 B4 B1 B4 B2 B3 B4}
    {B3 B4 B4 B0 B4 B3 B4 B2}
    {B2 B4 B3 B4 FIXED B4 B4 B3}
    {B4 B3 B2 B4 B1 B4 B3 B4}
}
set groups [list]
set tops [list]
foreach {side row} {P 0 N 3 N 1 P 2 N 2 P 1 P 3 N 0} {
    set names [list]
    foreach bit [lindex $map $row] {
        lappend names ${bit}_$side
    }
    lappend groups $names
    lappend tops TOP_$side
}
nookcell::mim_array dac5 $groups 3.5 3.5 1 $tops
nookcell::write dac5
