* Mode buffer

.subckt modebuf narrow en en_b vdd vss

* FIRST STAGE (narrow -> en)
* en drives every half-B footer (1.8 mm of gate), the RC bypass nMOS and the wide-mode damping switches, about 3 pF.
xn1 en narrow vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ about 2 ns fall into 3 pF
xp1 en narrow vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ 2.5x the nMOS for equal edges

* SECOND STAGE (en -> en_b)
* en_b drives every half-B header (3.7 mm of gate) and the narrow-mode bits, about 6 pF.
xn2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ about 2 ns fall into 6 pF
xp2 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ESTIMATED WIRE LOADS
cwin narrow vss 5f
cwmid en vss 10f
cwout en_b vss 10f

.ends modebuf
