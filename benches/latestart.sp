ovem with the rail ramped in 10 us and the clock starting 20 us after the ramp
.include $ROOT/cells/ovem_core.sp
.include $ROOT/cells/ovem.sp
.include $ROOT/benches/transformer.sp

* clock edges stop the default tolerance with 'timestep too small', so this run tightens reltol. From an
* unpowered rail at -40 C the default pivtol orders the matrix around off-diagonal pivots for the whole run.
.option reltol=1e-4 pivtol=1e-20

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5

* sense ramps with the rail but to the set point at every corner, so the running carrier is near
* 0.7 V at the slow and fast corners as well
Vsense sensesource 0 pwl(0 0 10u 3.3)
Rsense sensesource sense 100

Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vdd trim4 1k

* clock from the rail
Vunit unit 0 pulse(0 1 30u 2n 2n 123n 250n)
Bclock clocksource 0 v=v(vdd)*v(unit)
Rclock clocksource clk 100

Xdut vdd sense 0 clk trim0 trim1 trim2 trim3 trim4 vref outp outn ovem
Cvref vref 0 10p
Xtransformer outp outn secp secn bench_transformer

.control
save v(outp) v(outn)
tran 2n 36u 0 5n
let simulated_us = 1e6*time[length(time) - 1]
echo simulated_us = $&simulated_us
let carrier = abs(v(outp) - v(outn))
meas tran carrier_max_v max carrier from=0 to=30u
meas tran carrier_running_v avg carrier from=34u to=36u
rusage time
.endc
.end
