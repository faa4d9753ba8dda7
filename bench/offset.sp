* Docalf output offset, zero differential input, word 32, both modes on one filter

.include ../spice/docalf.sp

* SUPPLY
vdd vdd 0 pwl(0 0 50n {vdd})

* WORD 32
vtrim5 trim5 0 dc {vdd}
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

* MODE
* One filter is read in both modes within one transient, so both rows come from the same devices:
* wide mode from the start, read at 1.3 to 1.5 us; narrow pin raised at 1.5 us, read at 2.8 to 3.0 us,
* after the same 1.3 us of settling that a start from zero takes.
vnarrow narrow 0 pwl(0 0 1.5u 0 1.51u {vdd})

* DAC SOURCE, 50 OHM PER SIDE AT ZERO DIFFERENTIAL
vdacp dacp vcm dc 0
vdacn dacn vcm dc 0
xsourcep dacp inp 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15
xsourcen dacn inn 0 sky130_fd_pr__res_high_po w=4.75 l=9.71 m=15

xdut inp inn outp outn vcm narrow trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 docalf

* V2I INPUT LOAD
* An nfet_01v8 gate at vcm of the shortest channel, 250 fF per side at tt (v2i_ff scales its width for the
* load-tolerance runs)
.param v2i_ff=250
xloadp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250} as={30.45*v2i_ff/250} pd={210*v2i_ff/250+0.58} ps={210*v2i_ff/250+0.58}
xloadn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w={200*v2i_ff/250} l=0.15 nf=20 ad={30.45*v2i_ff/250} as={30.45*v2i_ff/250} pd={210*v2i_ff/250+0.58} ps={210*v2i_ff/250+0.58}

.save v(outp) v(outn)

.control
set num_threads=1
tran 1n 3u uic
let out = v(outp) - v(outn)
meas tran offset_wide_v avg out from=1.3u to=1.5u
meas tran offset_narrow_v avg out from=2.8u to=3.0u
let offset_wide_mv = offset_wide_v * 1e3
let offset_narrow_mv = offset_narrow_v * 1e3
print offset_wide_mv offset_narrow_mv
.endc

.end
