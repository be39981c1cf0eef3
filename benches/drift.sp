ovem reference drift over temperature at code 16
.include $ROOT/cells/ovem_core.sp

* rail and sense
VSUP sup 0 {vdd}
RSUP sup vdd 1

* trim code 16
VHIGH high 0 {vdd}
RT4 high trim4 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k

Xcore vdd 0 vdd trim0 trim1 trim2 trim3 trim4 vref vea vea nbias rgood ovem_core

* next stages: monitor pin load and the modulator at rest
Cpin vref 0 50p
RREST high rest 1k
RPH1 ph1 0 1k
RPH2 ph2 0 1k
Xmodulator vdd 0 vea vref nbias ph1 ph2 rest outp outn ovem_modulator
ROUTP outp 0 1meg
ROUTN outn 0 1meg

.control
* a failed operating point stops the run: ngspice exits on the error instead of falling back on a
* transient operating point, which it reports only as a note. The sweep keeps the direct newton step at each
* temperature: without it the planted PTAT fault's copy failed its operating point part-way up the sweep.
set strict_errorhandling
optran 1 1 1 0 1u 0
dc temp -40 125 1
wrdata drift.txt v(vref)
meas dc vmax max v(vref)
meas dc vmin min v(vref)
meas dc vmean avg v(vref)
meas dc vref_v find v(vref) at=27
let drift = 1e6*(vmax - vmin)/(vmean*165)
echo drift_ppm = $&drift
rusage time
.endc
.end
