* Docalf start-up from a supply ramp and a differential kick, wide and narrow mode, word 32

.include ../spice/docalf.sp

* SUPPLY
vdd vdd 0 pwl(0 0 50n {vdd})

* DAC KICK, 50 OHM PER SIDE
* The DAC's 50 ohm is res_high_po on the same die, so it tracks the RC pole's resistor.
* 600 mV differential (twice full scale) from 0.8 to 1.2 us, then back to zero for the read
* window 1.8 to 2.0 us, where a clean filter sits at its offset and a latched biquad at a rail.
.param kick=0.3
vdacpw dacpw vcmw pwl(0 0 0.8u 0 0.8001u {kick} 1.2u {kick} 1.2001u 0)
vdacnw dacnw vcmw pwl(0 0 0.8u 0 0.8001u {-kick} 1.2u {-kick} 1.2001u 0)
xsourcepw dacpw inpw 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
xsourcenw dacnw innw 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
vdacpn dacpn vcmn pwl(0 0 0.8u 0 0.8001u {kick} 1.2u {kick} 1.2001u 0)
vdacnn dacnn vcmn pwl(0 0 0.8u 0 0.8001u {-kick} 1.2u {-kick} 1.2001u 0)
xsourcepn dacpn inpn 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
xsourcenn dacnn innn 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15

* WORD 32 AND BOTH MODES
vtrim5 trim5 0 pwl(0 0 50n {vdd})
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vwide wide 0 dc 0
vnarrow narrow 0 pwl(0 0 50n {vdd})

xwide inpw innw outpw outnw vcmw wide trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 docalf
xnarrow inpn innn outpn outnn vcmn narrow trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 docalf

* V2I INPUT LOAD
* An nfet_01v8 gate at vcm of the shortest channel, 250 fF per side at tt (v2i_ff scales its width for the
* load-tolerance runs)
.param v2i_ff=250
xloadpw 0 outpw 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250} as={30.45*v2i_ff/250} pd={210*v2i_ff/250+0.58} ps={210*v2i_ff/250+0.58}
xloadnw 0 outnw 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250} as={30.45*v2i_ff/250} pd={210*v2i_ff/250+0.58} ps={210*v2i_ff/250+0.58}
xloadpn 0 outpn 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250} as={30.45*v2i_ff/250} pd={210*v2i_ff/250+0.58} ps={210*v2i_ff/250+0.58}
xloadnn 0 outnn 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250} as={30.45*v2i_ff/250} pd={210*v2i_ff/250+0.58} ps={210*v2i_ff/250+0.58}

.save v(outpw) v(outnw) v(outpn) v(outnn)
.save v(xwide.xtune.sensep) v(xwide.xtune.sensen) v(xwide.xtune.refp) v(xwide.xtune.refn)
.save v(xnarrow.xtune.sensep) v(xnarrow.xtune.sensen) v(xnarrow.xtune.refp) v(xnarrow.xtune.refn)

.control
set num_threads=1
tran 0.1n 2u 0 0.1n uic

let out_wide = 1000 * abs(v(outpw) - v(outnw))
let out_narrow = 1000 * abs(v(outpn) - v(outnn))
meas tran error_wide max out_wide from=1.8u to=2u
meas tran error_narrow max out_narrow from=1.8u to=2u

* Round to 1 uV, because a clean run without mismatch reads numerical noise near 1e-7 mV.
let error_wide_mv = floor(error_wide * 1000 + 0.5) / 1000
let error_narrow_mv = floor(error_narrow * 1000 + 0.5) / 1000
echo error_mv = $&error_wide_mv
echo error_mv = $&error_narrow_mv

* TUNING LOOP ERROR
let tune_wide = 100 * (v(xwide.xtune.sensep) - v(xwide.xtune.sensen)) / (v(xwide.xtune.refp) - v(xwide.xtune.refn))
let tune_narrow = 100 * (v(xnarrow.xtune.sensep) - v(xnarrow.xtune.sensen)) / (v(xnarrow.xtune.refp) - v(xnarrow.xtune.refn))
meas tran tune_error_wide avg tune_wide from=1.9u to=2u
meas tran tune_error_narrow avg tune_narrow from=1.9u to=2u
echo tune_error_pct = $&tune_error_wide
echo tune_error_pct = $&tune_error_narrow
.endc

.end
