* bias start-up from enable and from vdda ramps
* ----------------------------------------------------------------------
* startup.sp  reference current and vcm start-up from en and vdda
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
.include ../cells/gainstage.spice

* The bias cell with its own gain stage as the load of ib, vcm and vwell.
* The stage is held as it is between enable and run: CMFB precharged, phi1e
* on, T-switch side open and phi2 on.
.subckt startup_case en ib_bias ib_load vcm vdda vss
xbias   en  ib_bias  bias_ok  vcm  vwell  vdda  vss  bias
xgain   x  x_n  outp  outn  phi1e_b  phi1  phi1_b  phi2  phi2_b  pre  pre_b  ib_load  vcm  vwell  vdda  vss  gainstage
cloadp  outp     vss   1p
cloadn  outn     vss   1p
rpre    pre      vdda  1k
rpreb   pre_b    vss   1k
rphi1eb phi1e_b  vss   1k
rphi1   phi1     vss   1k
rphi1b  phi1_b   vdda  1k
rphi2   phi2     vdda  1k
rphi2b  phi2_b   vss   1k
.ends startup_case

* ======================================================================
* Stimulus
* ======================================================================
* case 1, vdda up in 0.5 us and en rising at 3 us
* Every case starts from 0 V, which needs no operating point.
vdd1    vdd1    0      pwl(0 0 0.5u {vdd})
ven1    en1_s   0      pwl(0 0 3u 0 3.002u {vdd})
ren1    en1_s   en1    1k
xcase1  en1  ib1  ib1_l  vcm1  vdd1  0  startup_case
vib1    ib1     ib1_l  0

* case 2, vdda ramping from 0 in 100 ns with en high
* The reference current tracks a slow ramp and has settled long before
* vdda reaches 3.0 V, so the start-up time is taken on a ramp faster than
* the bias, from the instant vdda passes 3.0 V.
vdd2    vdd2    0      pwl(0 0 1u 0 1.1u {vdd})
xcase2  en2  ib2  ib2_l  vcm2  vdd2  0  startup_case
vib2    ib2     ib2_l  0

* case 3, vdda ramping from 0 in 20 us with en high, which must start too
vdd3    vdd3    0      pwl(0 0 1u 0 21u {vdd})
xcase3  en3  ib3  ib3_l  vcm3  vdd3  0  startup_case
vib3    ib3     ib3_l  0

* On a ramp en comes from an inverter on the same rail with its input low.
xenp2   en2     0      vdd2    vdd2  sg13_hv_pmos  w=2u  l=0.45u  ng=1
xenn2   en2     0      0       0     sg13_hv_nmos  w=1u  l=0.45u  ng=1
xenp3   en3     0      vdd3    vdd3  sg13_hv_pmos  w=2u  l=0.45u  ng=1
xenn3   en3     0      0       0     sg13_hv_nmos  w=1u  l=0.45u  ng=1

.option rshunt=1e12

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
save v(vdd1) v(en1) v(vdd2) i(vib1) i(vib2) i(vib3) v(vcm1) v(vcm2) v(vcm3)
* Keep the largest step at 2 ns, because with 5 ns the run stopped with a time
* step too small on the slow ramp at ff, -40 C and 3.0 V.
tran 2n 26u 0 2n

let failed = 0
let last = length(time) - 1
if time[last] < 25.9u
  echo "Error: transient stopped early"
  quit 1
end

* start instants: en at half the rail, and vdda at 3.0 V
let half = v(vdd1)[last]/2
let t_en = vecmin(time + (v(en1) lt half))
let t_rail = vecmin(time + (v(vdd2) lt 2.999))
if t_en < 2.9u or t_en > 3.1u or t_rail > 2u
  echo "Error: en or the vdda ramp did not reach its level"
  let failed = 1
end

* final values from the last sample
let ib1 = -i(vib1)
let ib2 = -i(vib2)
let ib3 = -i(vib3)
let vcm1 = v(vcm1)
let vcm2 = v(vcm2)
let vcm3 = v(vcm3)
let ib1_end = ib1[last]
let ib2_end = ib2[last]
let ib3_end = ib3[last]
let vcm1_end = vcm1[last]
let vcm2_end = vcm2[last]
let vcm3_end = vcm3[last]

* every case must reach the same state as the others
if ib1_end < 1u or abs(ib2_end/ib1_end - 1) > 0.02 or abs(ib3_end/ib1_end - 1) > 0.02
  echo "Error: a reference current did not start"
  let failed = 1
end
if vcm1_end < 1 or abs(vcm2_end - vcm1_end) > 20m or abs(vcm3_end - vcm1_end) > 20m
  echo "Error: a vcm did not start"
  let failed = 1
end

* last time outside the 10 % band
let ib1_out  = vecmax(time*(abs(ib1 - ib1_end) gt 0.1*ib1_end))
let ib2_out  = vecmax(time*(abs(ib2 - ib2_end) gt 0.1*ib2_end))
let ib3_out  = vecmax(time*(abs(ib3 - ib3_end) gt 0.1*ib3_end))
let vcm1_out = vecmax(time*(abs(vcm1 - vcm1_end) gt 0.1*vcm1_end))
let vcm2_out = vecmax(time*(abs(vcm2 - vcm2_end) gt 0.1*vcm2_end))
let vcm3_out = vecmax(time*(abs(vcm3 - vcm3_end) gt 0.1*vcm3_end))
if ib1_out < t_en or vcm1_out < t_en or ib2_out < t_rail or vcm2_out < t_rail
  echo "Error: a current or vcm was within its band before its start instant"
  let failed = 1
end
if ib1_out > 20u or vcm1_out > 20u or ib2_out > 20u or vcm2_out > 20u or ib3_out > 24u or vcm3_out > 24u
  echo "Error: a current or vcm still moving at the end of the run"
  let failed = 1
end

* from en, then from vdda at 3.0 V
let start_us = (ib1_out - t_en)/1u
let vcm_start_us = (vcm1_out - t_en)/1u
print start_us vcm_start_us
let start_us = (ib2_out - t_rail)/1u
let vcm_start_us = (vcm2_out - t_rail)/1u
print start_us vcm_start_us

if failed
  quit 1
end
.endc
.end
