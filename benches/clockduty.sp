ovem with a 30/70% clock and then a 70/30% clock, SENSE at the set point
.include $ROOT/cells/ovem_core.sp
.include $ROOT/cells/ovem.sp
.include $ROOT/benches/transformer.sp

* clock edges stop the default tolerance with 'timestep too small', so this run tightens reltol
.option reltol=1e-4

Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5

Vsense sensesource 0 3.3
Rsense sensesource sense 100

Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vdd trim4 1k

* 4 mhz clock from the rail, high for 75 ns of each period, then for 175 ns from 2.7 us
Vshort short 0 pulse(0 1 0.2u 2n 2n 73n 250n)
Vlong long 0 pulse(0 1 2.7u 2n 2n 173n 250n)
Vselect select 0 pwl(0 0 2.69u 0 2.691u 1)
Bclock clocksource 0 v=v(vdd)*(v(short)*(1-v(select)) + v(long)*v(select))
Rclock clocksource clk 100

Xdut vdd sense 0 clk trim0 trim1 trim2 trim3 trim4 vref outp outn ovem
Cvref vref 0 10p
Xtransformer outp outn secp secn bench_transformer

.control
* a failed operating point falls back to a transient one, which must outlast the reference-good timer
optran 0 1 1 10n 40u 0
save v(vdd) v(xdut.rest)
tran 2n 5.2u 0 5n
let simulated_us = 1e6*time[length(time) - 1]
echo simulated_us = $&simulated_us

* REST must be released within the first 1.7 us, so that at least four periods of the short phase count
let half = 0.5 * mean(v(vdd))
meas tran release when v(xdut.rest)=$&half fall=1
let after = (time gt release + 20n)
let highest = vecmax(v(xdut.rest) * after) / mean(v(vdd))
if release < 1.7u
  echo "rest_high_frac = $&highest"
else
  echo "REST was released at $&release s, too late to judge the short phase"
end
rusage time
.endc
.end
