Device voltages, third attempt: load on the divider's nodes
============================================================

Change, in a trial deck only: 20 fF, then 60 fF, from each of the divider's twelve internal nodes to ground,
to slow the edges that couple through the next stage's gate-drain capacitance.

Run: a trial deck of ovem_divider and ovem_splitter at tt, rail 3.6 V, CLK through 100 Ohm with 2 ns edges, REST
released at 0.5 us, 3 us simulated; highest and lowest voltage of every divider node and of Q, QB, PH1 and PH2.

Without the loads the highest node reached 3.92 V and the lowest -0.18 V. With 20 fF: 3.80 V and -0.12 V. With
60 fF: 3.78 V and -0.12 V. The overshoot falls slowly with load and does not approach the 2 mV that the rows
leave under the rail, so the loads were not kept.
