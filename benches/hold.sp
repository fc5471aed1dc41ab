* hold.sp  held disturbance with sw swinging from -0.6 V to 3.6 V
.include hold.inc
.end
