* Docalf supply power, wide mode, word 32, idle

.include ../spice/docalf.sp

* SUPPLY
vdd vdd 0 pwl(0 0 50n {vdd})

* DAC AT REST, 50 OHM PER SIDE
* The DAC's 50 ohm is res_high_po on the same die, so it tracks the RC pole's resistor.
vdacp dacp vcm dc 0
vdacn dacn vcm dc 0
xsourcep dacp inp 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
xsourcen dacn inn 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15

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
* An nfet_01v8 gate at vcm of the shortest channel, 250 fF per side at tt (v2i_ff scales its width for the
* load-tolerance runs)
.param v2i_ff=250
xloadp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250} as={30.45*v2i_ff/250} pd={210*v2i_ff/250+0.58} ps={210*v2i_ff/250+0.58}
xloadn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250} as={30.45*v2i_ff/250} pd={210*v2i_ff/250+0.58} ps={210*v2i_ff/250+0.58}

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
