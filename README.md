# OVEM

OVEM is the secondary-side feedback of an isolated point-of-load converter, built at transistor level in IHP
SG13G2. It is supplied by the 3.3 V rail that it regulates. A divided copy of the rail is compared with a trimmed
bandgap reference, and the amplified error sets the amplitude of a balanced 2 MHz square-wave carrier that drives
a pulse transformer across the isolation barrier. The carrier peak is 0.7 V at the set point and rises by about
7.6 V for each volt of rail, so a low rail gives a small carrier, which the primary-side controller reads as a
demand for more power.

```
 SENSE --> rail divider --> INP --+
                                  |  error amplifier          follower           push-pull legs
 bandgap --> buffer --> VREFI --> R1 --> INN -+--> (two-stage Miller) --> VEA --> NMOS --> VAMP --> NMOS/NMOS x2 --> OUTP, OUTN
  (PTAT loop, start-up,  |                    ^           |                                             ^
   TRIM0..TRIM4)         +-- 20k --> VREF pin +---- Rf ---+                                             |
 CLK 4 MHz --> divide-by-two (NAND latches) --> phase splitter --> PH1, PH2 ------------------------------+
 CLK --> clock watch --> REST (legs at rest) -----------------------------------------------------------+
```

Every block is a hand-written SPICE subcircuit on sg13_hv MOS, npn13G2, rppd and cap_cmim, one a file in
`cells/`. The npn13G2 array of the bandgap and the resistor network are typed out by `cells/gen_bandgap.py` and
`cells/gen_network.py`, whose outputs are committed and marked as generated.

## Results

All figures come from the schematic, with estimated wire loads, in ngspice. Each names the bench and corner that
made it (`signoff sim signoff/ovem.toml BENCH --corner CORNER`). The corners are tt (3.3 V, 27 C), ss_cold
(3.0 V, -40 C, passives and bipolars wcs) and ff_hot (3.6 V, 125 C, bcs). The carrier and regulation benches move
the rail through the set point at every corner, because the rail is both the supply and the sensed input.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Set-point error after trim | within 1.5% | -0.009% (code 16) | -0.121% (code 13) | -0.023% (code 18) | regulation |
| Transfer gain | 7.22 to 7.98 (tt), 6.46 to 8.74 | 7.50 V/V | 7.57 V/V | 7.34 V/V | carrier |
| Carrier peak at 3.3 V, code 16 | | 0.697 V | 0.578 V | 0.862 V | carrier |
| 0.7 V crossing, code 16 | | 3.2996 V | 3.3148 V | 3.2775 V | carrier |
| Carrier 2% below and above the crossing | 0.2 and 1.2 V within 0.15 V | 0.225, 1.205 V | 0.226, 1.215 V | 0.232, 1.185 V | carrier |
| Duty cycle at the primary | 49 to 51% | 49.97% | 49.97% | 49.97% | carrier |
| Supply current less the transformer's | 0.5 mA at tt | 0.113 mA | | | carrier |
| Reference drift, code 16, box method | 60 ppm/C at tt | 8.4 ppm/C | | | drift |
| Reference drift after trim at 27 C | 40 ppm/C (stretch) | 8.4 ppm/C (code 16) | | | drift_trimmed |
| Reference spread, sigma over mean, 30 seeds | 0.667% | 0.464% | | | mismatch |
| Start-up error 50 us after 3.0 V, worse of 10 us and 1 ms ramps | 0.5% | 0.005% | 0.0001% | 0.058% | startup |
| Amplifier phase margin in its network, loaded | 55 deg | 94.6 deg | 95.1 deg | 94.9 deg | loop_gain |
| Buffer phase margin, VREF pin open and at 50 pF | 55 deg | 79.0 deg | 68.4 deg | 71.9 deg | refbuf_loop |
| Reference supply rejection, 1 Hz to 10 kHz | 40 dB (stretch) | 51.1 dB | 50.1 dB | 50.8 dB | psrr |
| Reference line sensitivity, DC | 2 mV/V | 1.52 mV/V | 1.63 mV/V | 1.58 mV/V | linesens |
| Reference noise, 10 Hz to 100 kHz, estimate from .noise | none (stretch) | 67 uV | 63 uV | 76 uV | noise |
| OUTP, OUTN, VAMP over VDD, clock stopped 10 us | 1.0 | 0.51 | 0.52 | | clockstop |
| Carrier while the rail ramps and CLK starts 20 us late | 0.2 V | 7 uV | 10 uV | 8 uV | latestart |

The figures are those of one `signoff run signoff/ovem.toml` (the table it leaves in
`build/signoff/ovem/spec/table.md`), except the carrier peak and the crossing at code 16, which the carrier bench
prints beside its rows. A blank cell is a corner that the row does not name. The chosen trim codes are those of
the regulation bench at 27 C for each process corner. The loop model and the drawn core do not exist yet, so the model's agreement (model_gain)
and the core's area are open in `signoff/pending`, and the phase margin has been shown on the schematic only.

![Carrier peak against the rail, and the primary voltage at 3.3 V](doc/carrier_tt.png)

The plot shows the carrier bench's two runs at tt, code 16, on the schematic: the peak at each rail level, and
the primary voltage over the last microsecond at 3.3 V. `doc/plot_carrier.py` draws it from those runs after
`make test` (it needs matplotlib, which nothing else uses).

The block bench `benches/modulator.sp` measures the loaded follower and leg gains for the loop model. No row
reads it yet, so `signoff run` does not run it.

## Use

| Command | What it does |
|---|---|
| `make run` | runs the whole circuit at tt on the bench transformer and prints the carrier peak at the set point (peak_v), the crossing rail (crossing_v), the transfer gain (gain_vv) and the duty cycle (duty_pct) |
| `make test` | regenerates the generated netlists and checks them against the committed ones, runs the tests of the measurement code, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make test` needs `signoff`, the project's sign-off command, with ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, with its reason. `.ci/run` installs what the tests need (make and pytest) and runs
`make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | the regulated 3.3 V rail, 3.0 to 3.6 V |
| VSS | supply | ground |
| SENSE | input | the rail, joined to VDD at the load |
| CLK | input | 4 MHz clock, 0 to VDD |
| TRIM0 to TRIM4 | input | trim code, TRIM4 most significant, code 16 the untrimmed centre; each step moves VREF by 0.25% |
| VREF | output | buffered reference for monitoring, 1.032 V at code 16, through 20 kOhm; load at most 50 pF |
| OUTP, OUTN | output | primary of the pulse transformer |

## Trim

At 27 C, with the converter closed around OVEM, step the code until the carrier crosses 0.7 V nearest the set
point. A higher code raises the reference and the crossing by about 0.25% a step. The regulation bench does the
same in three runs: one at code 16, one at the code computed from the step, and one at the corner's temperature.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one subcircuit a file, and the generators of the regular netlists |
| benches | ngspice decks, the command benches (carrier, regulation) with their measurement code in `benches/ovembench`, and the bench transformer |
| signoff | the configuration, the locked limits and the pending list |
| tests | tests of the measurement code, and the planted faults |
| doc | design review and design notes |
