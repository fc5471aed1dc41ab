* MIM units of the extracted core at the corner
* ----------------------------------------------------------------------
* capacitors.sp  value of each MIM size that the core's netlist holds
* ----------------------------------------------------------------------
.include @header@
.include @netlist@

* ======================================================================
* Units
* ======================================================================
* One instance of each size, driven with 1 V of AC at 1 MHz.
@units@

* ======================================================================
* Measurements
* ======================================================================
.control
set num_threads=1
ac lin 1 1meg 1meg
@measures@
.endc
.end
