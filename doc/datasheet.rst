OVEM datasheet
==============

OVEM is the secondary-side feedback of an isolated point-of-load converter, built at transistor level in IHP
SG13G2. It is supplied by the 3.3 V rail that it regulates. A divided copy of the rail is compared with a trimmed
bandgap reference, and the amplified error (VEA) sets, through an NMOS follower (VAMP), the amplitude of a
balanced 2 MHz square-wave carrier that two NMOS push-pull legs put on a pulse transformer. The carrier peak is
0.7 V at the set point and rises by about 7.6 V for each volt of rail, so a low rail gives a small carrier, which
the primary-side controller reads as a demand for more power. Above 2% over the set point a clamp holds VAMP near
1.3 V.

The carrier is made from a 4 MHz clock by a divide-by-two. The legs are held at rest at start-up until the
reference is good (RGOOD) and whenever the clock stops, and the primary is then drained to VAMP through about
1.5 kOhm on each side.

Block diagram
-------------

::

                           ovem_core (drawn)
    SENSE --> rail divider --> INP --+
                                     |  error amplifier            follower            legs
    bandgap --> buffer --> VREFI --> R1 --> INN -+--> (two-stage Miller) --> VEA --> NMOS --> VAMP --> NMOS+PMOS / NMOS x2 --> OUTP, OUTN
     (PTAT loop, start-up,  |    |               ^            |  FB                   ^         |                                  ^
      TRIM0..TRIM4)         |    +-- 20k --> VREF pin         +---- Rf ----+          +- clamp <+ (VAMP against VREF)             |
                            +--> reference good --> RGOOD                                                                         |
    CLK 4 MHz --> divide-by-two (cleared by REST) --> phase splitter --> PH1, PH2 ------------------------------------------------+
    CLK, RGOOD --> clock watch --> REST (legs off, primary drained to VAMP through 1.5 kOhm a side) ------------------------------+

The bandgap, its buffer, the reference-good detector, the error amplifier and the rppd network form ovem_core,
which is drawn and extracted. The divider, phase splitter, clock watch, modulator and clamp are schematics. Every
block is built from the kit's sg13_hv MOS, npn13G2, rppd and cap_cmim.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - The regulated 3.3 V rail, 3.0 to 3.6 V.
   * - VSS
     - supply
     - Ground.
   * - SENSE
     - input
     - The rail, joined to VDD at the load.
   * - CLK
     - input
     - 4 MHz clock, 0 to VDD.
   * - TRIM0 to TRIM4
     - input
     - Trim code, TRIM4 the most significant bit. Code 16 is the untrimmed centre, and each step moves VREF by
       about 0.25%.
   * - VREF
     - output
     - Buffered reference for monitoring, 1.033 V at code 16 (tt), through 20 kOhm. The load must be at least
       1 MOhm and at most 50 pF. The whole-circuit testbenches place 1 MOhm and 50 pF on it, and startcarrier
       also runs with the 50 pF left off.
   * - OUTP, OUTN
     - output
     - Primary of the pulse transformer.

Absolute maximum ratings
------------------------

OVEM has no ratings of its own beyond those of the kit's devices. The kit gives 3.3 V as the largest gate-source
voltage of sg13_hv MOS at the rated length (NMOS of L 0.6 um or more, PMOS of 0.5 um or more) and as the largest
drain-source voltage in the model card (SG13G2 Process Specification, sections 2.4 and 2.5). Every
sg13_hv_nmos in OVEM is drawn at L 0.6 um or more and every sg13_hv_pmos at 0.5 um or more.

OVEM does not stay inside that figure. At the top of the specification's 3.6 V range a device across the rail
sees 3.6 V between gate and source or between drain and source, against the kit's 3.3 V figure in its SG13G2
Process Specification, sections 2.4 and 2.5. On a 3.3 V rail as well, 2 ns clock and gate edges lift logic nodes
0.1 to 0.3 V past the rail through the next stage's gate-drain capacitance. In the dead time the primary's
current commutes through a low side's drain diode, so OUTP or OUTN goes about 0.3 V below ground while the other
high side's gate is at VDD. The four rows that hold these voltages are out of reach and printed as unmet in the
electrical characteristics, each with three recorded attempts.

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Quantity
     - Min
     - Typ
     - Max
     - Note
   * - VDD and SENSE
     - 3.0 V
     - 3.3 V
     - 3.6 V
     - SENSE joined to VDD at the load
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
     -
   * - CLK frequency
     -
     - 4 MHz
     -
     - 0 to VDD, 2 ns edges through 100 Ohm in the testbenches
   * - CLK and TRIM0 to TRIM4 levels
     - VSS
     -
     - VDD
     - TRIM pins tied to VDD or VSS
   * - Rail ramp at start-up
     - 10 us
     -
     - 1 ms
     - the ramps of the start-up testbenches
   * - VREF load resistance
     - 1 MOhm
     -
     -
     -
   * - VREF load capacitance
     -
     -
     - 50 pF
     -
   * - Trim code
     - 0
     - 16
     - 31
     - chosen at 27 C, see Trim

The transformer that every figure assumes is described under Application notes.

Electrical characteristics
--------------------------

Each figure comes from the run of the bench named in its row inside one ``make test`` on a clean clone, which
runs ``signoff run signoff/ovem.toml`` and leaves the table in ``build/signoff/ovem/spec/table.md``. One bench
at one corner is repeated by ``signoff sim signoff/ovem.toml BENCH --corner CORNER``. The corners are tt (3.3 V,
27 C), ss_cold (3.0 V, -40 C, passives and bipolars wcs) and ff_hot (3.6 V, 125 C, bcs). A blank cell is a corner
that the row does not name.

The source column says what was simulated. Extraction means ovem_core as extracted from its layout, with the
modulator that loads it as a schematic. Extraction and schematic means the whole circuit on the bench
transformer, with the extracted core and the divider, splitter, clock watch, modulator and clamp as schematics.
Layout means the drawn core itself. The loop model's figures are in their own section below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - Set-point error after trim
     - within 1.5%
     - 0.061% (code 16)
     - -0.117% (code 13)
     - -0.249% (code 17)
     - extraction and schematic
     - make test, regulation
   * - Transfer gain, chord from 1% below to 1% above the 0.7 V crossing
     - 7.22 to 7.98 (tt), 6.46 to 8.74
     - 7.40 V/V
     - 7.50 V/V
     - 7.19 V/V
     - extraction and schematic
     - make test, carrier
   * - Carrier peak at 3.3 V, code 16
     -
     - 0.683 V
     - 0.583 V
     - 0.835 V
     - extraction and schematic
     - make test, carrier
   * - 0.7 V crossing, code 16
     -
     - 3.3021 V
     - 3.3154 V
     - 3.2810 V
     - extraction and schematic
     - make test, carrier
   * - Carrier 2% below and above the crossing
     - 0.2 and 1.2 V within 0.15 V
     - 0.217, 1.179 V
     - 0.212, 1.186 V
     - 0.231, 1.159 V
     - extraction and schematic
     - make test, carrier
   * - Duty cycle at the primary
     - 49 to 51%
     - 49.96%
     - 49.97%
     - 49.95%
     - extraction and schematic
     - make test, carrier
   * - Edge overshoot over the plateau, set point
     - 0.35 V
     - 0.189 V
     - 0.155 V
     - 0.227 V
     - extraction and schematic
     - make test, carrier
   * - VAMP swing, set point
     - 0.7 V
     - 0.317 V
     - 0.277 V
     - 0.364 V
     - extraction and schematic
     - make test, carrier
   * - Supply current less the primary's net current
     - 0.5 mA at tt
     - 0.252 mA
     -
     -
     - extraction and schematic
     - make test, carrier
   * - Reference drift, code 16, box method
     - 60 ppm/C at tt
     - 8.0 ppm/C
     -
     -
     - extraction
     - make test, drift
   * - Reference drift after trim at 27 C
     - 40 ppm/C (stretch)
     - 8.0 ppm/C
     -
     -
     - extraction
     - make test, drift_trimmed
   * - Reference spread, sigma over mean, 30 seeds
     - 0.667%
     - 0.431%
     -
     -
     - extraction
     - make test, mismatch
   * - RGOOD high under mismatch, 30 seeds
     - every sample
     - 30 of 30
     -
     -
     - extraction
     - make test, mismatch
   * - Start-up error 50 us after 3.0 V, worse of 10 us and 1 ms ramps
     - 0.5%
     - 0.030%
     - 0.00019%
     - 0.062%
     - extraction
     - make test, startup
   * - Final VREF of the start-up bench
     - 1.0 to 1.07 V
     - 1.0332 V
     - 1.0351 V
     - 1.0292 V
     - extraction
     - make test, startup
   * - Amplifier phase margin in its network, loaded
     - 55 deg
     - 71.9 deg
     - 72.6 deg
     - 71.8 deg
     - extraction
     - make test, loop_gain
   * - Buffer phase margin, VREF pin open and at 50 pF
     - 55 deg
     - 82.8 deg
     - 85.2 deg
     - 78.6 deg
     - extraction
     - make test, refbuf_loop
   * - Reference supply rejection, 1 Hz to 10 kHz
     - 40 dB (stretch)
     - 47.6 dB
     - 46.7 dB
     - 48.3 dB
     - extraction
     - make test, psrr
   * - Reference line sensitivity, VDD stepped 1% from the corner's supply, SENSE at 3.3 V
     - 2 mV/V
     - 1.48 mV/V
     - 1.60 mV/V
     - 1.57 mV/V
     - extraction and schematic
     - make test, linesens
   * - Network ratio 1 + Rf/R1, read on its resistors
     - 30.69 to 31.31
     - 31.000
     - 31.000
     - 31.000
     - extraction
     - make test, closed_gain
   * - Reference noise, 10 Hz to 100 kHz, estimate from .noise
     - none (stretch)
     - 64 uV
     - 59 uV
     - 72 uV
     - extraction
     - make test, noise
   * - Primary before REST's release, 10 us ramp, pin open and 50 pF
     - 0.2 V
     - 224 uV
     - 174 uV
     - 219 uV
     - extraction and schematic
     - make test, startcarrier
   * - RGOOD rises per start
     - exactly once
     - 1
     - 1
     - 1
     - extraction and schematic
     - make test, startcarrier
   * - RGOOD over VDD before its rise, from a 0.5 V rail, pin open and 50 pF
     - 0.2
     - 0.099
     - 0.100
     - 0.092
     - extraction and schematic
     - make test, startcarrier
   * - Lowest of OUTP and OUTN while REST is asserted, start-up
     - at least -0.4 V
     - 0.0003 V
     - 0.0002 V
     - 0.0010 V
     - extraction and schematic
     - make test, startcarrier
   * - VREFI over its final value during start-up, pin open and 50 pF
     - 1%
     - 0.46, 0.40%
     - 0.48, 0.40%
     - 0.11, 0.05%
     - extraction and schematic
     - make test, startcarrier
   * - OUTP, OUTN and VAMP over VDD during start-up
     - 0.05 V
     - 0 V
     - 0 V
     - 0 V
     - extraction and schematic
     - make test, startcarrier
   * - Carrier within 0.05 V of its settled value, opening half-period included
     - 24 us
     - 17.6 us
     - 22.4 us
     - 16.8 us
     - extraction and schematic
     - make test, startcarrier
   * - Largest gate voltage of any MOS, start-up on 3.3 V
     - 3.3 V (out of reach)
     - 3.610 V
     - 3.605 V
     - 3.608 V
     - extraction and schematic
     - make test, startcarrier
   * - Largest drain-source voltage of any MOS, start-up
     - 3.3 V (out of reach)
     - 3.717 V
     - 3.750 V
     - 3.632 V
     - extraction and schematic
     - make test, startcarrier
   * - Carrier peak, rail and SENSE ramped to 3.6 V
     - 1.2 to 1.55 V
     - 1.296 V
     - 1.251 V
     - 1.364 V
     - extraction and schematic
     - make test, highrail
   * - OUTP, OUTN and VAMP over VDD at 3.6 V
     - 1.0
     - 0.449
     - 0.436
     - 0.462
     - extraction and schematic
     - make test, highrail
   * - Largest gate voltage of any MOS at 3.6 V
     - 3.6 V (out of reach)
     - 3.914 V
     - 3.936 V
     - 3.915 V
     - extraction and schematic
     - make test, highrail
   * - Largest drain-source voltage of any MOS at 3.6 V
     - 3.6 V (out of reach)
     - 4.024 V
     - 4.064 V
     - 3.939 V
     - extraction and schematic
     - make test, highrail
   * - VBG error where RGOOD is high, rail 1.0 to 3.3 V
     - 0.5%
     - 0.091%
     - 0.068%
     - 0.153%
     - extraction
     - make test, railsweep
   * - Lowest rail with RGOOD high
     - 3.0 V
     - 2.84 V
     - 2.85 V
     - 2.83 V
     - extraction
     - make test, railsweep
   * - RGOOD over VDD before its rise, 1 ms ramp
     - 0.2
     - 0.041
     - 0.050
     - 1.4e-05
     - extraction and schematic
     - make test, railsweep
   * - OUTP, OUTN and VAMP over VDD, clock stopped 1.1 to 10 us, both phases, plus 2% and full scale
     - 1.0
     - 0.598
     - 0.652
     - 0.573
     - extraction and schematic
     - make test, clockstop
   * - Idle timeout, last CLK edge to REST, clock stopped high and low
     - 0.3 to 0.6 us
     - 0.404 to 0.418 us
     - 0.443 to 0.453 us
     - 0.405 to 0.423 us
     - extraction and schematic
     - make test, clockstop
   * - Lowest of OUTP and OUTN while REST is asserted, clock stopped
     - at least -0.4 V
     - 0.061 V
     - 0.046 V
     - 0.091 V
     - extraction and schematic
     - make test, clockstop
   * - Carrier while the rail ramps and CLK starts 20 us late
     - 0.2 V
     - 38 uV
     - 35 uV
     - 37 uV
     - extraction and schematic
     - make test, latestart
   * - Running carrier 4 to 6 us after the late clock
     - 0.2 to 1.2 V
     - 0.681 V
     - 0.587 V
     - 0.829 V
     - extraction and schematic
     - make test, latestart
   * - Loop model's transfer gain against the transistors'
     - 5%
     - 0.28%
     - 0.07%
     - 0.57%
     - model, extraction and schematic
     - make test, model
   * - Area of the drawn core
     - none (stretch)
     - 94,616 um2
     -
     -
     - layout
     - make test, core_area (bounding box)

Four rows are out of reach (see Absolute maximum ratings) and are printed as unmet with their best figures.
The rows whose limit is 1.0 give the highest of OUTP, OUTN and VAMP as a fraction of VDD.
At ff_hot's process and temperature with the rail at the crossing, the line sensitivity is 2.19 mV/V (model
bench), above 2 mV/V.

Records were made outside CI, each from the extracted core with its own command. On the present drawing,
``make trim-mismatch`` (20 samples trimmed at 27 C, a core-level DC run with the modulator) lands every sample
within 0.12% at 27 C, 0.23% at -40 C and 0.40% at 125 C. ``make dwell`` (doc/dwell.rst, tt, ss_cold and ff_hot,
made at 9.1 us a level) shows that doubling the dwell moves the crossing by -0.001% to -0.005%, and the slowest
step settles within 5 mV in 6.85 us, so the carrier bench holds each level 9.4 us. ``make crossings``
(doc/crossings.rst, made at the 9.1 us dwell) finished all 25 runs and meets every row that applies, the carrier
bench at ss_hot and ss_bcs included; function_tt, the window for tt, reads 7.07 V/V at ss_hot and 7.20 V/V at
ff_hot_low, where the all-corner row function holds.
``make mismatch300`` (300 samples at tt) was made on an earlier drawing, before the
buffer's output stage, its slew floor and the reference-good timer changed, and has not been rerun: a sigma
over mean of 0.541%, a 3 sigma of 1.624%, a farthest sample 1.465% from the mean, and RGOOD high in all 300.

Typical curves
--------------

Each curve is drawn by a script in ``doc/`` from the files that the run named in its caption left in
``build/``. The drift, loop-gain, start-up and carrier curves come from the sign-off run that gave the table;
the trim curve comes from single runs on an earlier drawing. Given no
folder, ``plot_drift.py``, ``plot_loop_gain.py``, ``plot_startcarrier.py`` and ``plot_carrier.py`` read the
sign-off run's own folder (``build/signoff/ovem/spec/BENCH/CASE``), and ``plot_trim_curve.py`` reads the three
trim_curve runs named below. The scripts need matplotlib.

.. figure:: drift_tt.png

   VREF at code 16 against temperature, from the sign-off run of ``make test`` on a clean clone (drift at tt,
   extraction), whose case folder was copied to ``build/signoff/ovem/spec/drift/tt``. It gives 8.0 ppm/C by
   the box method, as the table does. Drawn by ``python3 doc/plot_drift.py``.

.. figure:: loop_gain_tt.png

   Loop gain and phase of the error amplifier in its network, loaded by the modulator, by Tian's method with the
   probe between VEA and FB, from the sign-off run of ``make test`` on a clean clone (loop_gain at tt,
   extraction). It crosses over at 170 kHz with 71.9 deg of phase margin. Drawn by ``python3
   doc/plot_loop_gain.py`` from the case folder copied to ``build/signoff/ovem/spec/loop_gain/tt``.

.. figure:: startcarrier_tt.png

   Start-up with the clock running from the start, the rail ramped to 3.3 V in 10 us, code 16, 50 pF on VREF
   (case tt_cpin_5e-11), from the sign-off run of ``make test`` on a clean clone (extraction and schematic). The
   primary is at rest until RGOOD rises at 17.0 us, and the carrier then runs at 0.68 V. VREFI rises
   0.07% over its final value. Drawn by ``python3 doc/plot_startcarrier.py`` from the case folder copied
   to ``build/signoff/ovem/spec/startcarrier/tt_cpin_5e-11``.

.. figure:: trim_curve.png

   VREF against the trim code at 27 C for the three process corners, each at its own supply, from
   ``signoff sim signoff/ovem.toml trim_curve --corner CORNER --at temp=27 -j 1 --out
   build/dev/sheet_trim_curve_CORNER`` (extraction), run on an earlier drawing, before the buffer's output stage,
   its slew floor and the reference-good timer changed, and not rerun since. Drawn by ``python3
   doc/plot_trim_curve.py``.

.. figure:: carrier_tt.png

   Carrier peak against the rail, and the primary voltage over the last microsecond at 3.3 V, from the carrier
   bench's two runs at tt, code 16, in the sign-off run of ``make test`` on a clean clone (extraction and
   schematic). The primary overshoots the plateau at each edge, by 0.192 V at the set point. ``python3
   doc/plot_carrier.py RUN_FOLDER`` draws the plot from a carrier run's folder, and
   ``build/signoff/ovem/spec/carrier/tt`` when none is given.

.. figure:: ovem_core_layout.png

   ovem_core as drawn by ``make gds`` into ``build/gds/ovem_core.gds`` (layout), plotted by ``make
   layout-plot``.

Trim
----

The trim is set once, at 27 C, with the converter closed around OVEM. The code is stepped until the carrier
crosses 0.7 V at the rail nearest the set point. A higher code raises the reference, and the crossing with it.

The regulation bench chooses the code in two runs of the whole circuit, with the code step read on the core:

1. At 27 C and code 16, the crossing is found over rails at the set point and 2% either side of it.
2. A core-level dc run at 27 C (ovem_core with the modulator as its load, SENSE and VDD at 3.3 V) reads VREFI at
   code 16 and at the code that the nominal 0.25% step suggests, then one code at a time towards the set point
   while the prediction improves. The crossing moves with VREFI by (1 - 1/G)/alpha, with the divider ratio
   alpha and the closed-loop gain G from the same run, and the code whose predicted crossing lies nearest the
   set point is taken.
3. With that code, the crossing is found at the corner's own temperature, over rails 0.75% and 2% either side
   of the set point.

The bench prints the predicted 27 C error at the chosen code (predicted_27c_pct); at tt the second whole-circuit run
is itself at 27 C, and confirmed it within 0.015% (0.0864% predicted, 0.0717% found, regulation bench, tt, extracted core).

At tt the bench keeps code 16, and at ff_hot it chooses code 17 (see the set-point row).

The trim_curve bench holds ovem_core at 27 C with each corner's process and supply and steps the code from 0 to
31, one operating point a code. Its figures are in % of VREF at code 16. They come from the trim_curve runs
named under Typical curves, on an earlier drawing, before the buffer's output stage, its slew floor and the
reference-good timer changed, and were not rerun.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - VREF, code 16
     - Mean step
     - Smallest step
     - Largest step
     - Code 0
     - Code 31
   * - tt
     - 1.0333 V
     - 0.260%
     - 0.250%
     - 0.296%
     - -4.17%
     - +3.88%
   * - ss_cold
     - 1.0376 V
     - 0.256%
     - 0.241%
     - 0.301%
     - -4.13%
     - +3.82%
   * - ff_hot
     - 1.0310 V
     - 0.263%
     - 0.254%
     - 0.297%
     - -4.22%
     - +3.92%

The source is extraction, and each row is the run
``signoff sim signoff/ovem.toml trim_curve --corner CORNER --at temp=27 -j 1 --out build/dev/sheet_trim_curve_CORNER``.
The curve is monotonic at every corner, and the largest step is the carry from code 15 to 16. The mean step is
about 4% larger than the 0.25% that the bench's computed code assumes, so a code 13 or more steps from 16 can
land one step past the best one, which the confirming run catches. At ss_cold the operating point at code 16 of
that drawing converged only through ngspice's transient fallback (after code 15) and read 0.005% above an
operating point of code 16 alone, which accounts for the smallest step there. The bench now runs without the
fallback, and on the present drawing every code solves at ss_cold and 27 C (the same run with
``--out build/try_trim_curve_ss_cold_27``): 1.0375 V at code 16, steps of
0.246% to 0.296% (0.256% mean), -4.12% at code 0 and +3.83% at code 31.

Application notes
-----------------

Transformer
   Every figure assumes the testbench transformer: 1:1, 1 mH magnetizing inductance, 2 uH leakage referred to
   the primary, a Q of 20 at 2 MHz (core loss as 251 kOhm across the magnetizing inductance), 1 Ohm per winding
   and 2 pF between the windings, split over both ends. The secondary is loaded by 10 kOhm in parallel with
   10 pF and is tied to its own ground through 10 MOhm. The carrier peak is the differential primary voltage
   averaged over the last 40% of each half-period, with both polarities averaged over at least four periods.
   The peak magnetizing current at a 1.2 V carrier is about 0.15 mA.

Clock input
   CLK takes a 4 MHz clock from logic on the same rail, swinging 0 to VDD. The testbenches drive it through
   100 Ohm with 2 ns edges and a duty cycle near 50%. The divide-by-two makes the 2 MHz carrier, whose duty cycle
   at the primary is 49.96% at tt.

Start-up
   REST holds the legs at rest until RGOOD is high. RGOOD rises once VREFI has stayed within about 25 mV of VBG
   for several microseconds (its timer runs 4.5 us at ff_hot, 6.8 us at tt and 10.4 us at ss_cold in core
   start-up trials on the extracted core, see doc/design_notes.rst), the rail is above about 2.84 V and the loop
   has headroom. It has hysteresis and rises once per start. Its output stage draws its pull-up current from
   the bias, so before the rise RGOOD stays under 10% of the rail from a rail of 0.5 V up (startcarrier and
   railsweep's 1 ms ramp). REST is then released on a falling CLK edge after five edges, so that the first
   half-period starts with the flux centred. The divide-by-two is cleared while REST is asserted. Below a rail
   of about 0.6 V REST itself is not yet driven high, and nothing else is either. When the clock starts late,
   the legs stay at rest until it runs. On a high rail REST waits for RGOOD only, and the clamp limits the
   first carrier.

Clock loss
   The clock watch asserts REST after about 0.41 us without a CLK edge (0.404 to 0.453 us at tt, ss_cold and
   ff_hot, clockstop), and releases it as at start-up once the clock returns. Its sinks have their gates on
   the rail, so over the crossings of process, supply and temperature the timeout runs from 0.260 us (ff_cold)
   to 0.675 us (ss_hot) in clockstop on the whole circuit, outside the plan's 0.3 to 0.6 us. At ss_hot the
   longer stop stores more current, and at full scale a winding end rises to 1.18 of the rail at rest.

Rest state
   At rest all four switches of the legs are off, and the primary is drained to VAMP through about 1.5 kOhm on
   each side, so its stored magnetizing current decays with a time constant near 0.45 us. The current leaves
   one end of the winding and returns into the other, so VAMP carries none of it, and both ends stay within
   about 0.6 V of VAMP: above ground, and at most 0.6 of VDD (clockstop at tt, plus 2% and full scale).

What the primary side sees
   While running, the primary sees the balanced 2 MHz carrier, whose peak runs from 0.2 to 1.2 V as the rail runs
   from 2% below to 2% above the set point. On a high rail the clamp holds the carrier near 1.30 V (tt, rail at
   3.6 V). At rest, before RGOOD and after a clock loss, it sees no carrier (16 uV at tt before RGOOD). A missing
   carrier looks the same as a rail far below its set point, so the primary-side controller needs a limit of its
   own while the carrier is absent.

Loop model
----------

The loop model (``model/ovem_model.py``) computes the transfer gain as G_t = (alpha G - (G - 1) S) A_f A_l, the
set-point error after the 27 C trim as a sum of named terms, and the rail-referred noise, from block runs made
at the same corner inside the model bench. Its figures below come from the model bench in one ``make test`` on a
clean clone (``signoff sim signoff/ovem.toml model --corner CORNER`` repeats one corner). The block runs use the
extracted core and the modulator's schematic, and the transistors' gain comes from one whole-circuit run on the
extracted core through the model's predicted crossing.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Divider ratio alpha
     - 0.3187
     - 0.3187
     - 0.3187
   * - Closed-loop gain G
     - 30.93
     - 30.97
     - 30.71
   * - Reference line sensitivity S
     - 1.50 mV/V
     - 1.19 mV/V
     - 2.19 mV/V
   * - Loaded follower gain A_f
     - 0.781
     - 0.782
     - 0.774
   * - Leg gain A_l
     - 0.969
     - 0.974
     - 0.961
   * - Transfer gain, model
     - 7.421 V/V
     - 7.495 V/V
     - 7.231 V/V
   * - Transfer gain, transistors
     - 7.401 V/V
     - 7.489 V/V
     - 7.190 V/V
   * - Model against transistors (model_gain, at most 5%)
     - 0.27%
     - 0.07%
     - 0.57%
   * - Predicted 0.7 V crossing, code 16
     - 3.3022 V
     - 3.3156 V
     - 3.2810 V
   * - Chosen code and set-point error after trim
     - 16, +0.067%
     - 13, -0.111%
     - 17, -0.254%
   * - Budget: half a trim step
     - 0.119%
     - 0.119%
     - 0.120%
   * - Budget: reference drift at the chosen code
     - 0.125%
     - 0.177%
     - 0.115%
   * - Budget: amplifier offset and finite gain
     - 0.002%
     - 0.002%
     - 0.002%
   * - Budget: network ratio
     - 0.003%
     - 0.003%
     - 0.004%
   * - Budget: follower gate-source drift
     - 0.070%
     - 0.068%
     - 0.052%
   * - Budget: leg drop
     - 0.026%
     - 0.025%
     - 0.020%
   * - Budget: linear sum, against 1.5%
     - 0.345%
     - 0.395%
     - 0.312%
   * - Rail-referred noise, reference term, 10 Hz to 100 kHz
     - 204 uV
     - 187 uV
     - 228 uV
   * - Rail-referred noise, amplifier term
     - 83 uV
     - 73 uV
     - 97 uV
   * - Rail-referred noise, total
     - 220 uV
     - 201 uV
     - 247 uV

Each budget term is the larger of its moves from 27 C to -40 C and to 125 C. The noise figures are estimates
from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The model
reads 0.07 to 0.57% above the transistors. With the carrier bench's earlier 5.5 us dwell the transistors'
gain read 1.0 to 1.9% lower, because the levels 1% either side of the crossing had not settled (design notes). The set-point error over -40 to 125 C and 3.0 to 3.6 V and the transfer curve over the whole rail range come
from the model alone, in ``doc/model_setpoint.rst`` and ``doc/model_transfer.rst``. ``model/records.py`` printed
both from the block figures of the model bench's tt run in that ``make test``, and ``make model-records``
repeats them from a model bench run of its own. Over -40 to 125 C the model's set-point error after trim stays
within about 0.12% at tt, whatever the supply from 3.0 to 3.6 V. Its transfer curve is a straight line clipped
at zero and at the clamp's level, so it leaves out the compression that the carrier bench shows above the
crossing (1.17 V at 2% above it, against about 1.19 V from the line).
