* Mode buffer

.subckt modebuf narrow en en_b vdd vss

* FIRST STAGE (narrow -> en)
* Drives 16 footers of the nauta halves plus the rcpole gate, about 1 pF, so edges stay near 1 ns.
xn1 en narrow vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 4 um pulls 1 pF down in under 1 ns
xp1 en narrow vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ 2.5x the nMOS for equal edges

* SECOND STAGE (en -> en_b)
xn2 en_b en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ same load as en: headers and the rcpole pMOS
xp2 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ESTIMATED WIRE LOADS
cwin narrow vss 5f
cwmid en vss 10f
cwout en_b vss 10f

.ends modebuf
