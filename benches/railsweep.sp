ovem reference-good flag against a slow rail, dc sweep from 1.0 to 3.3 V and a 1 ms ramp from 0 to 3.3 V
.include $ROOT/cells/ovem_core.sp

* rail and sense joined, trim code 16
VSUP vdd 0 dc 3.3 pwl(0 0 1m 3.3)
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
* A failed operating point must stop the run, not fall back on a transient one.
optran 1 1 1 0 1u 0

* At ss_cold the first point at 1.0 V converges only with more newton iterations than the defaults allow.
* A sweep down from 3.3 V instead stops near 1.5 V, where the bandgap leaves regulation.
option itl1=500 itl2=500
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
if length(rail) = 231
  echo "good_error_pct = $&worst"
  echo "good_from_v = $&lowest"
else
  echo "dc sweep stopped short"
end

* 1 ms ramp, the flag against the rail from 0.5 V up to 2 us before its last rise
tran 100n 1m 0 200n
let simulated_us = 1e6*time[length(time) - 1]
echo simulated_us = $&simulated_us
let rail = v(vdd)
let frac = v(rgood)/(rail + 0.1*(rail lt 0.1))
let rise_at = -1
meas tran rise_at when frac=0.5 rise=last
let final_frac = frac[length(frac) - 1]
let before = (rail ge 0.5)*(time lt rise_at - 2u)
let low_frac = vecmax(before*frac)
if rise_at > 0 & final_frac > 0.9
  echo "rgood_low_frac = $&low_frac"
else
  echo "rgood did not rise and stay high on the ramp"
end
rusage time
.endc
.end
