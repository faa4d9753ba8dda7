* Capacitor bank

* unit is the effective area of one unit MIM in um2 (2 fF/um2 after the 0.15 um edge bias), and every bit is
* made of such units on each side, so the layout can place them in one common-centroid grid. A bit's two
* sides in series give unit*2 fF per side for each unit, and the fixed MIM between p and n gives fixed*4 fF per
* side. sw is the series switch width per unit, so every bit has the same RC. The kit scales a MIM's mismatch
* by mult, not mf, so mult follows m and each bit draws the mismatch of its whole area. Sizes are written out
* in each line because a redefined subcircuit that holds .param lines breaks ngspice.
.subckt capbank p n trim5 trim4 trim3 trim2 trim1 trim0 vss unit=12 fixed=100 sw=4

* FIXED
xcf p n sky130_fd_pr__cap_mim_m3_1 w={sqrt(fixed)-0.15} l={sqrt(fixed)-0.15}

* BIT 5
xcp5 p mp5 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=32 mult=32
xcn5 n mn5 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=32 mult=32
xs5 mp5 trim5 mn5 vss sky130_fd_pr__nfet_01v8 w={32*sw} l=0.15 ad={0.29*32*sw} as={0.29*32*sw} pd={2*32*sw+0.58} ps={2*32*sw+0.58}   $ sw per unit, same RC as every other bit
xgp5 mp5 trim5 vss vss sky130_fd_pr__nfet_01v8 w={32*sw/2} l=0.15 ad={0.29*32*sw/2} as={0.29*32*sw/2} pd={32*sw+0.58} ps={32*sw+0.58}   $ half the switch, only holds the mid-point at vss
xgn5 mn5 trim5 vss vss sky130_fd_pr__nfet_01v8 w={32*sw/2} l=0.15 ad={0.29*32*sw/2} as={0.29*32*sw/2} pd={32*sw+0.58} ps={32*sw+0.58}

* BIT 4
xcp4 p mp4 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=16 mult=16
xcn4 n mn4 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=16 mult=16
xs4 mp4 trim4 mn4 vss sky130_fd_pr__nfet_01v8 w={16*sw} l=0.15 ad={0.29*16*sw} as={0.29*16*sw} pd={2*16*sw+0.58} ps={2*16*sw+0.58}
xgp4 mp4 trim4 vss vss sky130_fd_pr__nfet_01v8 w={16*sw/2} l=0.15 ad={0.29*16*sw/2} as={0.29*16*sw/2} pd={16*sw+0.58} ps={16*sw+0.58}
xgn4 mn4 trim4 vss vss sky130_fd_pr__nfet_01v8 w={16*sw/2} l=0.15 ad={0.29*16*sw/2} as={0.29*16*sw/2} pd={16*sw+0.58} ps={16*sw+0.58}

* BIT 3
xcp3 p mp3 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=8 mult=8
xcn3 n mn3 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=8 mult=8
xs3 mp3 trim3 mn3 vss sky130_fd_pr__nfet_01v8 w={8*sw} l=0.15 ad={0.29*8*sw} as={0.29*8*sw} pd={2*8*sw+0.58} ps={2*8*sw+0.58}
xgp3 mp3 trim3 vss vss sky130_fd_pr__nfet_01v8 w={8*sw/2} l=0.15 ad={0.29*8*sw/2} as={0.29*8*sw/2} pd={8*sw+0.58} ps={8*sw+0.58}
xgn3 mn3 trim3 vss vss sky130_fd_pr__nfet_01v8 w={8*sw/2} l=0.15 ad={0.29*8*sw/2} as={0.29*8*sw/2} pd={8*sw+0.58} ps={8*sw+0.58}

* BIT 2
xcp2 p mp2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=4 mult=4
xcn2 n mn2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=4 mult=4
xs2 mp2 trim2 mn2 vss sky130_fd_pr__nfet_01v8 w={4*sw} l=0.15 ad={0.29*4*sw} as={0.29*4*sw} pd={2*4*sw+0.58} ps={2*4*sw+0.58}
xgp2 mp2 trim2 vss vss sky130_fd_pr__nfet_01v8 w={4*sw/2} l=0.15 ad={0.29*4*sw/2} as={0.29*4*sw/2} pd={4*sw+0.58} ps={4*sw+0.58}
xgn2 mn2 trim2 vss vss sky130_fd_pr__nfet_01v8 w={4*sw/2} l=0.15 ad={0.29*4*sw/2} as={0.29*4*sw/2} pd={4*sw+0.58} ps={4*sw+0.58}

* BIT 1
xcp1 p mp1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=2 mult=2
xcn1 n mn1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=2 mult=2
xs1 mp1 trim1 mn1 vss sky130_fd_pr__nfet_01v8 w={2*sw} l=0.15 ad={0.29*2*sw} as={0.29*2*sw} pd={2*2*sw+0.58} ps={2*2*sw+0.58}
xgp1 mp1 trim1 vss vss sky130_fd_pr__nfet_01v8 w={2*sw/2} l=0.15 ad={0.29*2*sw/2} as={0.29*2*sw/2} pd={2*sw+0.58} ps={2*sw+0.58}
xgn1 mn1 trim1 vss vss sky130_fd_pr__nfet_01v8 w={2*sw/2} l=0.15 ad={0.29*2*sw/2} as={0.29*2*sw/2} pd={2*sw+0.58} ps={2*sw+0.58}

* BIT 0
xcp0 p mp0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=1 mult=1
xcn0 n mn0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(unit)-0.15} l={sqrt(unit)-0.15} m=1 mult=1
xs0 mp0 trim0 mn0 vss sky130_fd_pr__nfet_01v8 w={1*sw} l=0.15 ad={0.29*1*sw} as={0.29*1*sw} pd={2*1*sw+0.58} ps={2*1*sw+0.58}
xgp0 mp0 trim0 vss vss sky130_fd_pr__nfet_01v8 w={1*sw/2} l=0.15 ad={0.29*1*sw/2} as={0.29*1*sw/2} pd={1*sw+0.58} ps={1*sw+0.58}
xgn0 mn0 trim0 vss vss sky130_fd_pr__nfet_01v8 w={1*sw/2} l=0.15 ad={0.29*1*sw/2} as={0.29*1*sw/2} pd={1*sw+0.58} ps={1*sw+0.58}

.ends capbank
