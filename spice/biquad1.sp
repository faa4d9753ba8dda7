* Biquad 1

* N1 SIDE: gm1 in, gm2 damping, gm4 feedback, n1 array
.subckt biquad1_n1 inp inn n1p n1n n2p n2n dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm1 inp inn n1p n1n en en_b vddf vss nauta main=10.19 mainf=10 diode=3.667 diodef=2 cross=4 crossf=2   $ 20 units, 5.4 mS, 1.67 times the first cut for noise; 1.9% above gm4, which makes up the DC gain that n2's margin costs
xgm2 dampp dampn n1n n1p en en_b vddf vss nauta main=6.785 mainf=4 diode=3.156 diodef=2 cross=3.419 crossf=2   $ gm/Q less the drifting damping, with the wide-only res_high_po it sets Q1 to 1.15 (wide) and 1.12 (narrow) at tt against Q2; the short unit, whose trip matches gm1's and gm4's input common mode
xgm4 n2p n2n n1n n1p en en_b vddf vss nauta main=10 mainf=10 diode=3.667 diodef=2 cross=4.22 crossf=2   $ outputs crossed for negative feedback; takes the cross-coupling that gm3 gives up
xc1 n1p n1n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank unit=30.1 sw=10.06 fixed=34.5   $ C(0) is 72 words of unit with the estimated wiring, as at every pole; less the narrow-mode gate's wide-mode rest and the larger gm2

* NARROW-MODE BIT
* Half B loses most of its channel capacitance when it is off. This gate, inverted only while en is low,
* puts it back with capacitance of the same kind, so the node's narrow-to-wide ratio holds over the corners.
* L of 0.5 keeps the channel's loss under 0.1% of the narrow-mode damping.
xmbp en n1p en vss sky130_fd_pr__nfet_01v8_lvt w=115 l=0.5 nf=12 ad=18.1 as=18.1 pd=125.2 ps=125.2   $ half B's loss and 2.8% more, which places biquad 1 against Q2 in narrow mode
xmbn en n1n en vss sky130_fd_pr__nfet_01v8_lvt w=115 l=0.5 nf=12 ad=18.1 as=18.1 pd=125.2 ps=125.2

* WIDE-MODE DAMPING
* Wide mode lags more than narrow mode, which has half B off. This resistor adds the difference, 27 uS, in
* wide mode only. It is res_high_po, so it tracks gm through the tuning loop.
xrd1 n1p rd1 vss sky130_fd_pr__res_high_po w=0.69 l=65.0   $ 37 kohm, half of 2/27 uS
xsd rd1 en rd2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ about 150 ohm on at slow_cold, 0.2% of the 74 kohm it switches
xrd2 rd2 n1n vss sky130_fd_pr__res_high_po w=0.69 l=65.0

* DRIFTING DAMPING
* n+ diffusion falls against gm where the drains' conductance rises (see biquad 2). It sets 0.21 of gm, and
* path b is on in wide mode only, so the share holds when gm halves.
xra1 n1p ra vss sky130_fd_pr__res_generic_nd w=1 l=15   $ 1.7 kohm
xra2 ra n1n vss sky130_fd_pr__res_generic_nd w=1 l=15
xrb1 n1p rb1 vss sky130_fd_pr__res_generic_nd w=1 l=15
xsb rb1 en rb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 60 ohm on at slow_cold, 2% of the path; a narrower switch drifted Q by several percent
xrb2 rb2 n1n vss sky130_fd_pr__res_generic_nd w=1 l=15

* MOS LOAD
* Gate capacitance in place of 0.4 pF of fixed MIM, so this node carries the same share of MOS capacitance
* as biquad 2's and follows it over the corners (biquad 2 has no room for more MIM). On n1 it also stands in
* for the larger gate area that a long-unit gm2 would have.
xmnlp vss n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=53 l=0.5 nf=5 ad=9.2 as=9.2 pd=64.2 ps=64.2   $ inverted at vcm, 0.2 pF
xmplp vddf n1p vddf vddf sky130_fd_pr__pfet_01v8_lvt w=148 l=0.5 nf=15 ad=22.9 as=22.9 pd=158.4 ps=158.4   $ 0.4 pF, the cells' n to p gate ratio; fingers of 10 um keep the poly's own resistance off the node
xmnln vss n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=53 l=0.5 nf=5 ad=9.2 as=9.2 pd=64.2 ps=64.2
xmpln vddf n1n vddf vddf sky130_fd_pr__pfet_01v8_lvt w=148 l=0.5 nf=15 ad=22.9 as=22.9 pd=158.4 ps=158.4
.ends biquad1_n1

* N2 SIDE: gm3 and n2 array
.subckt biquad1_n2 n1p n1n n2p n2n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm3 n1p n1n n2p n2n en en_b vddf vss nauta main=10 mainf=10 diode=3.667 diodef=2 cross=3.78 crossf=2   $ gm3 = gm4; 0.22 units less cross-coupling moves about 120 uS onto n2, three sigma of its mismatch
xc2 n2p n2n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank unit=30.1 sw=10.06 fixed=99.5   $ tops n2 up to n1, with biquad 2's input load and less the narrow-mode gate's wide-mode rest

* NARROW-MODE BIT
* As on n1, with the Miller part of biquad 2's input in narrow mode
xmbp en n2p en vss sky130_fd_pr__nfet_01v8_lvt w=183 l=0.5 nf=18 ad=28.0 as=28.0 pd=193.7 ps=193.7   $ as on n1
xmbn en n2n en vss sky130_fd_pr__nfet_01v8_lvt w=183 l=0.5 nf=18 ad=28.0 as=28.0 pd=193.7 ps=193.7

* MOS LOAD
* As on n1
xmnlp vss n2p vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=2 ad=5.44 as=5.44 pd=38.1 ps=38.1
xmplp vddf n2p vddf vddf sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmnln vss n2n vss vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 nf=2 ad=5.44 as=5.44 pd=38.1 ps=38.1
xmpln vddf n2n vddf vddf sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=80.6 ps=80.6
.ends biquad1_n2

.subckt biquad1 inp inn outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
* gm2's inputs are ports of the n1 side so that a testbench can hold them
xn1 inp inn n1p n1n outp outn n1p n1n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad1_n1
xn2 n1p n1n outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad1_n2

* ESTIMATED WIRE LOADS
* Biquad 1 is not drawn. Drawn like biquad 2, whose nodes carry 0.5 to 0.7 pF of wiring and array parasitics
* in its C-only extraction, each node is given the same share of its capacitance, about a fifth at the tt word.
cwn1p n1p vss 840f
cwn1n n1n vss 840f
cwn2p outp vss 832f
cwn2n outn vss 832f
cwinp inp vss 3f
cwinn inn vss 3f
.ends biquad1
