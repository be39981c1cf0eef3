ovem reference output noise
.include $ROOT/cells/ovem_core.sp

* rail and sense
VSUP sup 0 dc {vdd} ac 1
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

.control
* a failed operating point stops the run: ngspice exits on the error instead of falling back on a
* transient operating point, which it reports only as a note. The direct newton step is skipped, because
* from it gmin and source stepping both failed on the extracted core (psrr at tt, linesens at ff_hot).
set strict_errorhandling
optran 0 1 1 0 1u 0
noise v(vref) vsup dec 20 10 100k
setplot noise2
let total = 1e6*onoise_total
echo vref_noise_uv = $&total
rusage time
.endc
.end
