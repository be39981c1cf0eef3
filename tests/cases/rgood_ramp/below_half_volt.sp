rgood on a 1 ms rail ramp, below_half_volt
VSUP vdd 0 pwl(0 0 1m 3.3)
Vfrac share 0 pwl(0 0.01 0.1m 0.01 0.101m 0.9 0.12m 0.9 0.121m 0.01 0.86m 0.01 0.861m 1 1m 1)
Bflag rgood 0 v = v(share)*v(vdd)
