* Docalf net differential conductance of every integrating node, wide and narrow mode, word 32

.include ../spice/nauta.sp
.include ../spice/capbank.sp
.include ../spice/biquad1.sp
.include ../spice/biquad2.sp

* SUPPLY AND WORD 32
vdd vdd 0 dc {vdd}
vtrim5 trim5 0 dc {vdd}
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vwide wide 0 dc 0
vnarrow narrow 0 dc {vdd}

* NODES UNDER TEST
* Biquad 1's nodes are built from its own halves, and biquad 2's from its ports. The other node of the
* pair sits on 1 F, so it keeps its operating point and is held at 1 MHz. gm2's inputs follow n1 through
* 1 H and sit on 1 F, so they are held too and n1 reads the conductance of its drains alone.

* WIDE MODE
xtunew vddfw vcmw vdd 0 gmtune
xmodew wide enw enbw vdd 0 modebuf

xn1w1a vcmw vcmw w1a1p w1a1n w1a2p w1a2n w1a1pd w1a1nd enw enbw trim5 trim4 trim3 trim2 trim1 trim0 vddfw 0 biquad1_n1
ln1w1ap w1a1p w1a1pd 1
ln1w1an w1a1n w1a1nd 1
cn1w1ap w1a1pd 0 1
cn1w1an w1a1nd 0 1
xn2w1a w1a1p w1a1n w1a2p w1a2n enw enbw trim5 trim4 trim3 trim2 trim1 trim0 vddfw 0 biquad1_n2
chw1ap w1a2p 0 1
chw1an w1a2n 0 1
iiw1ap 0 w1a1p dc 0 ac 0.5
iiw1an 0 w1a1n dc 0 ac -0.5
xn1w1b vcmw vcmw w1b1p w1b1n w1b2p w1b2n w1b1p w1b1n enw enbw trim5 trim4 trim3 trim2 trim1 trim0 vddfw 0 biquad1_n1
xn2w1b w1b1p w1b1n w1b2p w1b2n enw enbw trim5 trim4 trim3 trim2 trim1 trim0 vddfw 0 biquad1_n2
chw1bp w1b1p 0 1
chw1bn w1b1n 0 1
iiw1bp 0 w1b2p dc 0 ac 0.5
iiw1bn 0 w1b2n dc 0 ac -0.5
xloadw1b w1b2p w1b2n w1blp w1bln enw enbw vddfw 0 nauta main=18 mainf=18 diode=6.6 diodef=4 cross=7.2 crossf=4 supplyf=2   $ gm1 of biquad 2
chw1blp w1blp 0 1
chw1bln w1bln 0 1

xbq2wa vcmw vcmw w2a2p w2a2n w2a1p w2a1n w2a1pd w2a1nd enw enbw trim5 trim4 trim3 trim2 trim1 trim0 vddfw 0 biquad2
ln1w2ap w2a1p w2a1pd 1
ln1w2an w2a1n w2a1nd 1
cn1w2ap w2a1pd 0 1
cn1w2an w2a1nd 0 1
chw2ap w2a2p 0 1
chw2an w2a2n 0 1
iiw2ap 0 w2a1p dc 0 ac 0.5
iiw2an 0 w2a1n dc 0 ac -0.5
xbq2wb vcmw vcmw w2b2p w2b2n w2b1p w2b1n w2b1p w2b1n enw enbw trim5 trim4 trim3 trim2 trim1 trim0 vddfw 0 biquad2
chw2bp w2b1p 0 1
chw2bn w2b1n 0 1
iiw2bp 0 w2b2p dc 0 ac 0.5
iiw2bn 0 w2b2n dc 0 ac -0.5
xloadw2bp 0 w2b2p 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6
xloadw2bn 0 w2b2n 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6

* NARROW MODE
xtunen vddfn vcmn vdd 0 gmtune
xmoden narrow enn enbn vdd 0 modebuf

xn1n1a vcmn vcmn n1a1p n1a1n n1a2p n1a2n n1a1pd n1a1nd enn enbn trim5 trim4 trim3 trim2 trim1 trim0 vddfn 0 biquad1_n1
ln1n1ap n1a1p n1a1pd 1
ln1n1an n1a1n n1a1nd 1
cn1n1ap n1a1pd 0 1
cn1n1an n1a1nd 0 1
xn2n1a n1a1p n1a1n n1a2p n1a2n enn enbn trim5 trim4 trim3 trim2 trim1 trim0 vddfn 0 biquad1_n2
chn1ap n1a2p 0 1
chn1an n1a2n 0 1
iin1ap 0 n1a1p dc 0 ac 0.5
iin1an 0 n1a1n dc 0 ac -0.5
xn1n1b vcmn vcmn n1b1p n1b1n n1b2p n1b2n n1b1p n1b1n enn enbn trim5 trim4 trim3 trim2 trim1 trim0 vddfn 0 biquad1_n1
xn2n1b n1b1p n1b1n n1b2p n1b2n enn enbn trim5 trim4 trim3 trim2 trim1 trim0 vddfn 0 biquad1_n2
chn1bp n1b1p 0 1
chn1bn n1b1n 0 1
iin1bp 0 n1b2p dc 0 ac 0.5
iin1bn 0 n1b2n dc 0 ac -0.5
xloadn1b n1b2p n1b2n n1blp n1bln enn enbn vddfn 0 nauta main=18 mainf=18 diode=6.6 diodef=4 cross=7.2 crossf=4 supplyf=2   $ gm1 of biquad 2
chn1blp n1blp 0 1
chn1bln n1bln 0 1

xbq2na vcmn vcmn n2a2p n2a2n n2a1p n2a1n n2a1pd n2a1nd enn enbn trim5 trim4 trim3 trim2 trim1 trim0 vddfn 0 biquad2
ln1n2ap n2a1p n2a1pd 1
ln1n2an n2a1n n2a1nd 1
cn1n2ap n2a1pd 0 1
cn1n2an n2a1nd 0 1
chn2ap n2a2p 0 1
chn2an n2a2n 0 1
iin2ap 0 n2a1p dc 0 ac 0.5
iin2an 0 n2a1n dc 0 ac -0.5
xbq2nb vcmn vcmn n2b2p n2b2n n2b1p n2b1n n2b1p n2b1n enn enbn trim5 trim4 trim3 trim2 trim1 trim0 vddfn 0 biquad2
chn2bp n2b1p 0 1
chn2bn n2b1n 0 1
iin2bp 0 n2b2p dc 0 ac 0.5
iin2bn 0 n2b2n dc 0 ac -0.5
xloadn2bp 0 n2b2p 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6
xloadn2bn 0 n2b2n 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=30.45 as=30.45 pd=210.6 ps=210.6

.control
set num_threads=1
ac lin 1 1meg 1meg

let gnet_bq1_n1_wide_us = 1e6 * real(1 / (v(w1a1p) - v(w1a1n)))
echo gnet_bq1_n1_wide_us = $&gnet_bq1_n1_wide_us
let gnet_bq1_n2_wide_us = 1e6 * real(1 / (v(w1b2p) - v(w1b2n)))
echo gnet_bq1_n2_wide_us = $&gnet_bq1_n2_wide_us
let gnet_bq2_n1_wide_us = 1e6 * real(1 / (v(w2a1p) - v(w2a1n)))
echo gnet_bq2_n1_wide_us = $&gnet_bq2_n1_wide_us
let gnet_bq2_n2_wide_us = 1e6 * real(1 / (v(w2b2p) - v(w2b2n)))
echo gnet_bq2_n2_wide_us = $&gnet_bq2_n2_wide_us
let gnet_bq1_n1_narrow_us = 1e6 * real(1 / (v(n1a1p) - v(n1a1n)))
echo gnet_bq1_n1_narrow_us = $&gnet_bq1_n1_narrow_us
let gnet_bq1_n2_narrow_us = 1e6 * real(1 / (v(n1b2p) - v(n1b2n)))
echo gnet_bq1_n2_narrow_us = $&gnet_bq1_n2_narrow_us
let gnet_bq2_n1_narrow_us = 1e6 * real(1 / (v(n2a1p) - v(n2a1n)))
echo gnet_bq2_n1_narrow_us = $&gnet_bq2_n1_narrow_us
let gnet_bq2_n2_narrow_us = 1e6 * real(1 / (v(n2b2p) - v(n2b2n)))
echo gnet_bq2_n2_narrow_us = $&gnet_bq2_n2_narrow_us

let gnet = gnet_bq1_n1_wide_us
if gnet_bq1_n2_wide_us < gnet
  let gnet = gnet_bq1_n2_wide_us
end
if gnet_bq2_n1_wide_us < gnet
  let gnet = gnet_bq2_n1_wide_us
end
if gnet_bq2_n2_wide_us < gnet
  let gnet = gnet_bq2_n2_wide_us
end
if gnet_bq1_n1_narrow_us < gnet
  let gnet = gnet_bq1_n1_narrow_us
end
if gnet_bq1_n2_narrow_us < gnet
  let gnet = gnet_bq1_n2_narrow_us
end
if gnet_bq2_n1_narrow_us < gnet
  let gnet = gnet_bq2_n1_narrow_us
end
if gnet_bq2_n2_narrow_us < gnet
  let gnet = gnet_bq2_n2_narrow_us
end
echo gnet_min_us = $&gnet
.endc

.end
