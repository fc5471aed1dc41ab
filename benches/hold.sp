* held disturbance with sw swinging from -0.6 V to 3.6 V
* ----------------------------------------------------------------------
* hold.sp  held disturbance, sw swinging -0.6 V to 3.6 V
* ----------------------------------------------------------------------
.include hold.inc
.param sw_dip = -0.6
.end
