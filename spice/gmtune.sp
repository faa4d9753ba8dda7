* gm tuning loop

* The replica pair sits at refp and refn, about 57 mV either side of its own trip point. Each output
* drives two equal reference resistors in series back to its own input, and the error amplifier
* compares their midpoints sensep and sensen. At lock gm R = 1 for the 32 units of a side against one
* reference resistor, and the loop error gm R - 1 reads (sensep - sensen) / (refp - refn).
* The drive stays near 57 mV because the unit's nMOS runs in moderate inversion. At 100 mV the
* large-signal gm moves from -2.3% to +2.3% against tt over the corners and crossings (-0.7% to
* +0.8% at 57 mV), so accuracy comes from the replica's size instead.

* REFERENCE RESISTOR, 16 IN PARALLEL
* Separate instances, so that each draws its own mismatch. 121 ohm, so routing in series with it
* adds directly to R (1 ohm is 0.8% of gm).
.subckt gmtune_rref a b vss
xr1 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85     $ 1.95 kohm each, 2.85 um wide against the RC pole's 4.75 um
xr2 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr3 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr4 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr5 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr6 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr7 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr8 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr9 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr10 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr11 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr12 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr13 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr14 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr15 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
xr16 a b vss sky130_fd_pr__res_high_po w=2.85 l=15.85
.ends gmtune_rref


.subckt gmtune_sense vddf vcm refp refn sensep sensen vss

* REPLICA PAIR, 32 UNITS A SIDE
* The trip offset between the sides sets the error, 5 mV for one unit over 114 mV of drive, so each
* side is 32 unit-width fingers (1.1% of gm at one sigma).
xhr vddr vss vddf vddf sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=64 ad=235.6 as=235.6 pd=1626 ps=1626    $ 25 um per unit, the nauta header drop
xfr vssr vddf vss vss sky130_fd_pr__nfet_01v8 w=768 l=0.15 nf=64 ad=113.1 as=113.1 pd=780.6 ps=780.6     $ 12 um per unit, the nauta footer drop
xna outa refp vssr vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=32 ad=9.57 as=9.57 pd=66.58 ps=66.58       $ 32 units as fingers of the unit's width
xpa outa refp vddr vddf sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=32 ad=19.14 as=19.14 pd=132.6 ps=132.6
xnb outb refn vssr vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=32 ad=9.57 as=9.57 pd=66.58 ps=66.58
xpb outb refn vddr vddf sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=32 ad=19.14 as=19.14 pd=132.6 ps=132.6

* REFERENCE RESISTORS
xra1 outb sensep vss gmtune_rref
xra2 refn sensep vss gmtune_rref
xra3 outa sensen vss gmtune_rref
xra4 refp sensen vss gmtune_rref

* DRIVE
* Each input sits between its string resistor and its own replica, which pulls it towards that
* replica's trip point, so no separate trip reference is needed and its mismatch drops out.
xrs1 vddf refp vss sky130_fd_pr__res_high_po w=5.73 l=20.6     $ 1.24 kohm, 57 mV against the replica's 114 ohm at tt
xrs2 refn vss vss sky130_fd_pr__res_high_po w=5.73 l=20.6

* COMMON MODE OUTPUT
xhc vddc vss vddf vddf sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58          $ 25 um per unit
xfc vssc vddf vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58      $ 12 um per unit
xnc vcm vcm vssc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.61 as=2.61 pd=18.58 ps=18.58    $ eight units as unit-width fingers, so vcm trips with the cells; 455 ohm
xpc vcm vcm vddc vddf sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58
xcc vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50                 $ 5 pF, 455 ohm corner at 70 MHz

* ESTIMATED WIRE LOADS
cwvddr vddr vss 150f
cwvssr vssr vss 150f
cwouta outa vss 60f
cwoutb outb vss 60f
cwrefp refp vss 60f
cwrefn refn vss 60f
cwsensep sensep vss 60f
cwsensen sensen vss 60f
cwvddc vddc vss 20f
cwvssc vssc vss 20f
cwvcm vcm vss 30f

.ends gmtune_sense


.subckt gmtune_regulator sensep sensen vddf railsense vdd vss

* BIAS
* A resistor from vdd sets the bias, so it has no zero-current state to start from.
xrb vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=110         $ 110 kohm, 10 uA at tt
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58             $ weak inversion, so the tail keeps 0.1 V of headroom

* ERROR AMPLIFIER
* The inputs sit at the inverters' trip point (0.6 to 0.7 V), only a little above the nMOS threshold,
* so the pair is wide and in weak inversion and the tail runs with about 0.14 V across it. The rail
* rises with tune, so sensen drives the mirror side.
xnt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58            $ 20 uA tail
xn1 mir sensen tail vss sky130_fd_pr__nfet_01v8 w=320 l=4 nf=16 ad=49.3 as=49.3 pd=340.6 ps=340.6   $ 0.1 mV of offset; L 4 for a gain near 200
xn2 tune sensep tail vss sky130_fd_pr__nfet_01v8 w=320 l=4 nf=16 ad=49.3 as=49.3 pd=340.6 ps=340.6
xp1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=3 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58          $ 0.2 mV of offset, its pole near 6 MHz
xp2 tune mir vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=3 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcc tune vss sky130_fd_pr__cap_mim_m3_1 w=81 l=81                $ 13.5 pF dominant pole, 1.8 MHz crossing; to vss, because the rail follows tune

* RAIL AMPLIFIER
* The gm loop is too slow to hold the rail when the cells' current steps, so a local loop holds half of
* vddf at tune, and the gm loop only moves tune. half sits within about 0.2 V of mir at every corner, so
* the error amplifier's output stays near its balanced level.
* An input common-mode step moves the cells' current by about 1 mA within 20 ns, and every node's common
* mode follows the rail's dip. The loop crosses near 60 MHz, as close as the rail's own pole allows (the
* cells' conductance against their 42 pF, near 100 MHz in narrow mode). More decoupling only lowers that pole.
xrd1 railsense half vss sky130_fd_pr__res_high_po w=0.35 l=20    $ 20 kohm, 33 uA at 1.3 V
xrd2 half vss vss sky130_fd_pr__res_high_po w=0.35 l=20
xcd1 railsense half sky130_fd_pr__cap_mim_m3_1 w=16 l=16         $ 0.5 pF against 0.2 pF and the pair's gate, about 10 degrees of lead at the crossing
xcd2 half vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xft railtail nbias vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58       $ 200 uA tail for the pair's gm, which sets the crossing
xfa railmir half railtail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=6.53 as=6.53 pd=45.58 ps=45.58   $ low VT, so the tail keeps headroom with half at 0.6 V
xfb gate tune railtail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=6.53 as=6.53 pd=45.58 ps=45.58
xfpa railmir railmir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=6.53 as=6.53 pd=45.58 ps=45.58   $ short, so the mirror pole sits far above the crossing; the gate must swing from 0.46 V to about 1.3 V
xfpb gate railmir vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=6.53 as=6.53 pd=45.58 ps=45.58
xcg gate vdd sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5            $ 1.4 pF, the dominant pole

* START-UP
* With vddf at 0 both pairs are cut off and the pass gate floats, which latches at zero current.
* While vddf is below about 0.6 V the detector pulls the pass gate down and tune up, so the rail
* amplifier then asks for a high rail until the error amplifier takes over.
xsu det vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ 0.5 uA pull-up, the detector's only static current
xsd det vddf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ trips near one nMOS threshold of vddf, far below the lowest lock (1.2 V)
xsp gate det vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ 0.3 mA at slow_cold, beats the rail amplifier's 200 uA
xsin det_b det vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ inverter, no static current
xsip det_b det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst tune det_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ charges the 13.5 pF in a few ns

* PASS DEVICE AND RAIL
xpass vddf gate vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=60 ad=88.45 as=88.45 pd=610.6 ps=610.6         $ 11.5 mA with 0.21 V across it and the gate at 0.46 V (ss, 0 C, 1.71 V, passives low)
xcf vddf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                $ 1.8 pF beside the cells' own 42 pF

* ESTIMATED WIRE LOADS
cwnbias nbias vss 5f
cwtail tail vss 10f
cwmir mir vss 10f
cwtune tune vss 15f
cwhalf half vss 5f
cwrailtail railtail vss 5f
cwrailmir railmir vss 5f
cwgate gate vss 40f
cwdet det vss 3f
cwdetb det_b vss 3f
cwvddf vddf vss 80f

.ends gmtune_regulator


.subckt gmtune vddf vcm vdd vss
xsense vddf vcm refp refn sensep sensen vss gmtune_sense
* The rail divider senses vddf at its own port, so that a testbench can open the rail loop there
xreg sensep sensen vddf vddf vdd vss gmtune_regulator

* ESTIMATED WIRE LOADS
* The wires sit in gmtune_sense and gmtune_regulator.
.ends gmtune
