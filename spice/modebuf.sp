* Mode buffer

.subckt modebuf narrow en en_b vdd vss

* FIRST STAGE (narrow -> en)
* en drives every half-B footer (3 mm of gate after impedance scaling), the RC bypass nMOS and the wide-mode
* damping switches, about 5.5 pF.
xn1 en narrow vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58       $ about 2 ns fall into 5.5 pF
xp1 en narrow vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.4 as=10.4 pd=72.58 ps=72.58       $ 2.5x the nMOS for equal edges

* SECOND STAGE (en -> en_b)
* en_b drives every half-B header (6.2 mm of gate) and the narrow-mode bits, about 10 pF.
xn2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58       $ about 2 ns fall into 10 pF
xp2 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.9 as=20.9 pd=144.6 ps=144.6

* ESTIMATED WIRE LOADS
cwin narrow vss 5f
cwmid en vss 10f
cwout en_b vss 10f

.ends modebuf
