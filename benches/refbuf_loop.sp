ovem reference buffer loop gain
.include $ROOT/cells/ovem_core.sp

.param cpin=1e-15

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
Cpin vref 0 {cpin}
RREST vdd rest 1k
RPH1 ph1 0 1k
RPH2 ph2 0 1k
Xmodulator vdd 0 vea vref nbias ph1 ph2 rest outp outn ovem_modulator
ROUTP outp 0 1meg
ROUTN outn 0 1meg

* The buffer's feedback is a wire inside the cell, so the loop is not broken.
* The input is forced in ac through a large capacitor instead, and the return
* ratio is the output over the differential input, since the feedback factor is one.
VSTIM stim 0 dc 0 ac 1
CSTIM stim xcore.vbg 1k

.control
* a failed operating point stops the run: ngspice exits on the error instead of falling back on a
* transient operating point, which it reports only as a note. The direct newton step is skipped, because
* from it gmin and source stepping both failed on the extracted core (psrr at tt, linesens at ff_hot).
set strict_errorhandling
optran 0 1 1 0 1u 0
ac dec 40 1 100meg
let loop = v(xcore.vrefi)/(v(xcore.vbg) - v(xcore.vrefi))
let phase = 180/pi*cph(loop)
meas ac ugf_hz when vdb(loop)=0 cross=1
meas ac phase_ugf find phase at=ugf_hz
let margin = 180 + phase_ugf
echo phase_margin_deg = $&margin
rusage time
.endc
.end
