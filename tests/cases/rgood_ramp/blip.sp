rgood on a 1 ms rail ramp, blip
VSUP vdd 0 pwl(0 0 1m 3.3)
Vfrac share 0 pwl(0 0.01 0.5m 0.01 0.501m 0.3 0.52m 0.3 0.521m 0.01 0.86m 0.01 0.8601m 1 1m 1)
Bflag rgood 0 v = v(share)*v(vdd)
