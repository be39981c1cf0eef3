ovem reference against the trim code
.include $ROOT/cells/ovem_core.sp

* rail and sense
VSUP sup 0 {vdd}
RSUP sup vdd 1
VHIGH high 0 {vdd}

* trim bits, set from the loop below
VT4 bit4 0 0
VT3 bit3 0 0
VT2 bit2 0 0
VT1 bit1 0 0
VT0 bit0 0 0
RT4 bit4 trim4 1k
RT3 bit3 trim3 1k
RT2 bit2 trim2 1k
RT1 bit1 trim1 1k
RT0 bit0 trim0 1k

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
* transient operating point, which it reports only as a note
set strict_errorhandling
optran 0 1 1 0 1u 0

* every op opens a plot of its own, so the curve is kept in a plot made for it
op
set first = $curplot
setplot new
set curve = $curplot
let high = {$first}.v(high)
let code = vector(32)
let vref = vector(32)

* one op a code
let index = 0
while index < 32
  alter vt4 dc = high*floor(index/16)
  alter vt3 dc = high*(floor(index/8) - 2*floor(index/16))
  alter vt2 dc = high*(floor(index/4) - 2*floor(index/8))
  alter vt1 dc = high*(floor(index/2) - 2*floor(index/4))
  alter vt0 dc = high*(index - 2*floor(index/2))
  op
  set point = $curplot
  setplot $curve
  let vref[index] = {$point}.v(vref)
  let index = index + 1
end

setplot $curve
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim_curve.txt vref

* steps in % of vref at code 16
let centre = vref[16]
let steps = 100*(vref[1,31] - vref[0,30])/centre
let step_mean = 100*(vref[31] - vref[0])/(31*centre)
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let range_low = 100*(vref[0]/centre - 1)
let range_high = 100*(vref[31]/centre - 1)
echo vref16_v = $&centre
echo step_pct = $&step_mean
echo step_min_pct = $&step_min
echo step_max_pct = $&step_max
echo range_low_pct = $&range_low
echo range_high_pct = $&range_high
rusage time
.endc
.end
