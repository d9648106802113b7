* ringed_pnp and ringed_pnp_small, extracted, diode-connected VBE at 1 uA and 10 uA, tt, -40 to 125 C
.include header.spice
.include ../extracted/ringed_pnp.spice
.include ../extracted/ringed_pnp_small.spice
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15

* BIAS
VDD vdd 0 1.8
ILARGE_1U 0 large_1u 1u
ILARGE_10U 0 large_10u 10u
ISMALL_1U 0 small_1u 1u
ISMALL_10U 0 small_10u 10u

* DEVICES
XLARGE_1U large_1u 0 0 vdd ringed_pnp
XLARGE_10U large_10u 0 0 vdd ringed_pnp
XSMALL_1U small_1u 0 0 vdd ringed_pnp_small
XSMALL_10U small_10u 0 0 vdd ringed_pnp_small

.control
foreach temperature -40 27 125
  option temp=$temperature
  op

  * figure names carry m40 for -40 C
  set label = $temperature
  if $temperature < 0
    let magnitude = abs($temperature)
    set label = m$&magnitude
  end

  let vt_ln10_mv = 1000 * 1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19 * ln(10)
  let dvbe_mv = 1000 * (v(large_10u) - v(large_1u))
  let n = dvbe_mv / vt_ln10_mv
  let small_dvbe_mv = 1000 * (v(small_10u) - v(small_1u))
  let small_n = small_dvbe_mv / vt_ln10_mv

  echo "vbe_1u_$label = $&v(large_1u)"
  echo "vbe_10u_$label = $&v(large_10u)"
  echo "dvbe_{$label}_mv = $&dvbe_mv"
  echo "vt_ln10_{$label}_mv = $&vt_ln10_mv"
  echo "n_$label = $&n"
  echo "small_vbe_1u_$label = $&v(small_1u)"
  echo "small_vbe_10u_$label = $&v(small_10u)"
  echo "small_dvbe_{$label}_mv = $&small_dvbe_mv"
  echo "small_n_$label = $&small_n"

  * Each op run makes a new plot, so the 10 uA VBE is kept in a variable for the slope.
  set vbe_10u_$label = $&v(large_10u)
  set small_vbe_10u_$label = $&v(small_10u)
end

* SLOPE AT 10 UA
let slope = 1000 * ($vbe_10u_125 - $vbe_10u_m40) / 165
let small_slope = 1000 * ($small_vbe_10u_125 - $small_vbe_10u_m40) / 165
echo "vbe_slope_10u_mv_per_k = $&slope"
echo "small_vbe_slope_10u_mv_per_k = $&small_slope"
.endc
.end
