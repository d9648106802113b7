nookcell::switch switch 2.0 0.15 4 2 1
nookcell::write switch

# SIZED SWITCHES
# cell, NMOS finger width, fingers, PMOS to NMOS width ratio
foreach {cell width fingers ratio} {
    switch_top      0.5  4 12
    switch_series   0.6  8 8
    switch_input    5.0  2 2
    switch_dac      1.5  2 0.75
    switch_reset    1.5  2 0.75
    switch_cmfb     0.5  2 2.4
    switch_dac2     3.0  2 0.75
    switch_dac4     3.0  4 0.75
    switch_dac8     3.0  8 0.75
    switch_dac16    6.0  8 0.75
    switch_dac32    6.0 16 0.75
    switch_top2     0.5  2 4
    switch_series2  0.6  4 5
    switch_input2   2.5  2 2
    switch_common2  7.5  2 0.25
} {
    nookcell::switch $cell $width 0.15 $fingers $ratio 1
    nookcell::write $cell
}
