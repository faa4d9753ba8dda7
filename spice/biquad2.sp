* Biquad 2

* N1 SIDE: gm1 in, gm2 damping, gm4 feedback, n1 array
.subckt biquad2_n1 inp inn n1p n1n n2p n2n dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm1 inp inn n1p n1n en en_b vddf vss nauta main=10 mainf=10 diode=3.667 diodef=2 cross=4 crossf=2   $ 20 units, 5.4 mS, 1.67 times the first cut for noise; gm1 = gm4 for unity gain
xgm2 dampp dampn n1n n1p en en_b vddf vss nauta_long main=0.2 mainf=1 diode=0.17 diodef=1 cross=0.2 crossf=1   $ sets Q2 to 4.88 at tt, 7% above design, so that fast_hot (4.47) and tt keep about the same margin to the ripple limit; near the smallest long unit that has a model bin
xgm4 n2p n2n n1n n1p en en_b vddf vss nauta main=10 mainf=10 diode=3.667 diodef=2 cross=4 crossf=2   $ outputs crossed for negative feedback
xc1 n1p n1n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank unit=21.0 sw=7.03 fixed=14.75   $ with the drawn wiring, C(0) is 72 words of unit, as at every pole

* V2I GATE REPLICA
* The same gate as the load on n2, so C1 = C2 holds over the corners
xl1p vss n1p vss vss sky130_fd_pr__nfet_01v8 w=5 l=7.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl1n vss n1n vss vss sky130_fd_pr__nfet_01v8 w=5 l=7.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NARROW-MODE BIT
* Half B loses most of its channel capacitance when it is off, and these gates put it back with the same
* kind of capacitance. en is low in narrow mode, so a channel forms under each gate at vcm, and at vdd in wide
* mode, which leaves only overlap and depletion.
xmcp en n1p en vss sky130_fd_pr__nfet_01v8_lvt w=19.7 l=2 ad=3.57 as=3.57 pd=26.1 ps=26.1   $ as much as the 11.64 um MIM bit it replaces in narrow mode at tt; L of 2 keeps the wide-mode rest near a fifth
xmcn en n1n en vss sky130_fd_pr__nfet_01v8_lvt w=19.7 l=2 ad=3.57 as=3.57 pd=26.1 ps=26.1

* WIDE-MODE DAMPING
* Wide mode lags more than narrow mode, which has half B off. This resistor adds the difference, 110 uS, in
* wide mode only. It is res_high_po, so it tracks gm through the tuning loop.
xrd1 n1p rd1 vss sky130_fd_pr__res_high_po w=0.69 l=16.1   $ 9.1 kohm, half of 2/110 uS
xsd rd1 en rd2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ about 150 ohm on at slow_cold, 1% of the 18 kohm it switches; 1 um moved Q at 1.71 V
xrd2 rd2 n1n vss sky130_fd_pr__res_high_po w=0.69 l=16.1

* DRIFTING DAMPING
* n+ diffusion has a larger temperature coefficient than the res_high_po that gm tracks, so this damping falls
* against gm where the drains' conductance rises (17% less of gm at fast_hot, 14% more at slow_cold). It sets
* 0.18 of gm, most of the damping. Path b is on in wide mode only, so the share holds when gm halves.
xra1 n1p ra vss sky130_fd_pr__res_generic_nd w=1 l=17.5   $ 2.0 kohm
xra2 ra n1n vss sky130_fd_pr__res_generic_nd w=1 l=17.5
xrb1 n1p rb1 vss sky130_fd_pr__res_generic_nd w=1 l=17.5
xsb rb1 en rb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 60 ohm on at slow_cold, 1.5% of the path; at 4 um the modes' Q differed by 11% at 1.71 V
xrb2 rb2 n1n vss sky130_fd_pr__res_generic_nd w=1 l=17.5
.ends biquad2_n1

* N2 SIDE: gm3 and n2 array
.subckt biquad2_n2 n1p n1n n2p n2n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm3 n1p n1n n2p n2n en en_b vddf vss nauta main=10 mainf=10 diode=3.667 diodef=2 cross=4 crossf=2   $ gm3 = gm4
xc2 n2p n2n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank unit=21.0 sw=7.03 fixed=148   $ fixed MIM tops n2 up to n1, drawn wiring included

* NARROW-MODE BIT
* As on n1.
xmcp en n2p en vss sky130_fd_pr__nfet_01v8_lvt w=15.3 l=2 ad=2.77 as=2.77 pd=21.7 ps=21.7   $ as much as the 10.28 um MIM bit it replaces in narrow mode at tt
xmcn en n2n en vss sky130_fd_pr__nfet_01v8_lvt w=15.3 l=2 ad=2.77 as=2.77 pd=21.7 ps=21.7
.ends biquad2_n2

.subckt biquad2 inp inn outp outn n1p n1n dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
* n1 and gm2's inputs are brought out, so that a testbench of the drawn block can hold gm2's inputs
* apart from n1. The level above ties dampp to n1p and dampn to n1n.
xn1 inp inn n1p n1n outp outn dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad2_n1
xn2 n1p n1n outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad2_n2

.ends biquad2
