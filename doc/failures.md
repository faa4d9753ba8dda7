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
