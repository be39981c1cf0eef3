Device voltages, second attempt: rated lengths, nor2 leg drivers, pmos high sides, rest paths
==============================================================================================

Change: every sg13_hv_nmos at L 0.6 um or more and every sg13_hv_pmos at 0.5 um or more, the leg drivers as
nor2 gates with REST, a pmos beside each nmos high side, 1.5 kOhm rest paths, the clamp on VAMP.

Runs: ``signoff sim signoff/ovem.toml highrail --corner tt --schematic`` gave 3.913 V gate (xdivider.xplqb) and
4.02 V drain-source (xdivider.xns2a), and 3.887 V from a pmos high side's gate to OUTP while OUTP rang to
-0.29 V; on ss_cold 3.936 V and 4.056 V. ``signoff sim signoff/ovem.toml startcarrier --corner tt`` on the
extracted core gave 3.606 V and 3.712 V on a 3.3 V rail.

What is left is edge overshoot: logic nodes 0.1 to 0.3 V past the rail, and the legs a diode drop below ground
in the dead time.
