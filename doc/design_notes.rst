Design notes
============

Each failure met while the cells were designed, with its cause and the fix taken. All were seen in schematic
simulation, in the testbench named or, where none is named, in a block's own trial deck.

Reference
---------

Start-up detector held the loop off
   A detector referenced to VSS let subthreshold current hold NG near 0.6 V, so the bandgap never started on a
   10 us ramp. The detector is now a PMOS mirror unit against a weak pull-down, with a PMOS kick into NG.

Line sensitivity of 4.9 mV/V
   The loop NMOS whose drain sits on the PMOS diode followed VDD, and its drain conductance raised the loop
   current. A cascode biased 0.45 V above NG now holds that drain, and the pair runs near weak inversion. The
   sensitivity is 1.5 mV/V (linesens, tt).

Buffer input on the wrong side of the mirror
   The first buffer closed a positive feedback loop. IN now drives the device on the mirror's output side.

Parameterised capacitor size
   ``w={param}u`` in an instance line made the Miller capacitor enormous and the buffer's unity-gain frequency
   600 Hz. Sizes are written as plain numbers.

Buffer zero in the right half plane
   A 20 kOhm nulling resistor, below 1/gm of the second stage, left 62 deg of margin at ss_cold with 50 pF on the
   pin. It is 41 kOhm now (68 deg).

Trim search by alterparam
   A control loop that stepped the code with alterparam and reset lost its vectors at each analysis and took
   5.5 minutes. drift_trimmed now sweeps one code source in a DC analysis and decodes it into the bits in the
   testbench.

Start-up chain with floating nodes
   The start-up pull-down was three 200 um NMOS in series with their gates on the rail. While the rail was below
   their threshold the two inner nodes had no DC path, and during a 10 us ramp they reached 10.2 V (startup deck
   at tt, inner nodes saved). One 200 um device now sinks about 0.7 uA, a third of the mirror unit that turns the
   kick off.

Buffer overshoot at start-up
   With 50 pF on the pin and a 10 us ramp, VREFI overshot its final value by 21% (core trial deck at tt). The
   buffer is dead until the rail passes about 2.3 V, while VBG is already near 0.9 V, so VREFI slews behind the
   pin's RC. During the slew D2 falls to ground, and after VREFI passes VBG the first stage needs most of a
   microsecond to lift it back. Raising the class-A pull-up from 7.5 to 37.5 uA alone left 18% (the wider second
   stage loaded D2), and a smaller Miller capacitor alone 19%. An ideal floor on D2 showed that the overshoot
   falls to about 2% once D2 stays near 0.6 V. The buffer now has a 20 uA tail, wide current-source PMOS with
   0.3 V of overdrive, a 1.5 pF Miller capacitor and a transistor floor (XNK) that holds D2 about 0.27 V under
   its working level; the overshoot is 0.79% at tt, and the margin into 50 pF is 94 deg or more.

Reference-good outputs stuck at the tail
   In the first ovem_refgood the three comparator outputs drove a NAND directly. A PMOS pair's output only rises
   to its tail node, about 1.7 V, so the NAND's PMOS stayed on and the timer never ran (core trial deck at tt).
   Each output now drives a common-source NMOS stage with a 0.5 uA load, and any of them clears the timer.

Clock path and modulator
------------------------

Case-insensitive net names
   The divider's internal clock net was named like its CLK port, so both were one node and the buffer drove the
   pin. Internal nets are ck and ckbar now, and CLK carries a 5 fF wire load in each cell that reads it.

Carrier ringing through zero
   Each edge charges the secondary's 10 pF through the 2 uH leakage, and the follower's output resistance let the
   carrier ring back through zero 7 ns after the edge, so the duty read 59.6%. A 20 pF cap_cmim on VAMP and wider
   leg switches keep the ringing 0.15 V clear of zero.

Splitter skew and leg overlap
   The two-inverter path ran 40 ps behind the three-inverter path, and one leg overlapped by 80 ps. The PH1 path's
   first stage was widened and the low-side pull-ups cut, so no leg has both switches on at any corner.

Edge overshoot at ff_cold
   make crossings read an edge overshoot of 0.360 V at ff_cold (-40 C, 3.6 V) against 0.35 V. In a trial of the
   clock path and modulator on the bench transformer at ff_cold (VEA held near the set point; the deck is not
   kept) the primary's highest point followed VAMP's: after each edge the leakage inductance returns its current
   through the high side into VAMP, which only the 80 uA sink can take back, so VAMP rose from 0.46 to 0.98 V.
   Slower high-side gate drive changed nothing (0.312 V before, 0.312 V after). A 38 Ohm resistor in series
   with each output cut the overshoot to 0.242 V but lowered the carrier by 1.1%, which function_tt (7.28 V/V
   at tt against 7.22) cannot spare, and 38 Ohm in series with XCamp left 0.304 V. Doubling XCamp to 40 pF
   took it to 0.197 V, with the carrier 0.3% higher and VAMP's swing from 0.52 to 0.36 V. The carrier bench at
   ff_cold in ``make crossings`` then read 0.234 V, and 0.191 V at tt (``signoff sim signoff/ovem.toml carrier
   --corner tt``).

Modulator run stopped while RGOOD rose
   With the 40 pF reservoir the model bench's modulator run at tt and -40 C stopped at 0.33 us with 'timestep
   too small' on clk (``make test``), as the modulator bench had at ff_cold before. Both decks raised RGOOD
   through a 200 ns ramp while the clock ran, slower than the reference-good detector's output ever is. With
   a 2 ns edge at 0.4 us (or at 0.2 us) the same deck ran to the end; both decks now use it.

Idle timeout moved with the corner (open)
   The clock watch's hold nodes are discharged by long NMOS with their gates on the rail. Their current rises
   with the rail and falls with temperature, and in a trial deck of the clock watch alone, fed by the bandgap
   schematic for NBIAS, the time from the last CLK edge to REST runs from 0.26 us at ff_cold to 0.67 us at
   ss_hot, against 0.3 to 0.6 us (0.40 to 0.42 us at tt, 0.44 to 0.45 at ss_cold, 0.41 to 0.42 at ff_hot,
   clock stopped low and high). At 0.26 us the 175 ns phase of a 30/70% clock leaves little margin. A sink
   mirrored from NBIAS alone would not do, because NBIAS carries a PTAT current.

   The cell tried in its place charges two ramps from VSS with a quarter of VGS/R, where VGS is that of a device
   at the NBIAS unit's density (nearly flat over temperature, because its PTAT current offsets the falling
   threshold) and R is 320 kOhm of rppd, and trips each ramp with a detector at the same density, so the
   timeout is about 4RC. In the same trial deck it read 0.356 us (ss_bcs) to 0.528 us (ff_wcs) at the eight
   corners and drew 7.3 uA at tt against 5.8 uA. On the whole circuit it stopped clockstop at tt with 'timestep
   too small', reported on the bandgap's 192-unit npn13G2, each time at a detector edge (a trip or a ramp's
   reset), while VBG and NBIAS stayed flat to 10 uV. The attempts, each a clockstop run at tt on the extracted
   core: as first drawn (both full-scale runs stopped), with 96 fF on the timing loop's gate node (both phase-0 runs
   stopped), with two inverters buffering each detector (all four stopped, the first at the first clock edge),
   without the timing loop's 96 fF (three of four stopped), and with vntol at 10 uV (all four stopped). Decks
   cut to 4 us passed with several of these changes and with an ideal resistor for the rppd, so no single node
   was found to cause it. The cell is left as it was and the timeout at the crossings stays in signoff/pending.

Whole circuit
-------------

Timestep too small at clock edges
   With the default reltol of 1e-3 every whole-circuit run stopped at a CLK edge with 'timestep too small', named
   at an npn13G2 of the bandgap, at a rail node or at the clock net, whichever part of the circuit was kept. The
   runs go through with reltol=1e-4, which each whole-circuit deck sets for itself. This costs about 11 s of CPU
   for each simulated microsecond of the whole circuit. Set for every simulation, the same reltol made the
   operating point of one mismatch sample in 30 fail, so the DC and AC benches keep the default.

Cold start at the first clock edge
   At ss_cold the carrier run still stopped at the first CLK edge, named at the first npn13G2 of the 1x side. The
   array nets E1, E2 and E8 carried 30, 60 and 10 fF of estimated wiring, too little for nets that join 24 and
   192 units across a common-centroid array. With 100, 300 and 50 fF, the estimate for that routing, the run went
   through. The divider then started metastable, with both latch nodes at 1.35 V; REST now clears it. The
   estimates went with the drawing: the extracted array nets carry 376, 678 and 546 fF (``make extracted``), and
   the schematic core, now with no wire loads at all, starts at ss_cold (highrail, ``--schematic``).

Crossing below the set point
   The first divider put the 0.7 V crossing at 3.281 V (carrier, tt, code 16), 0.57% low, because VREF settled
   at the zero-TC point of 1.0324 V rather than the planned 1.04 V. The divider's tuning segment was lengthened
   from 24.8 um to 28.5 um.

Trim under mismatch lost its code
   In the first trim_mismatch deck the chosen code was named code, which the DC plot also holds as the code
   source's node, and the vectors made before each analysis were gone after it. The code and the errors now pass
   between analyses as shell variables.

No carrier to measure at the lowest level
   The first carrier bench stepped the rail from 3% below to 3% above the set point in one run. Once the divider
   centred the crossing, the carrier at 3% below sat under 50 mV, the measurement found no half-periods there and
   the bench failed. The bench now finds the crossing in a run at 2% below, at and 2% above 3.3 V, then steps the
   rail by 1% around that crossing in a second run.

Clamp in the amplifier's loop
   With the clamp added, the amplifier's loop gain at DC fell from 63.6 to 36.9 dB (loop_gain, tt, extracted
   core). Its degenerated pair never switches fully, and 0.5 V below balance it still passed 0.4 uA, which the
   ten-unit sink mirrored into VEA with about 27 uS of transconductance. A 1.25 uA sink on the mirror's diode
   now takes the pair's output first, so DR sits at ground below about 0.9 V on VAMP; the degeneration was
   halved and the sense tap moved to seven eighths to keep the hold level near 1.3 V, and CVEA grew from 10 to
   15 pF for the higher gain. The DC gain is 63.6 dB again.

VREFI kicked at the release
   On the extracted core VREFI jumped 90 mV when RGOOD rose and rang for 100 ns, so vrefi_overshoot read 10.4%
   (startcarrier, tt). RGOOD's Metal4 bus ran beside VREFI's for the height of the core, with 38 fF between them.
   With the reference-good logic's buses moved 3 um clear of the others the kick was still 3.3%: NBIAS ran beside
   VEA, 31 fF apart, so the step on VEA at the release moved every bias current of the core. The buses now form
   three groups 3 um apart, the reference's with NBIAS, the amplifier's and the rest, and the logic's; NBIAS's
   largest coupling to a moving net is under 7 fF (``make extracted``).

RGOOD low in the spread bench
   In 2 of 30 samples the operating point left the timer node at 2 V with RGOOD low (mismatch, tt, extracted
   core). With every clear off the node has no DC path but its charging source, and the solver was taken to have
   stopped short of the rail; a transient from that point lifts RGOOD within 0.5 us. The bench now reads RGOOD
   10 us after the operating point. The logs were not kept, but 2 V is where ngspice's transient fallback leaves
   the timer (Operating points from the transient fallback), so those two operating points were most likely
   that fallback and not solved ones.

Extracted core too slow to simulate
   A whole-circuit run on the extracted core took 3.2 times the CPU time of the schematic core (a 5 us start-up
   trial at tt), and with selft=0 restored its operating point at 3.6 V did not converge. Most of the cost was in
   the 1,600 couplings under 0.1 fF. layout/extracted.py restores selft=0, leaves out the shorted dummies and
   moves couplings under 1 fF to ground, keeping each net's total; the trial then took 44 s against the
   schematic core's 35 s, and the operating point converged.

High-side PMOS
   Near a 1.55 V carrier the NMOS high side has too little gate drive to return the ringing current into VAMP,
   and the released output rang above the rail at ss_cold. Each high side has a PMOS beside its NMOS, driven from
   an inverter on the NMOS gate.

Device voltages past the rail
   The stress rows stay unmet. At 2 ns edges the logic nodes overshoot the rail by 0.1 to 0.3 V through the next
   stage's gate-drain capacitance, and OUTP and OUTN ring about 0.3 V below ground in the dead time. 20 fF and
   60 fF on each divider node (divider and splitter trial deck, tt, 3.6 V) cut the highest node from 3.92 V to
   3.80 V and 3.78 V only.

Reference overshoot at start-up on the extracted core
   On the extracted core VREFI overshot its final value by 3.3% (pin open) and 4.6% (50 pF) at tt in
   startcarrier, against 0.65% with the schematic core. Three causes were found in core start-up trials (10 us
   ramp, 50 pF on the pin, the extracted netlist with chosen couplings deleted; the trial decks are not kept):

   - The kick at RGOOD's rise, 34 mV within 3 ns, came from RGOOD's bus beside the comparator output OA, 24 fF
     apart; OA is high-impedance and reaches VREFI through its pair's gate-drain capacitance. Deleting that
     coupling took the kick from 3.2% to 0.44%. The logic group's buses now run in the order OA, OB, OC, OAB,
     OBB, OCB, YB, SY, QC, SB, RGOOD, and the kick is 0.19%.
   - The mirror gate PG follows the rail as it ramps, and each 0.1 pF from it to the loop's fixed nodes lifted
     VBG by about 0.6% at 0.33 V/us. PG's bus now runs between Xbuffer/PB and VDD, and its tracks in the row
     channels have an empty track on each side; PG's wiring to nets that do not follow the rail fell from 200 to
     64 fF, and the error at the ramp's end with 1 pF on the pin from 1.80 to 1.07%.
   - The start-up kick ran too long. With one mirror unit against the 0.7 uA pull-down on SU, XSU5 fed NG until
     the loop had passed about a third of its current, and VBG overshot by 1.25% at tt and 3.4% at ss_cold.
     Deleting SU's 80 fF of wiring alone took VREFI to 0.89%, so the turn-off was marginal. Four mirror units
     stop the kick near a fourteenth of the current: VREFI overshoots by 0.02% at tt, 0.73% at ss_cold and 0.03%
     at ff_hot, and VBG reaches 99% of its final value 9.7 to 13.2 us after the ramp starts. Five units left
     0.07% at ss_cold but slowed VBG to 12.8 us there; one device of a quarter of the length in place of the four
     units left 1.84% at ss_cold, since it does not track the mirror near threshold.

   startcarrier on the extracted core then reads 0.12% (pin open) and 0.05% (50 pF) at tt, and 0.22% and 1.64%
   at ss_cold, where the rail ramps to 3.3 V and the reference starts only at about 2.9 V, so VREFI rises by
   1 V in about 1.5 us and the buffer slews into the pin's 20 kOhm and 50 pF. A buffer output stage a third
   larger made it worse in the core trial (2.78% against 2.05%), and vrefi_overshoot stayed open at ss_cold.

Buffer overshoot at ss_cold with 50 pF
   In a core start-up trial at ss_cold (10 us ramp, 50 pF, extracted core; the deck is not kept) the buffer is
   dead until the rail reaches about 2.7 V, while VBG is already near 0.96 V. VREFI then rises by 1 V in 1.7 us,
   with the output stage's pull-up feeding the pin and D2 held on the slew floor, and ends 16 mV above VBG
   (2.04% over the final value). With the pin open there is no overshoot, so the pin's current at the end of the
   slew is the cause: D2 has to climb from the floor to the level at which the second stage takes the pull-up's
   current back from the pin. Trials on the extracted netlist:

   ========================================================  ===========  ============
   change                                                    overshoot    RGOOD rises
   ========================================================  ===========  ============
   none                                                      2.04%        23.2 us
   floor at a fifth of XNO's current density, not a tenth    0.71%        23.5 us
   that, and 25 uA output stage (XNO scaled with it)         0.33%        24.3 us
   floor at four times the density                           0.00%        (offset)
   floor at a fifth, 30 uA output stage (XNO scaled)         0.33%        23.7 us
   ========================================================  ===========  ============

   The floor at four times the density stays on in operation and moves VREFI by 0.6 mV. The floor now sits at
   a fifth of XNO's density and the output stage takes 30 uA; XNO keeps its ratio to the mirror load, so the
   first stage has no systematic offset. A whole-circuit startcarrier run at ss_cold with the 25 uA stage read
   0.44% with 50 pF but RGOOD at 25.1 us, past start_settled's 24 us: the qualification timer, 2 pF charged by
   0.5 uA to the Schmitt trigger's upper edge, took 13 us at ss_cold. Its capacitor is now 1.5 pF, and the timer
   runs 4.5 us at ff_hot, 6.8 us at tt and 10.4 us at ss_cold in the same trials. ``signoff sim signoff/ovem.toml
   startcarrier --corner ss_cold`` on the extracted core then read VREFI's overshoot as 0.12% (pin open) and
   0.37% (50 pF), with RGOOD and the settled carrier at 20.1 and 21.7 us.

RGOOD glitch at the bottom of the ramp
   ``make test`` counted two rises of RGOOD at ff_hot in startcarrier (rgood_once, both pin loads). At 1.44 us,
   with the rail near 0.5 V, RGOOD followed the rail to 75% of it and fell again before the real rise. The
   timer was not the cause, since QC stayed below 0.04 V. The Schmitt trigger's output SB lags the rail up to
   about 0.65 V, because its stacked PMOS have little gate drive there, and then snaps up. Until it does, XOP,
   whose gate is SB, turned RGOOD on with the rail while XON, on the same gate, was still off. RGOOD's bus and
   channel tracks also ran beside SB's for 62 fF.

   The pull-up now draws its current from two bias-mirror units (XOSa and XOSb, 5 uA), which pass nothing
   until the bias runs, so the pull-down is defined before the pull-up can act. XON is twice as wide, and 0.3 pF
   of cap_cmim from RGOOD to VSS absorbs the kick of SB's snap through XON's gate and the remaining wiring.
   In the layout RGOOD's bus stands a quiet gap clear of SB and QC, and its channel tracks have an empty track
   on each side, which takes the coupling to SB from 62 to 20 fF. The rise now takes about 0.1 to 0.2 us. With
   0.1 pF in place of 0.3 pF the trial deck below read 10% of the rail at tt and ff_hot.

   The table gives RGOOD's highest fraction of the rail while it is low, from a rail of 0.5 V, on the extracted
   core. The 10 us ramp is a trial deck (the core with the modulator at rest and the clock watch on RGOOD,
   4 us simulated, about 7 s of CPU a corner; the deck is not kept), where the stage before the fix read 0.65
   at tt, 0.60 at ss_cold and 0.74 at ff_hot. The 1 ms ramp is ``signoff sim signoff/ovem.toml railsweep``
   (rgood_low_frac), at the crossings through benches/crossings.toml.

   ==========  ===========  ===========
   corner      10 us ramp   1 ms ramp
   ==========  ===========  ===========
   tt          0.051        0.041
   ss_cold     0.047        0.050
   ff_hot      0.054        0.00001
   ss_hot      0.047        0.00008
   ff_cold     0.055        0.053
   ff_hot_low  0.054        0.00001
   ss_bcs      0.055        0.057
   ff_wcs      0.047        0.00005
   ==========  ===========  ===========

   ``signoff sim signoff/ovem.toml startcarrier --corner ff_hot`` on the extracted core then counted one rise
   (rgood_rises 1 with the pin open and with 50 pF, at 13.33 and 13.91 us), with RGOOD at most 5.4% of the rail
   before it and a 10 to 90% edge of 0.12 us. In the trial deck run on to the rise, RGOOD rises 0.14 us later
   than before at tt, 0.23 us at ss_cold and 0.10 us at ff_hot.

Rail sweep on the transient fallback at ss_cold
   railsweep's dc sweep from 1.0 V failed its first point at ss_cold (gmin and source stepping), and ngspice
   took a transient operating point in its place without failing. The deck now turns the fallback off with
   ``optran 1 1 1 0 1u 0`` (a zero step deselects it), so a failed point stops the run, and allows 500 newton
   iterations (itl1 and itl2), with which the first point converges. A sweep run down from 3.3 V stopped near
   1.5 V at the default limits, where the bandgap leaves regulation, and took twice the CPU at 500 iterations.
   A sweep that ends short prints no figure. With the
   fallback off the figures are those of before at tt and ff_hot (0.091% and 2.84 V, 0.153% and 2.83 V), and at
   ss_cold 0.068% and 2.85 V, the same as the sweep down to 1.0 V. No log of the eight corners shows a transient
   operating point.

Operating point of the whole circuit at the corners
   On the extracted core three whole-circuit runs of ``make test`` stopped or went wrong at their operating
   point: regulation at ss_cold and clockstop at ff_hot (phase 0, full scale) failed outright, and the carrier
   bench's second run at ss_cold ran no carrier in its first level. gmin and source stepping fail in all three,
   and ngspice falls back on a transient operating point of 10 us in 100 ns steps. That stops the
   reference-good timer part of the way up, with RGOOD low (1.9 V on the timer in the ss_cold regulation deck),
   and at ss its first step failed on the bipolars. The whole-circuit decks now set ``optran 1 1 1 10n 40u 0``,
   which changes nothing where the operating point converges; the fallback then ends with the timer at the
   rail and RGOOD high, as the true operating point has it. Each bench rerun at its corner on the extracted
   core (before the start-up change above): regulation at ss_cold reads -0.078% (code 13), and clockstop at
   ff_hot, phase 0, full scale 0.511.

   After the buffer and timer change, ``make crossings`` stopped twice in the carrier bench's second run:
   at ss_hot the operating point failed (dynamic and true gmin stepping, source stepping and the transient
   fallback, 'timestep too small' on a bandgap npn), and at ss_bcs the transient stopped at 18.8 us with
   'timestep too small' on the same npn. The direct newton step is what spoils the start: the same two decks
   with ``optran 0 1 1 10n 40u 0`` (no direct step, as the modulator bench's ``noopiter``) reached the operating
   point by dynamic gmin stepping, with RGOOD high, and ran to the end. The whole-circuit decks now skip it.
   The two carrier runs of ``make crossings`` repeated with it timed out at 90 minutes, run at low priority beside a CI run, and
   were not repeated again.

PTAT fault lost with the drawing
   Once the rows simulated the extracted core, the planted fault that draws the PTAT resistor in rhigh changed
   only the schematic, and signoff refused the old extraction as not this cell's (``make test``). The fault now
   rebuilds the drawing and its extraction, and the layout script drew every resistor with the rppd PCell
   whatever its model; it takes the PCell from the model now. drift then reads 1197 ppm/C on the patched copy
   (tt).

Trim under mismatch at 125 C
   In ``make trim-mismatch`` (20 samples, extracted core, core-level DC run) every sample landed within 0.15% at
   27 C and 0.25% at -40 C, but samples 6 and 12 read -5.67% and -2.40% at 125 C. After the buffer's floor,
   output stage and the reference-good timer changed (Buffer overshoot at ss_cold with 50 pF), the same command
   on the new drawing gives every sample within 0.12% at 27 C, 0.23% at -40 C and 0.40% at 125 C
   (doc/trim_mismatch.rst). The outliers were not traced to a cause before the change; no run since shows them.

Carrier opens high at ff_hot (open)
   In ``make test``'s startcarrier waveform at ff_hot (pin open, extracted core, read from its plot) RGOOD rises
   at 13.3 us, while VREFI, inside the detector's 25 mV window, is still about 2% below its final value, and the
   first half-periods of the carrier peak near 1.5 V before settling to 0.84 V within about 3 us. start_settled
   and start_over_rail are met (16.5 us, and no node over VDD). With the 1.5 pF timer RGOOD now rises about 1.5 us
   earlier there than with 2 pF; whether the primary side tolerates the opening peak is not checked. Since
   start_settled judges the opening half-period too, it reads 16.75 us (pin open) and 16.5 us (50 pF) at ff_hot
   in ``make test``.

Reference spread after the buffer change (open)
   The spread row's sigma over mean rose from 0.481% to 0.570% (30 seeds at tt, ``make test``) with the buffer's
   floor at a fifth of XNO's density and its 30 uA output stage, against the 0.667% limit. The floor's distance
   from D2's working level under mismatch is the first suspect; no run has separated it yet. With the MOS
   fingers merged the same 30 seeds read 0.431%. The kit draws a merged device's mismatch with a sigma over
   sqrt(m W L), the distribution of m fingers drawn apart, but the draws are not the same ones, so the figure
   moved with the sample; make mismatch300 has not been rerun.

Dwell not quite settled
   With twice the carrier bench's 5.5 us dwell the crossing moved from 3.3035 V to 3.3027 V, -0.024% (``make
   dwell``, tt, extracted core), against the 0.02% aimed at; on the drawing with the new buffer, timer and
   reservoir, -0.021%. The dwell check now reads the settling itself from the doubled run: at tt, ss_cold and
   ff_hot the slowest step, the +2% step of about 0.5 V of carrier, took 6.55 us to come within 5 mV, a time
   constant of about 1.6 us, so each level was held 9.1 us, the last 2.5 us measured. Checked again at 9.1 us
   (doubled to 18.2 us, doc/dwell.rst) the crossing moved by -0.001% to -0.005%, but the step took 6.85 us
   against a reference read further out, so each level is now held 9.4 us.

First level measured before the carrier ran
   Timed from that check, the first level was cut to 2.5 us, since it came out settled from its first
   half-period. The carrier bench then found only three half-periods in the window at every corner: the legs
   rest until the clock watch releases them, and the carrier starts about 0.93 us into the run. The check
   counted the first level's settling from its first whole half-period, not from the run's start. It now counts
   from the first zero crossing, and the first level is 3.75 us.

Clamp inside the working range (open)
   The model bench's modulator runs show the clamp drawing 4 to 14 uA from VEA with VAMP near 1.0 V, only 1% of
   rail above the set point, and at ff_hot it loads VEA at DC with VAMP at 0.82 V. In a whole-circuit trial at tt
   (the model bench's whole-circuit deck with INP and INN saved; the trial deck is not kept) the amplifier's input difference grew from 34 to
   495 uV between 1% below and 1% above the crossing, against 33 to 52 uV in the core's DC run, and the transfer
   curve flattened above the crossing (7.20 V/V there, 7.32 V/V below it). The clamp's dead zone
   therefore overlaps the top of the 0.2 to 1.2 V carrier range. The loop model then read about 2% above the
   transistors at every corner. With each carrier level held 9.4 us it reads 0.07 to 0.57% above them (make
   test), so most of that gap was the unsettled dwell and the clamp's share is at most the rest. carrier_high is
   met (1.179 V at tt), and the clamp is not changed yet.

Trapezoidal run stopped at ff_cold
   With trapezoidal integration and the npn13G2 units merged, the carrier bench at ff_cold (``make crossings``,
   extracted core) stopped with 'timestep too small' at 3.18 us, on the 192-unit instance of the bandgap pair.
   The same deck cut to 4.5 us ran to its end with gear on the merged netlist (83 s of analysis, 44 s of it the
   transient operating point) and with trap on the separate units (114 s); trap with xmu=0.4 stopped at 1.93 us.
   Using gear everywhere would cost about 28% more CPU on every whole-circuit run, so a trapezoidal run that
   stops so is run again with gear, and the bench prints the discarded run's CPU time.

Trap stopped in clockstop after a restart
   Run through the deck builder, three of clockstop's four runs at tt stopped with trap and 'timestep too
   small' on the 192-unit instance, at 3.6, 6.0 and 14.9 us, each after the clock restarted; the fourth ran. In the run
   that stopped at 3.6 us, cut to 8 us, the units merged eight or 24 at a time, or the 192 left separate and the
   rest merged, stopped at 6.0 us instead; with every unit separate it ran to 8 us. Trap and its gear rerun cost more than gear
   alone in three runs of four, so clockstop starts with gear (wholedeck.py --method gear).

CPU figures that were elapsed time
   The cost lines first summed ngspice's 'Total analysis time'. Two copies of one deck on one core each printed
   15.0 s against 7.5 s of CPU, so that line is elapsed time and read high on a loaded machine. The command
   benches now take each ngspice process's CPU from its own rusage; a deck's figure in doc/run_cost_table.rst is
   still the analysis time and says so.

Trimmed drift lost at -40 C
   After the MOS fingers were merged, drift_trimmed read 7,813 ppm/C in make test: its temperature sweep began
   from the state that the code sweep left, and the first points at -40 and -39 C sat with VREF at 2.29 V and
   0.99 V. A sweep outwards from 27 C started wrong at 27 C as well. The deck now resets the circuit after choosing
   the code and sets the code again; the sweep then reads 7.96 ppm/C at tt, as the untrimmed drift bench does at
   code 16, and code 20 set the same way moves VREF by 1.1%, so the code survives the reset.

Highrail longer than its settling
   highrail held the rail at 3.6 V for 15 us and read the peak from 10 us. In make test the carrier started about
   1.05 us in and was within 5 mV of its plateau by 1.8 us at tt and ss_cold (1.3 us at ff_hot), and the highest
   of OUTP, OUTN and VAMP over VDD was the same by 4.5 us as by 15 us. The run now stops at 4.5 us and reads the
   peak from 2 us; at tt every figure came out as before, at 43 s of CPU against 177 s.

Winding end below ground at rest
   Both 1.5 kOhm rest paths returned to VSS, so the stored current that left one end of the winding came back
   into the other below ground: clockstop on the extracted core held the returning end at -0.52 V for about
   0.3 us at each entry into rest (tt, plus 2%), on the legs' drain junctions. The paths now return to VAMP,
   which carries none of the stored current because it leaves through one path and returns through the other.
   The first trial kept the 4 um switches, now with their sources at VAMP: the body effect left them about
   0.3 mA, so at ss_cold with 3.6 V on SENSE the end that took the current rose to 3.07 V, over the 3.0 V rail
   (clockstop's deck, phase 1, peak ratio 1.024). At 24 um the ends sit within about 0.55 V of VAMP, the lowest
   at 0.050 V and the highest at 0.652 of the rail in the same run (0.028 V lowest at tt, plus 2%, with the
   narrow switch). At the ss_hot crossing (clockstop through ``make crossings``' target, extracted core) the
   clock watch's timeout is 0.67 us, so more current is stored before each stop: at full scale the end that
   takes it rises to 1.18 of the 3.0 V rail, and at plus 2% the carrier has not decayed to a third by a restart.
   Every CI corner and the other four crossings read at most 0.80 with the lowest end at 0.035 V or more. A
   timeout held to 0.6 us is the first remedy; the open item is in signoff/pending.

Start-up windows that could miss what they watch
   startcarrier ended its at-rest window at RGOOD's first rise, so a glitch ended it early, and judged settling
   only from whole half-periods after RGOOD's rise, which skipped the carrier's opening half-period. The window
   now runs to REST's last release and the opening half-period is judged with the rest. Below about 0.6 V REST
   is not yet driven high (0.09 V on a 0.5 V rail at tt), so its first fall through 30% of the rail is an
   artefact of the ramp; the bench takes the last. No figure but rgood_rises is printed unless RGOOD rose
   exactly once.

Highrail passed a dead carrier
   highrail started from the operating point at 3.6 V and judged only maxima, so a carrier that never started
   passed it. It now ramps the rail and SENSE from 0 to 3.6 V in 1 us with CLK running, and high_rail_peak
   needs at least 1.2 V. At ss_cold REST is released 16.4 us in and the carrier is within 2 mV of its plateau
   (1.251 V) 1.6 us later, so the run stops at 20.5 us and reads the peak over its last 2.5 us. At ff_hot it
   reads 1.364 V and 0.462 of the rail, as the run from the operating point did (170 s of CPU).

Fault builds collided in the kit's PCell library
   With two planted faults that rebuild the drawing, ``make test`` ran both builds at once, and one stopped on
   importing the kit's PCell library: it writes preprocessed modules under fixed names in the temporary folder
   and deletes them, so the other build's file was gone. layout/ovem_core.py now imports it with a temporary
   folder of its own. Three drawings started together then all finished, and the extracted netlist came out
   byte-identical; the whole of ``make test`` was not rerun after this change.

Operating points from the transient fallback
   When the direct step, gmin stepping and source stepping all fail, ngspice runs a transient from zero, 10 us in
   100 ns steps by default, and takes its end as the operating point. It says so only in a note ('Transient op
   started') and exits 0, so a deck reads the unsettled circuit as solved. Forced at code 16 in trim_curve's
   circuit (``optran 0 0 0 100n 10u 0``, extracted core), the 10 us transient leaves VREF at 1.0325 V against the
   solved 1.0332 V at tt and at 1.0333 V against 1.0351 V at ss_cold (0.17% short), with the timer at 1.97 and
   1.05 V and RGOOD low. After 40 us both have settled with RGOOD high. A VREF at code 16 left short in this way
   explains trim_curve's range, which is read against code 16, coming out 0.2% short at ss_cold with the default
   fallback, and the timer at 2 V is the state of the two spread samples with RGOOD low. In the last ``make
   test`` the fallback also carried drift_trimmed's code sweep at tt. Run at ss_cold, the same deck's temperature
   sweep fell back at its first point (-40 C) and read 10.37 ppm/C against 9.74 ppm/C when solved, with VREF about
   1 mV low over the whole sweep.

   Every deck whose figures rest on an operating point (startup, core_startup, mismatch, trim_mismatch,
   loop_gain, refbuf_loop, psrr, noise, linesens, closed_gain, drift, drift_trimmed, trim_curve, modulator) now
   turns the fallback off with a zero step (``optran 1 1 1 0 1u 0``) and sets ``strict_errorhandling``, so ngspice
   exits at a failed analysis and prints no figure after it. Without the second, drift_trimmed at tt still printed
   code 0 and 150.9 ppm/C after its failed sweep. The model bench's block runs refuse a log that shows the note.
   The whole-circuit command benches keep their 40 us fallback (Operating point of the whole circuit at the
   corners). Where an operating point converges nothing changes, since the fallback runs only after every
   stepping method has failed. Run at tt, ss_cold and ff_hot on the extracted core, every deck solved its
   operating points except the two below, each printed the figures of the last ``make test`` where that run had
   them, and all 30 spread samples read the same VREF as there and RGOOD high, with no fallback in any log.

Operating points on the redrawn reference-good stage
   In the first clean make test after the reference-good output stage and the rest paths changed, with the
   fallback off, three operating points failed: psrr at tt, linesens at ff_hot and mismatch sample 23. In each
   the direct newton step, gmin stepping and source stepping all failed, with singular-matrix warnings on the
   nodes between the Rf chain's rppd segments. Skipping the direct step, as trim_curve does, solved all three
   (linesens at ff_hot 1.57094 mV/V, as before; psrr at tt 47.6 dB), so the operating-point decks now start
   with gmin stepping. The two temperature and rail sweeps keep the direct step: railsweep with its larger
   iteration limits, and drift because without it the planted PTAT fault's copy failed its operating point
   part-way up the temperature sweep, which left the fault uncaught (``make test``); with it that copy reads
   1197 ppm/C at tt and the fault is caught.

Trim code 0 without the transient fallback
   With the fallback off, the operating point at code 0 failed at tt in drift_trimmed and trim_curve: dynamic
   gmin stepping lost a pivot, and true gmin and source stepping failed after it. In trim_curve, skipping the
   direct step (``optran 0 1 1 0 1u 0``, as the modulator bench's ``noopiter``) reaches code 0 by dynamic gmin
   stepping. Every code then reads within 1e-7 of the runs with the direct step at ss_cold and ff_hot, and within
   3e-9 of the old deck's 300 us fallback at tt, in about half the CPU time at ss_cold. drift_trimmed's DC sweep
   failed at code 0 even without the direct step, so its code source now counts from 16 as the index rises: the
   sweep starts from the solved code 16 and carries it through 31 and round from 0 to 15. It keeps code 16 and
   7.96 ppm/C at tt, and reads code 14 and 9.74 ppm/C at ss_cold and code 17 and 7.52 ppm/C at ff_hot, where the
   old deck read the same. At ss_cold its highest VREF, 1.03182 V at 21 C, lies 0.04 mV under trim_curve's solved
   operating point at code 14 and 27 C, while the old run's highest was 1.03080 V.
