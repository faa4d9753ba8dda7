* gm tuning loop

* The replica pair sits at refp and refn, 57 mV either side of the trip point vtrip. Each output
* drives two equal reference resistors in series to the opposite input, and the error amplifier
* compares their midpoints sensep and sensen. At lock gm R = 1 for two unit inverters, and
* the loop error gm R - 1 reads (sensep - sensen) / (refp - refn).
.subckt gmtune_sense vddf vcm refp refn sensep sensen vss

* REPLICA PAIR, ONE NAUTA HALF OF FOUR UNITS
xhr vddr vss vddf vddf sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58        $ 25 um per unit, the nauta header drop
xfr vssr vddf vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58        $ 12 um per unit, the nauta footer drop
xna1 outa refp vssr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ unit inverter, one instance per unit for separate mismatch
xpa1 outa refp vddr vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2 outa refp vssr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 outa refp vddr vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb1 outb refn vssr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 outb refn vddr vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2 outb refn vssr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 outb refn vddr vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE RESISTORS
xra1 outb sensep vss sky130_fd_pr__res_high_po w=2.85 l=15.7    $ 1.93 kohm, puts the lock at 0.275 mS per unit (vddf 1.305 V at tt) with output conductance and header included
xra2 refn sensep vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xra3 outa sensen vss sky130_fd_pr__res_high_po w=2.85 l=15.7
xra4 refp sensen vss sky130_fd_pr__res_high_po w=2.85 l=15.7

* TRIP POINT AND OFFSET STRING
xht vddt vss vddf vddf sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58       $ 25 um per unit
xft vsst vddf vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58          $ 12 um per unit
xnt1 vtrip vtrip vsst vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ two units, 1.8 kohm, hold the string's centre within 3 mV
xpt1 vtrip vtrip vddt vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt2 vtrip vtrip vsst vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt2 vtrip vtrip vddt vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs1 vddf refp vss sky130_fd_pr__res_high_po w=0.35 l=12        $ 12.9 kohm, 45 uA of string current
xrd1 refp vtrip vss sky130_fd_pr__res_high_po w=2.85 l=30.3     $ 3.6 kohm, 57 mV per side after the reference resistors load it
xrd2 vtrip refn vss sky130_fd_pr__res_high_po w=2.85 l=30.3
xrs2 refn vss vss sky130_fd_pr__res_high_po w=0.35 l=12

* COMMON MODE OUTPUT
xhc vddc vss vddf vddf sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58          $ 25 um per unit
xfc vssc vddf vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58      $ 12 um per unit
xnc vcm vcm vssc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.61 as=2.61 pd=18.58 ps=18.58    $ eight units as unit-width fingers, so vcm trips with the cells; 455 ohm
xpc vcm vcm vddc vddf sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=36.58 ps=36.58
xcc vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50                 $ 5 pF, 455 ohm corner at 70 MHz

* ESTIMATED WIRE LOADS
cwvddr vddr vss 20f
cwvssr vssr vss 20f
cwouta outa vss 8f
cwoutb outb vss 8f
cwrefp refp vss 10f
cwrefn refn vss 10f
cwsensep sensep vss 10f
cwsensen sensen vss 10f
cwvtrip vtrip vss 8f
cwvddt vddt vss 10f
cwvsst vsst vss 10f
cwvddc vddc vss 20f
cwvssc vssc vss 20f
cwvcm vcm vss 30f

.ends gmtune_sense


.subckt gmtune_regulator sensep sensen vddf vdd vss

* BIAS
* A resistor from vdd sets the bias, so it has no zero-current state to start from.
xrb vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=110         $ 110 kohm, 10 uA at tt
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58             $ weak inversion, so the tail keeps 0.1 V of headroom

* ERROR AMPLIFIER
* The inputs sit at the inverters' trip point (0.58 to 0.68 V), only a little above the nMOS threshold,
* so the pair is wide and in weak inversion and the tail runs with 0.10 to 0.15 V across it.
xnt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58              $ 4.7 uA tail
xn1 mir sensep tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58           $ 56 uS in weak inversion, L 1 for matching
xn2 gate sensen tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp1 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58              $ weak inversion, puts mir near the pass gate so the gain of 140 leaves little offset
xp2 gate mir vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* START-UP
* With vddf at 0 the pair is cut off and the pass gate floats, which latches at zero current.
* The detector pulls the gate down until vddf passes about 0.6 V, and a 30 nA bleed holds it
* down until the pair conducts (0.5 mV of offset, 0.5% of loop error).
xbl gate nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ 30 nA bleed; l 20 stops the ss transient at its first point
xsu det vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42             $ 0.5 uA pull-up, the detector's only static current
xsd det vddf vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ trips near one nMOS threshold of vddf, far below the lowest lock (1.2 V)
xsp gate det vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ beats the coupling of the gate cap on a 10 ns vdd edge

* PASS DEVICE AND RAIL
xpass vddf gate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.58 ps=210.58         $ 7 mA with 0.26 V across it and the gate at 0.3 V (ss, 0 C, 1.71 V)
xcg gate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22                $ 1 pF dominant pole, 2 MHz crossing, to vdd so the pass VSG rides out supply steps
xcf vddf vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100              $ 20 pF rail decoupling

* ESTIMATED WIRE LOADS
cwnbias nbias vss 5f
cwtail tail vss 5f
cwmir mir vss 5f
cwgate gate vss 20f
cwdet det vss 3f
cwvddf vddf vss 50f

.ends gmtune_regulator


.subckt gmtune vddf vcm vdd vss
xsense vddf vcm refp refn sensep sensen vss gmtune_sense
xreg sensep sensen vddf vdd vss gmtune_regulator

* ESTIMATED WIRE LOADS
* The wires sit in gmtune_sense and gmtune_regulator.
.ends gmtune
