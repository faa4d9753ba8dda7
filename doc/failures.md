# Design failures

Each entry is a design that did not work when simulated, with its cause and the fix. Rows that stay unmet after
three recorded attempts are marked as such in `signoff/pending`.

## Unit inverter

- **Short nMOS gave an intrinsic gain of 13.** The first unit inverter used nfet_01v8_lvt at L = 0.15 um. At tt on a
  1.3 V rail its gm/gds was 13, and 8.6 at fast_hot, so the output conductance of nine drains on n1 would have been
  a quarter of gm and would have moved by half of that over the corners. Fix: L = 0.35 um for the nMOS and 0.5 um for
  the pMOS, which gives gm/gds of 37.6 at tt, 41 at slow_cold and 26.6 at fast_hot.

## RC pole

- **Pole 10% low and trim range too narrow.** With the capbank sized from the MIM area alone (unit 12.5 um2, fixed
  237 um2), the wide pole sat at 86.4 MHz on word 32 and C(0)/C(32) was 0.71 against 0.60. The off bits' switch
  junctions and the bypass gate's junctions added about 0.8 pF per side. Fix: unit 14.8 um2 and fixed 143 um2,
  which gives 94.8 MHz with C(0)/C(32) = 0.61 and C(63)/C(32) = 1.38 (rcpole alone at tt with a 165 fF gate load).
- **Narrow pole above half the wide one.** The second resistor segment, sized as 832 ohm plus the gate's on
  resistance, left the narrow pole at 0.517 of the wide one. Fix: the segment was lengthened to 7.43 um (989 ohm),
  for a ratio of 0.505.

## Nauta cell and biquads

- **Cells tripped below the replica.** Main inverters drawn as single wide devices tripped 13 to 30 mV below the
  gmtune replica, because the kit's models are binned by finger width. Fix: every inverter is drawn as fingers of the
  unit's own width.
- **Biquad 2's Q at 6.07 in wide mode and 5.38 in narrow mode.** Cgd feed-forward puts about Cgd/C of excess phase on
  each integrator (2.9% of a radian in wide mode), and half B's Cgd vanishes in narrow mode, so the lag differs
  between modes. Fix: gm2 sized with the lag included, plus a res_high_po of about 29 kohm across n1 through an nMOS
  gated by en, which adds 70 uS in wide mode only.
- **Narrow w0 about 8% high.** n1 lost 7.5% and n2 4.8% of their capacitance in narrow mode as half B's channel
  capacitance vanished. Fix: a MIM bit on each node gated by en_b, on in narrow mode only.
- **Dummy gate loads on n2 cost a cell's current.** A gate-only dummy cell on n2, meant to give n1 and n2 the same
  mix of loads, took biquad 2's n2 over its capacitance budget. Fix: C1 = C2 is kept by fixed MIM and the narrow-mode
  bits instead.
- **Biquad 1's narrow w0 0.9% high against wide.** The Miller load of biquad 2's input changes with the mode. Fix: a
  larger narrow-mode bit on biquad 1's n2.
- **ngspice refused repeated subcircuits with .param lines.** The sign-off netlist brings nauta and capbank in once for
  every cell that uses them, and a subcircuit holding .param lines then fails with a parameter count mismatch. Fix:
  sizes are written inline, with no .param lines inside subcircuits.
- **Q 4% low in the whole filter.** Alone, each biquad met its Q. In the filter at tt, word 32, fits of each section
  gave Q = 1.127 and 4.372 (wide) and 1.117 and 4.337 (narrow), and the wide ripple was 0.99 dB. The tuned rail sits
  at 1.309 V rather than the 1.3 V source used for the biquads alone. Fix: gm2 of biquad 1 from 5 to 4.75 units per
  half and of biquad 2 from 1.2 to 1.14, which gave Q = 1.179 and 4.563 (wide), 1.169 and 4.526 (narrow).
- **RC pole 2% low against the biquads.** In the filter, the RC pole sat at 94.5 MHz while the biquads sat 0.5% high.
  Fix: fixed MIM of the RC capbank from 143 to 128 um2. The trim search at tt then gave 0.71 dB of ripple in wide mode
  and 0.54 dB in narrow mode.

- **Q 3 to 5% high after the vcm diode moved.** Once gmtune's vcm diode was drawn as unit fingers, vcm rose by
  13 mV, and the input common mode of every cell moved with it. Section fits at tt gave Q = 1.211 and 4.751 (wide),
  and the wide ripple at the best word rose from 0.71 to 0.97 dB. The Q of both biquads depends on the common mode,
  because the diode and cross-coupled inverters cancel each other's conductance only at equal operating points.
  Fix: gm2 of biquad 1 to 4.87 units per half and of biquad 2 to 1.19, which gave Q = 1.186 and 4.566 (wide) and a
  ripple of 0.64 dB (wide) and 0.59 dB (narrow) at tt.

## gm tuning loop

- **Zero-current latch.** Without a start-up path the pass gate floats high with vddf at 0 V and the loop never
  starts. Fix: a vddf-low detector that pulls the pass gate down until vddf passes about 0.6 V, and a 30 nA bleed that
  holds it down until the error amplifier's pair conducts.
- **Transient stopped at its first point at ss.** A bleed nFET of W 0.42 um and L 20 um gave "Timestep too small" at
  slow_cold. Fix: L 15 um.
- **2.7% loop error.** A 130 nA bleed against a squeezed tail left the amplifier unbalanced. Fix: a weak-inversion
  bias, a W 40 um input pair and a 30 nA bleed.
- **2.65% loop error at fast_hot in narrow mode.** A W 4 / L 2 mirror sat 250 mV below the pass gate. Fix: W 16 / L 2.
- **vcm 11 mV below the replica's trip point.** The vcm diode was drawn as single 16 and 32 um devices, and the models
  are binned by width. Fix: fingers of the unit's width (nf = 8).
- **50 degrees of phase margin in narrow mode at slow_cold.** With 40 pF on vddf and no gate capacitor the second
  pole came in. Fix: a 1 pF MIM from the pass gate to vdd.

## Filter-level benches

- **IM3 transient over 10 minutes a corner.** A 2 us run at a 10 ps step was too slow for CI. Fix: two cycles of 20 MHz
  recorded after 0.7 us at a 40 ps step. Steps of 10, 20 and 40 ps gave the same IM3 within 0.001 dB.
- **Function transient about 8 minutes a corner.** A 1.74 us run at a 20 ps step. Fix: 0.94 us at a 100 ps step;
  against a 50 ps step, gain moves 0.0004 dB and the image 0.2 dB.
- **A measure on a node pair found no vector.** `meas avg v(a,b)` inside `.control` failed with "no such vector".
  Fix: the difference is formed with `let` first.

- **cm_step shortened too far.** Moving the common-mode step from 1.2 to 0.7 us, to save run time, read 8.6%
  where 3.5% had been read before, because the nodes' common mode was still drifting by several mV at 0.7 us. Fix:
  the step stays at 1.2 us, and only the time step went from 50 to 100 ps, which reads the same ring within 0.01%.

## Rows missed by the first cut

These are the first recorded attempts at rows that the first cut misses. Each stays in `signoff/pending` with its
figure.

- **Ripple at fast_hot (attempt 1).** The trim search meets the cutoff at every corner (words 19, 33 and 50 in wide
  mode), so the tuned rail does its job for w0. With gm2 set at tt, the ripple is 0.64 and 0.59 dB (wide, narrow) at
  tt, 0.99 and 0.85 dB at slow_cold, and 1.68 and 1.96 dB at fast_hot. Fits of each section in the whole filter at
  fast_hot on word 50 give a biquad 2 Q of 3.69 (wide) and 3.62 (narrow) against 4.57 at tt, and a biquad 1 Q of
  1.12 against 1.19. Before the last gm2 change, the same fit gave 5.16 at slow_cold and the RC pole 3% low against
  the biquads there. Cause:
  n1 of biquad 2 carries about 44 unit inverters of drains, whose output conductance is gm/37.6 at tt, gm/41 at
  slow_cold and gm/26.6 at fast_hot, and the Q-enhancement inverters cancel a conductance that tracks gm, not gds.
  The change of about 140 uS between corners is a fifth of biquad 2's damping. Fix to try next: longer channels for a
  higher and steadier gm/gds, fewer drains on n1, or a cancellation that tracks gds.
- **Offset at tt (attempt 1).** 30 mismatch samples give mean plus and minus 3 sigma of -23.9 to 23.0 mV in wide
  mode and -25.6 to 28.7 mV in narrow mode against 15 mV (sigma near 8 and 9 mV). The low-VT pMOS has an A_VT of 10.9 mV um and the nMOS
  5.5 mV um, so a main inverter half (12/0.35 and 24/0.5) has about 2 mV of trip offset. gm1 and gm4 of each
  biquad add it directly, and the control inverters and the damping cells add more. Fix to try next: find which
  cells dominate, then give the main and control inverters of gm1 and gm4 more gate area where the capacitance
  budget allows.
- **Common-mode ringing at slow_cold (attempt 1).** After a 50 mV input common-mode step, the common mode of the
  biquad nodes overshoots by 11.9% at slow_cold (8.6% at tt, 4.9% at fast_hot) against 10%. The loop that n1 and n2 of a
  biquad form for the common mode has two real poles by itself, so the overshoot must come from the tuned rail or
  vcm answering the change of supply current. Fix to try next: look at vddf and vcm during the step, then damp
  whichever rings.
- **Common-mode ringing at slow_cold (attempt 2).** During the step, vcm dips by 11 mV and vddf by 10 mV, and both
  recover over about 200 ns, so a slow rail looked like the cause. vcm's MIM was raised from 5 to 20 pF (11.9% became
  11.6%), and, separately, vddf's from 20 to 40 pF (12.2%). Neither helps, so the overshoot belongs to the biquads'
  own common-mode path, and both capacitors were put back. Fix to try next: a common-mode model of each biquad
  (gm1 feed-forward into n1, the n1 and n2 loop through gm3 and gm4, and the control inverters' common-mode
  conductance) to find which pole and zero give the overshoot.
