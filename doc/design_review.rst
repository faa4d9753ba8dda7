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
