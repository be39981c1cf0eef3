Run cost
========

What a whole-circuit run costs, what was cut, and the runs that show each cut harmless. Every figure here is
from the extracted ovem_core with the other cells as schematics. CPU seconds are those of the ngspice process
(rusage) unless a line says otherwise; ngspice 45's own 'Total analysis time' is elapsed time, which on a loaded
machine runs well above the CPU time (two copies of one deck on one core: 15.0 s each against 7.5 s of CPU).
The CPU table of a clean ``make test``, printed by ``benches/run_cost.py``, is ``doc/run_cost_table.rst``.

All runs on this page were made on the same 8-core machine, with up to twelve other simulations beside them.
The 4 us profile below took 1.6 to 1.9 times the CPU seconds of the same trial on the machine of an earlier
session, so only the figures of one table are compared with one another.

Profile
-------

The carrier bench's first deck at tt, code 16, cut to 4 us (transient operating point included), one ngspice
process each, run one after another. Trial decks made from the carrier bench's own deck by a script outside
the project; they are not kept.

.. list-table::
   :header-rows: 1

   * - Netlist
     - gear, s
     - trap, s
   * - extracted as magic writes it: 238 MOS, 232 npn13G2 units
     - 166.3
     - 115.4
   * - MOS fingers merged (``layout/extracted.py``): 89 MOS instances
     - 96.6
     - 68.5
   * - and npn13G2 units merged (whole-circuit deck builder): 3 npn13G2 instances of 192, 24 and 16 units
     - 63.8
     - 46.9

The parasitic capacitors were left as ``layout/extracted.py`` already writes them (couplings under 1 fF to
ground, DR42: the rest add no equations). KLU in place of Sparse 1.3 gave 65.5 s against 67.6 s for the last
trap case, run side by side, and was not taken.

Cuts
----

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Cut
     - Where
     - Why it is exact or harmless
   * - MOS fingers merged
     - ``layout/extracted.py``, every row
     - fingers on the same gate, bulk, diffusion nets, width and length become one device of m fingers; the
       kit's MOS scales currents, charges and mismatch with m as for separate fingers, and the fingers'
       diffusion areas and perimeters are averaged, so every junction keeps its total
   * - npn13G2 units merged
     - ``benches/ovembench/circuit.py``, whole-circuit runs only
     - units on the same nets and size become one instance of m units; refused under a header that draws
       mismatch, because the kit draws each instance's area on its own; the mismatch benches keep every unit
   * - trapezoidal integration, gear after a stop on the time step
     - the same deck builder; clockstop starts with gear
     - the carrier bench below, against a run at a seven times tighter step tolerance
   * - clockstop and latestart as command benches
     - ``benches/wholedeck.py`` runs each plain deck on the deck builder's netlist and integration
     - the same deck, stimulus and figures; side by side below
   * - regulation in two whole-circuit runs
     - ``benches/regulation.py``
     - the code step is read on the core; the second run's crossing confirms the choice (regulation row)
   * - linesens on the core with its load
     - ``benches/linesens.sp``, a dc run
     - VREF is a DC figure of the core; the modulator at rest loads it as in the whole circuit
   * - the Rf fault on closed_gain
     - ``signoff/ovem.toml``
     - a core-level dc row that reads the network's ratio on its resistors
   * - ``make run`` on the setpoint bench
     - ``benches/run.toml``
     - one whole-circuit run at 3.3 V, code 16; the transfer gain is left to ``make test``
   * - highrail stops at 4.5 us, where it stopped at 15
     - ``benches/highrail.py``
     - settled within 5 mV by 1.8 us at every corner; at tt every figure the same (design notes)
   * - the model bench's modulator runs trapezoidal, with the gear fallback
     - ``benches/ovembench/blocks.py``
     - at tt, code 16, 27 C, VAMP and peak at the three VEA levels moved by at most 0.06 mV, the peak per VAMP
       slope by 0.005%; 64.7 s against 91.0 s of CPU

The dwell went the other way. ``make dwell`` showed the old 5.5 us level too short for the +2% step, so each
level now holds 9.4 us and the first 3.75 us; a carrier bench run is 63.9 simulated us, where it was 45.

Carrier before and after
------------------------

Before: MOS fingers and npn13G2 units separate, gear. After: both merged, trapezoidal. Both at the timing
that the second dwell check was made at (first level 3.75 us, then 9.1 us a level; the bench now holds 9.4 us),
one ``signoff sim signoff/ovem.toml carrier --corner tt,ss_cold,ff_hot -j3`` each, with the before run's netlist
filter and deck builder patched in a copy. Tight:
the after run's first deck with gear and trtol=1 (seven times tighter than the default 7), measured by the
carrier bench's own code; it bears only on the figures of the first run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - tt tight
     - ss_cold before
     - ss_cold after
     - ss_cold tight
     - ff_hot before
     - ff_hot after
     - ff_hot tight
   * - Peak at 3.3 V, V
     - 0.682159
     - 0.682563
     - 0.682556
     - 0.582415
     - 0.58292
     - 0.582902
     - 0.834784
     - 0.835041
     - 0.83505
   * - 0.7 V crossing, V
     - 3.30219
     - 3.30214
     -
     - 3.31552
     - 3.31545
     -
     - 3.28105
     - 3.28101
     -
   * - Transfer gain, V/V
     - 7.40136
     - 7.40263
     -
     - 7.49044
     - 7.49255
     -
     - 7.19085
     - 7.19117
     -
   * - Peak 2% below, V
     - 0.217421
     - 0.217395
     -
     - 0.211831
     - 0.211833
     -
     - 0.231313
     - 0.231324
     -
   * - Peak 2% above, V
     - 1.17874
     - 1.17878
     -
     - 1.18565
     - 1.18579
     -
     - 1.15907
     - 1.15913
     -
   * - Duty, %
     - 49.9621
     - 49.962
     - 49.9621
     - 49.9686
     - 49.9686
     - 49.9687
     - 49.9512
     - 49.9514
     - 49.9514
   * - Supply current, mA
     - 0.252351
     - 0.252431
     - 0.252382
     - 0.185075
     - 0.185156
     - 0.185123
     - 0.359012
     - 0.359072
     - 0.359019
   * - Edge overshoot, V
     - 0.190995
     - 0.19003
     - 0.187996
     - 0.155038
     - 0.154922
     - 0.153345
     - 0.228976
     - 0.227011
     - 0.224542
   * - VAMP swing, V
     - 0.318524
     - 0.317066
     - 0.316417
     - 0.277329
     - 0.276775
     - 0.275857
     - 0.365787
     - 0.363576
     - 0.362838
   * - Bench CPU, s
     - 2562
     - 794.1
     - 589.3
     - 2680
     - 827.2
     - 616.9
     - 2304
     - 729.8
     - 497.1

The crossing moves by at most 0.0021% (ss_cold) and the set-point peak by at most 0.51 mV, the peaks 2%
either side by at most 0.14 mV, the transfer gain by 0.03%, the duty cycle by 0.0002 points and the supply
current by 0.08 uA. Edge overshoot and VAMP swing move by up to 1.97 and 2.21 mV (ff_hot), but at every corner
the after run is the nearer to the tight run: overshoot 2.03, 1.58 and 2.47 mV above it after, against 3.00,
1.69 and 4.43 mV before; VAMP swing 0.65, 0.92 and 0.74 mV after, against 2.11, 1.47 and 2.95 mV before. The
after run's set-point peak is within 0.02 mV of the tight run at each corner.

The bench's CPU fell from 2,562, 2,680 and 2,304 s to 794, 827 and 730 s, 3.2 times less: 12.8, 13.3 and 11.8 s
per simulated microsecond after, against 41, 43 and 37 before. The tight run's first deck alone took 589, 617
and 497 s. No run of the after bench fell back to gear.

Clockstop and latestart
-----------------------

At tt, as plain decks (separate units, gear) and as command benches (merged units; clockstop's three trap
runs that stopped were run again with gear, latestart's ran with trap).

.. list-table::
   :header-rows: 1

   * - Run
     - Deck figure
     - Command figure
     - Deck, s elapsed
     - Command, CPU s
   * - clockstop phase 0, SENSE 3.366 V
     - 0.447395
     - 0.447537 (gear)
     - 468.0
     - 193.5, and 56.6 in the stopped trap run
   * - clockstop phase 0, SENSE 3.6 V
     - 0.500988
     - 0.501284 (gear)
     - 474.2
     - 185.1, and 72.8
   * - clockstop phase 1, SENSE 3.366 V
     - 0.447395
     - 0.446578 (trap)
     - 430.5
     - 153.3
   * - clockstop phase 1, SENSE 3.6 V
     - 0.500988
     - 0.501284 (gear)
     - 452.0
     - 192.7, and 123.2
   * - latestart, carrier before the clock, V
     - 1.586e-05
     - 1.723e-05
     - 490.2
     - 110.0
   * - latestart, running carrier, V
     - 0.68078
     - 0.68119
     -
     -

clockstop's peak ratio moves by at most 0.18% of its value against a limit of 1.0. Every one of the three trap
runs that stopped did so on the merged 192-unit instance (X335, from xbandgap_e2 to xbandgap_e8) after a
restart; the same deck with separate units ran with trap, and with the units merged eight or 24 at a time it
stopped all the same, so the merge, not the size of m, is what trap does not like there. Gear from the start
costs less than trap and its rerun in three runs of four, so clockstop starts with gear.

Dwell and settling
------------------

``make dwell`` (``doc/dwell.rst``) runs the carrier bench's first deck at its timing and at twice it, at tt,
ss_cold and ff_hot, and reads the settling from the doubled run with a 5 mV band, about 0.02% of the rail through
the transfer gain. Made with the first level at 3.75 us and 9.1 us a level (doubled to 7.5 and 18.2 us):

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing shift, doubled
     - Carrier settled from the start
     - Slowest step settled
     - CPU, s
   * - tt
     - -0.0015%
     - 1.053 us
     - 6.853 us
     - 891
   * - ss_cold
     - -0.0046%
     - 1.053 us
     - 6.853 us
     - 979
   * - ff_hot
     - -0.0012%
     - 1.054 us
     - 6.854 us
     - 851

The carrier starts at its first zero crossing, about 1.05 us into the run, already within the band, so the first
level needs 1.05 + 2.5 = 3.55 us and is 3.75 us. The slowest step is the +2% step, about 0.5 V of carrier, with a
time constant near 1.6 us; the times are the ends of half-periods, which is why the three corners agree. With the
2.5 us window each level needs 9.35 us and is now 9.4 us. An earlier check at 5.5 us a level (doubled to 11 us)
read 6.55 us for the same step against a reference taken nearer the step, and the crossing moved by -0.018% to
-0.046%; the 9.1 us timing came from it. The 2.5 us first level taken from that check measured before the
carrier had started (design notes).

Crossings
---------

``make crossings`` (``doc/crossings.rst``, made at the 9.1 us dwell) ran all 25 benches, two at a time, beside
the runs above. Every row that applies is met. The carrier bench at ss_hot and ss_bcs, which did not finish
before, took 771 and 792 s of CPU. At ff_cold both carrier runs stopped with trap on the merged 192-unit
instance and ran again with gear: 1,518 s in all, 230 s of it in the stopped runs. function_tt, the window for
tt, reads 7.07 V/V at ss_hot and 7.20 V/V at ff_hot_low, where the all-corner row function holds.

make run
--------

``make run`` from a fresh clone on this machine, with four other simulations beside it: 45.7 s of wall time and
46.5 s of CPU, drawing and extracting the core included. The setpoint bench printed a peak of 0.68298 V and a
duty cycle of 49.962% at tt, code 16 (33.4 s of CPU for 3.75 simulated us).

Start-up runs at -40 C
----------------------

startcarrier and latestart start from an unpowered rail, and at ss_cold they cost two to three times their tt
runs. The time step is not the cause. Cut to their first 12 us, latestart's deck takes the same number of
points and iterations at both corners, and every extra second goes to the sparse LU factorisation and to the
matrix load (``rusage everything`` after the tran, one ngspice process each, run one after another):

.. list-table::
   :header-rows: 1

   * - latestart, first 12 us
     - Accepted points
     - Rejected points
     - Iterations
     - Load, s
     - Factor, s
     - CPU, s
   * - tt
     - 2,430
     - 16
     - 6,962
     - 11.0
     - 1.85
     - 14.9
   * - ss_cold
     - 2,433
     - 21
     - 6,993
     - 17.5
     - 30.5
     - 53.7
   * - ss_cold at 27 C
     - 2,430
     - 18
     - 6,937
     - 10.4
     - 1.75
     - 14.0
   * - tt at -40 C
     - 2,434
     - 23
     - 7,161
     - 16.0
     - 28.0
     - 48.5
   * - ss_cold, KLU
     - 2,433
     - 21
     - 10,127
     - 17.8
     - 1.84
     - 22.5
   * - ss_cold, pivtol 1e-20
     - 2,433
     - 21
     - 6,993
     - 10.4
     - 1.76
     - 14.1

The temperature alone does it. At the first operating point every source is at 0 V, so every MOS is off
without bias, and at -40 C the channel and junction conductances at some nodes evidently fall below ngspice's default
absolute pivot threshold (pivtol 1e-13 S). Sparse 1.3 refuses those diagonal entries, orders the matrix around
off-diagonal pivots, and keeps that ordering for the whole run, most likely because once the capacitors are in the
matrix no pivot falls below the thresholds again. Cut to 0.5 us, the ss_cold run factors its 315 iterations in 1.47 s,
against 0.086 s with pivtol at 1e-20 and 0.116 s with 1 TOhm from every node to ground (``rshunt``). The
same 1 TOhm on the nodes of one block at a time gave 0.42 s for ovem_core, 0.67 s for the clock watch, 0.75 s
for the divider and 1.19 s for the modulator, and nothing for the splitter or the clamp, so the small pivots
are spread over the logic and bias nodes of several blocks and no cell is at fault. The load time most likely
grows with the fill-in, since every element is cleared before each load.

The cut taken is pivtol at 1e-20 on the .option line of the decks that start from an unpowered rail
(startcarrier and highrail through ``circuit_text`` of ``benches/ovembench/circuit.py``, and latestart's own
line). Relative pivoting (pivrel 1e-3) is unchanged, and pivrel at 1e-5 alone left the factor time where it
was. pivtol at 1e-15 and 1e-17 left part of the fill (21 to 22 s of CPU). KLU also removes the fill-in, but
took 45% more iterations for the same points. A second run of the pivtol case took 17.3 s, which is the spread
of this machine's speed.

Both benches, each run by ``signoff sim signoff/ovem.toml BENCH --corner ss_cold,tt -j 1 --out build/...`` on
this branch with and without the option, one ngspice at a time, with other simulations beside them:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold before
     - ss_cold after
     - tt before
     - tt after
   * - latestart, carrier before the clock, V
     - 3.485456e-05
     - 3.485456e-05
     - 3.758736e-05
     - 3.758736e-05
   * - latestart, running carrier, V
     - 0.5866556
     - 0.5866556
     - 0.6812794
     - 0.6812795
   * - latestart CPU, s
     - 289.4
     - 99.3
     - 94.5
     - 89.6
   * - startcarrier, RGOOD rise, us, no pin capacitance
     - 20.29
     - 20.29
     - 16.06
     - 16.07
   * - startcarrier, REST release, us, no pin capacitance
     - 20.63
     - 20.63
     - 16.38
     - 16.38
   * - startcarrier, RGOOD over VDD before its rise, no pin capacitance
     - 0.09673
     - 0.09712
     - 0.09755
     - 0.09906
   * - startcarrier, carrier before the release, V, no pin capacitance
     - 0.0001742
     - 0.0001742
     - 0.000221
     - 0.0002216
   * - startcarrier, lowest output at rest, V, no pin capacitance
     - 0.0001791
     - 0.0001791
     - 0.0003328
     - 0.0003328
   * - startcarrier, VREFI overshoot, %, no pin capacitance
     - 0.4819
     - 0.4813
     - 0.4564
     - 0.4562
   * - startcarrier, settled carrier, V, no pin capacitance
     - 0.5821
     - 0.5821
     - 0.6828
     - 0.6828
   * - startcarrier, settled at, us, no pin capacitance
     - 20.63
     - 20.63
     - 16.38
     - 16.38
   * - startcarrier, largest gate voltage, V, no pin capacitance
     - 3.605
     - 3.605
     - 3.609
     - 3.609
   * - startcarrier, largest drain-source voltage, V, no pin capacitance
     - 3.75
     - 3.75
     - 3.717
     - 3.716
   * - startcarrier CPU, s, no pin capacitance
     - 588
     - 208.1
     - 218.8
     - 208.1
   * - startcarrier, RGOOD rise, us, 50 pF on the pin
     - 21.92
     - 21.92
     - 17.16
     - 17.16
   * - startcarrier, REST release, us, 50 pF on the pin
     - 22.38
     - 22.38
     - 17.63
     - 17.63
   * - startcarrier, RGOOD over VDD before its rise, 50 pF on the pin
     - 0.09993
     - 0.09998
     - 0.09756
     - 0.09425
   * - startcarrier, carrier before the release, V, 50 pF on the pin
     - 0.0001701
     - 0.0001639
     - 0.0002238
     - 0.0002238
   * - startcarrier, lowest output at rest, V, 50 pF on the pin
     - 0.0001557
     - 0.0001557
     - 0.0003099
     - 0.0003099
   * - startcarrier, VREFI overshoot, %, 50 pF on the pin
     - 0.4034
     - 0.403
     - 0.4031
     - 0.3995
   * - startcarrier, settled carrier, V, 50 pF on the pin
     - 0.5818
     - 0.5818
     - 0.6828
     - 0.6828
   * - startcarrier, settled at, us, 50 pF on the pin
     - 22.38
     - 22.38
     - 17.63
     - 17.63
   * - startcarrier, largest gate voltage, V, 50 pF on the pin
     - 3.604
     - 3.604
     - 3.609
     - 3.61
   * - startcarrier, largest drain-source voltage, V, 50 pF on the pin
     - 3.75
     - 3.75
     - 3.717
     - 3.717
   * - startcarrier CPU, s, 50 pF on the pin
     - 558.4
     - 190.3
     - 205.4
     - 208.9

With pivtol at 1e-20 latestart's figures agree to seven digits, and startcarrier's times, settled carrier
and carrier at rest agree to the printed digits or within 1e-4 of their limits, and the stress figures, printed
to four digits and over their limits in ``signoff/pending``, move by at most one in the last digit. Two figures
move by more, at both corners, so the pivot floor changes the roundoff at tt as well: RGOOD's highest fraction
of VDD before its rise by up to 0.0033 (0.09756 to 0.09425 at tt with 50 pF, against a limit of 0.2) and the
VREFI overshoot by up to 0.0036 points (limit 1%). Each is the extreme of a fast event read on the accepted
points, so it follows the points; the moves are 1.7% and 0.4% of the limits, and no run here has measured
that noise under another change that only alters roundoff. The bench CPU at ss_cold fell from 289 s to 99 s
(latestart) and from 588 and 558 s to 208 and 190 s (startcarrier), within 10% of the tt runs, which did not
change beyond the machine's spread. Scaled to the last clean make test, that saves about 950 s of its
12,452 s of bench CPU, all of it at ss_cold; this is an estimate, not a measurement.

The carrier bench's first deck at ss_cold, which starts from a powered rail, cut to 1.5 us with and without the
option, took the same 1,070 points with VPRI within 0.8 uV, and 22.6 s against 16.3 s of CPU, one run each.
Whether that is the machine's spread or a worse ordering is not known, so the carrier, regulation, clockstop
and the other decks that start from a powered rail keep the default floor.


Clean make test
---------------

Runs of ``.ci/run`` on a clean clone, each alone on the 8-core machine with an empty HOME. The first three
passed, with ``signoff run`` OPEN on the rows in ``signoff/pending`` and SIGNOFF PASS on ovem_core; the next two
failed and are kept for their cost; the sixth passed the same way.

.. list-table::
   :header-rows: 1

   * - Run
     - What it held
     - Wall
     - CPU
     - Whole-circuit runs, CPU s per simulated us
   * - first
     - the cuts above but the last two; drift_trimmed broke at -40 C (design notes)
     - 29 min 18 s
     - 194.4 min (3.24 h)
     - carrier 11.7 to 12.5, regulation 12.0 to 12.9, highrail 10.7 to 12.1, startcarrier 7.3 to 18.5
   * - second
     - and highrail at 4.5 us, the modulator runs trapezoidal, drift_trimmed reset
     - 30 min 50 s
     - 198.1 min (3.30 h)
     - carrier 11.5 to 13.5, regulation 12.1 to 13.3, highrail 10.2 to 14.9, startcarrier 8.0 to 20.5
   * - third
     - the same simulations; dead code removed
     - 32 min 37 s
     - 211.7 min (3.53 h)
     - carrier 12.8 to 13.9, regulation 12.9 to 13.6, highrail 12.6 to 15.1, startcarrier 7.9 to 20.7
   * - fourth, failed
     - the start-up and rest repairs, highrail from a ramp (20.5 us), the operating-point fallback off, the pivot
       floor on the runs from an unpowered rail; three operating points failed (design notes)
     - 27 min 48 s
     - 197.3 min (3.29 h)
     - not tabulated
   * - fifth, failed
     - the direct newton step skipped in the operating-point decks; the PTAT fault's drift run failed its
       operating point, so the fault was not caught
     - 25 min 52 s
     - 179.6 min (2.99 h)
     - not tabulated
   * - sixth, the final code (``doc/run_cost_table.rst``)
     - drift keeps the direct step
     - 23 min 16 s
     - 160.4 min (2.67 h)
     - carrier 9.7 to 12.0, regulation 10.3 to 11.5, model 10.0 to 10.7, highrail 6.4 to 7.5, startcarrier 5.5
       to 6.8, clockstop 5.0 to 6.3, latestart 2.4 to 2.7

The sixth run meets the 30 minutes of wall and the 3 hours of CPU. Beside the cuts, its whole-circuit runs at
ss_cold cost what their tt runs do (the pivot floor). clockstop's twelve runs took 1,772 s against 2,321 s in
the third run, with the rest paths changed between them, so how much of the difference is the machine's own
speed is not known. The carrier, regulation and model benches still take more than 10 s of CPU per simulated
microsecond at some corners.

The second run saved 357 s in highrail, and its other benches took 2 to 13% more CPU for the same runs
(clockstop 2,016 s against 1,790 s), so the machine's own speed moved by about as much as the last cuts saved.
The third run printed every figure of the second, and took 7% more CPU than it (clockstop 2,321 s).
None of the first three met the 3 hours of CPU, and the second and third missed 30 minutes of wall by 50 s
and 2 min 37 s. On this machine the same 4 us profile trial took 43.6 s of CPU alone, where it took 28.7 s on
the machine of an earlier session; at that speed the second run would be about 2.2 hours and the carrier bench
about 8 s per simulated microsecond, which is an estimate, not a measurement.

Four recorded attempts at the whole-circuit cost: the merges and trapezoidal integration (3.2 times less CPU
on the carrier bench), clockstop and latestart through the deck builder (latestart 490 s elapsed to 93 s of CPU
at tt, clockstop 430 to 474 s elapsed to about 150 s), the highrail and modulator cuts, and the pivot floor
(startcarrier at ss_cold 578 s to 168 s). Tried and not taken:
KLU (3% less), reltol 2e-4 (5% less), a 20 ns step limit (5% fewer points, no less CPU), trap on clockstop with
the bandgap pair's units separate (stopped at the same restart), and gear for startcarrier at ss_cold (663 s of
CPU against trap's 515 s). What is left: the carrier, regulation and model benches at 10 to 12 s of CPU per
simulated microsecond, where a whole-circuit point costs about 11 ms of CPU, 71% of it in device evaluation by
DR42's profile. The per-microsecond figure stays in ``signoff/pending``.

