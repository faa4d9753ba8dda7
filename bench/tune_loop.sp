* gm tuning loop and rail loop gain with the filter on vddf, wide and narrow mode, word 32

* Only a cell that a deck instantiates by name is brought in, and this deck uses gmtune's parts.
.include ../spice/gmtune.sp

.param narrow_mode=0

* SUPPLY
vdd vdd 0 dc {vdd}

* DAC AT REST, 50 OHM PER SIDE
* The DAC's 50 ohm is res_high_po on the same die, so it tracks the RC pole's resistor.
vdacp dacp vcm dc 0
vdacn dacn vcm dc 0
xsourcep dacp inp 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
xsourcen dacn inn 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15

* MODE AND WORD 32
vnarrow narrow 0 dc {vdd*narrow_mode}
vtrim5 trim5 0 dc {vdd}
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

* TUNING LOOP, OPENED AT THE ERROR AMPLIFIER INPUTS
* Both inputs are opened, because vddf returns through sensep and sensen alike.
xsense vddf vcm refp refn sensep sensen 0 gmtune_sense
lopenp sensep ampp 1k
lopenn sensen ampn 1k
cinjp ampp inject 1
cinjn ampn 0 1
vinject inject 0 dc 0 ac 1
xreg ampp ampn vddf railsense vdd 0 gmtune_regulator

* RAIL LOOP, OPENED AT ITS DIVIDER
* The source sits between vddf, which the cells hold at tens of ohms, and the divider's 20 kohm, so it
* reads the loop gain directly. It is off while the gm loop is measured, and the gm loop is open above DC
* while the rail loop is.
vrail railsense vddf dc 0 ac 0

* FILTER ON VDDF, AS IN THE TOP LEVEL
xmode narrow en en_b vdd 0 modebuf
xrc inp inn rcp rcn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf vdd 0 rcpole
xbq1 rcp rcn b1p b1n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf1 vss1 biquad1
xbq2 b1p b1n outp outn q2n1p q2n1n q2n1p q2n1n en en_b trim5 trim4 trim3 trim2 trim1 trim0 vddf2 vss2 biquad2
cwvddf vddf 0 0.2p
rwvddf1 vddf vddf1 0.15
rwvddf2 vddf vddf2 0.17
rwvss1 vss1 0 0.15
rwvss2 vss2 0 0.17
cwen en 0 60f
cwenb en_b 0 60f
cwrc1 rcp 0 15f
cwrc2 rcn 0 15f
cwb1p b1p 0 18f
cwb1n b1n 0 18f

* V2I INPUT LOAD
* An nfet_01v8 gate at vcm of the shortest channel, 250 fF per side at tt (v2i_ff scales its width for the
* load-tolerance runs)
.param v2i_ff=250
xloadp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250} as={30.45*v2i_ff/250} pd={210*v2i_ff/250+0.58} ps={210*v2i_ff/250+0.58}
xloadn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250} as={30.45*v2i_ff/250} pd={210*v2i_ff/250+0.58} ps={210*v2i_ff/250+0.58}

* A crossing that is not found leaves its measure failed, and the run fails with it.
.control
set num_threads=1

op
let vddf_wide = v(vddf)
echo vddf_v = $&vddf_wide
ac dec 40 1k 10g
let loop = -(v(sensep) - v(sensen)) / (v(ampp) - v(ampn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossing_wide when loop_db=0 fall=1
meas ac phase_wide find loop_deg at=crossing_wide
let margin_wide = 180 + phase_wide
echo phase_margin_deg = $&margin_wide

alter @vinject[acmag] = 0
alter @vrail[acmag] = 1
ac dec 40 1k 10g
let rail = -v(vddf) / v(railsense)
let rail_db = db(rail)
let rail_deg = 180 / pi * cph(rail)
meas ac rail_crossing_wide when rail_db=0 fall=1
meas ac rail_phase_wide find rail_deg at=rail_crossing_wide
let rail_margin_wide = 180 + rail_phase_wide
echo rail_phase_margin_deg = $&rail_margin_wide

alterparam narrow_mode=1
reset
op
let vddf_narrow = v(vddf)
echo vddf_v = $&vddf_narrow
alter @vinject[acmag] = 1
alter @vrail[acmag] = 0
ac dec 40 1k 10g
let loop = -(v(sensep) - v(sensen)) / (v(ampp) - v(ampn))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossing_narrow when loop_db=0 fall=1
meas ac phase_narrow find loop_deg at=crossing_narrow
let margin_narrow = 180 + phase_narrow
echo phase_margin_deg = $&margin_narrow

alter @vinject[acmag] = 0
alter @vrail[acmag] = 1
ac dec 40 1k 10g
let rail = -v(vddf) / v(railsense)
let rail_db = db(rail)
let rail_deg = 180 / pi * cph(rail)
meas ac rail_crossing_narrow when rail_db=0 fall=1
meas ac rail_phase_narrow find rail_deg at=rail_crossing_narrow
let rail_margin_narrow = 180 + rail_phase_narrow
echo rail_phase_margin_deg = $&rail_margin_narrow
.endc

.end
