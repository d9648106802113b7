* cascode_mirror, extracted, output sweep at tt, 27 C, 1.8 V
.include header.spice
.include ../extracted/cascode_mirror.spice
.temp 27

VDD vdd 0 1.8
IIN vdd in 27.5u
VC vc 0 1.15
VOUT out 0 1.2
XDUT in out vc 0 cascode_mirror

.control
dc VOUT 0 1.8 0.005
let iout = -i(VOUT)
let gout = deriv(iout)
meas dc iout_06 find iout at=0.6
meas dc iout_12 find iout at=1.2
meas dc gout_06 find gout at=0.6
meas dc gout_12 find gout at=1.2
meas dc vin find v(in) at=1.2
let ratio_error_06_pct = 100 * (iout_06 / (4 * 27.5e-6) - 1)
let ratio_error_12_pct = 100 * (iout_12 / (4 * 27.5e-6) - 1)
let rout_06_mohm = 1e-6 / gout_06
let rout_12_mohm = 1e-6 / gout_12
echo "ratio_error_06_pct = $&ratio_error_06_pct"
echo "ratio_error_12_pct = $&ratio_error_12_pct"
echo "rout_06_mohm = $&rout_06_mohm"
echo "rout_12_mohm = $&rout_12_mohm"
echo "vin = $&vin"
.endc
.end
