ovem reference-good flag against a slow rail, dc sweep from 1.0 to 3.3 V
.include $ROOT/cells/ovem_core.sp

* rail and sense joined, trim code 16
VSUP vdd 0 3.3
RT4 vdd trim4 1k
RT3 trim3 0 1k
RT2 trim2 0 1k
RT1 trim1 0 1k
RT0 trim0 0 1k

Xcore vdd 0 vdd trim0 trim1 trim2 trim3 trim4 vref vea vea nbias rgood ovem_core

* next stages: monitor pin load and the modulator at rest
Rpin vref 0 1meg
RREST vdd rest 1k
RPH1 ph1 0 1k
RPH2 ph2 0 1k
Xmodulator vdd 0 vea vref nbias ph1 ph2 rest outp outn ovem_modulator
ROUTP outp 0 1meg
ROUTN outn 0 1meg

.control
dc vsup 1.0 3.3 0.01
let vbg = v(xcore.vbg)
let rail = v(vdd)
let top = vbg[length(vbg)-1]
let good = v(rgood) gt rail/2
let error = 100*abs(vbg - top)/top
let good_error = good*error
let good_rail = good*rail + (1 - good)*10
let worst = vecmax(good_error)
let lowest = vecmin(good_rail)
echo "good_error_pct = $&worst"
echo "good_from_v = $&lowest"
rusage time
.endc
.end
