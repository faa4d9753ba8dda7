* Biquad 2

* N1 SIDE: gm1 in, gm2 damping, gm4 feedback, n1 array
.subckt biquad2_n1 inp inn n1p n1n n2p n2n dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm1 inp inn n1p n1n en en_b vddf vss nauta main=18 mainf=18 diode=6.6 diodef=4 cross=7.2 crossf=4 supplyf=2   $ 36 units, 9.7 mS, 1.8 times the first drawing for Q under mismatch; gm1 = gm4 for unity gain
xgm2 dampp dampn n1n n1p en en_b vddf vss nauta_long main=0.43 mainf=1 diode=0.306 diodef=1 cross=0.36 crossf=1   $ sets Q2 to 4.81 at tt, 6% above design, so that fast_hot (4.35) and the mismatch samples keep about the same margin to the ripple limit
xgm4 n2p n2n n1n n1p en en_b vddf vss nauta main=18 mainf=18 diode=6.6 diodef=4 cross=7.45 crossf=4 supplyf=2   $ outputs crossed for negative feedback; takes the cross-coupling that gm3 gives up
xc1 n1p n1n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank unit=37.8 sw=12.65 fixed=120.9   $ unit and switch 1.8 times the first drawing's; fixed MIM brings the extracted node to 1.8 times its C at every word, less the narrow-mode gate's wide-mode rest and the 59 fF a side of wiring that the drawing of the short-channel gates adds

* V2I GATE REPLICA
* The same gate as the load on n2, so C1 = C2 holds over the corners. The kit's models charge a gate through no
* channel resistance, so the gate is kept at the shortest channel, whose loss is under 0.3% of the damping.
xl1p vss n1p vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6   $ 250 fF at vcm, 160 ohm of channel at tt
xl1n vss n1n vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6

* NARROW-MODE BIT
* Half B loses most of its channel capacitance when it is off, and these gates put it back with the same
* kind of capacitance. en is low in narrow mode, so a channel forms under each gate at vcm, and at vdd in wide
* mode, which leaves only overlap and depletion. L of 0.5 keeps the channel's loss near 0.2% of the
* narrow-mode damping, and the wider gate's larger wide-mode rest comes out of the fixed MIM.
xmcp en n1p en vss sky130_fd_pr__nfet_01v8_lvt w=152 l=0.5 nf=16 ad=23.4 as=23.4 pd=162.1 ps=162.1   $ 393 fF between the modes, as the L 2 gate that matched the first drawing's MIM bit at 1.8 times
xmcn en n1n en vss sky130_fd_pr__nfet_01v8_lvt w=152 l=0.5 nf=16 ad=23.4 as=23.4 pd=162.1 ps=162.1

* WIDE-MODE DAMPING
* Wide mode lags more than narrow mode, which has half B off. This resistor adds the difference in wide mode
* only. It is res_high_po, so it tracks gm through the tuning loop.
xrd1 n1p rd1 vss sky130_fd_pr__res_high_po w=0.69 l=6.99   $ 3.8 kohm at tt; with gm2 it places Q2 alike in both modes
xsd rd1 en rd2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ about 85 ohm on at slow_cold, 1% of the 7.6 kohm it switches; 1 um moved Q at 1.71 V
xrd2 rd2 n1n vss sky130_fd_pr__res_high_po w=0.69 l=6.99

* DRIFTING DAMPING
* n+ diffusion has a larger temperature coefficient than the res_high_po that gm tracks, so this damping falls
* against gm where the drains' conductance rises (17% less of gm at fast_hot, 14% more at slow_cold). It sets
* 0.18 of gm, most of the damping. Path b is on in wide mode only, so the share holds when gm halves.
xra1 n1p ra vss sky130_fd_pr__res_generic_nd w=1.8 l=17.5   $ 1.16 kohm at tt, 1.8 times the first drawing's width for Q under mismatch
xra2 ra n1n vss sky130_fd_pr__res_generic_nd w=1.8 l=17.5
xrb1 n1p rb1 vss sky130_fd_pr__res_generic_nd w=1.8 l=17.5
xsb rb1 en rb2 vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58   $ 33 ohm on at slow_cold, 1.5% of the path; at 4 um the modes' Q differed by 11% at 1.71 V
xrb2 rb2 n1n vss sky130_fd_pr__res_generic_nd w=1.8 l=17.5
.ends biquad2_n1

* N2 SIDE: gm3 and n2 array
.subckt biquad2_n2 n1p n1n n2p n2n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm3 n1p n1n n2p n2n en en_b vddf vss nauta main=18 mainf=18 diode=6.6 diodef=4 cross=6.95 crossf=4 supplyf=2   $ gm3 = gm4; 0.25 units less cross-coupling moves about 140 uS onto n2, three sigma of its mismatch
xc2 n2p n2n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank unit=37.8 sw=12.65 fixed=347.4   $ as on n1; fixed MIM tops n2 up to n1, drawn wiring included (23 fF a side more of it in the drawing of the short-channel gates)

* NARROW-MODE BIT
* As on n1.
xmcp en n2p en vss sky130_fd_pr__nfet_01v8_lvt w=118 l=0.5 nf=12 ad=18.5 as=18.5 pd=128.4 ps=128.4   $ 306 fF between the modes, as the L 2 gate that matched the first drawing's MIM bit at 1.8 times
xmcn en n2n en vss sky130_fd_pr__nfet_01v8_lvt w=118 l=0.5 nf=12 ad=18.5 as=18.5 pd=128.4 ps=128.4
.ends biquad2_n2

.subckt biquad2 inp inn outp outn n1p n1n dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
* n1 and gm2's inputs are brought out, so that a testbench of the drawn block can hold gm2's inputs
* apart from n1. The level above ties dampp to n1p and dampn to n1n.
xn1 inp inn n1p n1n outp outn dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad2_n1
xn2 n1p n1n outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad2_n2

.ends biquad2
