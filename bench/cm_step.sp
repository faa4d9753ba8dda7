* Docalf common-mode step of the biquad nodes, wide and narrow mode, word 32

.include ../spice/docalf.sp

* SUPPLY
vdd vdd 0 pwl(0 0 50n {vdd})

* DAC, 50 OHM PER SIDE
* The DAC's 50 ohm is res_high_po on the same die, so it tracks the RC pole's resistor.
* The DAC senses vcm at a high-impedance input (the unity source) and sets its own common mode from it, so the
* step's charging current does not pull on vcm.
* Both sides step by 50 mV at 1.2 us with a 100 ps edge, well after the tuning loop has settled.
.param cmstep=0.05
edaccmw daccmw 0 vcmw 0 1
vdacpw dacpw daccmw pwl(0 0 1.2u 0 1.2001u {cmstep})
vdacnw dacnw daccmw pwl(0 0 1.2u 0 1.2001u {cmstep})
xsourcepw dacpw inpw 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
xsourcenw dacnw innw 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
edaccmn daccmn 0 vcmn 0 1
vdacpn dacpn daccmn pwl(0 0 1.2u 0 1.2001u {cmstep})
vdacnn dacnn daccmn pwl(0 0 1.2u 0 1.2001u {cmstep})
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
.save v(vcmw) v(vcmn) v(xwide.xbq1.n1p) v(xwide.xbq1.n1n) v(xwide.b1p) v(xwide.b1n) v(xwide.q2n1p) v(xwide.q2n1n) v(outpw) v(outnw) v(xnarrow.xbq1.n1p) v(xnarrow.xbq1.n1n) v(xnarrow.b1p) v(xnarrow.b1n) v(xnarrow.q2n1p) v(xnarrow.q2n1n) v(outpn) v(outnn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1.6u 0 0.1n uic

* The post script reads each node's step against its own final value.
let vcm_wide = v(vcmw)
let vcm_narrow = v(vcmn)
let wide_bq1_n1 = (v(xwide.xbq1.n1p) + v(xwide.xbq1.n1n)) / 2
let wide_bq1_n2 = (v(xwide.b1p) + v(xwide.b1n)) / 2
let wide_bq2_n1 = (v(xwide.q2n1p) + v(xwide.q2n1n)) / 2
let wide_bq2_n2 = (v(outpw) + v(outnw)) / 2
let narrow_bq1_n1 = (v(xnarrow.xbq1.n1p) + v(xnarrow.xbq1.n1n)) / 2
let narrow_bq1_n2 = (v(xnarrow.b1p) + v(xnarrow.b1n)) / 2
let narrow_bq2_n1 = (v(xnarrow.q2n1p) + v(xnarrow.q2n1n)) / 2
let narrow_bq2_n2 = (v(outpn) + v(outnn)) / 2
wrdata cm_step.txt vcm_wide vcm_narrow wide_bq1_n1 wide_bq1_n2 wide_bq2_n1 wide_bq2_n2 narrow_bq1_n1 narrow_bq1_n2 narrow_bq2_n1 narrow_bq2_n2
.endc

.end
