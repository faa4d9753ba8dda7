* Docalf top level

.subckt docalf inp inn outp outn vcm narrow trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* BIAS AND MODE
xtune vddf vcm vdd vss gmtune
xmode narrow en en_b vdd vss modebuf

* SIGNAL PATH
xrc inp inn rcp rcn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vdd vss rcpole
xbq1 rcp rcn b1p b1n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf1 vss1 biquad1
xbq2 b1p b1n outp outn q2n1p q2n1n q2n1p q2n1n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf2 vss2 biquad2

* ESTIMATED WIRE LOADS
cwvddf vddf vss 0.2p       $ rail spine to eight cells
rwvddf1 vddf vddf1 0.15    $ met4 and met5 spine 20 um wide, 100 um to biquad 1
rwvddf2 vddf vddf2 0.17    $ spine widened to 36 um for biquad 2's 1.8 times larger current, 200 um on
rwvss1 vss1 vss 0.15       $ return drawn as the vddf spine, back to gmtune's ground
rwvss2 vss2 vss 0.17
cwen en vss 60f
cwenb en_b vss 60f
cwrc1 rcp vss 15f
cwrc2 rcn vss 15f
cwb1p b1p vss 18f
cwb1n b1n vss 18f

.ends docalf
