ovem network ratio 1 + Rf/R1, read on its resistors with FB driven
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

* FB is the top of Rf and VEA stays the amplifier's own; INN is a gate, so Rf and R1 carry one current
* and the ratio of their drops is the resistors' ratio, whatever the amplifier does
Xcore vdd 0 vdd trim0 trim1 trim2 trim3 trim4 vref vea fb nbias rgood ovem_core
Vfb fb 0 2.0
Rvea vea 0 1meg
Rpin vref 0 1meg

.control
* a failed operating point stops the run: ngspice exits on the error instead of falling back on a
* transient operating point, which it reports only as a note. The direct newton step is skipped, because
* from it gmin and source stepping both failed on the extracted core (psrr at tt, linesens at ff_hot).
set strict_errorhandling
optran 0 1 1 0 1u 0
option numdgt=12
* FB 1 V and 0.5 V above VREFI, within the swing of VEA in use
op
let ratio = (v(fb) - v(xcore.vrefi))/(v(xcore.inn) - v(xcore.vrefi))
print ratio
alter vfb dc = 1.5
op
let ratio_half = (v(fb) - v(xcore.vrefi))/(v(xcore.inn) - v(xcore.vrefi))
print ratio_half
rusage time
.endc
.end
