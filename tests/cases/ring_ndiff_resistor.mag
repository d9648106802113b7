magic
tech sky130A
timestamp 1797784864
<< ndiff >>
rect 0 -72 84 0
rect 0 2740 84 2812
<< ndiffres >>
rect 0 0 84 2740
<< end >>
