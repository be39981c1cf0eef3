ovem amplifier loop gain by tian's method in its closed network
.include $ROOT/cells/ovem_core.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vsense sense 0 3.3
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vdd trim4 1k

Xcore vdd 0 sense trim0 trim1 trim2 trim3 trim4 vref eao fb nbias rgood ovem_core
Cpin vref 0 10p

* probe between the amplifier output and the top of rf
Vprobe eao fb dc 0 ac {probe_v}
Iprobe 0 eao dc 0 ac {probe_i}

* modulator in one phase; the resistor stands for the primary's mean load at the set point
Vph1 ph1 0 {vdd}
Vph2 ph2 0 0
Vrest rest 0 0
Xmodulator vdd 0 eao vref nbias ph1 ph2 rest outp outn ovem_modulator
Rprimary outp outn 2.7k

.param probe_v=1 probe_i=0
.control
* a failed operating point stops the run: ngspice exits on the error instead of falling back on a
* transient operating point, which it reports only as a note. The direct newton step is skipped, because
* from it gmin and source stepping both failed on the extracted core (psrr at tt, linesens at ff_hot).
set strict_errorhandling
optran 0 1 1 0 1u 0
ac dec 20 1 1g
let v_voltage = v(eao)
let i_voltage = i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
rusage time
reset
ac dec 20 1 1g
let loop = -1/(1-1/(2*(ac1.i_voltage*v(eao) - ac1.v_voltage*i(vprobe)) + ac1.v_voltage + i(vprobe)))
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
wrdata loop_gain.txt loop_db loop_deg
meas ac dc_gain_db find loop_db at=1
meas ac crossover_hz when loop_db=0
meas ac crossover_deg find loop_deg when loop_db=0
let margin = 180 + crossover_deg
echo "phase_margin_deg = $&margin"
rusage time
.endc
.end
