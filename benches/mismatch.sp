ovem reference spread under mismatch at 27 C
.include $ROOT/cells/ovem_core.sp

* rail and sense
VSUP sup 0 {vdd}
RSUP sup vdd 1

* trim code 16
RT4 vdd trim4 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k

Xcore vdd 0 vdd trim0 trim1 trim2 trim3 trim4 vref vea vea nbias rgood ovem_core

* next stages: monitor pin load and the modulator at rest
Cpin vref 0 50p
RREST vdd rest 1k
RPH1 ph1 0 1k
RPH2 ph2 0 1k
Xmodulator vdd 0 vea vref nbias ph1 ph2 rest outp outn ovem_modulator
ROUTP outp 0 1meg
ROUTN outn 0 1meg

* RGOOD is read 10 us after the operating point, so that the flag must also hold in a transient from it.
* Two samples of an earlier drawing read RGOOD low with the timer at 2 V, the state in which ngspice's
* 10 us transient fallback leaves it; the fallback is off below.
.control
* a failed operating point stops the run: ngspice exits on the error instead of falling back on a
* transient operating point, which it reports only as a note. The direct newton step is skipped, because
* from it gmin and source stepping both failed on the extracted core (psrr at tt, linesens at ff_hot).
set strict_errorhandling
optran 0 1 1 0 1u 0
op
let vref = v(vref)
echo vref_v = $&vref
tran 20n 10u 0 100n
let simulated_us = 1e6*time[length(time) - 1]
echo simulated_us = $&simulated_us
let last = length(time) - 1
let rgood = v(rgood)[last]/v(vdd)[last]
echo rgood_frac = $&rgood
rusage time
.endc
.end
