* azsw on-resistance on the well rail of the bias cell
* ----------------------------------------------------------------------
* azsw.sp  autozero and CMFB refresh switch on-resistance
* ----------------------------------------------------------------------

* ======================================================================
* Circuit
* ======================================================================
* The bias cell makes vcm and the well rail, and the switches are driven as
* in the track, by DC levels through 1 kohm.
vdda     vdda     0  {vdd}
ren      vdda     en    1k
xbias    en  ib  bias_ok  vcm  vwell  vdda  0  bias
vib      vdda     ib_s  0
xload    ib  ib  ib_s  vdda  sg13_hv_pmos  w=10u  l=2u  ng=4   $ OTA reference diode

* one autozero switch, OTA input x to output
xaz      x  out  phi1e_b  vwell  azsw

* CMFB, outputs at cm and vbcm at the level the OTA gives it
xcmfb    outp  outn  cmc  vbcm  vcm  vwell  phi1  phi1_b  phi2  phi2_b  pre  pre_b  vdda  0  cmfb
rcmc     cmc   vbcm  1meg

.nodeset v(vcm)=1.5 v(vwell)=2.2 v(xbias.vref)=1.5

* ======================================================================
* Stimulus
* ======================================================================
* The PMOS gates sit at the phase generator's floor. It idles at 0.16 to
* 0.21 V over the corners, so 0.25 V gives the highest on-resistance.
.param   gate_floor = 0.25
vfloor   floor_src  0  {gate_floor}
rphi1eb  floor_src  phi1e_b  1k
rphi1b   floor_src  phi1_b   1k
rphi1    vdda       phi1     1k
rphi2b   vdda       phi2_b   1k
rpreb    vdda       pre_b    1k
rphi2    0          phi2     1k
rpre     0          pre      1k

* The common mode cm of the switched nodes comes from the row. The output
* side of each switch is held at its level and a test current is injected
* on the other side, so the voltage across the switch gives its resistance.
vout     cm_src   0  {cm}
rout     cm_src   out    100
routp    cm_src   outp   1k
routn    cm_src   outn   1k
vbcm     vbcm_src 0  0.95
rvbcm    vbcm_src vbcm   1k
iaz      0  x         dc 0  ac 1u

* The refresh PMOS xrapb sits between vcm and the inner node ap of the CMFB.
irefresh 0  xcmfb.ap  dc 0  ac 1u

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
let failed = 0
op

* the bias must be up and both switches closed at their DC levels
if v(bias_ok) < 1.5 or abs(v(vcm) - 1.5) > 0.1
  echo "Error: the bias is not up"
  let failed = 1
end
if abs(v(x) - v(out)) > 1m or abs(v(xcmfb.ap) - v(vcm)) > 1m
  echo "Error: a switch is not closed"
  let failed = 1
end
let well_v = v(vwell)
print well_v

ac lin 1 10 10
let azsw_kohm = mag(v(x) - v(out))/1u/1k
let refresh_kohm = mag(v(xcmfb.ap) - v(vcm))/1u/1k
print azsw_kohm refresh_kohm

if failed
  quit 1
end
.endc
.end
