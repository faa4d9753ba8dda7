* Docalf supply power, wide mode, word 32, idle

.include ../spice/docalf.sp

* SUPPLY
vdd vdd 0 pwl(0 0 50n {vdd})

* DAC AT REST, 50 OHM PER SIDE
vdacp dacp vcm dc 0
vdacn dacn vcm dc 0
rsourcep dacp inp 50
rsourcen dacn inn 50

* WIDE MODE, WORD 32
vnarrow narrow 0 dc 0
vtrim5 trim5 0 dc {vdd}
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

xdut inp inn outp outn vcm narrow trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 docalf

* V2I INPUT LOAD
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.save v(vdd) i(vdd)

.control
set num_threads=1
tran 1n 2u uic
meas tran supply_current avg i(vdd) from=1.5u to=2u
meas tran supply_voltage avg v(vdd) from=1.5u to=2u
let power_mw = -supply_current * supply_voltage * 1e3
print power_mw
.endc

.end
