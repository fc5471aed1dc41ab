* held disturbance with sw dipping to -0.8 V
* ----------------------------------------------------------------------
* dip.sp  held disturbance, sw dipping to -0.8 V
* ----------------------------------------------------------------------
.include hold.inc

* A weaker freewheel diode lets the dead-time dip reach -0.8 V at 145 mA. The
* last .param wins, so this overrides the converter's default.
.param sw_dip       = -0.8
.param freewheel_is = 5e-15
.end
