rgood on a 1 ms rail ramp, never_rises
VSUP vdd 0 pwl(0 0 1m 3.3)
Vfrac share 0 pwl(0 0.01 1m 0.01)
Bflag rgood 0 v = v(share)*v(vdd)
