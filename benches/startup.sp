* bias start-up from enable and from a vdda ramp
* ----------------------------------------------------------------------
* startup.sp  reference current start-up from en and from a vdda ramp
* ----------------------------------------------------------------------

* ======================================================================
* Case 1, vdda up and en rising at 1 us
* ======================================================================
vdd1    vdd1    0      {vdd}
ven1    en1_s   0      pwl(0 0 1u 0 1.002u {vdd})
ren1    en1_s   en1    1k
xbias1  en1     ib1    ok1     vcm1  vwell1  vdd1  0  bias

* OTA side of ib, a diode-connected PMOS to vdda
vib1    vdd1    ib1_s  0
xload1  ib1     ib1    ib1_s   vdd1  sg13_hv_pmos  w=4u  l=1u  ng=1
cvcm1   vcm1    0      10p

* ======================================================================
* Case 2, vdda ramping from 0 in 20 us with en high
* ======================================================================
vdd2    vdd2    0      pwl(0 0 1u 0 21u {vdd})

* en comes from an inverter on the ramping rail with its input low
xenp    en2     0      vdd2    vdd2  sg13_hv_pmos  w=2u  l=0.45u  ng=1
xenn    en2     0      0       0     sg13_hv_nmos  w=1u  l=0.45u  ng=1
xbias2  en2     ib2    ok2     vcm2  vwell2  vdd2  0  bias

vib2    vdd2    ib2_s  0
xload2  ib2     ib2    ib2_s   vdd2  sg13_hv_pmos  w=4u  l=1u  ng=1
cvcm2   vcm2    0      10p

* time at which the ramp passes 3.0 V
vt3     t3      0      {1e-6 + 20e-6*3.0/vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vib1) i(vib2) v(t3)
tran 2n 30u 0 5n

* final values from the last sample
let last = length(time) - 1
let ib1 = i(vib1)
let ib2 = i(vib2)
let final1 = ib1[last]
let final2 = ib2[last]
let t3v = v(t3)
let t_ramp = t3v[0]

* last time outside the 10 % band
let out1 = abs(ib1 - final1) gt 0.1*abs(final1)
let out2 = abs(ib2 - final2) gt 0.1*abs(final2)
let t_out1 = vecmax(time*out1)
let t_out2 = vecmax(time*out2)

let valid = 1
if time[last] < 29.9u
  echo "Error: transient stopped early"
  let valid = 0
end
if abs(final1) < 1u
  echo "Error: case 1 reference current did not start"
  let valid = 0
end
if abs(final2) < 1u
  echo "Error: case 2 reference current did not start"
  let valid = 0
end
if t_out1 > 28u
  echo "Error: case 1 reference current still moving at the end of the run"
  let valid = 0
end
if t_out2 > 28u
  echo "Error: case 2 reference current still moving at the end of the run"
  let valid = 0
end
if valid = 0
  quit 1
end

* A current already settled when the ramp passes 3.0 V counts as zero.
let start_us = (t_out1 - 1u)*1e6
print start_us
let start_us = (t_out2 - t_ramp)*1e6
if start_us < 0
  let start_us = 0
end
print start_us
.endc
.end
