* dac5 extracted, group capacitance to each top plate by AC current, tt, 27 C
.include header.spice
.include ../extracted/dac5.spice
.temp 27
vtopp top_p 0 0
vtopn top_n 0 0
vvss vss 0 0
vb0p b0_p 0 0 ac 0
vb1p b1_p 0 0 ac 0
vb2p b2_p 0 0 ac 0
vb3p b3_p 0 0 ac 0
vb4p b4_p 0 0 ac 0
vfixedp fixed_p 0 0 ac 0
vb0n b0_n 0 0 ac 0
vb1n b1_n 0 0 ac 0
vb2n b2_n 0 0 ac 0
vb3n b3_n 0 0 ac 0
vb4n b4_n 0 0 ac 0
vfixedn fixed_n 0 0 ac 0
xdac top_p top_n b0_p b1_p b2_p b3_p b4_p fixed_p b0_n b1_n b2_n b3_n b4_n fixed_n vss dac5
.control
* 1 V at 1 MHz on one bottom plate at a time; C = Im(I) / (2 pi f)
foreach group b0p b1p b2p b3p b4p fixedp b0n b1n b2n b3n b4n fixedn
  alter v$group acmag = 1
  ac lin 1 1meg 1meg
  let own_p = abs(imag(i(vtopp))) / (2 * pi * 1e6) * 1e15
  let own_n = abs(imag(i(vtopn))) / (2 * pi * 1e6) * 1e15
  echo "$group to top_p = $&own_p fF, to top_n = $&own_n fF"
  alter v$group acmag = 0
end
.endc
.end
