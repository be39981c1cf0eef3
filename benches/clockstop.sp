ovem with its clock stopped four times and restarted, at a large carrier
.include $ROOT/cells/ovem_core.sp
.include $ROOT/cells/ovem.sp
.include $ROOT/benches/transformer.sp

* clock edges stop the default tolerance with 'timestep too small', so this run tightens reltol
.option reltol=1e-4

* phase 0 stops the clock high, low, high, low; phase 1 the other way round
.param phase=0 sense=3.366

Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5

Vsense sensesource 0 {sense}
Rsense sensesource sense 100

Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vdd trim4 1k

* clock from the rail, stopped for 1.125, 2.125, 4.125 and 10.125 us from the last edge
* The gate opens and closes inside a plateau at the held level, so no stop adds an edge. Each stop
* starts just after an edge, and a stop high restarts with a falling edge.
Vunit unit 0 pulse(0 1 0.2u 2n 2n 123n 250n)
Vrunning running 0 pwl(0 1 {3.21u+phase*0.125u} 1 {3.211u+phase*0.125u} 0 {4.26u+phase*0.125u} 0 {4.261u+phase*0.125u} 1
+ {5.585u+phase*0.125u} 1 {5.586u+phase*0.125u} 0 {7.63u+phase*0.125u} 0 {7.631u+phase*0.125u} 1
+ {8.96u+phase*0.125u} 1 {8.961u+phase*0.125u} 0 {13.01u+phase*0.125u} 0 {13.011u+phase*0.125u} 1
+ {14.335u+phase*0.125u} 1 {14.336u+phase*0.125u} 0 {24.38u+phase*0.125u} 0 {24.381u+phase*0.125u} 1)
Vlevel level 0 pwl(0 1 5u 1 5.001u 0 8.5u 0 8.501u 1 14u 1 14.001u 0)
Bclock clocksource 0 v=v(vdd)*(v(unit)*v(running) + (1-v(running))*(phase > 0.5 ? 1-v(level) : v(level)))
Rclock clocksource clk 100
Vphase phaseflag 0 {phase}

Xdut vdd sense 0 clk trim0 trim1 trim2 trim3 trim4 vref outp outn ovem
Cvref vref 0 10p
Xtransformer outp outn secp secn bench_transformer

.control
* a failed operating point falls back to a transient one, which must outlast the reference-good timer
optran 0 1 1 10n 40u 0
save v(outp) v(outn) v(vdd) v(xdut.xmodulator.vamp) v(phaseflag) v(clk) v(xdut.rest)
tran 2n 25.8u 0 5n
let simulated_us = 1e6*time[length(time) - 1]
echo simulated_us = $&simulated_us

* the carrier must run before each stop and after the last restart, and must have decayed to about a third
* by the end of each stop, or the run prints no figure
let shift = 0.125u * v(phaseflag)[0]
let carrier = abs(v(outp) - v(outn))
compose stops values 3.2u 5.575u 8.95u 14.325u 25.8u
compose restarts values 4.325u 7.7u 13.075u 24.45u 25.8u
let valid = 1
let index = 0
while index < 5
  let stop = stops[index] + shift
  let running = (time ge stop - 0.4u) * (time lt stop - 0.01u)
  let before = vecmax(carrier * running)
  if before < 0.1
    let valid = 0
  end
  if index < 4
    let restart = restarts[index] + shift
    let resting = (time ge restart - 0.05u) * (time lt restart - 0.01u)
    if vecmax(carrier * resting) > 0.35 * before
      let valid = 0
    end
  end
  let index = index + 1
end

* idle timeout of each stop, from the clock's last edge to REST through half the rail
let half = 0.5 * mean(v(vdd))
let opened = stops + shift - 0.1u
let closed = restarts + shift - 0.02u
let from = opened[0]
let to = closed[0]
meas tran edge1 when v(clk)=$&half cross=last from=$&from to=$&to
meas tran rest1 when v(xdut.rest)=$&half rise=1 from=$&from to=$&to
let from = opened[1]
let to = closed[1]
meas tran edge2 when v(clk)=$&half cross=last from=$&from to=$&to
meas tran rest2 when v(xdut.rest)=$&half rise=1 from=$&from to=$&to
let from = opened[2]
let to = closed[2]
meas tran edge3 when v(clk)=$&half cross=last from=$&from to=$&to
meas tran rest3 when v(xdut.rest)=$&half rise=1 from=$&from to=$&to
let from = opened[3]
let to = closed[3]
meas tran edge4 when v(clk)=$&half cross=last from=$&from to=$&to
meas tran rest4 when v(xdut.rest)=$&half rise=1 from=$&from to=$&to
let timeout1 = 1e6 * (rest1 - edge1)
let timeout2 = 1e6 * (rest2 - edge2)
let timeout3 = 1e6 * (rest3 - edge3)
let timeout4 = 1e6 * (rest4 - edge4)
compose timeouts values $&timeout1 $&timeout2 $&timeout3 $&timeout4
let longest = vecmax(timeouts)
let shortest = vecmin(timeouts)

* lowest of OUTP and OUTN while REST is asserted
let resting = v(xdut.rest) gt half
let lowest = vecmin(v(outp) * resting + 10 * (1 - resting))
let lowest = min(lowest, vecmin(v(outn) * resting + 10 * (1 - resting)))
if lowest > 5
  let valid = 0
end

let highest = vecmax(v(outp))
let highest = max(highest, vecmax(v(outn)))
let highest = max(highest, vecmax(v(xdut.xmodulator.vamp)))
let ratio = highest / vecmin(v(vdd))
if valid > 0.5
  echo "peak_ratio = $&ratio"
  echo "timeout_max_us = $&longest"
  echo "timeout_min_us = $&shortest"
  echo "rest_low_v = $&lowest"
else
  echo "the carrier did not run before a stop, or did not rest during one"
end
rusage time
.endc
.end
