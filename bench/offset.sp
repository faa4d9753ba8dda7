* Docalf output offset, zero differential input, word 32, both modes

.include ../spice/docalf.sp

* SUPPLY
vdd vdd 0 pwl(0 0 50n {vdd})

* WORD 32 FOR BOTH INSTANCES
vtrim5 trim5 0 dc {vdd}
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

* V2I INPUT LOADS
* An nfet_01v8 gate at vcm, 250 fF per side at tt (v2i_ff scales it for the load-tolerance runs)
.param v2i_ff=250

* WIDE MODE
vnarroww narroww 0 dc 0
vdacpw dacpw vcmw dc 0
vdacnw dacnw vcmw dc 0
xsourcepw dacpw inpw 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
xsourcenw dacnw innw 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
xwide inpw innw outpw outnw vcmw narroww trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 docalf
xloadpw 0 outpw 0 0 sky130_fd_pr__nfet_01v8 w=5 l={7.4*v2i_ff/250} ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadnw 0 outnw 0 0 sky130_fd_pr__nfet_01v8 w=5 l={7.4*v2i_ff/250} ad=1.45 as=1.45 pd=10.58 ps=10.58

* NARROW MODE
vnarrown narrown 0 dc {vdd}
vdacpn dacpn vcmn dc 0
vdacnn dacnn vcmn dc 0
xsourcepn dacpn inpn 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
xsourcenn dacnn innn 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
xnarrow inpn innn outpn outnn vcmn narrown trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 docalf
xloadpn 0 outpn 0 0 sky130_fd_pr__nfet_01v8 w=5 l={7.4*v2i_ff/250} ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadnn 0 outnn 0 0 sky130_fd_pr__nfet_01v8 w=5 l={7.4*v2i_ff/250} ad=1.45 as=1.45 pd=10.58 ps=10.58

.save v(outpw) v(outnw) v(outpn) v(outnn)

.control
set num_threads=1
tran 1n 1.5u uic
let outw = v(outpw) - v(outnw)
let outn = v(outpn) - v(outnn)
meas tran offset_wide_v avg outw from=1.3u to=1.5u
meas tran offset_narrow_v avg outn from=1.3u to=1.5u
let offset_wide_mv = offset_wide_v * 1e3
let offset_narrow_mv = offset_narrow_v * 1e3
print offset_wide_mv offset_narrow_mv
.endc

.end
