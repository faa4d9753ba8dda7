* Passive RC pole

.subckt rcpole inp inn outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vdd vss

* WIDE SEGMENT, 462 OHM WITH THE 50 OHM SOURCE AND THE BYPASS GATE
* res_high_po at w 4.75 um reads 86 ohm of heads plus 68.3 ohm/um at tt.
xr1p inp midp vss sky130_fd_pr__res_high_po w=4.75 l=4.414     $ 388 ohm; the pole sits 10% above its pole-set ratio to biquad 1, which flattens the band edge against Q2 set high
xr1n inn midn vss sky130_fd_pr__res_high_po w=4.75 l=4.414

* NARROW SEGMENT, BYPASSED IN WIDE MODE
xr2p midp outp vss sky130_fd_pr__res_high_po w=4.75 l=4.957   $ 425 ohm, the narrow pole 15% above its pole-set ratio to biquad 1
xr2n midn outn vss sky130_fd_pr__res_high_po w=4.75 l=4.957

* The pMOS of the gate is weak at vcm (|VGS| 0.65 V), so the nMOS sets the on-resistance. It is wide because
* its resistance rises by half at slow_cold, which moved the wide pole 5% against the narrow one at 67 um.
xgnp midp en outp vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6     $ 11 ohm at tt, 2% of the segment
xgpp midp en_b outp vdd sky130_fd_pr__pfet_01v8 w=66.7 l=0.15 ad=19.3 as=19.3 pd=134 ps=134
xgnn midn en outn vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6
xgpn midn en_b outn vdd sky130_fd_pr__pfet_01v8 w=66.7 l=0.15 ad=19.3 as=19.3 pd=134 ps=134

* POLE CAPACITANCE, 3.4 PF PER SIDE AT WORD 22 WITH BIQUAD 1 ATTACHED
xcap outp outn trim5 trim4 trim3 trim2 trim1 trim0 vss capbank unit=20.35 fixed=11.6 sw=5.52   $ C(0) is 72 words of unit with the wiring estimate, as at every pole; less the narrow-mode gate's wide-mode rest

* MOS LOAD
* Gate capacitance in place of most of the fixed MIM, so the pole node carries the biquads' share of MOS
* capacitance and the RC pole follows them over the corners within 1%.
xmnlp vss outp vss vss sky130_fd_pr__nfet_01v8_lvt w=39 l=0.5 nf=4 ad=7.07 as=7.07 pd=49.3 ps=49.3   $ inverted at vcm, 0.14 pF
xmplp vddf outp vddf vddf sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=13 ad=20.0 as=20.0 pd=138.4 ps=138.4   $ the cells' n to p gate ratio, on vddf like the cells' pMOS; L 0.35, since at 0.5 its channel lost 0.59% of the damping at fast_hot
xmnln vss outn vss vss sky130_fd_pr__nfet_01v8_lvt w=39 l=0.5 nf=4 ad=7.07 as=7.07 pd=49.3 ps=49.3
xmpln vddf outn vddf vddf sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=13 ad=20.0 as=20.0 pd=138.4 ps=138.4

* NARROW-MODE BIT
* The node loses the channel of biquad 1's half B and of the bypass gate in narrow mode. This gate, inverted
* only while en is low, puts it back with capacitance of the same kind.
xbp en outp en vss sky130_fd_pr__nfet_01v8_lvt w=175 l=0.5 nf=16 ad=27.0 as=27.0 pd=186.5 ps=186.5   $ about 13% of the node; L of 0.5 keeps the channel's loss near 0.2% of the narrow-mode damping
xbn en outn en vss sky130_fd_pr__nfet_01v8_lvt w=175 l=0.5 nf=16 ad=27.0 as=27.0 pd=186.5 ps=186.5

* ESTIMATED WIRE LOADS
cwinp inp vss 10f
cwinn inn vss 10f
cwmidp midp vss 8f
cwmidn midn vss 8f
cwoutp outp vss 657f       $ not drawn; biquad 2's drawn share of wiring, a fifth of the node at the tt word
cwoutn outn vss 657f

.ends rcpole
