* nfet_01v8 gm/ID against gate capacitance at 80 uA, ss, res and cap high, -40 C
.include header.spice
.param width=100 length=0.15
iside 0 drain 80u
xside drain drain 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length}
.control
foreach length 0.15 0.25 0.35 0.5
  foreach width 25 50 100 200 400
    alterparam width = $width
    alterparam length = $length
    reset
    op
    let gm_id = @m.xside.msky130_fd_pr__nfet_01v8[gm] / 80e-6
    let cgg_ff = @m.xside.msky130_fd_pr__nfet_01v8[cgg] * 1e15
    let vgs = v(drain)
    echo "length $length width $width gm_id $&gm_id cgg_ff $&cgg_ff vgs $&vgs"
  end
end
.endc
.end
