* ----------------------------------------------------------------------
* sequencer_gates.inc  synthesised sequencer on kit standard cells
* ----------------------------------------------------------------------
* Built by make from the RTL (rtl/synth.ys); ports as the RTL's, then vcore vss.
.include ../build/sequencer.spice
