ovem reference drift over temperature after trim at 27 C
.include $ROOT/cells/ovem_core.sp

.param vdesign=1.032444

* rail and sense
VSUP sup 0 {vdd}
RSUP sup vdd 1

* trim bits from the code source, which counts from 16 as the step rises: code 0's operating point fails
* from cold at tt, while code 16's converges and the sweep carries it on through 31 and round to 15
VSTEP step 0 0
BCODE code 0 V = v(step) + 16 - 32*floor((v(step) + 16)/32 + 0.01)
BT4 bit4 0 V = {vdd}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
BT3 bit3 0 V = {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
BT2 bit2 0 V = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
BT1 bit1 0 V = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
BT0 bit0 0 V = {vdd}*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))
RT4 bit4 trim4 1k
RT3 bit3 trim3 1k
RT2 bit2 trim2 1k
RT1 bit1 trim1 1k
RT0 bit0 trim0 1k

* design value as a node, for the search below
VDESIGN design 0 {vdesign}

Xcore vdd 0 vdd trim0 trim1 trim2 trim3 trim4 vref vea vea nbias rgood ovem_core

* next stages: monitor pin load and the modulator at rest
Cpin vref 0 50p
VHIGH high 0 {vdd}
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
* every code at 27 C, the one nearest the design value wins
option temp=27
dc vstep 0 31 1
let deviation = abs(v(vref) - v(design))
let best = 0
let index = 1
while index < 32
  if deviation[index] < deviation[best]
    let best = index
  end
  let index = index + 1
end
let code = best + 16 - 32*floor((best + 16)/32 + 0.01)
echo code = $&code
* a fresh operating point after the code sweep left VREF near 2.3 V at -40 C; reset clears that state
set chosen = "$&best"
reset
* reset brings the direct step back
optran 0 1 1 0 1u 0
alter vstep dc = $chosen

dc temp -40 125 1
meas dc vmax max v(vref)
meas dc vmin min v(vref)
meas dc vmean avg v(vref)
let drift = 1e6*(vmax - vmin)/(vmean*165)
echo drift_ppm = $&drift
rusage time
.endc
.end
