Run cost
========

What a whole-circuit run costs, what was cut, and the runs that show each cut harmless. Every figure here is
from the extracted ovem_core with the other cells as schematics. CPU seconds are those of the ngspice process
(rusage) unless a line says otherwise; ngspice 45's own 'Total analysis time' is elapsed time, which on a loaded
machine runs well above the CPU time (two copies of one deck on one core: 15.0 s each against 7.5 s of CPU).
The CPU table of a clean ``make test``, printed by ``benches/run_cost.py``, is ``doc/run_cost_table.rst``.

All runs on this page were made on the same 8-core machine, with six to twelve other simulations beside them.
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

The dwell went the other way. ``make dwell`` showed the old 5.5 us level too short for the +2% step, so each
level now holds 9.1 us and the first 3.75 us; a carrier bench run is 62.1 simulated us, where it was 45.

Carrier before and after
------------------------

Before: MOS fingers and npn13G2 units separate, gear. After: both merged, trapezoidal. Both at the present
timing (first level 3.75 us, then 9.1 us a level), one ``signoff sim signoff/ovem.toml carrier --corner
tt,ss_cold,ff_hot -j3`` each, with the before run's netlist filter and deck builder patched in a copy. Tight:
the after run's first deck with gear and trtol=1 (seven times tighter than the default 7), measured by the
carrier bench's own code; it bears only on the figures of the first run.

@@CARRIER@@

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

@@DWELL@@

Crossings
---------

@@CROSSINGS@@

make run
--------

@@RUN@@
