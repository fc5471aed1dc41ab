* input-referred noise of the held sample, estimated from .noise
* ----------------------------------------------------------------------
* noise.sp  sampled and held noise terms of the channel
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
vdda     vdda_src  0  {vdd}
rvdda    vdda_src  vdda  0.5
vcore    vcore     0  {vcore}

* bias cell, enabled
ren      vdda      en    1k
xbias    en  ib  bias_ok  vcm  vwell  vdda  0  bias

* T-switches, drivers, Cs and Cf, and the hold-node switches
xcore    ks  sw  hp  hn  xp  xn  outp  outn  phi1  phi1c  en  vdrv_p  vdrv_n  vdda  vcore  0  core
xrefp    hp  phi2  vdrv_p  0  refsw
xrefn    hn  phi2  vdrv_n  0  refsw

* autozero switches, each behind a current probe
vazp     outp  outp_az  0
vazn     outn  outn_az  0
xazp     xp  outp_az  phi1e_b  vwell  azsw
xazn     xn  outn_az  phi1e_b  vwell  azsw

* amplifier and common-mode feedback
xota     xn  xp  outp  outn  cmc  vbcm  ib  vdda  0  ota
xcmfb    outp  outn  cmc  vbcm  vcm  vwell  phi1  phi1_b  phi2  phi2_b  pre  pre_b  vdda  0  cmfb
cloadp   outp  0  1p
cloadn   outn  0  1p

* DC paths
* The top plates and the CMFB only hold charge, so their DC point is the
* clocked steady state: top plates at their outputs, outputs at vcm, and
* cmc at vbcm. Inductors of 1 TH set it, are open over the band and add no
* noise.
ldcp     xp    outp  1e12
ldcn     xn    outn  1e12
ldcop    outp  vcm   1e12
ldcon    outn  vcm   1e12
ldcc     cmc   vbcm  1e12

* The enable stretches of the drivers carry only leakage, so every node gets
* 1 Tohm to ground as well, or the operating point was not found at -40 C and
* at 85 C. It adds under 0.1 uV in the band that is integrated.
.option rshunt=1e12

* Start the solver from these levels, because its transient fallback leaves
* the 1 TH paths open and settled the top plates and outputs at the wrong
* levels at ss_cold.
.nodeset v(vcm)=1.5 v(vwell)=2.2 v(outp)=1.5 v(outn)=1.5 v(xp)=1.5 v(xn)=1.5
.nodeset v(xbias.vlocal)={vdd - 0.9} v(bias_ok)={vdd - 0.9} v(xbias.z)={vdd - 0.9} v(xbias.zen)=0 v(xbias.y)=0.1
.nodeset v(xbias.n1)=0.9 v(xbias.ngb)=1.95 v(xbias.pgb)={vdd - 1.3} v(xbias.d2)={vdd - 1.2} v(xbias.da)={vdd - 1.9}
.nodeset v(xbias.a)=0.8 v(xbias.b)=0.8 v(xbias.c)=0.75 v(xbias.vref)=1.5 v(xbias.p5)=1.52 v(xbias.tail)=0.6
.nodeset v(xota.foldp)={vdd - 0.3} v(xota.foldn)={vdd - 0.3} v(xota.tail)=0.63 v(xota.vbn)=0.95 v(xota.vbnc)=1.2
.nodeset v(xota.vbpc)={vdd - 1.3} v(xota.sinkp)=0.33 v(xota.sinkn)=0.33 v(vbcm)=0.96 v(vdrv_p)={vdd - 0.72} v(vdrv_n)={vdd - 0.72}
.nodeset v(ib)={vdd - 1.05} v(xota.rep)=0.33 v(xota.pdn)=0.01 v(xota.rest)=0.25 v(xcmfb.ap)=1.5 v(xcmfb.an)=1.5 v(xcmfb.bp)=0.96 v(xcmfb.bn)=0.96 v(hp)=0 v(hn)=0 v(cmc)=0.96

* ======================================================================
* Stimulus
* ======================================================================
* inputs at 75 mV through the Kelvin and switch-node traces
vks      ks_src  0  0  ac 1
vsw      sw_src  0  -75m
rks      ks_src  ks  0.5
rsw      sw_src  sw  0.5

* Static phases through 1 kohm, track = 1 for the track and 0 for the hold.
* The low level of the PMOS gates is the phase generator's floor.
.param   track = 1
.param   gate_floor = 0.2
vphi1    phi1_src    0  {track*vdd}
vphi1c   phi1c_src   0  {(1 - track)*vdd}
vphi1eb  phi1eb_src  0  {track > 0.5 ? gate_floor : vdd}
vphi1b   phi1b_src   0  {track > 0.5 ? gate_floor : vdd}
vphi2    phi2_src    0  {(1 - track)*vdd}
vphi2b   phi2b_src   0  {track > 0.5 ? vdd : gate_floor}
rphi1    phi1_src    phi1     1k
rphi1c   phi1c_src   phi1c    1k
rphi1eb  phi1eb_src  phi1e_b  1k
rphi1b   phi1b_src   phi1_b   1k
rphi2    phi2_src    phi2     1k
rphi2b   phi2b_src   phi2_b   1k
rpre     0           pre      1k
rpreb    vdda        pre_b    1k

* sampled charge
* At the hold edge phi1e opens first and freezes the charge on each top
* plate, on Cs, Cf and the OTA input alike. All of it came in through the
* autozero switch, so the difference of the two switch currents, integrated
* on a copy of Cs, is the sample referred to the input.
fqp      0       sample  vazp  1
fqn      sample  0       vazn  1
xcs1     sample  0  cap_cmim  w=21u  l=21u
xcs2     sample  0  cap_cmim  w=21u  l=21u
xcs3     sample  0  cap_cmim  w=21u  l=21u
xcs4     sample  0  cap_cmim  w=21u  l=21u
xcs5     sample  0  cap_cmim  w=21u  l=21u
xcs6     sample  0  cap_cmim  w=21u  l=21u
ldcs     sample  0  1e12

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
let failed = 0

* Each operating point must be the biased stage with its top plates at its
* outputs and its outputs at vcm, which a transient fallback with the DC
* paths open would not give. The OTA's common-mode error current flows into
* vcm through those paths, and above 2 uA the point would not be the clocked
* one.

* track: kT/C, the autozero switches and the OTA's noise on the top plates
op
if v(bias_ok) < 1.5 or v(phi1) < 1.5 or abs(v(xp) - v(outp)) + abs(v(xn) - v(outn)) + abs(v(outp) - v(vcm)) > 1m
  echo "Error: the track operating point is not the biased stage"
  let failed = 1
end
if abs(i(ldcop)) + abs(i(ldcon)) > 2u
  echo "Error: the track operating point has a large common-mode error"
  let failed = 1
end
noise v(sample) vks dec 20 10k 10g
setplot noise1
write noise_track.raw onoise_spectrum

* hold: the OTA and the hold-node switches at the output
alterparam track = 0
reset
op
if v(bias_ok) < 1.5 or v(phi2) < 1.5 or abs(v(xp) - v(outp)) + abs(v(xn) - v(outn)) + abs(v(outp) - v(vcm)) > 1m
  echo "Error: the hold operating point is not the biased stage"
  let failed = 1
end
if abs(i(ldcop)) + abs(i(ldcon)) > 2u
  echo "Error: the hold operating point has a large common-mode error"
  let failed = 1
end
noise v(outp, outn) vks dec 20 10k 10g
setplot noise3
write noise_hold.raw onoise_spectrum

* the hold term is referred to the input over the gain of 6
let sampled_uv = noise2.onoise_total/1u
let hold_uv = noise4.onoise_total/6/1u
if sampled_uv <= 0 or hold_uv <= 0
  echo "Error: a noise analysis gave no noise"
  let failed = 1
end

let input_uv = sqrt(sampled_uv^2 + hold_uv^2)
print sampled_uv hold_uv input_uv

if failed
  quit 1
end
.endc
.end
