# OVEM

OVEM is the secondary-side feedback of an isolated point-of-load converter, built at transistor level in IHP
SG13G2. It is supplied by the 3.3 V rail that it regulates. A divided copy of the rail is compared with a trimmed
bandgap reference, and the amplified error sets the amplitude of a balanced 2 MHz square-wave carrier that drives
a pulse transformer across the isolation barrier. The carrier peak is 0.7 V at the set point and rises by about
7.5 V for each volt of rail, so a low rail gives a small carrier, which the primary-side controller reads as a
demand for more power.

```
                        ovem_core (drawn)
 SENSE --> rail divider --> INP --+
                                  |  error amplifier            follower            legs
 bandgap --> buffer --> VREFI --> R1 --> INN -+--> (two-stage Miller) --> VEA --> NMOS --> VAMP --> NMOS+PMOS / NMOS x2 --> OUTP, OUTN
  (PTAT loop, start-up,  |    |               ^            |  FB                   ^         |                                  ^
   TRIM0..TRIM4)         |    +-- 20k --> VREF pin         +---- Rf ----+          +- clamp <+ (VAMP against VREF)             |
                         +--> reference good --> RGOOD                                                                         |
 CLK 4 MHz --> divide-by-two (cleared by REST) --> phase splitter --> PH1, PH2 ------------------------------------------------+
 CLK, RGOOD --> clock watch --> REST (legs off, primary drained to VAMP through 1.5 kOhm a side) ------------------------------+
```

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, npn13G2, rppd and cap_cmim, one a file in
`cells/`. The npn13G2 array of the bandgap and the resistor network are typed out by `cells/gen_bandgap.py` and
`cells/gen_network.py`, whose outputs are committed and marked as generated. ovem_core (bandgap, buffer,
reference good, amplifier and network) is drawn by `layout/ovem_core.py`, a klayout.db script; the divider,
splitter, clock watch, modulator and clamp stay schematics.

## Results

Every row of `signoff/ovem.toml` simulates the extracted ovem_core with the other cells as schematics (signoff
labels such a row "on the schematic" because some of its cells are). The extracted netlist is signoff's own
capacitance extraction of the drawn core, passed through `layout/extracted.py` (see Layout). The corners are tt
(3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives and bipolars wcs) and ff_hot (3.6 V, 125 C, bcs). Each figure names
the bench that made it (`signoff sim signoff/ovem.toml BENCH --corner CORNER`); the values are those of one
`make test` on a clean clone (the table that it leaves in `build/signoff/ovem/spec/table.md`), unless the row says
otherwise. A blank cell is a corner that the row does not name.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Set-point error after trim | within 1.5% | 0.061% (code 16) | -0.117% (code 13) | -0.249% (code 17) | regulation |
| Transfer gain, chord from 1% below to 1% above the 0.7 V crossing | 7.22 to 7.98 (tt), 6.46 to 8.74 | 7.40 V/V | 7.50 V/V | 7.19 V/V | carrier |
| Carrier peak at 3.3 V, code 16 | | 0.683 V | 0.583 V | 0.835 V | carrier |
| 0.7 V crossing, code 16 | | 3.3021 V | 3.3154 V | 3.2810 V | carrier |
| Carrier 2% below and above the crossing | 0.2 and 1.2 V within 0.15 V | 0.217, 1.179 V | 0.212, 1.186 V | 0.231, 1.159 V | carrier |
| Duty cycle at the primary | 49 to 51% | 49.96% | 49.97% | 49.95% | carrier |
| Edge overshoot over the plateau, set point | 0.35 V | 0.189 V | 0.155 V | 0.227 V | carrier |
| VAMP swing, set point | 0.7 V | 0.317 V | 0.277 V | 0.364 V | carrier |
| Supply current less the primary's net current | 0.5 mA at tt | 0.252 mA | | | carrier |
| Reference drift, code 16, box method | 60 ppm/C at tt | 8.0 ppm/C | | | drift |
| Reference drift after trim at 27 C | 40 ppm/C (stretch) | 8.0 ppm/C | | | drift_trimmed |
| Reference spread, sigma over mean, 30 seeds | 0.667% | 0.431% | | | mismatch |
| RGOOD high under mismatch, 30 seeds | every sample | 30 of 30 | | | mismatch |
| Start-up error 50 us after 3.0 V, worse of 10 us and 1 ms ramps | 0.5% | 0.030% | 0.00019% | 0.062% | startup |
| Final VREF of the start-up bench | 1.0 to 1.07 V | 1.0332 V | 1.0351 V | 1.0292 V | startup |
| Amplifier phase margin in its network, loaded | 55 deg | 71.9 deg | 72.6 deg | 71.8 deg | loop_gain |
| Buffer phase margin, VREF pin open and at 50 pF | 55 deg | 82.8 deg | 85.2 deg | 78.6 deg | refbuf_loop |
| Reference supply rejection, 1 Hz to 10 kHz | 40 dB (stretch) | 47.6 dB | 46.7 dB | 48.3 dB | psrr |
| Reference line sensitivity, VDD stepped 1% from the corner's supply, SENSE at 3.3 V | 2 mV/V | 1.48 mV/V | 1.60 mV/V | 1.57 mV/V | linesens |
| Network ratio 1 + Rf/R1, read on its resistors | 30.69 to 31.31 | 31.000 | 31.000 | 31.000 | closed_gain |
| Reference noise, 10 Hz to 100 kHz, estimate from .noise | none (stretch) | 64 uV | 59 uV | 72 uV | noise |
| Primary before REST's release, 10 us ramp, pin open and 50 pF | 0.2 V | 224 uV | 174 uV | 219 uV | startcarrier |
| RGOOD rises per start | exactly once | 1 | 1 | 1 | startcarrier |
| RGOOD over VDD before its rise, from a 0.5 V rail, pin open and 50 pF | 0.2 | 0.099 | 0.100 | 0.092 | startcarrier |
| Lowest of OUTP and OUTN while REST is asserted, start-up | at least -0.4 V | 0.0003 V | 0.0002 V | 0.0010 V | startcarrier |
| VREFI over its final value during start-up, pin open and 50 pF | 1% | 0.46, 0.40% | 0.48, 0.40% | 0.11, 0.05% | startcarrier |
| OUTP, OUTN and VAMP over VDD during start-up | 0.05 V | 0 V | 0 V | 0 V | startcarrier |
| Carrier within 0.05 V of its settled value, opening half-period included | 24 us | 17.6 us | 22.4 us | 16.8 us | startcarrier |
| Largest gate voltage of any MOS, start-up on 3.3 V | 3.3 V (out of reach) | 3.610 V | 3.605 V | 3.608 V | startcarrier |
| Largest drain-source voltage of any MOS, start-up | 3.3 V (out of reach) | 3.717 V | 3.750 V | 3.632 V | startcarrier |
| Carrier peak, rail and SENSE ramped to 3.6 V | 1.2 to 1.55 V | 1.296 V | 1.251 V | 1.364 V | highrail |
| OUTP, OUTN and VAMP over VDD at 3.6 V | 1.0 | 0.449 | 0.436 | 0.462 | highrail |
| Largest gate voltage of any MOS at 3.6 V | 3.6 V (out of reach) | 3.914 V | 3.936 V | 3.915 V | highrail |
| Largest drain-source voltage of any MOS at 3.6 V | 3.6 V (out of reach) | 4.024 V | 4.064 V | 3.939 V | highrail |
| VBG error where RGOOD is high, rail 1.0 to 3.3 V | 0.5% | 0.091% | 0.068% | 0.153% | railsweep |
| Lowest rail with RGOOD high | 3.0 V | 2.84 V | 2.85 V | 2.83 V | railsweep |
| RGOOD over VDD before its rise, 1 ms ramp | 0.2 | 0.041 | 0.050 | 1.4e-05 | railsweep |
| OUTP, OUTN and VAMP over VDD, clock stopped 1.1 to 10 us, both phases, plus 2% and full scale | 1.0 | 0.598 | 0.652 | 0.573 | clockstop |
| Idle timeout, last CLK edge to REST, clock stopped high and low | 0.3 to 0.6 us | 0.404 to 0.418 us | 0.443 to 0.453 us | 0.405 to 0.423 us | clockstop |
| Lowest of OUTP and OUTN while REST is asserted, clock stopped | at least -0.4 V | 0.061 V | 0.046 V | 0.091 V | clockstop |
| Carrier while the rail ramps and CLK starts 20 us late | 0.2 V | 38 uV | 35 uV | 37 uV | latestart |
| Running carrier 4 to 6 us after the late clock | 0.2 to 1.2 V | 0.681 V | 0.587 V | 0.829 V | latestart |
| Loop model's transfer gain against the transistors' | 5% | 0.28% | 0.07% | 0.57% | model |
| Area of the drawn core | none (stretch) | 94,616 um2 (bounding box) | | | ovem_core layout |

Records made outside CI, each with its command, from the extracted core. On the present drawing:
`doc/trim_mismatch.rst` (`make trim-mismatch`, 20 samples trimmed at 27 C, a core-level DC run with the
modulator) lands every sample within 0.12% at 27 C, 0.23% at -40 C and 0.40% at 125 C. `doc/dwell.rst` (`make
dwell` at tt, ss_cold and ff_hot, made with the first level at 3.75 us and 9.1 us a level) shows that doubling
both moves the crossing by -0.001% to -0.005%; the carrier starts about 1.05 us into the run, settled, and the
slowest step takes 6.85 us to come within 5 mV, so the bench holds each level 9.4 us, the last 2.5 us measured
(`doc/run_cost.rst`). `doc/crossings.rst` (`make crossings`, made at the 9.1 us dwell) holds each block's shortest
bench at the five crossings of the ranges; all 25 runs finished, and every row that applies is met, the carrier
bench at ss_hot and ss_bcs included. At ff_cold both carrier runs stopped with trap and ran again with gear.
clockstop at every crossing and the duty deck clockduty at ff_cold joined the target afterwards and were run
through its targets for them alone, so `doc/crossings.rst` does not hold them: the idle timeout reads 0.260 us
at ff_cold to 0.675 us at ss_hot, where the full-scale clock stop also lifts a winding end to 1.18 of the rail
(both in `signoff/pending`), and clockduty keeps REST at 0.021 of the rail.
function_tt, the window for tt, is printed at every corner that the carrier bench runs; it reads 7.07 V/V at
ss_hot and 7.20 V/V at ff_hot_low, where the all-corner row function holds.
`doc/mismatch300.rst` (`make mismatch300`, 300 samples at tt) was made on an earlier drawing, before the
buffer's output stage, its slew floor and the reference-good timer changed, and has not been rerun: sigma over
mean 0.541%, 3 sigma 1.624%, farthest sample 1.465% from the mean, RGOOD high in all 300.

The carrier and regulation benches move the rail through the set point at every corner, because the rail is both
the supply and the sensed input. The chosen trim codes are those of the regulation bench at 27 C for each process
corner. The loop model (`model/ovem_model.py`) takes its parameters from block runs inside the model bench at each
corner and is compared there with one short whole-circuit run on the transfer gain (model_gain).
Its records, the set-point error
after trim over -40 to 125 C and 3.0 to 3.6 V and the transfer curve, are in `doc/model_setpoint.rst` and
`doc/model_transfer.rst` (printed by `model/records.py` from the model bench's tt run in `make test`; `make
model-records` repeats them), and its figures at each corner are in `doc/datasheet.rst`.

Four rows are out of reach and printed as unmet (their three attempts are in `signoff/ovem.toml`): no MOS may
see more than the rail, at 3.3 V during start-up and at 3.6 V. Clock and gate edges of 2 ns lift logic nodes 0.1
to 0.3 V past the rail through the next stage's gate-drain capacitance, and in the dead time the primary's
current commutes through a low side's drain diode, so OUTP or OUTN goes about 0.3 V below ground while the other
high side's gate is at VDD. At the top of the specification's range, 3.6 V, every device across the rail sees
3.6 V between gate and source or drain and source, against the kit's 3.3 V figure for HV devices of rated length
(SG13G2 Process Specification, sections 2.4 and 2.5); every sg13_hv_nmos is at L 0.6 um or more and every
sg13_hv_pmos at 0.5 um or more.

Planted faults are [[fault]] entries that signoff applies to a copy of the project and must see caught.

| Fault | Patch | Caught by |
|---|---|---|
| PTAT resistor drawn in rhigh | `tests/faults/ptat_resistor_rhigh.patch` | drift, `signoff/ovem.toml` |
| Rf typed out with 29 unit segments, closed-loop gain 30 | `tests/faults/rf_segment_missing.patch` | closed_gain, `signoff/ovem.toml` |
| One 8x npn13G2 unit wired to the 1x side | `tests/faults/npn_unit_on_wrong_side.patch` | lvs, `signoff/ovem_core.toml` |

![Carrier peak against the rail, and the primary voltage at 3.3 V](doc/carrier_tt.png)

The plot shows the carrier bench's two runs at tt, code 16, on the schematic core before it was drawn: the peak
at each rail level, and the primary voltage over the last microsecond at 3.3 V. `doc/plot_carrier.py` draws it
from those runs (it needs matplotlib, which nothing else uses).

## Start-up and rest

REST turns all four switches of the legs off, drains the primary through about 1.5 kOhm on each side to VAMP,
and clears the divide-by-two. The magnetizing current stored before a stop leaves one end of the winding and
returns into the other, so VAMP carries none of it and both ends stay near VAMP, above ground (rest_low,
start_rest_low). The clock watch asserts REST while RGOOD is low and after about 0.41 us without a CLK edge
(idle_timeout_max, idle_timeout_min), and releases it on a falling CLK edge after five edges. Its sinks have
their gates on the rail, so the timeout runs from 0.26 us at ff_cold to 0.67 us at ss_hot in a trial deck of the
cell alone, outside the 0.3 to 0.6 us of the plan (signoff/pending). RGOOD, from ovem_refgood, rises once VREFI
has stayed within about 25 mV of VBG for about 7 us, the rail is above about 2.84 V against VBG and the loop has
headroom. It has hysteresis and rises once per start (startcarrier, rgood_once), and its output stage, whose
pull-up draws on the bias, holds it under 10% of the rail before that from a rail of 0.5 V up (rgood_low_start,
and rgood_low_ramp on a 1 ms ramp). The primary sees no carrier until REST is released (start_at_rest), and the
carrier settles within 0.05 V, its opening half-period included (start_settled). On a high rail the clamp in the
modulator senses VAMP against VREF and pulls VEA down; with the rail and SENSE ramped to 3.6 V it holds the first
carrier between 1.2 and 1.55 V (highrail), so a carrier that never starts fails. At the set point the primary
overshoots the plateau at each edge and VAMP swings with the load; the carrier bench prints both
(edge_overshoot, vamp_swing).

## Layout

![ovem_core as drawn](doc/ovem_core_layout.png)

`make gds` draws ovem_core into `build/gds/ovem_core.gds`: the npn13G2 array (24 and 192 units and the output
diode in a common-centroid grid, with a ring of shorted dummies), interdigitated rppd for the PTAT and output
resistors and the network's unit segments, matched pairs drawn common-centroid, substrate ties, and every port
labelled on Metal4 in the top cell. The buses run in three groups 3 um apart: the reference's nets with NBIAS,
the amplifier's and the rest, and the reference-good logic's. `signoff run signoff/ovem_core.toml` holds it to
zero DRC errors and an LVS match, simulates core_startup on its extraction at three corners, and gives its area.
`layout/rules.py` checks LU.b and the space beside wide lines on the GDS and prints the violations (`make
rules`). `doc/plot_layout.py` draws the plot (`make layout-plot`).

`make extracted` runs signoff's extraction (`layout/magic.toml`) and writes the netlist that every row
simulates: selft=0 restored on each npn13G2 as the schematic has it, the 106 shorted dummy units left out,
couplings under 1 fF moved to ground at both nets, so that every net keeps its total capacitance, and the 149
extracted MOS fingers that share gate, bulk, diffusion nets, width and length merged into their neighbours as one
device of m fingers, with the fingers' diffusion areas and perimeters averaged (238 MOS become 89 instances). The
kit's MOS scales its currents, charges and mismatch with m as it would for separate fingers.

The whole-circuit benches (carrier, regulation, startcarrier, highrail, clockstop, latestart, model, setpoint,
dwell) go two steps further in the deck that `benches/ovembench/circuit.py` builds: npn13G2 instances on the
same nets and size in one subcircuit become one instance of m units (the bandgap pair's 192 and 24 units and the
output diode's 16), and the transient uses trapezoidal integration, as do the model bench's modulator runs. The
deck builder refuses a header that draws mismatch, because the kit draws each npn13G2 instance's area on its
own and merged units would share one draw; the mismatch benches keep every unit. A trapezoidal run that stops
on 'timestep too small' is run again with gear, its log kept beside the new one as NAME_trap.log, and counted
in the bench's whole_fallbacks and whole_fallback_cpu_s lines. clockstop and
latestart are plain decks that `benches/wholedeck.py` runs on that netlist and integration; clockstop starts
with gear, because trap stopped after a restart in three of its four runs at tt. Before and after these cuts
the carrier bench's crossing agrees within 0.0021% and its set-point peak within 0.51 mV at tt, ss_cold and
ff_hot; edge overshoot and VAMP swing move by up to 2.2 mV, toward a run at a seven times tighter step tolerance
(`doc/run_cost.rst`).

## Run cost

A clean `make test` of the present code on an 8-core machine took 23 min 16 s of wall time and 2.67 hours of
CPU (`doc/run_cost_table.rst`, printed by `benches/run_cost.py` from signoff's logs, with every bench run's CPU
seconds and simulated microseconds), within the 30 minutes and 3 hours. The carrier, regulation and model
benches' whole-circuit runs still take 9.7 to 12.0 s of CPU per simulated microsecond against 10, which stays
in `signoff/pending`. Runs that start from an unpowered rail (startcarrier, highrail, latestart) set ngspice's
pivot floor to 1e-20: at -40 C the default ordered the matrix around off-diagonal pivots for the whole run and
cost them two to three times their tt runs. `doc/run_cost.rst`
gives the profile, each cut and the runs that show it harmless, the dwell and settling, and what is left. In the
before-and-after runs (9.1 us a level) the carrier bench took 730 to 827 s of CPU a corner after the cuts,
against 2,304 to 2,680 s before. A whole-circuit command bench prints cpu_s, whole_runs, whole_simulated_us,
whole_cpu_s, whole_fallbacks and whole_fallback_cpu_s, read from each ngspice process's rusage; ngspice's own
'Total analysis time' is elapsed time.

## Use

| Command | What it does |
|---|---|
| `make run` | draws and extracts the core, then runs the setpoint bench at tt: one whole-circuit run at 3.3 V, code 16, printing the carrier peak (peak_v) and the duty cycle (duty_pct); 46 s of wall time from a fresh clone on 8 cores, with the core drawn and extracted (`doc/run_cost.rst`). The transfer gain is the carrier bench's, in `make test` |
| `make test` | regenerates the generated netlists and checks them against the committed ones, runs the tests of the project's measurement and netlist code, draws the core and checks its rules, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make gds`, `make extracted` | draws the core; writes the extracted netlist that the rows simulate |
| `make rules`, `make layout-plot` | the project's LU.b and wide-line checks on the GDS; the layout plot |
| `make crossings` | each block's shortest bench at ss 125 C 3.0 V, ff -40 C 3.6 V, ff 125 C 3.0 V, ss with bcs and ff with wcs, into `doc/crossings.rst` (outside CI) |
| `make mismatch300` | the spread bench with 300 samples at tt, into `doc/mismatch300.rst` (outside CI) |
| `make trim-mismatch` | the set point after the 27 C trim under mismatch, 20 samples, into `doc/trim_mismatch.rst` (outside CI) |
| `make dwell` | the carrier bench's search run at its dwells and at twice them, at tt, ss_cold and ff_hot, with the settling of the first level and of the slowest step, into `doc/dwell.rst` (outside CI) |
| `make model-records` | the model bench at tt, and the loop model's set-point and transfer records into `doc/model_setpoint.rst` and `doc/model_transfer.rst` (outside CI) |

`make test` needs `signoff`, the project's sign-off command, with ngspice 45, KLayout's Python module and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, with its reason. `.ci/run` installs what the tests need (make and
pytest) and runs `make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | the regulated 3.3 V rail, 3.0 to 3.6 V |
| VSS | supply | ground |
| SENSE | input | the rail, joined to VDD at the load |
| CLK | input | 4 MHz clock, 0 to VDD |
| TRIM0 to TRIM4 | input | trim code, TRIM4 most significant, code 16 the untrimmed centre; each step moves VREF by 0.25% |
| VREF | output | buffered reference for monitoring, 1.033 V at code 16, through 20 kOhm; load at least 1 MOhm and at most 50 pF, which every whole-circuit bench places on it |
| OUTP, OUTN | output | primary of the pulse transformer |

## Trim

At 27 C, with the converter closed around OVEM, step the code until the carrier crosses 0.7 V nearest the set
point. A higher code raises the reference and the crossing by about 0.25% a step. The regulation bench does the
same in two whole-circuit runs: one at code 16 and 27 C, and one at the corner's temperature at the code that a
core-level run of the code steps at 27 C predicts nearest the set point.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a file, and the generators of the regular netlists |
| layout | the core's drawing script, its rule checks, the extraction configuration and the netlist filter |
| benches | ngspice decks, the command benches with their measurement code in `benches/ovembench`, the records' writer, and the bench transformer |
| signoff | the configurations, the locked limits and the pending list |
| tests | tests of the measurement, record, stress, netlist and rule code, their cases, and the planted faults |
| doc | design review, design notes, records and plots |
