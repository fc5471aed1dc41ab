* sampled and held noise of the gain stage from .noise
* ----------------------------------------------------------------------
* noise.sp  sampled and held noise terms of the model
* ----------------------------------------------------------------------
.include @header@
.include @netlist@
.include @decks@/stage.inc
.include @decks@/phases.inc

* ======================================================================
* Sampled charge
* ======================================================================
* At the hold edge phi1e opens first and freezes the charge on each top
* plate. All of it came in through the autozero switch, so the difference
* of the two switch currents, integrated on a noiseless copy of the
* extracted Cs, is the sample referred to the input.
fqp      0       sample  vazp  1
fqn      sample  0       vazn  1
csample  sample  0       @cs@
ldcs     sample  0       1e12

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
let failed = 0

* track: kT/C, the autozero switches and the OTA's noise on the top plates
alterparam track = 1
reset
op
if v(bias_ok) < 1.5 or v(phi1) < 1.5 or abs(v(xp) - v(outp)) + abs(v(xn) - v(outn)) + abs(v(outp) - v(vcm)) > 1m
  echo "Error: the track operating point is not the biased stage"
  let failed = 1
end
alter vks acmag = 1
noise v(sample) vks dec 20 10k 10g

* hold: the OTA and the hold-node switches at the output
alterparam track = 0
reset
op
if v(bias_ok) < 1.5 or v(phi2) < 1.5 or abs(v(xp) - v(outp)) + abs(v(xn) - v(outn)) + abs(v(outp) - v(vcm)) > 1m
  echo "Error: the hold operating point is not the biased stage"
  let failed = 1
end
alter vks acmag = 1
noise v(outp, outn) vks dec 20 10k 10g

* ngspice gives onoise_total as an rms voltage already
let sampled_uv = noise2.onoise_total/1u
let hold_out_uv = noise4.onoise_total/1u
if sampled_uv <= 0 or hold_out_uv <= 0
  echo "Error: a noise analysis gave no noise"
  let failed = 1
end
print sampled_uv hold_out_uv

if failed
  quit 1
end
.endc
.end
