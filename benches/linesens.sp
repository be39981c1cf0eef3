ovem reference line sensitivity, sense held while the supply steps by 1%
.include $ROOT/cells/ovem_core.sp
.include $ROOT/cells/ovem.sp
.include $ROOT/benches/transformer.sp

* clock edges stop the default tolerance with 'timestep too small', so this run tightens reltol
.option reltol=1e-4

Vsupply supply 0 pwl(0 {vdd} 10u {vdd} 10.2u {1.01*vdd})
Rsupply supply vdd 0.5
Vsense sensesource 0 3.3
Rsense sensesource sense 100

Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vdd trim4 1k

Vclock clocksource 0 pulse(0 {vdd} 0.3u 2n 2n 123n 250n)
Rclock clocksource clk 100

Xdut vdd sense 0 clk trim0 trim1 trim2 trim3 trim4 vref outp outn ovem
Cvref vref 0 10p
Xtransformer outp outn secp secn bench_transformer

.control
save v(vref) v(vdd)
tran 2n 20u 0 5n
meas tran vref_before avg v(vref) from=8u to=10u
meas tran vref_after avg v(vref) from=18u to=20u
meas tran vdd_before avg v(vdd) from=8u to=10u
meas tran vdd_after avg v(vdd) from=18u to=20u
let sensitivity = 1000 * abs((vref_after - vref_before) / (vdd_after - vdd_before))
echo "sens_mv_per_v = $&sensitivity"
.endc
.end
