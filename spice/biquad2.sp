* Biquad 2

* N1 SIDE: gm1 in, gm2 damping, gm4 feedback, n1 array
.subckt biquad2_n1 inp inn n1p n1n n2p n2n dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm1 inp inn n1p n1n en en_b vddf vss nauta main=18 mainf=18 diode=6.6 diodef=4 cross=7.2 crossf=4 supplyf=2   $ 36 units, 9.7 mS, 1.8 times the first drawing for Q under mismatch; gm1 = gm4 for unity gain
xgm2 dampp dampn n1n n1p en en_b vddf vss nauta_long main=0.36 mainf=1 diode=0.306 diodef=1 cross=0.36 crossf=1   $ 1.8 times the first drawing's, which set Q2 to 4.88 at tt, 7% above design, so that fast_hot (4.47) and tt keep about the same margin to the ripple limit
xgm4 n2p n2n n1n n1p en en_b vddf vss nauta main=18 mainf=18 diode=6.6 diodef=4 cross=7.2 crossf=4 supplyf=2   $ outputs crossed for negative feedback
xc1 n1p n1n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank unit=37.8 sw=12.65 fixed=149.0   $ unit and switch 1.8 times the first drawing's; fixed MIM brings the extracted node to 1.8 times its C at every word

* V2I GATE REPLICA
* The same gate as the load on n2, so C1 = C2 holds over the corners
xl1p vss n1p vss vss sky130_fd_pr__nfet_01v8 w=5 l=7.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl1n vss n1n vss vss sky130_fd_pr__nfet_01v8 w=5 l=7.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NARROW-MODE BIT
* Half B loses most of its channel capacitance when it is off. This bit, on in narrow mode, puts it back.
xmp n1p mbp sky130_fd_pr__cap_mim_m3_1 w=11.64 l=11.64   $ 9 fF more than on the schematic, for the drawn half B's share
xmn n1n mbn sky130_fd_pr__cap_mim_m3_1 w=11.64 l=11.64
xms mbp en_b mbn vss sky130_fd_pr__nfet_01v8 w=46.5 l=0.15 ad=13.5 as=13.5 pd=93.6 ps=93.6   $ same RC as the array bits
xmgp mbp en_b vss vss sky130_fd_pr__nfet_01v8 w=23.3 l=0.15 ad=6.76 as=6.76 pd=47.18 ps=47.18   $ half the series switch, only holds the mid-point at vss
xmgn mbn en_b vss vss sky130_fd_pr__nfet_01v8 w=23.3 l=0.15 ad=6.76 as=6.76 pd=47.18 ps=47.18

* WIDE-MODE DAMPING
* Wide mode lags more than narrow mode, which has half B off. This resistor adds the difference in wide mode
* only. It is res_high_po, so it tracks gm through the tuning loop.
xrd1 n1p rd1 vss sky130_fd_pr__res_high_po w=0.69 l=8.45   $ 4.51 kohm at tt, 1/1.8 of the first drawing's 8.11 kohm, for Q under mismatch
xsd rd1 en rd2 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ about 85 ohm on at slow_cold, 1% of the 9.0 kohm it switches; 1 um moved Q at 1.71 V
xrd2 rd2 n1n vss sky130_fd_pr__res_high_po w=0.69 l=8.45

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
xgm3 n1p n1n n2p n2n en en_b vddf vss nauta main=18 mainf=18 diode=6.6 diodef=4 cross=7.2 crossf=4 supplyf=2   $ gm3 = gm4
xc2 n2p n2n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank unit=37.8 sw=12.65 fixed=364.4   $ as on n1; fixed MIM tops n2 up to n1, drawn wiring included

* NARROW-MODE BIT
* Half B loses most of its channel capacitance when it is off. This bit, on in narrow mode, puts it back.
xmp n2p mbp sky130_fd_pr__cap_mim_m3_1 w=10.28 l=10.28   $ 30 fF more than on the schematic, for the drawn half B's share
xmn n2n mbn sky130_fd_pr__cap_mim_m3_1 w=10.28 l=10.28
xms mbp en_b mbn vss sky130_fd_pr__nfet_01v8 w=36.5 l=0.15 ad=10.6 as=10.6 pd=73.6 ps=73.6   $ same RC as the array bits
xmgp mbp en_b vss vss sky130_fd_pr__nfet_01v8 w=18.2 l=0.15 ad=5.28 as=5.28 pd=36.98 ps=36.98   $ half the series switch, only holds the mid-point at vss
xmgn mbn en_b vss vss sky130_fd_pr__nfet_01v8 w=18.2 l=0.15 ad=5.28 as=5.28 pd=36.98 ps=36.98
.ends biquad2_n2

.subckt biquad2 inp inn outp outn n1p n1n dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
* n1 and gm2's inputs are brought out, so that a testbench of the drawn block can hold gm2's inputs
* apart from n1. The level above ties dampp to n1p and dampn to n1n.
xn1 inp inn n1p n1n outp outn dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad2_n1
xn2 n1p n1n outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad2_n2

.ends biquad2
