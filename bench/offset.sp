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

* WIDE MODE
vnarroww narroww 0 dc 0
vdacpw dacpw vcmw dc 0
vdacnw dacnw vcmw dc 0
rsourcepw dacpw inpw 50
rsourcenw dacnw innw 50
xwide inpw innw outpw outnw vcmw narroww trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 docalf
xloadpw outpw 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadnw outnw 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* NARROW MODE
vnarrown narrown 0 dc {vdd}
vdacpn dacpn vcmn dc 0
vdacnn dacnn vcmn dc 0
rsourcepn dacpn inpn 50
rsourcenn dacnn innn 50
xnarrow inpn innn outpn outnn vcmn narrown trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 docalf
xloadpn outpn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadnn outnn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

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
