rgood on a 1 ms rail ramp, small_then_large
VSUP vdd 0 pwl(0 0 1m 3.3)
Vfrac share 0 pwl(0 0.01 0.3m 0.01 0.301m 0.15 0.32m 0.15 0.321m 0.01 0.6m 0.01 0.601m 0.3 0.62m 0.3 0.621m 0.01 0.86m 0.01 0.8601m 1 1m 1)
Bflag rgood 0 v = v(share)*v(vdd)
