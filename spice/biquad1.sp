* Biquad 1

* N1 SIDE: gm1 in, gm2 damping, gm4 feedback, n1 array
.subckt biquad1_n1 inp inn n1p n1n n2p n2n dampp dampn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm1 inp inn n1p n1n en en_b vddf vss nauta                              $ 12 units, 3.24 mS, gm1 = gm4 for unity gain
xgm2 dampp dampn n1n n1p en en_b vddf vss nauta main=4.87 mainf=5 diode=1.8 diodef=2 cross=1.95 crossf=2   $ gm/Q of 2.75 mS plus the Cgd lag that both modes share, less what gm1, gm4 and n2 leave
xgm4 n2p n2n n1n n1p en en_b vddf vss nauta                              $ 12 units, outputs crossed for negative feedback
xc1 n1p n1n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank lsb=21 sw=7 fixed=78.7   $ 2.78 pF per side at word 32, 1.68 pF at word 0

* NARROW-MODE BIT
* Half B loses most of its channel capacitance when it is off. This bit, on in narrow mode, puts it back.
xmp n1p mbp sky130_fd_pr__cap_mim_m3_1 w={sqrt(118)-0.15} l={sqrt(118)-0.15}     $ 191 fF per side that n1 loses in narrow mode
xmn n1n mbn sky130_fd_pr__cap_mim_m3_1 w={sqrt(118)-0.15} l={sqrt(118)-0.15}
xms mbp en_b mbn vss sky130_fd_pr__nfet_01v8 w=39.5 l=0.15 ad=11.5 as=11.5 pd=79.58 ps=79.58   $ same RC as the array bits
xmgp mbp en_b vss vss sky130_fd_pr__nfet_01v8 w=19.8 l=0.15 ad=5.73 as=5.73 pd=40.08 ps=40.08   $ half the series switch, only holds the mid-point at vss
xmgn mbn en_b vss vss sky130_fd_pr__nfet_01v8 w=19.8 l=0.15 ad=5.73 as=5.73 pd=40.08 ps=40.08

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
.ends biquad1_n1

* N2 SIDE: gm3 and n2 array
.subckt biquad1_n2 n1p n1n n2p n2n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
xgm3 n1p n1n n2p n2n en en_b vddf vss nauta                              $ 12 units, gm3 = gm4
xc2 n2p n2n trim5 trim4 trim3 trim2 trim1 trim0 vss capbank lsb=21 sw=7 fixed=143.7  $ tops n2 up to n1

* NARROW-MODE BIT
* Half B loses most of its channel capacitance when it is off. This bit, on in narrow mode, puts it back.
xmp n2p mbp sky130_fd_pr__cap_mim_m3_1 w={sqrt(135)-0.15} l={sqrt(135)-0.15}     $ 145 fF per side that n2 loses in narrow mode, and the Miller part of biquad 2's input
xmn n2n mbn sky130_fd_pr__cap_mim_m3_1 w={sqrt(135)-0.15} l={sqrt(135)-0.15}
xms mbp en_b mbn vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad=13.1 as=13.1 pd=90.58 ps=90.58   $ same RC as the array bits
xmgp mbp en_b vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=6.53 as=6.53 pd=45.58 ps=45.58   $ half the series switch, only holds the mid-point at vss
xmgn mbn en_b vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=6.53 as=6.53 pd=45.58 ps=45.58

* ESTIMATED WIRE LOADS
cw1 n2p vss 15f
cw2 n2n vss 15f
.ends biquad1_n2

.subckt biquad1 inp inn outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss
* gm2's inputs are ports of the n1 side so that a testbench can hold them
xn1 inp inn n1p n1n outp outn n1p n1n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad1_n1
xn2 n1p n1n outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vss biquad1_n2

* ESTIMATED WIRE LOADS
* The node wires sit in biquad1_n1 and biquad1_n2.
.ends biquad1
