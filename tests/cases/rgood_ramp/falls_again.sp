rgood on a 1 ms rail ramp, falls_again
VSUP vdd 0 pwl(0 0 1m 3.3)
Vfrac share 0 pwl(0 0.01 0.86m 0.01 0.8601m 1 0.95m 1 0.9501m 0.01 1m 0.01)
Bflag rgood 0 v = v(share)*v(vdd)
