* noise.sp  input-referred noise of the held sample, estimated from .noise

* ======================================================================
* Circuit
* ======================================================================
* The channel's own cells, with the phases held by DC levels: first the track,
* then the hold. The top plates and the CMFB control only hold charge at DC, so
* 1 Gohm from each sets the DC point, and adds under 2 uV in the band integrated.
vdda    vdda_src  0  {vdd}
rvdda   vdda_src  vdda  0.5
.option rshunt=1e16

* inputs
vks     ks_src  0  0  ac 1
vsw     sw_src  0  -75m
rks     ks_src  ks  0.5
rsw     sw_src  sw  0.5

* phases, track levels
vphi1   phi1     0  {vdd}
vphi1c  phi1c    0  0
vphi1eb phi1e_b  0  0
vphi2   phi2     0  0
vphi1b  phi1_b   0  0
vphi2b  phi2_b   0  {vdd}

* channel cells
xbias   vdda ib ok vcm vwell vdda 0  bias
xcore   ks sw hp hn xp xn outp outn phi1 phi1c vdda vdrv_p vdrv_n vdda vcore 0  core
xrefp   hp phi2 vdrv_p 0  refsw
xrefn   hn phi2 vdrv_n 0  refsw
xazp    xp outp phi1e_b vwell  azsw
xazn    xn outn phi1e_b vwell  azsw
xota    xn xp outp outn cmc vbcm ib vdda 0  ota
xcmfb   outp outn cmc vbcm vcm vwell phi1 phi1_b phi2 phi2_b 0 vdda vdda 0  cmfb
rdcp    xp outp  1e9
rdcn    xn outn  1e9
rdccm   cmc vbcm 1e9
cloadp  outp 0 1p
cloadn  outn 0 1p

* charge held on the two hold capacitors, differential
bsample sample 0 v = (v(hp) - v(xp)) - (v(hn) - v(xn))

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
let failed = 0

* track: kT/C and the OTA's autozero noise on the hold capacitors
op
let high = v(vdda_src)
set high_level = $&high
noise v(sample) vks dec 20 10k 10g

* hold: the OTA and the hold-node switches at the output, over the gain of 6
alter vphi1   dc = 0
alter vphi1c  dc = $high_level
alter vphi1eb dc = $high_level
alter vphi2   dc = $high_level
alter vphi1b  dc = $high_level
alter vphi2b  dc = 0
op
noise v(outp, outn) vks dec 20 10k 10g

* both operating points must hold the top plates at their outputs
let track_error = abs(op1.xp - op1.outp) + abs(op1.xn - op1.outn)
let hold_error = abs(op2.xp - op2.outp) + abs(op2.xn - op2.outn)
* ngspice gives the integrated noise as an rms voltage
let sampled_uv = noise2.onoise_total/1u
let hold_uv = noise4.onoise_total/6/1u

if track_error gt 10m or hold_error gt 10m
  echo "Error: the gain stage is not at its operating point"
  let failed = 1
end
if sampled_uv le 0 or hold_uv le 0
  let failed = 1
end

* kT/C floor
* The kit's thick-oxide switches can read too little thermal noise, so the sampled
* figure is never taken below 2kT/Cs, at 27 C where the noise row is judged.
let ktc_uv = sqrt(2*1.380649e-23*300.15/4e-12)/1u
let sampled_used = sampled_uv
if ktc_uv gt sampled_uv
  let sampled_used = ktc_uv
end
let input_uv = sqrt(sampled_used^2 + hold_uv^2)
print sampled_uv ktc_uv hold_uv input_uv

if failed
  echo "Error: a noise measurement failed"
  quit 1
end
.endc
.end
