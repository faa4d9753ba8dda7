* Docalf function, 49.5 MHz full-scale DAC tone at 528 MS/s, wide mode, word 32

.include ../spice/docalf.sp

* SUPPLY
vdd vdd 0 pwl(0 0 50n {vdd})

* DAC STAIRCASE, 50 OHM PER SIDE
* The DAC's 50 ohm is res_high_po on the same die, so it tracks the RC pole's resistor.
* 3 cycles in 32 samples of 1.894 ns with 100 ps edges, 150 mV peak differential
vdacp dacp vcm pwl(
+ 0.000000n -41.6678m 0.100000n 0m 1.893939n 0m 1.993939n 41.6678m
+ 3.787879n 41.6678m 3.887879n 69.2910m 5.681818n 69.2910m 5.781818n 73.5589m
+ 7.575758n 73.5589m 7.675758n 53.0330m 9.469697n 53.0330m 9.569697n 14.6318m
+ 11.363636n 14.6318m 11.463636n -28.7013m 13.257576n -28.7013m 13.357576n -62.3602m
+ 15.151515n -62.3602m 15.251515n -75.0000m 17.045455n -75.0000m 17.145455n -62.3602m
+ 18.939394n -62.3602m 19.039394n -28.7013m 20.833333n -28.7013m 20.933333n 14.6318m
+ 22.727273n 14.6318m 22.827273n 53.0330m 24.621212n 53.0330m 24.721212n 73.5589m
+ 26.515152n 73.5589m 26.615152n 69.2910m 28.409091n 69.2910m 28.509091n 41.6678m
+ 30.303030n 41.6678m 30.403030n 0m 32.196970n 0m 32.296970n -41.6678m
+ 34.090909n -41.6678m 34.190909n -69.2910m 35.984848n -69.2910m 36.084848n -73.5589m
+ 37.878788n -73.5589m 37.978788n -53.0330m 39.772727n -53.0330m 39.872727n -14.6318m
+ 41.666667n -14.6318m 41.766667n 28.7013m 43.560606n 28.7013m 43.660606n 62.3602m
+ 45.454545n 62.3602m 45.554545n 75.0000m 47.348485n 75.0000m 47.448485n 62.3602m
+ 49.242424n 62.3602m 49.342424n 28.7013m 51.136364n 28.7013m 51.236364n -14.6318m
+ 53.030303n -14.6318m 53.130303n -53.0330m 54.924242n -53.0330m 55.024242n -73.5589m
+ 56.818182n -73.5589m 56.918182n -69.2910m 58.712121n -69.2910m 58.812121n -41.6678m
+ 60.606061n -41.6678m
+ ) r=0
vdacn dacn vcm pwl(
+ 0.000000n 41.6678m 0.100000n 0m 1.893939n 0m 1.993939n -41.6678m
+ 3.787879n -41.6678m 3.887879n -69.2910m 5.681818n -69.2910m 5.781818n -73.5589m
+ 7.575758n -73.5589m 7.675758n -53.0330m 9.469697n -53.0330m 9.569697n -14.6318m
+ 11.363636n -14.6318m 11.463636n 28.7013m 13.257576n 28.7013m 13.357576n 62.3602m
+ 15.151515n 62.3602m 15.251515n 75.0000m 17.045455n 75.0000m 17.145455n 62.3602m
+ 18.939394n 62.3602m 19.039394n 28.7013m 20.833333n 28.7013m 20.933333n -14.6318m
+ 22.727273n -14.6318m 22.827273n -53.0330m 24.621212n -53.0330m 24.721212n -73.5589m
+ 26.515152n -73.5589m 26.615152n -69.2910m 28.409091n -69.2910m 28.509091n -41.6678m
+ 30.303030n -41.6678m 30.403030n 0m 32.196970n 0m 32.296970n 41.6678m
+ 34.090909n 41.6678m 34.190909n 69.2910m 35.984848n 69.2910m 36.084848n 73.5589m
+ 37.878788n 73.5589m 37.978788n 53.0330m 39.772727n 53.0330m 39.872727n 14.6318m
+ 41.666667n 14.6318m 41.766667n -28.7013m 43.560606n -28.7013m 43.660606n -62.3602m
+ 45.454545n -62.3602m 45.554545n -75.0000m 47.348485n -75.0000m 47.448485n -62.3602m
+ 49.242424n -62.3602m 49.342424n -28.7013m 51.136364n -28.7013m 51.236364n 14.6318m
+ 53.030303n 14.6318m 53.130303n 53.0330m 54.924242n 53.0330m 55.024242n 73.5589m
+ 56.818182n 73.5589m 56.918182n 69.2910m 58.712121n 69.2910m 58.812121n 41.6678m
+ 60.606061n 41.6678m
+ ) r=0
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

.save v(outp) v(outn) v(dacp) v(dacn) v(xdut.vddf) v(vcm)

* The post script reads the last four whole records of function.txt. A 50 ps step moves
* image_dbc by 0.2 dB and doubles the run time.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 0.9424242u 0.65u 100p uic
let out = v(outp) - v(outn)
let dac = v(dacp) - v(dacn)
let vddf = v(xdut.vddf)
let vcm = v(vcm)
wrdata function.txt out dac vddf vcm
.endc

.end
