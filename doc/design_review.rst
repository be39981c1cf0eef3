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
   * - DR10
     - The legs are live while the reference starts: on a 10 us ramp with CLK running and 50 pF on the pin,
       VREFI overshoots by 14 to 18% and OUTP and OUTN peak at 4.2 V.
     - high
     - ovem_refgood holds REST through ovem_clockwatch until VREFI has stayed near VBG for about 7 us; the
       buffer has a slew floor and settles without wind-up.
     - startcarrier at every corner, pin at 0 and 50 pF (start_at_rest, rgood_once, vrefi_overshoot,
       start_over_rail, start_settled)
   * - DR11
     - Nothing limits the carrier on a high rail: at 3.6 V VAMP reaches 2.36 to 2.58 V and the legs ring to 4.3
       to 5.1 V.
     - high
     - ovem_clamp senses seven eighths of VAMP against VREF and sinks VEA; a dead zone keeps it out of the loop
       below about 0.9 V.
     - highrail at every corner (high_rail_peak, high_rail_nodes); carrier_high and the function rows
   * - DR12
     - 87 MOS below the kit's rated length; at 3.6 V and ff_hot 84 of 173 exceed 3.3 V gate-source.
     - high
     - Every sg13_hv_nmos at L 0.6 um or more, every sg13_hv_pmos at 0.5 um or more. A device across the rail
       sees 3.6 V at the top of the range, against the kit's 3.3 V. Edges still take logic nodes and the legs
       past the rail; see the pending rows.
     - startcarrier and highrail print the largest gate and drain-source voltage (stress rows, pending)
   * - DR13
     - The supply-current figure counted the current returned into VAMP as delivered.
     - medium
     - Rail current less the net high-side current from VAMP into the primary, over whole periods.
     - carrier (supply_current); tests/test_measure.py with current flowing back after each edge
   * - DR14
     - The divider starts metastable, with both latch nodes at 1.35 V and 1.27 mA through it.
     - medium
     - REST holds the divider's master set and Q low; it is released while CLK is low.
     - every whole-circuit bench starts at rest; the array wire loads are gone with the drawing
   * - DR15
     - The inner nodes of the three series start-up pull-downs float and reach 10.2 V on the ramp.
     - medium
     - One 200 um pull-down with no inner node.
     - startup and core_startup at every corner
   * - DR16
     - The edge overshoot and VAMP's swing were hidden by the plateau measure.
     - low
     - The carrier bench prints both at the set point.
     - carrier (edge_overshoot, vamp_swing) at every corner
   * - DR17
     - Benches printed figures that no row judged; startup accepted any final value; the clock amplitude was
       fixed; the dwell was not shown to settle.
     - medium
     - Stops high and low in both phases; late_clock_running; startup_final (1.0 to 1.07 V); the clock from the
       rail in every whole-circuit deck; a dwell check outside CI.
     - clockstop, latestart, startup; ``make dwell`` (doc/dwell.rst): twice the dwell moves the crossing by
       -0.024% at tt on the extracted core, over the 0.02% aimed at; not mended yet
   * - DR18
     - A resistive load under about 150 kOhm on the pin drags VREFI.
     - medium
     - The pin is stated for at least 1 MOhm and at most 50 pF.
     - every whole-circuit run has 1 MOhm and 50 pF on the pin, regulation included
   * - DR19
     - Comments on XRN, XCBG and XM7 disagreed with the netlists.
     - low
     - Comments corrected.
     - reading of cells/ovem_bandgap.sp and cells/ovem_ea.sp
   * - DR20
     - A 2 us clock gap at plus 2% drove OUTN to 1.10 x VDD at tt, because REST stored the magnetizing current.
     - high
     - 1.5 kOhm rest paths, a 0.41 us idle timeout, release after five edges on a falling clock.
     - clockstop at every corner, stops of 1.1 to 10.1 us high and low, both phases, plus 2% and full scale
   * - DR21
     - RGOOD released early and chattered while the buffer slewed.
     - high
     - Window on VREFI with a qualification timer and a Schmitt output; REST also waits for the rail comparison
       and the headroom flag.
     - startcarrier, rgood_once at 0 and 50 pF
   * - DR22
     - On a slow ramp VREFI tracks VBG, so a window alone passes far below 3.0 V.
     - high
     - A rail comparison against VBG (about 2.84 V) and a headroom flag.
     - railsweep at every corner (rgood_low_rail, rgood_high_rail)
   * - DR23
     - A fixed VEA level moves by 0.165 V over temperature, more than the clamp's band.
     - medium
     - The clamp senses VAMP and takes its level from VREF.
     - highrail at every corner
   * - DR24
     - Three sequential 50 us regulation runs would take 27 to 40 minutes a corner.
     - medium
     - Two whole-circuit runs a corner since DR42, each level held as long as ``make dwell`` measured it to
       settle (first level 3.75 us, each step 9.1 us).
     - regulation; ``doc/run_cost_table.rst``
   * - DR25
     - A window under about 13 mV leaves some samples with REST held for good.
     - medium
     - 2:1 PMOS window pairs, about 25 mV a side, six sigma of their own offset.
     - mismatch (rgood_mismatch, 30 samples); ``make mismatch300``

Run cost
--------

The review of the drawn core (DR42, DR46, DR47) and the second reading of the plan turned on the run cost.
Figures quoted here come from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR34 (second half)
     - The Rf fault (29 segments, closed-loop gain 30) was caught by function_tt only because the transfer gain
       sat near its floor, and only by the carrier bench's rerun, about 23 minutes alone after everything else.
     - medium
     - A core-level row, closed_gain, holds the network's ratio at every corner; the Rf fault names it.
     - closed_gain at every corner; the Rf fault caught by closed_gain (30.00 against 30.69)
   * - DR42
     - A whole-circuit run on the extracted core cost about 30 s of CPU per simulated us; one make test about 7
       hours of CPU and 86 minutes on 8 cores.
     - high
     - MOS fingers merged into one device of m fingers in ``layout/extracted.py``; npn13G2 units merged in the
       whole-circuit deck builder, which refuses a header that draws mismatch; trapezoidal integration in
       the whole-circuit runs, with a gear rerun of a run that stops on its time step (ff_cold, clockstop);
       clockstop and latestart run through the same builder; regulation in two whole-circuit runs; linesens
       a core-level dc run.
     - carrier at tt, ss_cold and ff_hot before and after, and against a run at a seven times tighter step
       tolerance, in ``doc/run_cost.rst``; the CPU table of a clean make test in ``doc/run_cost_table.rst``
   * - DR46
     - One work item held the run cost and four circuit repairs, each an hour or more of runs.
     - medium
     - The run cost is taken alone, before the start-up and rest repairs; ``make run`` prints the set-point
       carrier from a single whole-circuit run.
     - ``make run`` (setpoint bench, tt)
   * - DR47
     - Read through the amplifier, the closed-loop gain is 30.71 at ff_hot, 0.94% from 31, so a 1% row would
       sit at its edge.
     - medium
     - closed_gain reads the network's ratio on its resistors, with FB driven and INN a gate, so the amplifier's
       gain does not enter; design value 31 within 1%.
     - closed_gain at every corner (31.00005 at tt)

Start-up, rest and clock watch
------------------------------

The review of the drawn core (DR27, DR31 to DR33, DR44) and the second reading of the plan (DR45, DR48) found
faults in the start-up, the operating points, the rest paths and the clock watch. Figures quoted here come
from the extracted core with the other cells as schematics, in the last clean make test unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - startcarrier at ff_hot: RGOOD blips to 75% of a 0.5 V rail at 1.44 us while the timer is still low, so it
       rises twice (rgood_once unmet). SB lags the rail and XOP, whose gate it is, lifts RGOOD with the rail.
     - high
     - XOP draws its current from two bias-mirror units (5 uA), which pass nothing until the bias runs; XON at
       W 2 um L 0.6 um; 0.3 pF of cap_cmim on RGOOD; RGOOD's bus in a group of its own 3 um clear of SB and QC,
       its coupling to SB 20 fF against 62.
     - startcarrier at every corner (rgood_once met, one rise at each; rgood_low_start 0.092 to 0.100);
       railsweep's 1 ms ramp (rgood_low_ramp: 0.041 at tt, 0.050 at ss_cold, under 0.06 at every crossing in
       the reference-good trial runs)
   * - DR31
     - start_at_rest ended at RGOOD's first rise, so a glitch ended it early; start_settled timed from that rise
       and skipped the carrier's opening half-period, which at ff_hot opens near 1.5 V.
     - medium
     - The at-rest window runs to REST's last release, the opening half-period is judged with the others, and
       no figure but rgood_rises is printed unless RGOOD rose exactly once.
     - startcarrier; measurement tests in ``tests/test_measure.py`` (opening half-period, falling edges, the
       last sample below a level, the extreme over flagged samples)
   * - DR32
     - ngspice turns a failed operating point into a transient one and says so only in its log: drift_trimmed at
       tt and railsweep at ss_cold fell back in the last clean make test, a 10 us fallback forced at code 16
       left VREF 0.17% short at ss_cold (trim_curve's range read 0.2% short there) and the timer at 1.97 V with
       RGOOD low at tt, which is what 2 of 30 spread samples of an earlier drawing showed.
     - high
     - Every deck that rests on an operating point turns the fallback off (``optran 1 1 1 0 1u 0``) and sets
       strict_errorhandling, so a failed operating point stops the run before any figure. railsweep's first
       point converges at ss_cold with more newton iterations; trim_curve and drift_trimmed skip the direct
       newton step, and drift_trimmed sweeps its code from 16. The model bench's block runs refuse a log that
       shows the fallback.
     - every operating-point deck at tt, ss_cold and ff_hot, with the figures of the last clean run; the log
       check in ``tests/test_model.py`` on a log with the fallback and one without; mismatch, 30 samples, none
       falling back and every RGOOD high
   * - DR33, DR48
     - The clock watch's sinks, long NMOS with their gates on the rail, give an idle timeout of 0.26 us at
       ff_cold and 0.67 us at ss_hot (trial deck of the cell alone); a sink mirrored from NBIAS would spread with
       its PTAT current.
     - medium
     - Open. A cell that times with VGS/R from the NBIAS unit's density, about 4RC, held 0.356 to 0.528 us at
       the eight corners, but stopped the whole-circuit clockstop runs on their time step in five attempts
       (``doc/design_notes.rst``), so the rail-gated sinks stay and the crossings are in ``signoff/pending``.
     - clockstop at every corner (idle_timeout_max and idle_timeout_min, 0.404 to 0.453 us); clockstop at the
       five crossings (0.260 us at ff_cold to 0.675 us at ss_hot) and clockduty at ff_cold (REST at 0.021 of the
       rail), run through ``make crossings``' targets
   * - DR44
     - Both 1.5 kOhm rest paths returned to VSS, so at each entry into rest the returning end of the winding
       fell to -0.52 V for about 0.3 us (clockstop, tt, plus 2%), held by the legs' drain junctions.
     - high
     - Both paths return to VAMP, which carries none of the stored current, through 24 um switches; 4 um
       switches, their sources at VAMP, lost their drive to the body effect and let one end rise to 3.07 V on a
       3.0 V rail.
     - clockstop (rest_low: 0.046 V at the lowest, at ss_cold; clock_stop: peak ratio 0.652 at the highest) and
       startcarrier (start_rest_low: 0.0002 V at the lowest) at every corner; at the ss_hot crossing, with the
       0.67 us timeout, clockstop reads a peak ratio of 1.18 at full scale (open, ``signoff/pending``)
   * - DR45
     - A REST that waited for VEA in range would never release on a high rail, and highrail, from its operating
       point at 3.6 V with RGOOD already high and judging only maxima, passed a dead carrier.
     - high
     - REST waits for RGOOD only, as built; highrail ramps the rail and SENSE from 0 to 3.6 V in 1 us with CLK
       running, and high_rail_peak needs at least 1.2 V.
     - highrail at every corner (1.251 V at ss_cold, released at 16.4 us, to 1.364 V at ff_hot)
