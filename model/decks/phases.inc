* ----------------------------------------------------------------------
* phases.inc  static phases of the track or the hold
* ----------------------------------------------------------------------

* track = 1 for the track and 0 for the hold, through 1 kohm. The low level
* of the PMOS gates is the phase generator's floor.
.param   track = 0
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
