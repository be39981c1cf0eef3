ovem set point after the 27 C trim under mismatch, core and modulator at dc
.include $ROOT/cells/ovem_core.sp

* rail held at the corner's supply, sense swept through the set point
VSUP vdd 0 {vdd}
VSENSE sense 0 3.3

* trim bits from the code source
VCODE code 0 16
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

Xcore vdd 0 sense trim0 trim1 trim2 trim3 trim4 vref vea vea nbias rgood ovem_core
Rpin vref 0 1meg

* one leg phase held, the resistor stands for the primary's mean load at the set point
VPH1 ph1 0 {vdd}
VPH2 ph2 0 0
VREST rest 0 0
Xmodulator vdd 0 vea vref nbias ph1 ph2 rest outp outn ovem_modulator
Rprimary outp outn 2.7k

.control
* a failed operating point stops the run: ngspice exits on the error instead of falling back on a
* transient operating point, which it reports only as a note. The direct newton step is skipped, because
* from it gmin and source stepping both failed on the extracted core (psrr at tt, linesens at ff_hot).
set strict_errorhandling
optran 0 1 1 0 1u 0
* the dc carrier crosses 0.7 V; a code step moves the crossing by 0.25 %
* values pass between analyses as shell variables, since each dc run opens a new plot
option temp=27
dc vsense 3.1 3.5 0.002
meas dc first when v(outp)=0.7 cross=1
let centre = 16 - floor((first/3.3 - 1)/0.0025 + 0.5)
let centre = centre*(centre ge 1)*(centre le 30) + (centre lt 1) + 30*(centre gt 30)
set centre = "$&centre"
set best = 16
let deviation = abs(first/3.3 - 1)
set deviation = "$&deviation"

* the three codes around the estimate, nearest to the set point wins
foreach offset -1 0 1
  let candidate = $centre + $offset
  set candidate = "$&candidate"
  alter vcode dc = $candidate
  dc vsense 3.1 3.5 0.002
  meas dc crossing when v(outp)=0.7 cross=1
  let deviation = abs(crossing/3.3 - 1)
  if deviation < $deviation
    set best = $candidate
    set deviation = "$&deviation"
  end
end

alter vcode dc = $best
dc vsense 3.1 3.5 0.002
meas dc trimmed when v(outp)=0.7 cross=1
let error = 100*(trimmed/3.3 - 1)
set error_27 = "$&error"
option temp=-40
dc vsense 3.1 3.5 0.002
meas dc cold when v(outp)=0.7 cross=1
let error = 100*(cold/3.3 - 1)
set error_cold = "$&error"
option temp=125
dc vsense 3.1 3.5 0.002
meas dc hot when v(outp)=0.7 cross=1
let error = 100*(hot/3.3 - 1)
echo code = $best
echo error_27c_pct = $error_27
echo error_cold_pct = $error_cold
echo error_hot_pct = $&error
rusage time
.endc
.end
