* Biquad 2

* N1 SIDE: gm1 in, gm2 damping, gm4 feedback, n1 array
.subckt biquad2_n1 inp inn n1p n1n n2p n2n dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm1 inp inn n1p n1n en en_b vddf vss nauta                              $ 12 units, 3.24 mS, gm1 = gm4 for unity gain
xgm2 dampp dampn n1n n1p en en_b vddf vss nauta main=1.19 mainf=1 diode=0.44 diodef=1 cross=0.48 crossf=1   $ gm/Q of 0.71 mS plus the Cgd lag that both modes share, less the 0.13 mS that gm1, gm4 and n2 leave
xgm4 n2p n2n n1n n1p en en_b vddf vss nauta                              $ 12 units, outputs crossed for negative feedback
xc1 n1p n1n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank lsb=14.4 sw=4.8 fixed=31.1   $ 1.90 pF per side at word 32, 1.15 pF at word 0

* NARROW-MODE BIT
* Half B loses most of its channel capacitance when it is off. This bit, on in narrow mode, puts it back.
xmp n1p mbp sky130_fd_pr__cap_mim_m3_1 w={sqrt(92.5)-0.15} l={sqrt(92.5)-0.15}     $ 145 fF per side that n1 loses in narrow mode
xmn n1n mbn sky130_fd_pr__cap_mim_m3_1 w={sqrt(92.5)-0.15} l={sqrt(92.5)-0.15}
xms mbp en_b mbn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ same RC as the array bits
xmgp mbp en_b vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ half the series switch, only holds the mid-point at vss
xmgn mbn en_b vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* WIDE-MODE DAMPING
* Half B's Cgd vanishes in narrow mode, so the integrators lag by 2.9% of a radian in wide mode and by 1.8%
* in narrow mode. This resistor adds the difference, 70 uS, in wide mode only. It is res_high_po, so it
* tracks gm through the tuning loop.
xrd1 n1p rd1 vss sky130_fd_pr__res_high_po w=0.69 l=26          $ 14.7 kohm, half of 2/70 uS
xsd rd1 en rd2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum width, about 1 kohm on against the 29 kohm it switches
xrd2 rd2 n1n vss sky130_fd_pr__res_high_po w=0.69 l=26

* ESTIMATED WIRE LOADS
cw1 n1p vss 15f
cw2 n1n vss 15f
.ends biquad2_n1

* N2 SIDE: gm3 and n2 array
.subckt biquad2_n2 n1p n1n n2p n2n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm3 n1p n1n n2p n2n en en_b vddf vss nauta                              $ 12 units, gm3 = gm4
xc2 n2p n2n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank lsb=14.4 sw=4.8 fixed=37.2  $ tops n2 up to n1

* NARROW-MODE BIT
* Half B loses most of its channel capacitance when it is off. This bit, on in narrow mode, puts it back.
xmp n2p mbp sky130_fd_pr__cap_mim_m3_1 w={sqrt(60)-0.15} l={sqrt(60)-0.15}     $ 93 fF per side that n2 loses in narrow mode
xmn n2n mbn sky130_fd_pr__cap_mim_m3_1 w={sqrt(60)-0.15} l={sqrt(60)-0.15}
xms mbp en_b mbn vss sky130_fd_pr__nfet_01v8 w=19.3 l=0.15 ad=5.6 as=5.6 pd=39.18 ps=39.18   $ same RC as the array bits
xmgp mbp en_b vss vss sky130_fd_pr__nfet_01v8 w=9.65 l=0.15 ad=2.8 as=2.8 pd=19.88 ps=19.88   $ half the series switch, only holds the mid-point at vss
xmgn mbn en_b vss vss sky130_fd_pr__nfet_01v8 w=9.65 l=0.15 ad=2.8 as=2.8 pd=19.88 ps=19.88

* ESTIMATED WIRE LOADS
cw1 n2p vss 15f
cw2 n2n vss 15f
.ends biquad2_n2

.subckt biquad2 inp inn outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
* gm2's inputs are ports of the n1 side so that a testbench can hold them
xn1 inp inn n1p n1n outp outn n1p n1n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad2_n1
xn2 n1p n1n outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad2_n2

* ESTIMATED WIRE LOADS
* The node wires sit in biquad2_n1 and biquad2_n2.
.ends biquad2
