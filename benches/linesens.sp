ovem reference line sensitivity, dc, sense held while the supply steps by 1%
.include $ROOT/cells/ovem_core.sp

* supply stepped by vstep, sense held at the set point
Vstep step 0 0
Bsupply supply 0 v={vdd}*(1 + 0.01*v(step))
Rsupply supply vdd 0.5
Vsense sense 0 3.3

Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vdd trim4 1k

Xcore vdd 0 sense trim0 trim1 trim2 trim3 trim4 vref vea vea nbias rgood ovem_core

* pin load and the modulator at rest; VREF drives only gates in the modulator
Rvref vref 0 1meg
RREST vdd rest 1k
RPH1 ph1 0 1k
RPH2 ph2 0 1k
Xmodulator vdd 0 vea vref nbias ph1 ph2 rest outp outn ovem_modulator
Rprimary outp outn 2.7k

.control
* a failed operating point stops the run: ngspice exits on the error instead of falling back on a
* transient operating point, which it reports only as a note. The direct newton step is skipped, because
* from it gmin and source stepping both failed on the extracted core (psrr at tt, linesens at ff_hot).
set strict_errorhandling
optran 0 1 1 0 1u 0
option numdgt=12
dc vstep 0 1 1
let sensitivity = 1000*abs((v(vref)[1] - v(vref)[0])/(v(vdd)[1] - v(vdd)[0]))
echo sens_mv_per_v = $&sensitivity
rusage time
.endc
.end
