Design review
=============

Before design work, the plan went through a design review that worked concrete cases through it (headroom, range,
stability and start-up at the worst corner, noise, linearity and the trim range) and kept only faults shown by a
failing case. The plan was then fixed. The table keeps each finding, its severity, the fix and the test or run that
covers it. A run that is not in place yet is named in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A standard pMOS inverter at 1.71 V and 0 C on ss has about 0.1 V of overdrive, so gm spans 0.4 to 2.0 of
       typical over the corners and the 6-bit word leaves the wide edge between 249 and 331 MHz.
     - blocks cutoff rows
     - The gmtune loop sets the inverter rail ``vddf`` so that a replica's gm tracks 1/R of a res_high_po reference.
       The Nauta inverters use nfet_01v8_lvt and pfet_01v8_lvt.
     - ``trim`` (cutoff rows) at every corner, ``startup`` (tune_startup), ``tune_loop`` (tune_stability), the
       crossings run outside CI.
   * - 2
     - Once the shared word has set the biquads, the passive pole sits at 1/(R gm) of nominal and the ripple reaches
       1.3 to 4.6 dB.
     - blocks ripple rows
     - gm tracks 1/R, so all five poles move with R C. The RC node has its own capbank on the shared word, and the
       50 ohm source and the bypass gate are taken out of the first resistor segment.
     - ``trim`` (ripple rows) at every corner, the crossing of passives against transistors.
   * - 3
     - n1 carries nine drains per side. With the inverters' intrinsic gain moving from 29 to 10 over the corners,
       Q of biquad 2 spans 3.4 to 5.5 and n1 goes negative.
     - blocks ripple and node_conductance
     - The tuned rail holds gm/ID nearly constant. Allocation of 1.5% for each Q, 2% for the passive pole and 0.5%
       for w0, which stack to 0.86 dB.
     - ``node_conductance`` at every corner, ``trim`` (ripple rows), the model's Q at every corner.
   * - 4
     - The nearest word can leave every pole half a step low, which alone gives 0.73 dB of ripple at the low end of
       the array.
     - likely misses ripple
     - The best word is the one whose -3 dB edge is nearest at or above its target.
     - ``docalf.measure.best_word`` with pytest cases on edges given in both orders, used by ``trim``, ``noise`` and
       ``im3``.
   * - 5
     - Biquad 1's noise passes biquad 2's Q = 4.5 peak, and the control inverters were left out of the budget
       (390 to 580 uVrms at typical).
     - likely misses noise
     - Biquad 1 at 3 pF with gm doubled, control inverters no larger than the common-mode loop needs.
     - ``noise`` at every corner, noise_stretch printed.
   * - 6
     - A 3.38 mS inverter on a standard pMOS with \|Vt\| = 0.85 V needs Wp near 450 um, which puts 4.3 pF on n1 of
       biquad 2, and weak inversion gives -22 to -31 dBc of IM3.
     - blocks cutoff, likely misses im3
     - Low-VT inverters under the tuned rail, lengths from the gm/ID tables, every node's C budgeted with the cells'
       own capacitance.
     - ``im3`` at every corner, the block benches that give the model each node's C.
   * - 7
     - Without mismatch or a differential input, biquad 2 starts from numerical noise, so a latch needs about 5 us
       to show and reads as clean.
     - blocks the start-up requirement
     - After the supply ramp the bench applies a differential step of twice full scale, in both modes, and reads
       the last 200 ns.
     - ``startup`` (startup row).
   * - 8
     - A common-mode latch runs to a rail without ringing, so ring_pct reads low.
     - degrades margin
     - Control inverters of at least 0.35 of the main inverter. A node whose common mode does not move, or sits more
       than 300 mV from vcm, gives no value.
     - ``cm_step`` (cm_step row).
   * - 9
     - An off half keeps its overlap and junction capacitance but loses its channel capacitance, so n1 and n2 of
       biquad 2 and the RC node change by different amounts in narrow mode (0.8 dB of ripple).
     - likely misses ripple_narrow
     - Each node's C is measured in both modes, every node carries the same mix of cell loads, and the model takes
       the capacitance of each mode.
     - ``trim`` (ripple_narrow, cutoff_narrow), the model's per-mode capacitance.
   * - 10
     - The crossings left out fast and hot at low supply, and ff at 0 C and 1.89 V needed words up to 74.
     - likely misses cutoff at the crossings
     - Crossings are ss at 85 C and 1.71 V, ff at 0 C and 1.89 V, ff at 85 C and 1.71 V, and passives against
       transistors both ways. The array spans C(0) = 0.60 to C(63) = 1.39 of C(32).
     - Each block's shortest bench once at every crossing, recorded in ``doc/crossings.md``.
   * - 11
     - A pull-down that conducts while its bit is off ties both plates to ground, so the bit still adds its
       capacitance.
     - degrades margin
     - The series switch and both pull-downs of a bit share the bit's gate, so an off bit floats.
     - The capbank's capacitance against the word in both directions of each bit, from the block bench that feeds
       the model.


Second round
------------

After the first circuit had been simulated at the three corners, at four crossing corners and on eight fixed-seed
mismatch samples, the revised plan (budgets, Q over corners, the gm loop, the V2I load and the layout) was read again
in the same way. These are the findings of that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - A resistance r in series with a node's capacitance adds (w0 C)^2 r of conductance, 0.97% of gm per ohm at
       biquad 2's 5.75 pF nodes (0.34% at 2 pF), so about 1 ohm of straps and vias per side lowers Q by about 8%,
       and a capacitance-only extraction cannot see it.
     - likely misses ripple
     - The drawn capacitor paths of n1 and n2 are kept under 0.035 ohm per side (0.1 ohm at 2 pF, scaled with the
       node) by wide straps, met5 plates over the arrays and many vias. The layout script computes the figure from
       the drawn geometry, each term weighted by the share of the node it carries. The MOS capacitors' gates are
       contacted at both ends of every finger; their poly is not in the figure.
     - The layout script's report, held by ``tests/test_layout.py``, and the ripple rows of the whole run, which
       simulate biquad 2 from its C-only extraction.
   * - 13
     - A fixed Q-enhancement ratio cannot follow the drains' output conductance. The first circuit confirmed it:
       biquad 2's Q fell to 3.69 at fast_hot and the ripple reached 1.68 dB.
     - blocks ripple rows
     - No second replica loop, because a DC measurement of a few percent of gm against gm-sized offsets needs a
       replica about 36 times a node. Long-L control inverters and gm2, and damping that drifts against the drains,
       sized at seven conditions (see the trade study below).
     - ``trim`` at every corner with each section's fitted Q printed (q1_wide, q2_wide and the narrow ones); the
       crossings run (``make crossings``).
   * - 14
     - Slow transistors with passives low at 1.71 V need a third more gm than slow_cold, so the 1.5 V rail limit
       was budgeted at the wrong corner. The first circuit held there at exactly 1.50 V.
     - degrades margin
     - The rail limit applies at that crossing, at 0 and 85 C, for the present sizes.
     - ``startup`` and ``trim`` at the two ss crossings, in ``doc/crossings.md``.
   * - 15
     - The V2I load was benched as a MIM that tracks n1's MIM over the capacitor corners, and 20 fF of load
       difference moves w0 of biquad 2 by 0.5%.
     - likely misses ripple
     - Every testbench loads each output with an nfet_01v8 gate of 250 fF at vcm, n1 of biquad 2 carries an
       identical gate, and the load's tolerance is 10%.
     - Every testbench's load; ripple at 225 and 275 fF from ``make v2i-load``.
   * - 16
     - The gm loop's mismatch moves the biquads against the passive pole. On eight seeds vddf spread from 1.277 to
       1.331 V and the edge at word 32 from 261.6 to 301.9 MHz, and the ripple reached 1.58 dB.
     - blocks ripple under mismatch
     - A replica of many unit fingers driven well past 57 mV and a large error-amplifier pair, for a gm·R error of
       1.5% at 3 sigma.
     - ripple_wide_mismatch and ripple_narrow_mismatch (10 samples at tt); the 30-sample loop error run
       (``make tune-mismatch``, in ``doc/mismatch.md``).
   * - 17
     - The revised allocations (passive pole 2%, Q1 3%, Q2 2%, w0 0.5%) stacked to 1.02 dB, and the wire term added
       0.46% of Q2.
     - likely misses ripple
     - Q1 back to 2%, and the wire budget of 0.1 ohm inside the Q allocation, which stack to 0.95 dB.
     - The ripple rows; the error budget from the model (not built yet, listed in ``signoff/pending``).
   * - 18
     - A V2I load from 200 to 300 fF on n2 alone moves w0 of biquad 2 by 1.25% at word 32 and 1.5% at word 19, where
       300 fF gives 0.92 dB of ripple by itself.
     - likely misses ripple
     - As 15, with a tolerance of 10% and the identical gate on n1.
     - As 15.
   * - 19
     - The DAC's 50 ohm per side does not track res_high_po and moves the passive pole by +0.62% and -0.77% at
       slow_cold and fast_hot, so with the loop at 1.5% the pole is 2.27% off.
     - likely misses ripple
     - The DAC's resistance is a res_high_po on the same die in every testbench, and the loop is held to 1.5% at
       3 sigma.
     - The ripple rows; the 30-sample loop error run.
   * - 20
     - The common-mode loop needs about 28 control units on top of the 36 drains of gm1, gm3 and gm4, which still
       drift by 4.7% of gm, and the two ff crossings share a rail within 10 mV yet differ by 4.9% of gm, so a
       compensating element sized at three corners gets its temperature slope wrong. Two real poles with positive
       feedback give real roots, so the claim that a loop gain above 0.6 rings was wrong.
     - blocks ripple_wide
     - Long-L control inverters and gm2, the compensating element sized at all seven conditions with at most 0.44%
       of gm left at each, C(63) at 1.41 of C(32), and the common-mode overshoot traced to its real poles. C(63)
       is now 1.30 of C(32), because every array carries biquad 2's drawn wiring as fixed capacitance
       (``signoff/pending``), and the overshoot was the rail's, mended by a rail amplifier in the gm loop.
     - ``trim`` at the corners and crossings with each section's Q; ``cm_step``.
   * - 21
     - gm falls about 0.25% per mV of lost overdrive and the loop regulates at gmtune, so a 6 ohm met1 rail inside
       biquad 2 and as much on vss cost 1.5% of gm with DRC, LVS and the extracted rows all clean.
     - likely misses ripple on silicon
     - At most 1 mV on vddf and on vss inside biquad 2 at wide-mode current, from the drawn straps, and an estimated
       resistance on the top-level vddf route.
     - The layout script's report, held by ``tests/test_layout.py``; ``rwvddf1`` and ``rwvddf2`` in the top level.

Third round
-----------

The drawn design (netlists, benches and the layout script) was read again with short single-threaded runs, and the
kit's resistor statistics and a second draw of the mismatch samples were checked against it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - 0.18 of gm of biquad 2's damping is n+ diffusion, while gm tracks res_high_po. The kit draws the two sheets
       on independent variables (corners of +-10% and +14/-15%), and signoff's res corner moves them together, so
       no corner shows the mixed case. With the layers at opposite corners at tt, Q2 reads 3.96 and 5.90 and the
       ripple reaches 1.44 and 2.36 dB.
     - blocks ripple on silicon
     - Not fixed. Damping on res_high_po alone holds both mixed cases by construction but drops Q2 to 4.08 at
       fast_hot (1.43 dB), and half the diffusion fails both ways, because no element of the kit follows the
       drains' drift (Q of the biquads over the corners, below). The diffusion stays and the case stays open in
       ``signoff/pending``.
     - ``make mixed-resistors`` (design copies with the diffusion lengths scaled, since ``--at`` cannot override
       the kit's sheet), recorded in ``doc/crossings.md``.
   * - 23
     - The mismatch ripple rows pass on one draw and fail on another (1.375 dB wide and 2.05 dB narrow), because
       Q2 spreads by 2.8 to 4.5% (wide) and 4.0 to 7.4% (narrow) at one sigma.
     - blocks ripple under mismatch
     - The spread was split by device group: the control inverters of gm1, gm3 and gm4 carry about 90% of its
       variance. Biquad 2 is scaled by 1.8 (cells, arrays, damping and switches) within the 19 mW budget, and the
       RC pole, biquad 1 and Q2 are placed on the corners and on two draws. Both rows now hold on the
       configuration's draw, and on the second draw the wide row holds while the narrow one reaches 1.45 dB. The
       measured bound shows that 2% and 2.8% need about three times the control gate area on top, which the trim
       range cannot hold, so the second draw's narrow case stays open with that bound.
     - ``trim`` with its 10 samples in CI, and a second draw (``--seed 7``) and the group split in
       ``doc/mismatch.md``.
   * - 24
     - The offset bench holds one filter a mode, so the two rows read different devices. Over its 60 draws the
       wide sigma is 5.20 mV, 15.6 mV at 3 sigma, while the wide row passes at 13.5 mV.
     - hides a miss
     - The offset bench holds one filter and reads both modes in one transient. Moving biquad 1's gm2 damping to
       res_high_po was tried and not kept: gm2 is also n1's common-mode load, and the 8 units that the
       common-mode step needs keep most of its offset (design failure log, offset attempts 4 to 8).
     - The offset rows in CI; a second draw of 30 samples (``--seed 7``) and each cell's part on one draw in
       ``doc/mismatch.md``. The narrow row stays in ``signoff/pending`` with the measured bound.
   * - 25
     - The narrow-mode bits replace MOS gate capacitance (+-16% over the corners) with MIM (-13/+14%), and the RC
       pole's MOS load sits on vdd, so each pole moves about 2% against the others at the extremes in narrow mode.
     - degrades the pole placement
     - Every narrow-mode bit is a low-VT gate with source and drain on en, which forms a channel only in narrow
       mode, and the RC node has one too in place of most of its longer narrow segment. The RC pole's MOS load
       sits on vddf.
     - Section fits of ``trim`` at the three corners and the four crossings in both modes (``make crossings``).
   * - 26
     - n2 of biquad 2 keeps 8.0 uS (0.3% of gm) at slow_cold in narrow mode, and its mismatch spreads it by up to
       33 uS at one sigma: on 10 samples at slow_cold, n2 of either biquad goes negative in 7.
     - may turn a node negative on a die
     - gm3 of each biquad gives up some cross-coupling and gm4 takes it, which moves net conductance from n1 to n2
       at the same Q: 0.022 of gm in biquad 1 and 0.014 of gm in biquad 2, about 3 sigma.
     - ``node_conductance`` at every corner, and 10 samples at slow_cold recorded in ``doc/mismatch.md``.

Fourth round
------------

The netlists, benches and layout script were read again after the Q and offset work, with short single-threaded
runs, a design copy with biquad 1's damping moved to n2 on three draws of 30 samples, and a DC run of the V2I gate
replica's channel.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 27
     - The offset bound leaves out where the damping sits. With the damping on n1 a cell's offset current reaches
       the output at weight 1 if it lands on n1 and at G1/gm if it lands on n2, so biquad 1's gm2 and gm3 pass at 1
       and 0.83 and carry 10.9 of the 33.6 mV² of narrow-mode variance. A design copy with biquad 1's damping on n2
       gave 15.7, 17.1 and 17.6 mV at 3 sigma on three draws against 15.2, 19.2 and 20.9 mV as built.
     - the narrow offset row is not yet shown out of reach
     - Not fixed in this round. Biquad 1's damping moves to its output node, with n1 kept positive by less
       cross-coupling in gm1 and gm4 and the power left under 20 mW spent on biquad 1 (revision 4 of the plan).
     - The offset rows in CI, with offset_narrow and its bound in ``signoff/pending`` until that work is done.
   * - 28
     - The kit's models are quasi-static, so a MOS gate used as a capacitor shows no channel loss in any
       simulation. The V2I gate replica on biquad 2's n1 (nfet_01v8 W 5 L 7.4, 47.7 kohm of channel) would lose
       130 to 145 uS at 268.7 MHz as a distributed line against 2.0 mS of damping, about 6% of Q2 on silicon, and
       every testbench loaded the output with the same gate. The L 2 narrow-mode gates lost about 2.6% of the
       narrow-mode damping.
     - hides a loss on the Q2 nodes
     - The V2I gate replica and every testbench's V2I load are nfet_01v8 W 200 L 0.15 on 20 fingers (250 fF at
       vcm), the narrow-mode gates are 0.5 um long with the fixed MIM less their larger wide-mode rest, the RC
       pole's pMOS load is 0.35 um long, and every MOS load is drawn on 10 um fingers. No MOS capacitor on a
       signal node is longer than 0.5 um, and every one loses under 0.4% of its node's damping at the band edge.
     - ``make moscaps`` writes the table in ``doc/mos_capacitors.md`` (every device at the three corners, and a
       segmented-channel check); the ripple rows at the corners in CI and at the crossings.
   * - 29
     - Both mismatch ripple rows held on the configuration's draw only: a draw that the project had not seen read
       1.153 dB (wide, 2 of 10 over 1.0 dB) and 1.128 dB (narrow, 5 of 10), and the placement of the RC pole,
       biquad 1 and Q2 had been chosen on the two draws that judge the rows.
     - yield at tt about one half
     - The RC pole and biquad 1 are placed again on a draw that judges nothing (``--seed 11``, the placement draw)
       and the corners, each corner at its worst edge within one word step: the RC pole 3% higher, Q1 2% (wide)
       and 4% (narrow) lower and biquad 1 0.75% lower in narrow mode. The merged extraction lists biquad 2's
       devices in the order of their nets, so a redraw keeps the draws. README and datasheet give each mismatch
       row on the configuration's draw and on the second draw (``--seed 7``), with the samples over the limit. The
       narrow row misses on both draws (one sample of 10 each), and the wide row on the second draw; both stay in
       ``signoff/pending``.
     - ``trim`` with its 10 samples in CI; the second and placement draws in ``doc/mismatch.md`` (Ripple on three
       draws).
   * - 30
     - The top level estimated the vddf spine but not the vss return, and the layout report used the tt current.
       A vss spine like the vddf one drops about 2.1 mV at biquad 2 and 1.3 mV at biquad 1, about -0.65% of biquad
       2's gm, which the gm loop does not see. The node-path limit of 0.1 ohm had been set for a
       2 pF node, and biquad 2's node is now about 5.75 pF.
     - shifts w0 of biquad 2 against biquad 1
     - A vss return estimate drawn like the vddf spine in the top level (and in ``tune_loop``), the layout report
       at fast_hot cell currents on both rails, and the node-path limit scaled with the node's capacitance, to
       0.035 ohm.
     - ``python3 layout/biquad2.py --report``, held by ``tests/test_layout.py``; the ripple rows in CI.
   * - 31
     - With the DAC's common mode following vcm, a 50 mV input step dips vddf 10 mV, and biquad 1's n1 overshoots
       20% at slow_cold.
     - blocks cm_step
     - Rail loop at 60 MHz, decoupling 1.8 pF.
     - ``cm_step``; ``tune_loop`` (rail_stability).
   * - 32
     - A word held over 0 to 85 C misses ripple or cutoff, and the rule's word can exceed 1.0 dB when hot.
     - misleads the user
     - Word follows temperature, next lower word past 1.0 dB.
     - Datasheet, operating conditions.

Unit inverter
-------------

The Nauta inverters and the gmtune replicas are built from one unit: nfet_01v8_lvt W = 2 um, L = 0.35 um and
pfet_01v8_lvt W = 4 um, L = 0.5 um. The table gives its trip point on the rail at which its gm meets the loop's
target at each corner (0.275 mS at tt, scaled by 1/R of res_high_po), interpolated from the project's gm/ID tables
(``make inverter``, swept at W = 5 um). These are table figures, not a closed-loop simulation.

.. list-table::
   :header-rows: 1

   * - Corner
     - vddf (V)
     - Trip (V)
     - ID (uA)
     - gm (mS)
     - gm/ID nMOS (1/V)
     - gm/ID pMOS (1/V)
     - Overdrive nMOS (mV)
     - Overdrive pMOS (mV)
   * - tt
     - 1.289
     - 0.645
     - 13.0
     - 0.275
     - 13.7
     - 7.4
     - 109
     - 235
   * - slow_cold
     - 1.402
     - 0.666
     - 9.9
     - 0.245
     - 15.6
     - 9.1
     - 80
     - 171
   * - fast_hot
     - 1.175
     - 0.630
     - 19.4
     - 0.312
     - 10.7
     - 5.4
     - 168
     - 359

The nMOS carries most of the gm (its gm/ID is about twice the pMOS's), and both devices keep at least 80 mV of
overdrive at slow_cold, so the inverter stays out of weak inversion at every corner. The pMOS overdrive at fast_hot
is large, which costs gm/ID but not headroom, since the rail is lowest there.

Q of the biquads over the corners
---------------------------------

Biquad 2 is damped by only 22% of gm, so every conductance on its nodes that drifts with the corners moves its Q.
On the first circuit the trim search set every w0 correctly but Q fell from 4.57 at tt to 3.69 at fast_hot. We
looked at the drains first, then at elements that could cancel their drift, and at what each choice does to the
common-mode loop. The figures come from two places, named in each table:

- the unit inverter's table (``python3 -m docalf.gmid inverter`` after ``make gmid``), which is interpolated from
  the gm/ID sweeps,
- block benches of the schematic under ``build/`` (not kept in the project): one cell or one element between two
  nodes held at vcm, with vddf and vcm from gmtune, and biquad 1 driving biquad 2 with the V2I gate on its output,
  fitted for f0 and Q at the word that puts biquad 2 near 270 MHz at each condition.

Drains on the nodes
~~~~~~~~~~~~~~~~~~~

After impedance scaling (20 units per cell) n1 of biquad 2 carries the drains of gm1 and gm4 (20 main and 15.3
control units each) and of gm2, about 72 units, and n2 carries gm3's 35 units. The unit's intrinsic gain sets what
they add:

.. list-table::
   :header-rows: 1

   * - Condition
     - gm/gds, table
     - gm/gds, block bench
     - net output conductance of one cell (% of its gm)
     - damping that holds Q2, first circuit (change in % of gm)
   * - tt
     - 37.2
     - 37.3
     - 1.06
     - 0
   * - slow_cold
     - 40.6
     - 40.8
     - 0.54
     - +1.8
   * - fast_hot
     - 28.1
     - 27.2
     - 2.70
     - -5.4
   * - ss_cold_low
     - 40.0
     - 40.3
     - 0.63
     - +1.4
   * - ss_hot_low
     - 35.9
     - 35.9
     - 1.18
     - +0.1
   * - ff_hot_lowv
     - 28.1
     - 27.2
     - 2.70
     - -5.3
   * - ff_cold_high
     - 36.1
     - 36.0
     - 1.29
     - -0.9

The net output conductance includes each cell's diode less its cross-coupled pair, with the inputs held. Three cells
sit on the two nodes, so the drains alone move the damping by +4.9% of gm at fast_hot. The last column is
1/Q(tt) - 1/Q at each condition for the first circuit, which is what a compensating element would have to supply.
It follows the drains at the two fast and hot conditions and departs from them elsewhere by up to 1.5% of gm.

Candidate elements
~~~~~~~~~~~~~~~~~~

Each element's conductance as a fraction of the unit's gm, against its tt value (block bench, %):

.. list-table::
   :header-rows: 1

   * - Element
     - slow_cold
     - fast_hot
     - ss_cold_low
     - ss_hot_low
     - ff_hot_lowv
     - ff_cold_high
   * - n+ diffusion resistor (res_generic_nd, W 1 um)
     - +13.7
     - -16.7
     - +4.1
     - -5.1
     - -16.6
     - -0.6
   * - long inverter (L 1 um, n and p), gm
     - +7.1
     - -5.3
     - +2.4
     - -0.9
     - -5.3
     - -0.7
   * - low-VT nMOS triode, gate on vddf
     - +89
     - -48
     - +100
     - +20
     - -48
     - -48
   * - low-VT pMOS triode, gate on vss
     - -80
     - +126
     - -78
     - +13
     - +126
     - +36
   * - standard-VT inverter, gm
     - -14
     - +45
     - +16
     - +73
     - +45
     - -37
   * - standard-VT nMOS with the low-VT pMOS, gm
     - -0.8
     - +10.7
     - +8.0
     - +23.4
     - +10.5
     - -13.5
   * - res_generic_po
     - -5.9
     - -0.2
     - -6.9
     - -11.4
     - -0.1
     - +5.5

No element has the drains' shape, which rises only where fast transistors meet heat. The n+ diffusion resistor comes
closest: its temperature coefficient is larger than that of the res_high_po that gm tracks, so as damping it falls
against gm at the hot corners. It also rises at slow_cold, where the drains fall less, and a linear programme over
the seven conditions (both modes, Q set at tt between the extremes) gives a least residual of 1.1% of gm with 0.18
of gm in diffusion, against 3.8% with none. A triode gated by vddf follows the rail and overshoots the slow
conditions by a factor of five. The standard-VT inverters follow temperature, not the fast corner.

The long inverters were meant for the control inverters, as the plan proposed. A control unit of nMOS W 2.6 L 0.5
and pMOS W 7.2 L 0.7 gives 1.06 of the short unit's gm and an intrinsic gain of 54 (tt) and 43 (fast_hot) against
37 and 27, which halves the drift of the control drains. It costs 2.35 times the gate area, and on n1 of biquad 2
the cells alone then reached 0.66 of C(32), above the 0.60 that the array's range needs, so the control inverters
stay on the short unit. gm2 of biquad 2 uses the long unit (``nauta_long``), where it is 0.02 of gm. Biquad 1's
gm2 stays on the short unit, because the long unit trips 5 to 15 mV lower, and at 0.6 of gm it pulled the node
common modes far enough from gm1's and gm4's inputs to cost 0.3 dB of DC gain in each biquad.

Common-mode loop
~~~~~~~~~~~~~~~~

The common-mode loop round a biquad is (gm/g_cm1)(gm/g_cm2). With the rail and vcm held (block bench), one cell's
common-mode transconductance is 0.98 of its differential gm and its common-mode output conductance 0.82, at every
condition within 1%. Biquad 2 then has a loop gain of 0.70 at tt (0.68 to 0.71 over the seven conditions) and
biquad 1, whose gm2 adds 0.60 of gm in control inverters to n1, 0.52. The diffusion damping is floating between p
and n, so it adds no common-mode conductance and leaves these figures as they are. Long control inverters would have
left them within 2%, since their gm tracks the unit's.

Choice and result
~~~~~~~~~~~~~~~~~

Both biquads take 0.18 (biquad 2) and 0.21 (biquad 1) of gm as n+ diffusion between n1p and n1n, half of it switched
off in narrow mode, and gm2 supplies the rest. Q2 over the seven conditions at the fitted words (block bench, wide):

.. list-table::
   :header-rows: 1

   * - Design
     - Q2 at tt
     - Q2 range against tt
   * - First circuit
     - 4.57
     - -19.7% to +9.1%
   * - Diffusion damping, 4 um path switch
     - 4.87
     - -11.2% to +14.4%
   * - Diffusion damping, 40 um path switch (chosen, before gm2 raised Q2 at tt)
     - 4.81
     - -9.9% to +4.3%
   * - Twice the diffusion damping, more cross-coupled gm2
     - 5.32
     - -13.9% to +32.5%
   * - 0.27 of gm in diffusion and a standard-VT diode
     - 5.05
     - -9.0% to +19.8%
   * - Final netlist (chosen design with gm2 raising Q2 at tt)
     - 4.88
     - -9.4% to +4.7%

The residual is 1.7% of gm in 1/Q against the 0.44% allowed, so the 2% Q allocation is not met at the crossings.
Q1 of the final netlist stays within -2.2% and +1.4% of its tt value over the seven conditions. Against design,
Q2 reads 4.43 at both fast and hot conditions and 5.03 and 5.11 at the two slow crossings with passives low.
gm2 of biquad 2 then set Q2 7% above design at tt, so that fast_hot, 9% below tt, keeps about the same distance
from the ripple limit as tt. The trim bench on the schematic (``signoff sim signoff/docalf.toml trim --corner C``,
the run without mismatch at each corner) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Q2, wide and narrow
     - Q1, wide
     - Ripple, wide and narrow (dB)
     - Word, wide and narrow
   * - tt
     - 4.87, 4.85
     - 1.196
     - 0.77, 0.86
     - 31, 31
   * - slow_cold
     - 4.66, 4.66
     - 1.169
     - 0.69, 0.72
     - 17, 16
   * - fast_hot
     - 4.42, 4.35
     - 1.176
     - 0.84, 0.84
     - 51, 52
