rgood on a 1 ms rail ramp, no flag node
VSUP vdd 0 pwl(0 0 1m 3.3)
Rload vdd 0 1k
