* stand-in header: supplies only
.param vdd=3.3
.param vddd=1.2
