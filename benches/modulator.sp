ovem modulator driven by the clock path into the bench transformer

.include $ROOT/benches/transformer.sp

* the direct newton step from zero ends in nan at ss_cold and spoils the later steps, so the
* operating point starts with gmin stepping
.option noopiter

* supply, split for the current readings
Vsupply vdd 0 {vdd}
Vclockpath vdd vddclock 0
Vmodulator vdd vddmod 0

* 4 mhz clock from the rail through 100 ohm
Vunit unit 0 pulse(0 1 5n 2n 2n 123n 250n)
Bclock clocksource 0 v=v(vdd)*v(unit)
Rclock clocksource clk 100

* reference good with a 2 ns edge, as the reference-good detector's output gives it
Vrgood rgoodsource 0 pwl(0 0 0.4u 0 0.402u {vdd})
Rrgood rgoodsource rgood 10k

* bias diode of the bandgap's kind
Ibias vdd nbias 2.5u
XNbias nbias nbias 0 0 sg13_hv_nmos w=4u l=4u

* reference pin behind its 20 kOhm
Vreference referencesource 0 1.0324
Rreference referencesource vref 20k

* error voltage: set point, two levels around it, then off for the drive current
Vea easource 0 pwl(0 1.6 8u 1.6 8.02u 1.57 12u 1.57 12.02u 1.63 16u 1.63 16.02u 0)
Rea easource vea 1k

Xdivider vddclock 0 clk rest q qb ovem_divider
Xsplitter vddclock 0 q ph1 ph2 ovem_splitter
Xwatch vddclock 0 clk rgood rest ovem_clockwatch
Xmodulator vddmod 0 vea vref nbias ph1 ph2 rest outp outn ovem_modulator
Xtransformer outp outn secp secn bench_transformer

* wire-load estimates
Cwq q 0 5f
Cwqb qb 0 5f
Cwph1 ph1 0 10f
Cwph2 ph2 0 10f
Cwrest rest 0 10f
Cwvea vea 0 20f
Cwnbias nbias 0 30f

.control
set num_threads=1
* a failed operating point stops the run: ngspice exits on the error instead of falling back on a
* transient operating point, which it reports only as a note
set strict_errorhandling
optran 0 1 1 0 1u 0
option reltol=1e-4
save v(outp) v(outn) v(xmodulator.vamp) i(vclockpath) i(vmodulator)
tran 2n 19.5u 0 10n
let simulated_us = 1e6*time[length(time) - 1]
echo simulated_us = $&simulated_us

* supply current, clock path at the set point and leg drive with the follower off
meas tran iclock avg i(vclockpath) from=6u to=8u
meas tran idrive avg i(vmodulator) from=17.5u to=19.5u
let drive_ua = 1e6 * (iclock + idrive)
let clock_path_ua = 1e6 * iclock
echo "clock_path_ua = $&clock_path_ua"
echo "drive_ua = $&drive_ua"

* carrier and vamp over the last 40% of each half-period, four periods a window
linearize v(outp) v(outn) v(xmodulator.vamp)
let carrier = v(outp) - v(outn)
meas tran cross_set when carrier=0 rise=1 from=5.5u
meas tran cross_low when carrier=0 rise=1 from=9.5u
meas tran cross_high when carrier=0 rise=1 from=13.5u
let starts = vector(3)
let starts[0] = cross_set
let starts[1] = cross_low
let starts[2] = cross_high
let peaks = vector(3)
let amps = vector(3)
let window = 0
while window < 3
  let t0 = starts[window]
  let phase = (time - t0) / 250n
  let half = floor(phase)
  let fraction = phase - half
  let odd = half - 2 * floor(half / 2)
  let inside = (time ge t0) * (time lt t0 + 2u) * (fraction gt 0.6)
  let positive = inside * (1 - odd)
  let negative = inside * odd
  let peaks[window] = (mean(carrier * positive) / mean(positive) - mean(carrier * negative) / mean(negative)) / 2
  let amps[window] = mean(v(xmodulator.vamp) * inside) / mean(inside)
  let window = window + 1
end

* duty at the zero crossings, set point
meas tran rise1 when carrier=0 rise=1 from=5.5u
meas tran fall1 when carrier=0 fall=1 from=$&rise1
meas tran fall2 when carrier=0 fall=2 from=$&rise1
meas tran fall3 when carrier=0 fall=3 from=$&rise1
meas tran fall4 when carrier=0 fall=4 from=$&rise1
meas tran rise2 when carrier=0 rise=2 from=5.5u
meas tran rise3 when carrier=0 rise=3 from=5.5u
meas tran rise4 when carrier=0 rise=4 from=5.5u
meas tran rise5 when carrier=0 rise=5 from=5.5u
let high = fall1 + fall2 + fall3 + fall4 - rise1 - rise2 - rise3 - rise4
let duty_pct = 100 * high / (rise5 - rise1)

let follower_gain = (amps[2] - amps[1]) / 0.06
let leg_gain = peaks[0] / amps[0]
let leg_slope = (peaks[2] - peaks[1]) / (amps[2] - amps[1])
let peak_v = peaks[0]
let vamp_v = amps[0]
echo "follower_gain = $&follower_gain"
echo "leg_gain = $&leg_gain"
echo "leg_slope = $&leg_slope"
echo "peak_v = $&peak_v"
echo "vamp_v = $&vamp_v"
echo "duty_pct = $&duty_pct"
rusage time
.endc
.end
