* OTA of the gain stage with its real load in the hold
* ----------------------------------------------------------------------
* ota.sp  open loop, input capacitance and slew with the real load
* ----------------------------------------------------------------------
.include @header@
.include @netlist@
.include @decks@/stage.inc
.include @decks@/phases.inc

* ======================================================================
* Test instances
* ======================================================================
* hold-node switch on 10 uA, for its on-resistance
xreft    tst  phi2  vdrv_p  0  refsw
itst     0    tst   dc 10u

* autozero switch, open, its top-plate side driven at vcm with AC
vazt     azt_x    vcm  dc 0  ac 0
vazto    azt_out  vcm  0
xazt     azt_x  azt_out  phi1e_b  vwell  azsw

.save v(outp) v(outn) v(inp) v(inn) v(xp) v(xn) v(vcm) v(bias_ok) v(phi2) v(tst)
.save i(vprp) i(vazt) i(ldcop) i(ldcon)

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let failed = 0

* ----------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------
* Top plates at their outputs and outputs at vcm, as in the clocked steady
* state; a transient fallback with the DC paths open would not give it.
op
if v(bias_ok) < 1.5 or v(phi2) < 1.5 or abs(v(xp) - v(outp)) + abs(v(xn) - v(outn)) + abs(v(outp) - v(vcm)) > 1m
  echo "Error: the hold operating point is not the biased stage"
  let failed = 1
end
if abs(i(ldcop)) + abs(i(ldcon)) > 2u
  echo "Error: the hold operating point has a large common-mode error"
  let failed = 1
end
let ron_ohm = v(tst)/10u
let vcm_v = v(vcm)
print ron_ohm vcm_v

* ----------------------------------------------------------------------
* Open loop and gate capacitance
* ----------------------------------------------------------------------
* The gates are driven apart behind the probes while Cf and Cs stay on the
* outputs, so the ratio below is the OTA's own gain with its real load.
alter vprp acmag = 0.5
alter vprn acmag = 0.5
alter vprn acphase = 180
ac dec 20 10 10g
let gain_mag = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
let gate_ff = imag(i(vprp)/v(inn))/(2*pi*real(frequency))/1f
wrdata ota_ac.txt gain_mag gate_ff
alter vprp acmag = 0
alter vprn acmag = 0

* ----------------------------------------------------------------------
* Autozero switch, open
* ----------------------------------------------------------------------
alter vazt acmag = 1
ac lin 1 1meg 1meg
let azsw_ff = -imag(i(vazt))/(2*pi*1meg)/1f
print azsw_ff
alter vazt acmag = 0

* ----------------------------------------------------------------------
* Slew
* ----------------------------------------------------------------------
* The gates step apart by the top plates' step at a full-scale hold edge.
alterparam gate_step = @gate_step@
reset
tran 0.1n 400n
let held = v(outp) - v(outn)
wrdata ota_slew.txt held

if failed
  quit 1
end
.endc
.end
