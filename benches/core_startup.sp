ovem core reference start-up from a rail ramp, follower gate as the only load
.include $ROOT/cells/ovem_core.sp

.param ramp=1e-5

* rail ramp through the source resistance, sense joined to the rail
VSUP sup 0 dc {vdd} pwl(0 0 {ramp} {vdd})
RSUP sup vdd 1

* reading time from the programme, 50 us after it passes 3.0 V
VREAD read 0 {ramp*3.0/vdd + 50e-6}

* trim code 16, bits follow the rail
RT4 vdd trim4 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k

Xcore vdd 0 vdd trim0 trim1 trim2 trim3 trim4 vref vea vea nbias rgood ovem_core

* monitor pin load and the follower
Cpin vref 0 50p
XNfollow vdd vea vamp 0 sg13_hv_nmos w=36u l=0.6u ng=6
Rsink vamp 0 20k

.control
* a failed operating point stops the run: ngspice exits on the error instead of falling back on a
* transient operating point, which it reports only as a note. The direct newton step is skipped, because
* from it gmin and source stepping both failed on the extracted core (psrr at tt, linesens at ff_hot).
set strict_errorhandling
optran 0 1 1 0 1u 0
op
let final = v(vref)
let tread = v(read)
let tstep = tread/2000
let tmax = tread/200
let tstop = tread*1.002
set final = "$&final"
set tread = "$&tread"
tran $&tstep $&tstop 0 $&tmax
let simulated_us = 1e6*time[length(time) - 1]
echo simulated_us = $&simulated_us
meas tran vread find v(vref) at=$tread
let error = 100*abs(vread - $final)/$final
echo final_v = $final
echo error_pct = $&error
rusage time
.endc
.end
