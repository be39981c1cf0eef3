rgood on a 1 ms rail ramp, two_rises
VSUP vdd 0 pwl(0 0 1m 3.3)
Vfrac share 0 pwl(0 0.01 0.4m 0.01 0.4001m 1 0.42m 1 0.4201m 0.01 0.86m 0.01 0.8601m 1 1m 1)
Bflag rgood 0 v = v(share)*v(vdd)
