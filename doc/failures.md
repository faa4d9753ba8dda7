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
- **Narrow-mode gate on the RC node too small.** The RC node loses about 13% of its capacitance in narrow mode
  (biquad 1's gm1 half B and the bypass gate's channel), which the narrow segment had made up with 10% more
  resistance. A first switched gate of W 40, L 0.5 um with the narrow segment cut to 533 ohm put the narrow pole at
  52.3 MHz against 96.7 MHz wide, 8% above half (`signoff sim signoff/docalf.toml trim --corner tt --samples 0`,
  design copy). That gate made up only 3.3% of the node. Fix: W 40, L 2 um on four fingers, about four times the
  narrow-mode capacitance, and the narrow segment sized for the remaining ratio.
- **pMOS load's channel loss above 0.5% of the damping.** The RC pole's pMOS load (pfet_01v8_lvt, W 105, L 0.5 um,
  source, drain and body on vddf) has its gate only 0.55 V below vddf at fast_hot (0.64 V at tt), near its
  threshold, so its channel reads 389 ohm end to end. Its distributed loss at 279.6 MHz is then 12.7 uS per side,
  0.59% of the node's 2.16 mS (0.53% at tt), while every other MOS capacitor stays under 0.4% (`make moscaps`,
  MOS capacitors, Results, from the model of each device alone at the schematic's operating point). Not yet fixed.
  At equal C the loss goes as L squared, so the kit's shortest low-VT pMOS length of 0.35 um would bring it to
  about 0.29%.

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

- **Long-L control inverters overfilled n1.** Control inverters of nMOS W 2.6 L 0.5 and pMOS W 7.2 L 0.7 raise the
  intrinsic gain from 37 to 54 at tt, but they carry 2.35 times the gate area, and n1 of biquad 2 then held
  2.4 pF with no fixed MIM, 0.66 of C(32) against the 0.60 that the array's range needs. Fix: the control inverters
  stay on the short unit, and only gm2 uses the long unit (nauta_long).
- **Neutralizing dummies did not move Q.** Half-width dummies, off at zero VGS, from each input to the output of
  the same side, meant to cancel the main inverters' Cgd, changed Q2 by 1% at tt and not at all across the
  corners. The lag that raises Q is not the Cgd feed-forward. The dummies were removed.
- **Narrow switches of the damping paths set Q at slow transistors and 1.71 V.** With a 4 um switch in the wide-only
  diffusion path and a 1 um switch in the wide-only res_high_po path, Q2 read 5.57 in wide mode and 5.02 in narrow
  mode at ss, 0 C, 1.71 V, passives low, against 4.87 and 4.80 at tt. The switches sit at vcm, so at 1.71 V on
  slow transistors their resistance is a large part of the path. Fix: 40 um and 10 um, which bring the modes
  within 1.4% at every condition.
- **Twice the diffusion damping overshot the slow crossings.** 0.36 of gm in diffusion, with the cross-coupled part
  of gm2 taking back the extra at tt, held Q2 within 6% at fast_hot but raised it by 32% at both ss crossings, where
  passives low raise the diffusion's conductance less than gm. Fix: 0.18 of gm.
- **A standard-VT diode did not help either.** 0.064 of gm in diodes with a standard-VT nMOS, plus 0.27 of gm in
  diffusion, gave Q2 from -9% to +20% against tt (wide), because the shorter diffusion path made its switch a
  larger share again. Not kept.
- **RC pole and biquad 1 left biquad 2 at slow_cold after scaling.** The trim bench read 1.34 dB of ripple at
  slow_cold, with biquad 2's w0 2.1% high against biquad 1's and the RC pole 3.2% low. The V2I gate pair and the
  cells make most of biquad 2's capacitance, whereas the RC node and biquad 1 carried more fixed MIM, which follows
  the capacitor corner alone. Fix: 0.4 pF of fixed MIM on each node of biquad 1 and most of the RC node's fixed MIM
  replaced by low-VT gate capacitance, which gave 0.72 dB at slow_cold.
- **A long-unit gm2 in biquad 1 cost 0.3 dB of DC gain in each biquad.** The long unit trips 5 to 15 mV below the
  short one, and biquad 1's gm2 carries 12 long units of diode and cross-coupled inverters a side on n1, which
  pulled the node common modes away from the trip point of gm1 and gm4. gm1 and gm4 then differed by 3.7%, the
  biquads read -0.31 and -0.32 dB at DC, and the function bench's 49.5 MHz tone fell to -1.06 dB. Fix: biquad 1's
  gm2 on the short unit, with gate loads on n1 for the capacitance it had, which gives -0.06 and -0.12 dB. Biquad
  2's gm2 keeps the long unit, because it is 0.02 of gm.
- **The RC bypass gate moved the wide pole at slow_cold.** At 67 um the gate's resistance rose by about half at ss,
  0 C, 1.71 V, and the wide RC pole sat 7% low against the narrow one. Fix: a 200 um nMOS (11 ohm at tt) with the
  segments re-trimmed.
- **n2 margin from a resistor cost biquad 1 gain.** n2 of either biquad sits within 18 uS of zero at slow_cold and
  spreads by up to 33 uS at one sigma of mismatch (Mismatch notes, Q of biquad 2 under mismatch). A first fix put
  0.022 of gm of res_high_po across biquad 1's n2 (an always-on path and a wide-only one, as on n1) and took it
  from gm2. n2 then held 126 uS (wide) and 63 uS (narrow) at slow_cold, but the loss on both nodes lowers the DC
  gain by G1 G2 / gm^2, 1.9% at biquad 1's damping of 0.85 of gm, and the 49.5 MHz tone fell from -0.65 to
  -0.81 dB at tt (`signoff sim signoff/docalf.toml function --corner tt`, design copy). Fix: gm3 of each biquad
  gives up cross-coupled inverters and gm4 takes the same amount, which moves net conductance from n1 to n2 at
  the same Q, and gm1 of biquad 1 is 1.9% larger than gm4 to hold the gain.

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
- **gm error of 5% at one sigma.** Eight fixed-seed samples at tt spread vddf from 1.277 to 1.331 V. The replica had
  two units a side driven 57 mV either side of the trip point, and a unit's trip offset is about 5 mV, so the
  offset between the sides alone gave 4.4% of gm. Fix: 32 units a side as fingers, and the reference resistors as
  16 parallel instances.
- **Larger replica left the amplifier's offset in front.** With 16 units a side and the first amplifier, vddf spread
  7.0 mV at one sigma (2.1% of gm) on 30 samples, and the loop error alone spread 1.2%. Fix: a W 320 / L 4 pair at
  20 uA and a W 64 / L 3 mirror, which leave 0.35% (design bench of gmtune alone with 600 diode-connected units on
  vddf, not kept in the project).
- **Loop out of regulation at the ss crossings.** With a load of twice the first filter's current, the W 200 um pass
  device ran out of gate drive at ss, 1.71 V and passives low. vddf stopped at 1.475 V with a loop error of -6.9%
  at 0 C (-11% with the larger replica). Fix: W 600 um, which regulates at 1.496 V with the gate at 0.47 V.
- **Mirror pole cut the phase margin to 51 degrees.** A W 200 / L 8 mirror, sized for its offset, put 27 pF on mir
  and a pole near 0.4 MHz. Fix: W 64 / L 3 at 10 uA, whose pole sits near 6 MHz.
- **Phase margin of 39 degrees at a 7 MHz crossing.** Doubling the tail and removing the mirror pole raised the loop
  gain fourfold against the 1 pF gate capacitor (narrow mode, tt). Fix: 7.4 pF from the pass gate to vdd, which
  gave 76 degrees at tt, 72 at slow_cold and 82 at fast_hot.
- **A larger drive detunes the loop over the corners.** The unit's nMOS runs in moderate inversion (overdrive 77 to
  175 mV), so its large-signal gm is not linear past about 60 mV. At 100 mV of drive the lock moves from -2.3% to
  +2.3% of gm against tt over the corners and crossings, and at 150 mV from -5.2% to +4.4% (`python3 -m docalf.gmid
  drive`), against -0.7% to +0.8% at 57 mV. The drive was kept at 57 mV.
- **Loop accuracy of 1.5% of gm at 3 sigma (attempt 1).** 16 units a side with the first amplifier gave 2.2% at one
  sigma (6.6% at 3 sigma), from a vddf spread of 7.0 mV on 30 samples at tt (design bench of gmtune alone).
- **Loop accuracy (attempt 2).** 16 units a side, the trip reference dropped and the larger amplifier gave 1.5% at
  one sigma (4.6% at 3 sigma), from a vddf spread of 4.8 mV on the same bench.
- **Loop accuracy (attempt 3).** 32 units a side gave 1.21% at one sigma and 3.6% at 3 sigma in the whole filter on
  30 samples at tt (`make tune-mismatch`, schematic, in `doc/mismatch.md`). At 57 mV of drive the target needs about
  250 units a side, about 10 mA more from vddf at tt, and a larger drive detunes the corners (entry above).
- **Rail amplifier behind a follower put 3.3% on the loop error.** The first rail amplifier took its reference from
  tune through an nMOS source follower, so tune sat a VGS above half of vddf. At slow_cold the error amplifier's
  standard pMOS mirror sits at 0.54 V and tune sat at 1.35 V, and the difference put 3.8 mV of systematic offset on
  the amplifier, -3.3% of loop error (operating point of gmtune with the filter on vddf, design bench). Fix: tune
  drives the rail amplifier directly against half of vddf, which keeps tune within 0.23 V of mir at the three corners
  and the four crossings.
- **Rail loop at 47 degrees in narrow mode.** With nothing on the pass gate but the device itself, the rail loop
  crossed at 46 to 57 MHz, close to the rail's own pole (the cells' conductance against 20 pF and their own
  capacitance), and kept 47 degrees of phase margin in narrow mode at slow_cold (60 in wide mode). Halving the
  rail decoupling gained only 3 degrees. Fix: 1.4 pF from the pass gate to vdd, which puts the crossing at 17 to
  27 MHz with 65 to 81 degrees of margin at the three corners and the four crossings (loop opened at the rail
  amplifier's input, design bench). The gm loop, whose crossing sits below it, then fell from 67 to 60 degrees at
  slow_cold with 7.4 pF on tune, so tune carries 13.5 pF.
- **Rail dip under an input common-mode step (attempt 1).** With the DAC's common mode following vcm at a
  high-impedance input, a 50 mV input step raised the cells' current by about 1 mA within 20 ns, vddf dipped 10.5
  mV at slow_cold before the 20 MHz rail loop recovered, and biquad 1's n1 overshot its common-mode step by 19.9%
  (14.1% at tt) against 10%. More rail decoupling beside the 20 pF (40 pF, 100 pF, 300 pF, 1 nF, ideal capacitors
  in a design copy) read 20.3, 20.1, 18.1 and 13.1% at slow_cold. The cells hold the rail at about 20 ohm, so a
  capacitor only helps once C/G spans the 20 ns of the current step, and at 1 nF it lowers the rail's pole into the
  loop, which rings.
- **Rail dip (attempt 2).** A faster rail amplifier with the 20 pF kept: twice the tail current read 15.0%, half
  the gate capacitor 16.3%, and four times the tail with a 0.7 pF gate capacitor 6.5%, but that loop kept only 50
  degrees in narrow mode at slow_cold, read at the pair's gate (about 10 degrees high, entry below). The rail's own
  pole, the cells' conductance (49 mS wide, 27 mS narrow) against their 42 pF and the 20 pF, sits near 120 and 70
  MHz, and the mirror's pole near it took more phase.
- **Rail dip (attempt 3).** The 1.4 pF gate capacitor tied to vddf in place of vdd, so that a rail dip pulls the
  pass gate down at once. The loop kept 80 to 90 degrees, but the rail had not settled 1.2 us after the supply ramp (36
  mV low at slow_cold), and the common-mode step read 13.5% to over 100%, on nodes still drifting.
- **Rail dip, fix.** The decoupling goes down to 1.8 pF, which moves the rail's pole to about 100 MHz in narrow mode,
  the tail to 200 uA, the mirror to L 0.15, and the divider's top capacitor to 0.5 pF for some lead. The loop crosses
  at 60 to 78 MHz with 62.5 to 89 degrees of margin at the three corners (tune_loop, rail loop opened at the
  divider), and the common-mode step reads 5.3, 7.1 and 3.0% at tt, slow_cold and fast_hot. Faster loops (77 MHz)
  read 5.1% at slow_cold with 55 degrees, so the 60 degree margin sets the figure. Power rises by 0.2 mW. IM3 at tt
  moves from -44.7 to -49.6 dBc. That was not traced further, but the old loop had no gain left at the tones' 20 MHz
  beat, and the new one has about 10 dB there.
- **Rail loop margin read at the amplifier's gate.** Opened between the divider and the pair's gate, the rail loop
  read about 10 degrees more margin than opened between vddf and the divider, because at 60 MHz the divider's
  impedance is not small against the gate's. The bench opens it at the divider's sense port.

## Filter-level benches

- **IM3 transient over 10 minutes a corner.** A 2 us run at a 10 ps step was too slow for CI. Fix: two cycles of 20 MHz
  recorded after 0.7 us at a 40 ps step. Steps of 10, 20 and 40 ps gave the same IM3 within 0.001 dB.
- **IM3 transient over 20 minutes at fast_hot on the extracted biquad 2.** At a 40 ps step the two-tone run took
  more than 20 minutes at fast_hot in the whole run, and it starts last, so it set the length of CI. Fix: an 80 ps
  step, which reads -45.741 dBc at tt against -45.746 dBc at 40 ps and took about 4 minutes at fast_hot
  (`signoff sim ... im3 --corner tt` and `--corner fast_hot`, design copy of the bench).
- **Function transient about 8 minutes a corner.** A 1.74 us run at a 20 ps step. Fix: 0.94 us at a 100 ps step;
  against a 50 ps step, gain moves 0.0004 dB and the image 0.2 dB.
- **Second-order section fits read biquad 2's Q 9% low.** A fit of 1/H to a plain biquad over the band gave
  q2_wide = 4.15 at tt where the response showed 0.67 dB of ripple, and the figure moved from 3.85 to 4.70 as the
  fit's upper frequency went from 150 to 400 MHz. Each cell's Cgd feeds its input forward to its output, which puts
  a right-half-plane zero in the section. Fix: a fit with one zero and three poles, weighted by the response
  (Sanathanan-Koerner), which reads Q = 4.568 at 270.1 MHz for any upper frequency from 200 to 600 MHz.
- **Section fit stopped the trim bench on mismatch samples.** In narrow mode the fit's third pole, which lies far
  beyond the 139.8 MHz fit limit, landed in the right half-plane as the partner of the feed-forward zero, and the
  fit refused the whole section, so 4 of 10 mismatch samples gave no ripple figure. Fix: only the pole pair (or the
  lowest real pole) that the fit reports must be stable. Every word of the ten samples then fits in both modes.
- **Whole filter too slow on the extracted biquad 2.** With biquad 2's C-only extraction in the whole filter
  (1,116 MOSFETs, since every drawn finger is its own device, 262 MIM units and 922 wire capacitors), one .ac run of
  the trim search took about 15 s against 2 s on the schematic, so a trim search took about 30 minutes a corner, and
  the transients slowed alike. With 13 trim searches, the noise and IM3 searches and 30 offset transients, a whole
  run would pass two hours on 8 cores. Fix for now: the whole-filter rows simulate biquad 2's schematic, with its
  node wires as estimated loads in the top level, and the drawn block is judged on its extraction in its own
  configuration. Merging the extraction's parallel fingers before simulation is the next step.
- **Whole filter on the extracted biquad 2, merged.** `layout/merge_fingers.py` now folds the drawn fingers of each
  device into one with `nf` (1,084 into 184), the unit MIMs of each bit into one with `m`, and every coupling under
  1 fF into capacitance to vss from both of its nets (731 wire capacitors into 337), which keeps each net's total.
  The trim search at tt on the first drawing read 7.52 dB with the small couplings grounded and 7.53 dB without,
  and took 4.4 minutes against 2.5 minutes on the schematic (`signoff sim ... trim --corner tt --samples 0 -j 1`), so the
  whole-filter rows now simulate biquad 2 from this netlist through the `extracted` key of `signoff/docalf.toml`.
- **cm_step hid the rail's response.** The DAC's sources hung from vcm itself, so the step's charging current
  pulled vcm by up to 20 mV and slowed the step that reached the filter, and the bench read 1.51, 3.65 and 0.26%
  (tt, slow_cold, fast_hot). A DAC follows vcm through a high-impedance input. Fix: the DAC's common mode is a
  unity source that senses vcm, with the step added after it, which read 14.1, 19.9 and 7.5% on the same circuit.
- **A measure on a node pair found no vector.** `meas avg v(a,b)` inside `.control` failed with "no such vector".
  Fix: the difference is formed with `let` first.

- **cm_step shortened too far.** Moving the common-mode step from 1.2 to 0.7 us, to save run time, read 8.6%
  where 3.5% had been read before, because the nodes' common mode was still drifting by several mV at 0.7 us. Fix:
  the step stays at 1.2 us, and only the time step went from 50 to 100 ps, which reads the same ring within 0.01%.
- **Two benches behind the netlists.** After the RC pole took a `vddf` port, `tune_loop` stopped with "Too few
  parameters for subcircuit type rcpole" (`signoff sim signoff/docalf.toml tune_loop --corner slow_cold`), because
  the bench repeats the top level by hand. Fix: the bench's RC pole and its biquad 2 rail estimate follow
  `spice/docalf.sp`. `node_conductance` loaded biquad 1's n2 with a nauta cell at its default sizes in place of
  biquad 2's gm1. Fix: the load takes gm1's sizes, which only its gate capacitance at 1 MHz depends on.

- **Redrawing biquad 2 dealt the mismatch draw anew.** After biquad 2 was redrawn with its MOS capacitors at short
  channel, the whole run's 10 ripple samples changed although the nominal figures did not (Q2 4.80 and ripple 0.62
  and 0.74 dB at tt before and after). Sample 1, for one, read Q2 4.68 in place of 4.83 on the same seed. The
  merged extraction listed its devices in Magic's order, which moves with the drawing, and ngspice deals the
  mismatch draws in netlist order, so each device took another value from the same seed: a device of another model
  earlier in the list moves every draw after it (a two-device deck shows it). Fix: `layout/merge_fingers.py` writes
  its devices in the order of their nets and sizes, so a redrawn block of the same circuit keeps each device's
  draw. The rows judged on the configuration's draw before had rested on one draw of one drawing.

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
- **Ripple at fast_hot (attempt 2).** Both biquads were scaled to 20 units a cell for noise, n1 of biquad 2 took a
  gate like the V2I load, 0.18 (biquad 2) and 0.21 (biquad 1) of gm of damping moved into n+ diffusion resistors whose
  conductance falls against gm at the hot corners, the mode switches of the damping paths were widened, and the RC
  node and biquad 1 took gate capacitance in place of fixed MIM to follow biquad 2 over the capacitor corners. The
  trim bench (schematic) reads 0.77 and 0.86 dB (wide, narrow) at tt, 0.69 and 0.72 dB at slow_cold and 0.84 and
  0.84 dB at fast_hot, with Q2 of 4.87, 4.66 and 4.42 in wide mode, so the three corners are met. Q2 still falls
  by 9% from tt to fast_hot, and over the four crossings the block bench spans -10% to +4% against tt (before the
  last gm2 change), against the 2% allowed. Under mismatch (10 samples at tt) two samples exceed 1.0 dB in each mode,
  1.22 dB (wide) and 1.29 dB (narrow) at worst, because Q2 spreads by 2.8% at one sigma and sits 7% above design at
  tt to hold fast_hot. Fix to try next: a damping element with the drains' own shape, which none of the kit's
  passives has, and more gate area in the control inverters for the spread.
- **Offset at tt (attempt 2).** Scaling every cell to 20 units and moving most of the damping out of gm2 gave, on 30
  fixed-seed samples at tt, mean plus and minus 3 sigma of -13.0 to 9.9 mV in wide mode (sigma 3.8 mV), which meets
  15 mV, and -25.2 to 25.4 mV in narrow mode (sigma 8.4 mV), which does not. The narrow figure is 2.2 times the wide
  one where the half of each cell that stays on would explain 1.4 times, and the cause of the rest is not found yet.
  The run used a copy of the offset deck with the V2I load's length parameter defined, because the committed deck
  stops on it. Fix to try next: hold each cell's inputs in a narrow-mode block bench with mismatch and find which
  half-A devices or which off half-B devices set the difference.
- **Offset at tt (attempt 3).** The offset bench holds two filters, and each draws its own devices, so the wide and
  narrow rows are read on different draws. A copy of the deck with the two modes swapped (30 samples at tt) gives the
  first filter 3.81 mV of sigma in wide mode and 6.45 mV in narrow mode, and the second 6.22 and 8.43 mV. On the same
  devices narrow mode is 1.69 and 1.36 times wide mode (1.46 over the 60 draws), as the half of each cell that stays
  on predicts. The 2.2 of attempt 2 compared two different draws, and the wide row is met on the more favourable one.
  The RC pole, the off half-B devices, the mode buffer and vcm add nothing that can be seen, and biquad 1 carries
  about 60% of the output variance on the first filter (block shares in `doc/mismatch.md`). The attempt put all four
  cells of biquad 1 on the long unit, about twice the gate area at the same gm, with its gate loads shrunk to hold the
  node capacitance, in a design copy that keeps every device in its place so that each sample keeps its draw. The
  offset bench gave -11.0 to 8.8 mV (wide, sigma 3.30 mV) and -21.4 to 21.6 mV (narrow, sigma 7.16 mV), against -13.0
  to 9.9 and -25.2 to 25.4 mV before (`signoff sim` of the offset bench with `--samples 30 -j 2` at tt on the design
  copy, schematic). Not kept. On the narrow row's draw biquad 1 turns out to carry only about 45% of the variance, and
  biquad 2 alone leaves about 6 mV of sigma. Meeting 15 mV there needs about three times the gate area in every cell
  of both biquads, which the node capacitance cannot hold, or a DC loop around the filter whose corner sits far below
  the band.
- **Offset at tt (attempt 4).** With the offset bench reading one filter in both modes (-14.0 to 15.2 mV narrow on the
  configuration's draw, -18.0 to 19.2 mV with `--seed 7`), gm1, gm3 and gm4 of biquad 1 went on the long unit at the
  same gm (about twice the gate area), gm2 was removed and all of its damping went to res_high_po (an always-on path
  and a wide-only path), and the MOS loads, fixed MIM and narrow-mode bits were re-sized so that a node meter (AC
  current into each node with the other held, C at 100 MHz, G at 1 MHz) read each node as before within 0.3%. The
  offset bench gave -13.9 to 13.6 mV (narrow) and -9.5 to 8.7 mV (wide) on its draw, but the trim bench gave 1.08 and
  1.10 dB at tt and 1.46 and 1.58 dB at fast_hot, with Q2 down from 4.81 to 4.32 at tt (design copies, `signoff sim`
  of the offset and trim benches). Cause: gm2 was also n1's common-mode load, and without it n1's common-mode
  resistance rose from 100 to about 450 ohm, so the long unit's trip, 12 mV below the replica's, moved n1 by -45 mV,
  biquad 2's n1 by -56 mV and the output common mode by +52 mV, which moved biquad 2's drains and its Q. Fix to try
  next: a long unit that trips with the replica, and a small gm2 kept for the common mode.
- **Offset at tt (attempt 5).** The long unit's pMOS widened from 7.2 to 9.4 um, which trips it with the replica at
  tt, and a gm2 of 4.7 short units kept as common-mode load (210 ohm), with the rest of its damping on res_high_po.
  The common mode of every node came back within 2.2 mV at tt, and the offset bench gave -11.5 to 11.8 mV (narrow) on
  the configuration's draw and -12.9 to 14.1 mV with `--seed 7` (wide within 10.3 mV). Ripple held at tt (0.62 and
  0.76 dB) but rose to 0.99 dB at slow_cold and 1.07 and 1.04 dB at fast_hot: f0 of biquad 1 moved +2.3% at slow_cold
  and its Q +3.5% at fast_hot against the other sections. Cause: the node meter at the corners showed n2 moving -1.9%
  and +3.5% against the old design, because the long unit's gate load moves -15% and +15% over the corners (-11% and
  +9% for the replica's unit, +14% and -13% for MIM) and n2 had given 349 fF of its MIM to those gates. Fix to try
  next: keep each node's MIM share, with fewer cells on the long unit.
- **Offset at tt (attempt 6).** gm3 back on the replica's unit, n2's MIM restored, gm1 and gm4 on the long unit with a
  9.1 um pMOS so that biquad 1's output common mode matched the old design's at tt. The node meter then read every
  node within 1.8% of the old design at the three corners (n2 -1.3% and +1.8% in wide mode), and the offset bench gave
  -11.6 to 12.3 mV and -14.0 to 14.4 mV (narrow, the two draws). At fast_hot Q2 fell to 3.60 and narrow ripple reached
  1.28 dB. Cause: the long unit trips -7 mV (slow_cold) and +10 mV (fast_hot) off the replica, and the common-mode
  chain moved biquad 1's n1 by +36 mV, biquad 2's n1 by +66 mV and the output by -94 mV against the old design at
  fast_hot. Unit sweeps (nMOS L 0.35 to 0.7, pMOS L 0.4 to 1.0) found none that holds both trip and gm to the replica
  over the corners (mismatch notes, Output offset, Bound). Not kept: the cells stay on the replica's unit.
- **Offset at tt (attempt 7).** Cells on the replica's unit, gm2 cut to 4.7 units for the common mode, its
  differential part on res_high_po (always-on and wide-only paths), the diffusion share halved and n1's MIM share
  restored, so that the node meter read n1's C within 0.3% and its G within 0.4% of the old design at the three
  corners. Ripple was within 0.04 dB of the old design at the three corners, and the offset bench gave -12.3 to 14.1
  mV and -15.6 to 15.3 mV (narrow, the two draws), but the common-mode step rang by 15.3% at slow_cold (biquad 1's n1,
  wide mode) against 10%. 1.8 pF of MIM on the always-on path's midpoint, which damps the common mode through the
  resistors, gave 14.4%. A gm2 of 8 units gave 8.5%, 4.4% and 0.9% at the three corners, -13.2 to 14.7 mV and -16.1 to
  15.8 mV (narrow), and 0.95 dB of ripple at fast_hot (0.935 before). Not kept: with the 8 units that the common mode
  needs, gm2's part of the narrow variance falls only from 7.0 to about 4.4 mV² of 33.6, less than one draw's spread,
  while the common-mode margin halves. The added resistors also hand biquad 2 a new draw, on which 5 of 10 samples of
  the trim bench exceed 1.0 dB in narrow mode (Q2 from 4.45 to 5.31), the weakness that the second draw already shows.
  The ripple and trim-sample figures of the 4.7-unit copy come from runs in which an editing slip had left n2's pMOS
  load at 67.5 um in place of 70 (about 8 fF of 4.25 pF on n2); the common-mode step and every 8-unit figure come
  from copies with n2 as drawn in the netlist.
- **Offset at tt (attempt 8).** Biquad 1 scaled by 1.25 (cells, arrays, damping, loads and wiring estimate, an
  estimated 18.9 mW with attempt 7's damping), with the node meter reading n1 at 1.25 times its old C and G within
  0.3% at the three corners, and n2 and the RC node as the larger cells and biquad 2's fixed input call for. The
  offset bench gave -16.7 to 15.5 mV and -18.9 to 17.9 mV (narrow, the two draws), inside one draw's spread of the 7%
  that the scaling predicts, and the trim bench 1.03 and 1.12 dB at tt (Q1 +1.3%, f0 of biquad 1 +0.5%, from the
  larger cells' excess phase). Not kept. The bound in the mismatch notes puts the narrow row's expected 3 sigma at
  about 15.4 mV with all of the specification's power spent on biquad 1, and the plan's 12 mV about 16 mW beyond it.
- **Ripple under mismatch (attempt 2).** The trim bench keeps each section's response at every word, so a change to
  one section can be tried on the stored responses with the bench's own word rule before it is simulated: the
  section's response is multiplied by the ratio of its fitted response after and before the change. On the first cut's
  10 samples and three corners this showed that the RC pole and biquad 1 can take up part of biquad 2's high Q.
  Against biquad 2 the RC pole moved 5.6% up and biquad 1 1.9% down in wide mode, and 1.3% up and 1.4% down in narrow
  mode with Q1 3.4% higher there (section fits at tt). Biquad 1 took 119 fF more gate load on each node and side,
  narrow-mode bits 24 fF smaller, a gm2 of 5.95 units in place of 6.2, and a wide-only res_high_po of 3.7 kohm in
  place of 7.6 kohm a side. The RC pole's wide segment went from 440 to 414 ohm and its narrow segment from 616 to 629
  ohm. The trim bench gave 0.68 to 1.06 dB (wide) and 0.75 to 1.16 dB (narrow) on the 10 samples at tt, one above 1.0
  in each mode (sample 10 wide, whose Q2 is 4.95, and sample 3 narrow, 5.14), with 0.68 and 0.75 dB at tt, 0.76 and
  0.76 dB at slow_cold and 0.89 and 0.90 dB at fast_hot (`signoff sim` of the trim bench with `--samples 10` at tt and
  `--samples 0` at slow_cold and fast_hot, on design copies of biquad 1 and the RC pole, schematic). The first cut
  read 0.59 to 1.22 and 0.78 to 1.29 dB, two above 1.0 in each mode.
- **Ripple under mismatch (attempt 3).** The same what-if on attempt 2's samples and corners moved wide mode a step
  further, with the RC pole about 2% up, biquad 1 about 1% down and Q1 1% lower through the wide-only res_high_po (3.1
  kohm a side). Narrow mode stays where attempt 2 put it, because every narrow change that helps sample 3 (Q2 5.14)
  costs as much at fast_hot (Q2 4.35). Against the first cut, biquad 2 now sees the RC pole 7.9% up, biquad 1 2.6%
  down and Q1 0.8% lower in wide mode, and 0.4% up, 1.2% down and 3.4% higher in narrow mode (section fits at tt). The
  10 samples read 0.74 to 0.96 dB (wide, met) and 0.73 to 1.17 dB (narrow, sample 3 alone above 1.0), and the corners
  0.77 and 0.76 dB at tt, 0.85 and 0.74 dB at slow_cold and 0.96 and 0.93 dB at fast_hot (commands as in attempt 2).
  Two runs on the way belong to this attempt. Q1 lowered through gm2 in both modes gave 0.74 to 0.95 dB (wide) and
  0.70 to 1.17 dB (narrow, samples 3 and 9 above 1.0). Narrow-mode bits 48 fF smaller to match the added gate load
  raised narrow f1 by 0.2% and sample 3 to 1.23 dB, so the narrow segment of the RC pole was lengthened by 1% to take
  it back. fast_hot keeps only 0.04 dB in wide mode. The narrow row needs a smaller spread of Q2, which comes from
  the diode and cross-coupled inverters of biquad 2's cells (4.0% at one sigma with half B off). This placement was
  made on biquad 2's schematic and was not kept: with biquad 2 from its extraction and the arrays resized for the
  drawn wiring, it read 0.98 dB (wide) at tt, 1.53 dB at slow_cold and 1.04 and 1.08 dB at fast_hot (trim bench,
  `--samples 0`), so biquad 1 and the RC pole went back to the first cut's placement.
- **Common-mode ringing at slow_cold (attempt 3).** A common-mode AC bench of the whole filter, driven from the DAC's
  common mode, shows every node's response within 2% of its DC value up to 2 GHz, and the biquads' common-mode loop
  gains are 0.70 and 0.52 with the rail held (block bench), so the biquads' own loops do not ring. In the step
  transient vcm, which sits near half of vddf, falls by 8.7 mV and recovers over about 200 ns. Holding the biquads'
  rail at its value from 1.0 us (a sample-and-hold in a design copy of the top level, same cells and gm loop)
  takes the ring at slow_cold from 17.7% to 0.5% (the final netlist reads 17.5% with the real rail). The overshoot is the rail's large-signal answer to the change of
  supply current that the 50 mV step makes in the cells. It grew from 11.9% on the first circuit to 17.7% with
  1.67 times the cell current and the present gm loop (25.6% while biquad 1's gm2 used the long unit). The first gm
  loop's small-signal output impedance peaks near 32 ohm at 6 to 7 MHz at slow_cold, and a 100 ohm and 20 pF snubber
  on the rail did not change it. Fix to try next: a stiffer rail from the gm loop, which is outside the biquads.
- **Common-mode ringing at slow_cold (attempt 4, met).** The pass device drove vddf straight from the gm loop, so
  above that loop's 2 MHz crossing only the cells' own conductance held the rail. During the step vddf fell by 13 mV
  over some 20 ns (about 0.4 mA against the cells' 30 ohm) and took about 300 ns to come back, which carried the
  nodes' common mode past its final value. Fix: a rail amplifier (an nMOS pair at half of vddf, 50 uA) now drives the
  pass gate in a local loop of 17 to 27 MHz, and the gm loop's error amplifier only sets its reference. At slow_cold
  the rail's impedance at 1 and 10 MHz fell from 13 and 31 ohm to 0.8 and 16 ohm in wide mode, and from 18 and
  57 ohm to 1.0 and 22 ohm in narrow mode (AC current into vddf, design bench). cm_step reads 0.51% at tt, 0.87% at
  slow_cold, 0.17% at fast_hot and 0.68% at ff_cold_high (`signoff sim signoff/docalf.toml cm_step --corner CORNER`
  and the crossings configuration for ff_cold_high, schematic).

- **Ripple at slow_cold on the extracted biquad 2 (attempt 3).** With biquad 2 from its C-only extraction, the arrays
  resized for its drawn wiring and the gm loop's rail amplifier in place, the whole run reads 0.79 and 0.93 dB
  (wide, narrow) at tt, 1.13 and 0.63 dB at slow_cold and 0.90 and 0.87 dB at fast_hot (`signoff run
  signoff/docalf.toml`). At slow_cold the search lands on word 7, just below the carry into bit 3, where the drawn
  array's steps are unequal (Layout of biquad 2, unequal word steps), and the section fits put biquad 2 1.9% fast
  against biquad 1. The same sizes on word 8 read 0.97 dB. The 10 mismatch samples at tt read 0.56 to 0.96 dB in
  wide mode (met) and 0.58 to 1.20 dB in narrow mode (four above 1.0). Fix to try next: bottom-plate tracks with a
  vss shield between bits, or one bit a row, so that a floating bit no longer couples to its neighbours and the
  word's steps come out equal.

- **Ripple at slow_cold and under mismatch (attempt 4).** Biquad 2 was scaled by 1.8 (cells, arrays, damping and
  switches) to cut its Q spread under mismatch, its arrays were redrawn for even word steps (smallest step 85% of
  the mean at tt on the model bench), and every narrow-mode bit became a switched gate. The first trim search on
  that netlist read 1.06, 1.24 and 1.50 dB (wide) and 0.87, 0.93 and 1.35 dB (narrow) at tt, slow_cold and
  fast_hot, with Q2 at 5.02 at tt and biquad 2 2.6% fast against biquad 1, because biquad 2's larger input loaded
  biquad 1's n2. Each section's stored response at every word was then shifted by the ratio of its fitted
  responses (the method of attempt 2), over the three corners and two draws of 10 samples, to place the RC pole,
  biquad 1 and Q2. Fix: 51 um2 less fixed MIM on biquad 1's n2, gm2 of biquad 1 at 6.45 units, gm2 of biquad 2 at
  0.43 units and its wide-only res_high_po at 3.8 kohm, the RC pole's wide segment at 401 ohm and its narrow one at
  437 ohm, larger narrow-mode gates on biquad 1 with 5 um2 less fixed MIM. The trim bench then reads 0.62, 0.63 and
  0.94 dB (wide) and 0.76, 0.71 and 0.95 dB (narrow) at tt, slow_cold and fast_hot, with the configuration's 10
  samples at 0.55 to 0.95 dB (wide) and 0.58 to 0.87 dB (narrow), all met, and a second draw (`--seed 7`) at 0.52
  to 0.93 dB (wide, met) and 0.51 to 1.45 dB (narrow, 3 of 10 above 1.0), each from `signoff sim
  signoff/docalf.toml trim --corner C --samples 0` and `--corner tt --samples 10 [--seed 7]`, biquad 2 extracted.
  Q2 spreads by 2.4% (wide) and 3.0% (narrow) at one sigma on the configuration's draw and by 2.0% and 4.3% on the
  second, against the 2% and 2.8% aimed for (10 samples each). The second draw's narrow row stays open.
- **Ripple under mismatch (attempt 5).** With the MOS capacitors shortened, the vss return estimated and biquad 2
  redrawn (its devices now in the order of their nets), the nominal figures stayed put (0.64 and 0.76 dB at tt, 0.59
  and 0.66 dB at slow_cold, 0.93 and 0.86 dB at fast_hot), but the configuration's 10 samples read 0.55 to 0.86 dB
  (wide) and 0.54 to 1.51 dB (narrow, samples 4 and 7 over 1.0 dB), the second draw (`--seed 7`) 0.51 to 1.14 dB
  (one over) and 0.60 to 1.22 dB (three over), and a third draw kept for placement (`--seed 11`) 0.50 to 0.84 dB and
  0.54 to 1.28 dB (three over). Q2 spread by 2.2 to 3.6% (wide) and 3.4 to 5.3% (narrow) at one sigma. The RC pole,
  biquad 1 and Q2 were then placed on the third draw and the corners alone, by the method of attempt 2 on the
  stored responses: in each mode, the shift that gives the least worst ripple over the third draw's samples and the
  three corners, each corner taken at the worst edge position within one word step, so that no corner rests on its
  word. Fix: the RC pole 3% higher in both modes (wide segment 388 ohm, narrow segment 425 ohm), Q1 2% lower in wide
  mode and 4% lower in narrow mode (gm2 of biquad 1 at 6.785 units, its wide-only res_high_po at 37 kohm a side),
  and biquad 1 0.75% lower in narrow mode (narrow-mode gates of 115 and 183 um, 7.4 and 3.7 um2 less fixed MIM on
  n1 and n2); Q2 stays. The search put the corners at 0.87 dB (wide) and 0.97 dB (narrow) at their worst edge, and
  the third draw at 0.86 dB and 1.10 dB (one over). The trim bench then reads 0.67, 0.57 and 0.83 dB (wide) and
  0.71, 0.64 and 0.86 dB (narrow) at tt, slow_cold and fast_hot, the third draw 0.57 to 0.84 dB and 0.60 to 1.09 dB
  (one over), the configuration's draw 0.50 to 0.90 dB (met) and 0.61 to 1.31 dB (sample 4 over), and the second
  draw 0.53 to 1.23 dB and 0.59 to 1.04 dB (one over in each, sample 70009, Q2 5.11), each from `signoff sim
  signoff/docalf.toml trim --corner C --samples 0` and `--corner tt --samples 10 [--seed 7 | --seed 11]`, biquad 2
  extracted. No shift of the RC pole (0 to +6%), biquad 1 (f0 -2% to 0 in narrow mode, Q1 -5% to 0) or Q2 (-1% to
  +2%) holds every narrow sample of the third draw with the corners held. The narrow row needs a smaller Q2 spread,
  and stays open in `signoff/pending`.
- **Q2 on one resistor layer (attempt 1).** With the damping as drawn (0.18 of gm of n+ diffusion in biquad 2 and
  0.21 in biquad 1), design copies with the diffusion lengths scaled for the two layers at opposite corners (`make
  mixed-resistors`, tt) read Q2 of 3.96 and 5.90, and ripple of 1.44 and 2.24 dB (wide), 1.37 and 2.36 dB
  (narrow), on the scaled design. Before the scaling the same cases read 3.99 and 6.05.
- **Q2 on one resistor layer (attempt 2).** Every diffusion path of both biquads replaced by res_high_po of the same
  conductance at tt (design copy of the netlists and of biquad 2's extraction, before the scaling). The mixed
  cases then hold by construction, and Q2 reads 4.87, 5.04 and 4.08 (wide) at tt, slow_cold and fast_hot, with
  1.36 and 1.43 dB of ripple at fast_hot (`signoff sim CONFIG trim --corner C --samples 0`). No element of the kit
  follows the drains' drift (Design review, Q of the biquads over the corners), so the fast_hot case fails.
- **Q2 on one resistor layer (attempt 3).** Half the diffusion: the always-on diffusion path of both biquads
  replaced by res_high_po, the wide-only path kept (design copy of the scaled design). Narrow mode is then all
  res_high_po and reads Q2 of 3.99 and 1.40 dB at fast_hot. Wide mode reads 4.18 at fast_hot (1.23 dB), and 4.34
  and 5.30 in the mixed cases (0.86 and 1.29 dB). A linear fit of the three attempts in 1/Q2 over tt, the two sign-off
  extremes and the mixed cases shows that no diffusion share keeps all five within the window that 1.0 dB of ripple
  leaves, because fast_hot needs more diffusion and the mixed cases need less. The diffusion stays as drawn and the
  mixed cases stay open.

## Layout of biquad 2

- **Dummy fingers kept by LVS.** End dummies that shared the strip's gate bar, with both diffusions on the source
  net, were extracted as real transistors and failed the device count. Fix: each dummy's gate is tied down to its
  own diffusion in li, so the device is shorted on every terminal and LVS drops it.
- **Magic could not stack via4 on the MIM contacts.** Via4 drawn over the unit capacitors cut the via3 contacts on
  capm into slivers, which Magic flagged as MiM cap contacts under 0.32 um at every unit beside a via4 edge. Fix: the
  met5 plate over each array reaches its met4 plane only through via4 rows in the channels between unit rows.
- **Extracted block too large to simulate.** With headers, footers and switches drawn on 2.5 to 5 um fingers, the
  extracted block held about 2,100 transistors, and the node conductance bench (four copies of the block) needed
  6.3 GB for each corner and had no answer after 3.5 CPU minutes. Fix: headers and footers on fingers near 20 um
  and switches on fingers up to 10 um, which leaves about 1,100 devices; the bench then needs 1.9 GB and about a
  minute at tt.
- **Drawn wiring adds a quarter to each node's capacitance.** The trim bench at tt on the whole filter with biquad 2
  from its C-only extraction (`signoff sim signoff/docalf.toml trim --corner tt --samples 0`, with biquad 2's layout
  key) gave 7.37 dB of ripple in wide mode and 7.52 dB in narrow mode. At the chosen word 15 the section fits put
  biquad 2 at 244.1 MHz (Q 5.09) while the RC pole and biquad 1 sat at 119.1 and 215.4 MHz, so biquad 2 runs about
  23% slow against the rest. The extraction carries 875 and 912 fF of wire capacitance on n1p and n1n and 677 and
  690 fF on outp and outn, against the 40 and 32 fF that the schematic estimated. Most of it is the met4 and met5
  planes that join the unit MIMs' top plates over each array. n1 already has only 4 um2 of fixed MIM, so the
  fixed capacitance cannot give it back. Fix to try next: join the top plates with narrow met4 fingers in place of
  full planes, move the node straps off the arrays, and balance n1 against n2 with the fixed MIMs once the
  extracted figures are known. Until then the whole-filter rows stay on the schematic.
- **Wiring capacitance of the integrating nodes (attempt 1).** We count a node's wiring as every Cw element on it
  in the C-only extraction except those to the bottom plates of its own array and narrow-mode bit, with the p-to-n
  coupling counted twice. The first drawing carried 720 and 754 fF on n1p and n1n, 510 and 520 fF on outp and
  outn, and 50 to 82 fF from each n1 net to each out net. Most of it came from full-length met4 node straps 0.6 um apart over the
  transconductor row, 62 um wide met5 drops that crossed every lower strap, and cell buses running the full cell
  height under the rails. Fix: the node straps now run in lanes of a channel between the banks and the row, 8 um
  apart wherever they run side by side, and swap places once between gm3 and gm1, so that each node falls
  straight onto its array from the lowest lane. The met5 plates over the arrays are gone, the cells' output and
  input buses stop at their last tap, each input bus is 4 um from its neighbours, the vss strap opens its met4 over
  every node bus, gm2 sits down on the n1 lanes, and the fixed MIM sits beside the narrow-mode bit. After
  (`signoff extract signoff/biquad2.toml biquad2`, Cw elements summed per node) the wiring is 345 and 351 fF on
  n1p and n1n, 190 and 205 fF on outp and outn, and 8.0 to 9.8 fF from each n1 net to each out net. Both nodes
  are still over the 200 and 150 fF aimed for. The cells alone account for most of what is left: a scratch
  extraction of the Nauta cell by itself, with the same Magic commands as the pex check, gave 81 fF on each output
  and 31 to 32 fF on each input (32 and 12 fF for gm2's cell), mostly drain-to-source wiring inside the strips and
  the output buses over the wells. That is about 224 fF on each n1 net and 112 fF on each out net before any
  routing, so the next cut needs a new drawing of the strips. Of the 16 fF between outp and outn, about 9 fF is
  the edge fringe of the 101.5 um2 fixed MIM, which acts as part of that capacitor.
- **Unequal word steps from coupled bottom plates.** A node-capacitance bench of biquad 2 alone (AC current into
  one node with the other held on 1 F, words 0 to 63, wide mode, tt) read the schematic's n1 at 34.1 fF a word
  from word 0 to 63, but the extraction stepped by 108 fF, 3.2 words, from word 31 to 32, with compressed steps on
  either side. Each bit's bottom-plate track ran the full width under every row of the grid, 0.2 um from the next
  bit's, and the switch rows' tracks ran the full bank width for every bit, so a floating bit's bottom plate sat on
  the bits beside it (49.6 fF from mp4 to mp5, 20 fF from mp0 to vss for one unit), and its share of the node
  changed with the state of the others. Fix: each track stops at its bit's outermost unit in the row, the tracks
  sit at a 0.86 um pitch, the bottom-plate buses 1.2 um apart, and the switch rows' tracks only as long as their
  strips and buses. The step from 31 to 32 fell to 74 fF (2.1 words), and over words 8 to 56 the node lies within
  0.7% of a straight line.
- **Drawn wiring against the shared word (attempt 1, met at the three corners).** With the lanes above, the
  extraction put n1 at 2526, 3931 and 5054 fF at words 0, 32 and 63 against the schematic's 1905, 3211 and 4476 fF
  (its 43 fF wire estimate included), and n2 at 2374, 3779 and 4902 fF. The capacitor word is shared by all five
  poles, so fixed capacitance that one pole alone carries cannot be trimmed out, and n1 had only 4 um2 of fixed MIM
  to give back. Fix: every pole now has a C(0) of 72 units of its word step, against 47 before, so that biquad 2
  keeps its drawn wiring and its V2I gate replica. Biquad 2's unit went from 25.1 to 21.0 um2 and n2's fixed MIM from
  101.5 to 140 um2; biquad 1 and the RC pole, which are not drawn, carry the same share of wiring as estimated loads
  (840 and 832 fF on biquad 1's nodes, 657 fF on the RC node) with units of 30.1 and 20.35 um2. C(63)/C(32) falls
  from 1.40 to 1.30, and the tt word from 31 to 22. The trim search with biquad 2 extracted then read 0.72 and
  0.90 dB (wide, narrow) at tt on word 22, 0.97 and 0.68 dB at slow_cold on words 8 and 7, and 0.79 and 0.84 dB at
  fast_hot on words 43 and 44 (design copies of the netlists, `signoff sim ... trim --samples 0`).
- **Top-level wire estimates left in the sizing runs.** The design copies of the netlists used to size the arrays
  took the top level from the project, which still held biquad 2's estimated node wires (43 fF on n1 and 32 fF on
  n2), so the sizes above were set with them. Once the estimates left the top level, biquad 2 ran 1.2% fast against
  biquad 1 at fast_hot and 2.4% at slow_cold, and the ripple rose to 1.07 and 1.30 dB there. Fix: the same
  capacitance as fixed MIM in biquad 2's arrays, 14.75 um2 on n1 and 148 um2 on n2.
- **A smaller unit with more fixed MIM moved the low words the wrong way.** To pull biquad 2 back at slow_cold,
  where it sat 1.1% fast against biquad 1 on word 8, its unit went to 20.4 um2 and each node took 10 um2 more fixed
  MIM. The word fell to 7, where the drawn array's steps are largest, and the ripple rose to 1.03 dB at slow_cold
  and 0.98 dB at fast_hot. The change was undone.
- **vss drop of 1.09 mV at gm4.** The first vss strap, 10 um of met4 fed from the left end, dropped 1.09 mV to the
  far cell at wide-mode current (layout script report). Fix: both rails are 20 um or more of met4 with met5 over it,
  and the footers sit under the vss strap, so the current leaves the strap straight into each footer's source track.
- **Unequal word steps from coupled bottom plates (attempt 2).** The drawing above still gave a smallest step of
  66.6% of the mean at tt (`signoff sim signoff/docalf.toml model --corner tt --samples 0`, biquad 2 extracted),
  and the node-capacitance bench (the one above, words 0 to 63, extracted, tt) read steps falling from 114% to 67%
  over the word, with 212% at the carry into bit 5. Every bottom-plate bus ran the whole height of the bank beside
  the next bit's, so a bit's parasitic held 35 to 70 fF that did not scale with its size, and its share changed
  with the other bits' states (49.5 fF from mp4 to mp5, 8.2 fF from mp0 to the narrow-mode bit's plate). Fix:
  bits 5 and 4 each fill whole rows, the two middle rows hold bits 3 to 0 as mirror images of each other (every
  bit but the LSB keeps its centroid at the centre), each row carries the tracks of its own units only, each bus
  runs only from its topmost track to its switch row, and the switch rows take the LSB first. The first cut of
  this read 74.6% with 182% at the carry into bit 4, because the middle rows' tracks sat 0.46 um apart and the
  1 um buses 1.2 um apart (6 to 15 fF between bits 0 to 3). With the tracks spread over the plate's height, the
  buses 0.5 um wide and 1.7 um apart, the LSB's unit next to the buses and 2.5 um more on each side of the LSB
  buses' pair, the bench reads 79.9% on both nodes in both modes (largest 188%, at the carry into bit 5), and the
  model bench 79.5% at tt. That is short of the 80% aimed for. What is left is the LSB's own bus, about 45 um
  from the middle rows down past the row of the fixed MIM and the narrow-mode gates (mp0 carries 18.5 fF of wire,
  6.6 fF of it to vss), so the next cut moves that row out from between the grid and the switch rows.
- **Narrow-mode bit of MIM against half B's gates over the corners.** The MIM bit that stood for half B's channel
  does not move with the gates it replaces. Fix: each node now has an nfet_01v8_lvt gate a side with source and
  drain on en, L 2 um and W 19.7 um (n1) and 15.3 um (n2), four fingers each, in the row of the fixed MIM. L 2 um
  keeps the wide-mode rest (overlap and depletion) near a fifth of the narrow-mode value, against 0.30 at L 0.5 um
  (ngspice on the kit's tt models, one gate at 0.65 V). On the schematic at tt (`signoff sim CONFIG nodecap
  --schematic --corner tt`, design copy) the narrow-mode node is 1.7 fF (n1) and 0.7 fF (n2) above the MIM bit's
  at word 32, and the wide-mode node 4.6 and 3.0 fF above. The first sizing deck gave the kit's device its pins
  as gate, drain, source and read 5 fF for a W 8, L 1 gate; the kit's order is drain, gate, source, body.
- **Fixed MIM not yet re-balanced for the two entries above.** Extracted at tt, n1 now reads 2338, 3469 and 4522
  fF at words 0, 32 and 63 (wide mode) against 2359, 3534 and 4537 fF before, and n2 2085, 3216 and 4269 fF
  against 2109, 3283 and 4286 fF, because an off bit now adds less. The model bench at tt then picks word 23 and
  reads 1.00 dB of wide-mode ripple on the transistors. The trim search and the other corners were not run.
- **Header of the scaled cell had no model.** With every cell of biquad 2 scaled by 1.8 for the spread of Q under
  mismatch, a cell's header came to 1590 um as one device, and ngspice stopped with "could not find a valid
  modelname" (operating point of the four scaled cells on gmtune's rail, design bench). Fix: a `supplyf`
  parameter gives header and footer that many fingers, and biquad 2's three short cells use 2. Biquad 1 keeps
  the default of 1, so its netlist does not change.
- **Rails of the first drawing at 1.8 times the current.** With the scaled cells' operating-point currents
  (1.66 to 1.69 mA a cell at tt), the script's report (`python3 layout/biquad2.py --report`) read 1.44 mV of
  drop on vss and 1.00 mV on vddf at gm4, and 0.101 ohm in n1n's capacitor path, whose plane term grew with the
  larger unit MIMs. Fix: a vss strap of 40 um, the vddf strap carried 18 um above the headers, and node drops
  30 um wide, which give 0.82 and 0.69 mV and at most 0.078 ohm.
- **Taller supply fingers broke the latch-up rule.** To cut the extracted block from 1,843 fingers, headers and
  footers were drawn on 40 um fingers (1,485 fingers). Magic then found 252 LU.3 and 130 LU.2 errors, because the
  middle of a finger lay more than 15 um from the tap rows (`signoff run signoff/biquad2.toml --only drc,lvs`).
  The fingers stay at 20 um. The node conductance bench on the scaled extraction then needs about 4.7 GB and
  3 to 4 minutes at tt (`signoff sim signoff/biquad2.toml node_conductance --corner tt`), against 1.9 GB and a
  minute before.
- **Scaled nodes 8% short of 1.8 times the first drawing.** The wiring grew by about 45% rather than 80%, so with
  the first drawing's fixed MIM scaled by 1.8 the extracted n1 read 3757, 5844 and 7700 fF at words 0, 32 and 63
  against 1.8 times the 2360, 3534 and 4537 fF that the same bench reads on the first drawing, and n2 sat 104 fF above n1 (node-capacitance
  bench of biquad 2 alone, wide mode, tt, extracted, with the V2I gate on n2). Fix: fixed MIM of 149 um2 on n1
  and 364.4 um2 on n2, which gives 4272, 6358 and 8214 fF on n1 and 4274, 6360 and 8215 fF on n2.
- **First cut at the short-channel gate sizes.** The schematic's V2I replica (W 200 L 0.15 nf 20) and narrow-mode
  gates (L 0.5, W 152 nf 16 and W 118 nf 12) drawn into the old floorplan passed DRC and LVS at once. Against the
  drawing of b7e5903 the wiring (Cw elements summed as above) moved by +3.2, +3.6, -4.1 and -4.8 fF on n1p, n1n,
  outp and outn, so the fixed MIMs went from the schematic's 135.6 and 353.1 to 134.7 and 354.3 um2.
- **Rails at fast_hot currents.** The script judged the rails at tt currents. At fast_hot the four cells draw 2.57 to
  2.65 mA each on gmtune's 1.204 V rail (`python3 layout/cell_current.py --corner fast_hot`, against 1.65 to 1.72 mA
  at tt on 1.302 V), and the report then read 1.07 mV on vddf and 1.28 mV on vss at gm4, 0.34 mV of each through
  the 28 via2 from the rail bus onto the supply row's source track. Re-measured, the tt currents also differ by up
  to 1.6% from the figures the script held (gm4 on vss 1.721 mA against 1.694). Fix: the headers' and footers'
  source tracks 2.4 um tall (42 via2), the vss strap carried down over the nMOS rows to 60 um (still 9.6 um clear of
  the C lanes), and the vddf strap 26 um above the headers in place of 18. The report reads at most 0.843 mV on vddf
  and 0.853 mV on vss, both at gm4. The longer vss strap puts 13 to 14 fF more on each n1 net and 5 to 6 fF on each
  out net, all to vss. The metals' low corner and their rise to 85 C about cancel at fast_hot, so the nominal
  sheets stand. What the report does not count is inside the cells: each half's drain track meets its rail bus
  through 8 via2 (about 0.43 ohm, 0.55 mV at a half's fast_hot current), and the source track spreads the current
  along a 17.5 um strip from the bus at one end (about 0.3 to 0.5 mV on average).
- **Taller source tracks broke the latch-up rule.** Source tracks of 4.0 and then 3.2 um put the middle of the 19.6
  and 19.9 um header and footer fingers about 14.8 um from the nearest tap, and Magic found 238 LU.2 and 486 LU.3
  errors (`signoff run signoff/biquad2.toml --only drc,lvs`). At 2.4 um (14.4 um) both tools pass.
- **Node paths against the limit scaled to the 5.75 pF node.** 0.1 ohm was set for a 2 pF node; at gm / w0 = 9.7 mS /
  (2 pi 268.7 MHz) = 5.75 pF a side the same 0.034% of gm is 0.0348 ohm. The report read 0.053 to 0.081 ohm, 0.044
  ohm of it the met4 plane fed only where a 30 um drop met its top edge (21.45 of 66 um). It also left out the fixed
  MIM's path: its bottom plate reached the n plane through a met4 tongue 1.2 to 2 um wide and about 117 um long
  (about 3.6 ohm), in series with a quarter of n2's capacitance, which as a loss is about 0.11 ohm on outp and outn.
  Fix: a met5 plate over each plane, tied to it by via4 rows in the seven channels between unit rows (280 via4 a
  side, none over the MIM contacts); each drop across the whole width of its plane, feeding both sheets through two
  via4 rows; n1n's met5 drop over n1p's lane widened to 70.5 um, back over the centre column and up to 1.6 um from
  n1p's jog; the fixed MIM moved next to the centre column with a 3.2 um bottom-plate tab, 12 (n1) or 22 (n2) via4
  and a met5 bridge to the n plate in place of the tongue. `node_path` now weights each term by the square of the
  share of the node's capacitance that it carries, so the terms add as losses, with the fixed MIM and the
  narrow-mode gate lumped at the plane's far edge (`plane_factor`), half of the fixed MIM's own path on each side,
  and the narrow-mode gate's tongue. The report reads 0.0120, 0.0254, 0.0158 and 0.0222 ohm on n1p, n1n, outp and
  outn, n1n's the largest for its met5 drop (0.0066) and pad via4 (0.0046).
- **Gate poly of the MOS capacitors.** The kit's models carry no gate resistance and the extraction is C only, so no
  check sees the poly in series with a MOS capacitor. Contacted at one end, the V2I replica's 10 um fingers of L 0.15
  come to 48.2 ohm/sq x 66.7 squares / 3 over 20 fingers, 53.6 ohm, and 6 ohm more in the bar's 25 poly contacts:
  about 10.5 uS a side at w0 (0.11% of gm), beside the 160 ohm of channel that the schematic counts. The narrow-mode
  gates (9.5 and 9.8 um fingers of L 0.5) came to 23 and 32 ohm, 5.2 and 4.2 uS a side at narrow mode's w0 (0.11%
  and 0.09% of its gm). Fix: every finger of these gates contacted at both ends (`draw_gate_cap`: a second gate bar
  below the diffusion, the bars joined in met1 beside the strip, source and drain joined by a met2 bus across the
  middle), about 16, 7 and 9 ohm, or 2.9, 1.5 and 1.25 uS. The figures are hand estimates from the sheet and contact
  resistances of Magic's technology file and the gates' capacitance in ngspice (248, 557 and 432 fF).
- **Wiring of the integrating nodes at the short-channel sizes.** After the rails, the node paths and the gate
  contacts, the wiring against b7e5903's drawing is 532.6 -> 589.9 fF on n1p, 543.2 -> 603.6 on n1n, 332.5 -> 352.9
  on outp and 353.2 -> 378.5 on outn: about 13 fF on n1 and 6 fF on out from the vss strap over the nMOS rows;
  from the second gate bars about 11 fF to vss on n1 (the V2I replicas), 3 fF to vss on out and 4 to 5 fF to en on
  every node; 4 to 6 fF to en from the narrow-mode gates' extra fingers; and the rest from the wider drops, n1n's
  met5 drop (n1p to n1n up by 7.6 fF) and the bridges. Fix: fixed MIM of 120.9 um2 on n1 and 347.4 um2 on n2,
  which keeps wiring plus 4 fF/um2 of fixed MIM within 1.5 fF (n1) and 2.5 fF (out) a side of the old wiring with
  the schematic's 135.6 and 353.1 um2. The node conductance row reads 117.7, 81.6 and 237.6 uS at tt, slow_cold
  and fast_hot (`signoff run signoff/biquad2.toml -j 2`).

## Model of errors and noise

- **Cells biased at vcm (model 1.5% fast).** The first model took every cell's y-parameters with its inputs and
  outputs at vcm. In the filter, n1 of each biquad sits 7 to 10 mV below vcm, and there the cell's gm is 2.6% (biquad
  1) and 3.8% (biquad 2) below its value at vcm, which the holds of the node bench read directly. The model's edge
  came out 1.5% above the transistors' at every measured word at tt. Fix: the bench takes every node's p and n
  voltage from the filter's operating point and biases each cell at the voltages of its own input and output nodes.
  The error fell to within 0.4% at every word.
- **Straight blend between the two directions of the array.** Drawn, biquad 2's array adds more per bit with the
  other bits off (bit 5 adds 34.0 word steps from word 0 and 31.2 from word 63 at tt), because a floating bottom
  plate couples to its neighbours. A blend of the two directions by the word met the measured words but left steps
  of -37% and +274% of the mean next to them (words 30 to 31 and 47 to 48), so the model's trim was not monotonic
  where the array is. Fix: each bit's step from word 0, less a coupling a_j a_k for every pair of bits that are on,
  fitted to the steps from word 63. It meets the words 63 - 2^k within 0.11 word steps, and the largest step of
  biquad 2's array is 2.0 word steps at the carry into bit 5, against 2.1 on the layout's node-capacitance bench.
- **Cells held on the global ground once the vss return was estimated.** With the vss spine in the top level, each
  biquad's cells sit on vss1 or vss2, 1 to 3 mV above ground, but the model bench still held each cell alone between
  its biquad's vddf and ground, so the model's cells had a few mV more rail than the filter's. The model's cutoff
  rose from +0.10 to +0.28% of the transistors' to +0.49 to +0.77% (whole run on the first drawing at the short
  gates). Fix: the bench reads vss1 and vss2 from the operating point and holds each cell on its biquad's own vss,
  and the error went back to +0.09 to +0.28%.
