ovem with its clock stopped high for 10 us and restarted, at a large carrier
.include $ROOT/cells/ovem_core.sp
.include $ROOT/cells/ovem.sp
.include $ROOT/benches/transformer.sp

* clock edges stop the default tolerance with 'timestep too small', so this run tightens reltol
.option reltol=1e-4

Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5

* sense held 2% above the set point, so the carrier is near its largest
Vsense sensesource 0 3.366
Rsense sensesource sense 100

Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vdd trim4 1k

* clock runs, is held high from 9.9 us to 19.9 us, then runs again
Vrun1 c1 0 pulse(0 {vdd} 0.3u 2n 2n 123n 250n 38)
Vhold c2 c1 pwl(0 0 9.9u 0 9.902u {vdd} 19.9u {vdd} 19.902u 0)
Vrun2 c3 c2 pulse(0 {vdd} 20u 2n 2n 123n 250n 40)
Rclock c3 clk 100

Xdut vdd sense 0 clk trim0 trim1 trim2 trim3 trim4 vref outp outn ovem
Cvref vref 0 10p
Xtransformer outp outn secp secn bench_transformer

.control
save v(outp) v(outn) v(vdd) v(xdut.xmodulator.vamp)
tran 2n 30u 0 5n
let vamp = v(xdut.xmodulator.vamp)
meas tran outp_max max v(outp)
meas tran outn_max max v(outn)
meas tran vamp_max max vamp
meas tran vdd_min min v(vdd)
let highest = max(outp_max, max(outn_max, vamp_max))
let ratio = highest / vdd_min
echo "peak_ratio = $&ratio"
let carrier = v(outp) - v(outn)
meas tran carrier_before max carrier from=8u to=9.8u
meas tran carrier_after max carrier from=27u to=30u
.endc
.end
