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
