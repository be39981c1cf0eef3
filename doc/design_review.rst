Design review
=============

The architecture was reviewed before circuit design by reading the kit's model cards and by hand calculation,
with no simulation. A second reading of the plan added the cases R1 and R2. Each finding below is kept with the
case that fails, its severity, the fix taken and the run that covers it. Figures quoted in the last column come
from the schematic unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 1.2 V reference is far from the kit's zero-TC point (about 1.04 V with K near 6.5); built at 1.2 V it
       drifts by about 455 ppm/C.
     - high
     - VBG is set at the zero-TC point found from the first temperature sweep of the PTAT loop.
     - drift at tt, code 16
   * - DR2
     - An unloaded follower and no supply term in the gain chain put the transfer gain at 6.6 to 7.1 V/V,
       under the function_tt row.
     - high
     - The closed-loop gain (31) is sized from the loaded follower and leg gains. The reference's line
       sensitivity is held to 2 mV/V.
     - carrier at every corner; linesens (line_sensitivity row); the loop model is not built yet
   * - DR3
     - With R1 returned to the bare bandgap output, VEA's swing moves VREF by 10 to 29 mV during the 1 ms ramp at
       ff_hot.
     - high
     - ovem_refbuf drives VREF, and R1 returns to the buffered node, so the bandgap sees only a gate.
     - startup at every corner, both ramps, SENSE joined to VDD
   * - DR4
     - A 6 MOhm Rf lags the feedback factor by 39 deg at 100 kHz through its own distributed capacitance.
     - high
     - Rf is 1.6 MOhm, drawn in the schematic as 30 rppd unit segments, so the model carries its distributed
       capacitance.
     - loop_gain at every corner on the segmented schematic; the extracted core is not drawn yet
   * - DR5
     - With INP equal to VREF at 3.3 V, the crossing sits 1.4% high at code 16 and the trim must take 6 codes.
     - medium
     - The divider centres the crossing at code 16 at tt.
     - regulation prints the chosen code at each corner
   * - DR6
     - A stopped or late clock leaves one diagonal of the legs on, the magnetizing current grows and OUTP or OUTN
       rings to 5 to 10 V at the restart edge.
     - high
     - ovem_clockwatch asserts REST at power-up and after about 1 us without a CLK edge. REST turns both high
       sides off and both low sides on.
     - clockstop (clock_stop row) at tt and ss_cold; latestart (late_clock row) at every corner
   * - DR7
     - A one-sigma spread of 0.577% against the row's 0.667% fails a 30-sample estimate about one time in nine.
     - medium
     - The design target is 0.50%, with 24 and 192 unit npn13G2 and loop NMOS of 650 um2 or more.
     - mismatch (spread row, 30 seeds); the 300-sample run outside CI is not run yet
   * - DR8
     - A binary trim search needs 6 to 7 whole-circuit runs per corner.
     - medium
     - The regulation bench takes the code from one run at code 16 and the known step, confirms it, then runs the
       corner: three runs. The bandgap npn13G2 run with selft=0.
     - regulation; CPU times below
   * - DR9
     - At ss_cold the pin never reaches 3.0 V behind the source resistance, so a start time read on the pin voids
       the run.
     - medium
     - The start time is computed from the ramp's programme, ramp x 3.0/vdd.
     - startup at ss_cold, both ramps
   * - R1
     - The reference buffer's own loop was never measured, and a 50 pF probe on the VREF pin would put its output
       pole near 0.3 MHz with about 18 deg of margin.
     - high
     - The VREF pin is isolated from the buffer loop by a 20 kOhm rppd resistor inside ovem_core, and its load is
       limited to 50 pF. The buffer's loop gain is measured with the pin open and at 50 pF.
     - refbuf_loop (refbuf_margin row) at every corner, cpin of 1 fF and 50 pF
   * - R2
     - The slope is measured over plus and minus 1% only, so a clip at 0.97 V or a floor at 0.4 V would pass every
       row.
     - medium
     - The carrier bench also reads the peak at plus and minus 2% of the set point around the crossing it finds.
     - carrier (carrier_high and carrier_low rows, 1.2 V and 0.2 V within 0.15 V) at every corner

Run time
--------

CPU time of the command benches in one ``signoff run signoff/ovem.toml`` on an 8-core machine, each ngspice run on
one thread. The carrier bench makes two whole-circuit runs (17 us and 28 us simulated), the regulation bench three
(17 us, 22.5 us and 22.5 us).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - carrier
     - 579 s
     - 778 s
     - 535 s
   * - regulation
     - 770 s
     - 861 s
     - 750 s

A whole-circuit run costs 11 to 16 s of CPU for each simulated microsecond, so one transient takes 200 to 330 s,
against the plan's 90 s. The reltol of 1e-4 that the clock edges need (see the design notes) accounts for about
half of it, and the 232 npn13G2 instances of the bandgap for most of the rest. The spec check of the whole run took
1012 s of wall time, inside the 30 minutes that CI aims at.
