* Biquad 2 alone: net differential conductance of n1 and n2, wide and narrow mode, word 32

.include ../spice/gmtune.sp
.include ../spice/nauta.sp
.include ../spice/capbank.sp
.include ../spice/biquad2.sp

* SUPPLY, WORD 32 AND MODE
vdd vdd 0 dc {vdd}
vtrim5 trim5 0 dc {vdd}
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
venw enw 0 dc {vdd}
venbw enbw 0 dc 0
venn enn 0 dc 0
venbn enbn 0 dc {vdd}

* NODES UNDER TEST
* One copy of the block reads n1 and another reads n2, in each mode. The node that is not read sits on
* 1 F, so it keeps its operating point and is held at 1 MHz. gm2's inputs follow n1 through 1 H and sit
* on 1 F, so n1 reads its drains alone. The outputs carry the V2I stage's gate.

* WIDE MODE
xtunew vddfw vcmw vdd 0 gmtune

xw1 vcmw vcmw w1op w1on w1p w1n w1dp w1dn enw enbw trim5 trim4 trim3 trim2 trim1 trim0 vddfw 0 biquad2
lw1p w1p w1dp 1
lw1n w1n w1dn 1
cw1dp w1dp 0 1
cw1dn w1dn 0 1
cw1op w1op 0 1
cw1on w1on 0 1
iw1p 0 w1p dc 0 ac 0.5
iw1n 0 w1n dc 0 ac -0.5
xvw1p 0 w1op 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6   $ V2I gate, 250 fF
xvw1n 0 w1on 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6

xw2 vcmw vcmw w2op w2on w2p w2n w2p w2n enw enbw trim5 trim4 trim3 trim2 trim1 trim0 vddfw 0 biquad2
cw2p w2p 0 1
cw2n w2n 0 1
iw2p 0 w2op dc 0 ac 0.5
iw2n 0 w2on dc 0 ac -0.5
xvw2p 0 w2op 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6
xvw2n 0 w2on 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6

* NARROW MODE
xtunen vddfn vcmn vdd 0 gmtune

xn1 vcmn vcmn n1op n1on n1p n1n n1dp n1dn enn enbn trim5 trim4 trim3 trim2 trim1 trim0 vddfn 0 biquad2
ln1p n1p n1dp 1
ln1n n1n n1dn 1
cn1dp n1dp 0 1
cn1dn n1dn 0 1
cn1op n1op 0 1
cn1on n1on 0 1
in1p 0 n1p dc 0 ac 0.5
in1n 0 n1n dc 0 ac -0.5
xvn1p 0 n1op 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6
xvn1n 0 n1on 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6

xn2 vcmn vcmn n2op n2on n2p n2n n2p n2n enn enbn trim5 trim4 trim3 trim2 trim1 trim0 vddfn 0 biquad2
cn2p n2p 0 1
cn2n n2n 0 1
in2p 0 n2op dc 0 ac 0.5
in2n 0 n2on dc 0 ac -0.5
xvn2p 0 n2op 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6
xvn2n 0 n2on 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6

.control
set num_threads=1
ac lin 1 1meg 1meg

let gnet_n1_wide_us = 1e6 * real(1 / (v(w1p) - v(w1n)))
echo gnet_n1_wide_us = $&gnet_n1_wide_us
let gnet_n2_wide_us = 1e6 * real(1 / (v(w2op) - v(w2on)))
echo gnet_n2_wide_us = $&gnet_n2_wide_us
let gnet_n1_narrow_us = 1e6 * real(1 / (v(n1p) - v(n1n)))
echo gnet_n1_narrow_us = $&gnet_n1_narrow_us
let gnet_n2_narrow_us = 1e6 * real(1 / (v(n2op) - v(n2on)))
echo gnet_n2_narrow_us = $&gnet_n2_narrow_us

let gnet = gnet_n1_wide_us
if gnet_n2_wide_us < gnet
  let gnet = gnet_n2_wide_us
end
if gnet_n1_narrow_us < gnet
  let gnet = gnet_n1_narrow_us
end
if gnet_n2_narrow_us < gnet
  let gnet = gnet_n2_narrow_us
end
echo gnet_min_us = $&gnet
.endc

.end
