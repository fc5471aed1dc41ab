* ----------------------------------------------------------------------
* tdrive.spice  T-switch gate drivers and their vdrv rail
* ----------------------------------------------------------------------
.subckt tdrive phi1 phi1c en outer inner clamp vdrv vdda vcore vss

* vdrv rail
* A PMOS diode keeps vdrv one threshold below vdda, so the sw-side oxide stays under
* 3.6 V with sw at -0.15 V. In power-down the diode would let vdrv creep up to vdda,
* and a -0.8 V dip on sw then puts more than 3.6 V from a clamp gate to its drain,
* so the rail is cut from vdda and held on vcore instead. The clamps stay on, and
* after a dip they pull the mid-nodes back to vss before sw rises to 3.6 V.
xenr     en     enf   vss   rppd                  w=0.5u  l=200u          $ 100 kohm
xenc     enf    vss   cap_cmim                    w=6u    l=6u            $ 50 fF, 5 ns
* en_b tops out a threshold below vdda, because the en edge couples into it and would
* kick a node held at vdda past 3.6 V at ff_hot.
xenl     enl    enl   vdda  vdda  sg13_hv_pmos  w=0.5u  l=1u    ng=1   $ diode, carries only leakage in power-down
* Its well sits on enl too, because a dip of sw coupled enf 0.4 mV under vss, with
* vdda on the well 3.6004 V from the gate at ff_hot.
xenbp    en_b   enf   enl   enl   sg13_hv_pmos  w=0.5u  l=4u    ng=1   $ long, en only reaches the shifter's rail
* en_b likewise bottoms out above vss, because the phi1 route couples the hold edge into
* it, and the rail switch's gate would sit under vss with vdda on its drain.
xenbn    en_b   enf   enfl  vss   sg13_hv_nmos  w=1u    l=0.45u ng=1
xenfl    enfl   enfl  vss   vss   sg13_hv_nmos  w=0.5u  l=1u    ng=1   $ diode, carries only leakage while enabled
* Both diodes only source current, so each stretch needs a capacitor to hold it
* against the enf edge, which couples through the inverter's gates.
xenlc    enl    vss   cap_cmim                    w=8u    l=8u            $ about 100 fF, enl kicked above vdda without it
xenflc   enfl   vss   cap_cmim                    w=8u    l=8u            $ about 100 fF, enfl kicked below vss without it
xcut     top    en_b  vdda  vdda  sg13_hv_pmos  w=2u    l=1u    ng=1   $ 20 mV at 2 uA, its leakage flows into vcore in power-down
xrail    vdrv   vdrv  top   vdda  sg13_hv_pmos  w=20u   l=0.5u  ng=4   $ 0.75 V drop at 1 uA, ss_cold
xhold    vdrv   en    vcore vdrv  sg13_hv_pmos  w=1u    l=0.45u ng=1   $ on only while en is low
xbleed   vdrv   en    vss   vss   sg13_hv_nmos  w=0.3u  l=80u   ng=1   $ about 1 uA bleed at tt
xdecap   vdrv   vss   cap_cmim                    w=36u   l=36u           $ 2 pF, 0.2 V droop per edge

* outer gate
xon1  outer_b  phi1     vss   vss   sg13_hv_nmos  w=1u   l=0.45u  ng=1
xop1  outer_b  phi1     vdrv  vdrv  sg13_hv_pmos  w=2u   l=0.45u  ng=1
xon2  outer    outer_b  vss   vss   sg13_hv_nmos  w=3u   l=0.45u  ng=1   $ 60 fF gate in under 1 ns
xop2  outer    outer_b  vdrv  vdrv  sg13_hv_pmos  w=6u   l=0.45u  ng=2

* inner gate
* A separate chain, so a kick from sw onto the outer gate never reaches the inner one.
xin1  inner_b  phi1     vss   vss   sg13_hv_nmos  w=1u   l=0.45u  ng=1
xip1  inner_b  phi1     vdrv  vdrv  sg13_hv_pmos  w=2u   l=0.45u  ng=1
xin2  inner    inner_b  vss   vss   sg13_hv_nmos  w=3u   l=0.45u  ng=1
xip2  inner    inner_b  vdrv  vdrv  sg13_hv_pmos  w=6u   l=0.45u  ng=2

* clamp gate
xcn1  clamp_b  phi1c    vss   vss   sg13_hv_nmos  w=1u   l=0.45u  ng=1
xcp1  clamp_b  phi1c    vdrv  vdrv  sg13_hv_pmos  w=2u   l=0.45u  ng=1
xcn2  clamp    clamp_b  vss   vss   sg13_hv_nmos  w=1u   l=0.45u  ng=1
xcp2  clamp    clamp_b  vdrv  vdrv  sg13_hv_pmos  w=2u   l=0.45u  ng=1

.ends tdrive
