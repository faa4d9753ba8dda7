* Nauta transconductor

* Sizes are in unit inverters per half (nMOS W 2 L 0.35, pMOS W 4 L 0.5, 0.275 mS on the tuned rail),
* drawn as fingers of the unit's own width so that the cell trips where the gmtune replica does.
* Sizes are written out in each line because signoff may bring this subcircuit in more than once,
* and ngspice breaks on a redefined subcircuit that holds .param lines.
.subckt nauta inp inn outp outn en en_b vddf vss main=6 mainf=6 diode=2.2 diodef=2 cross=2.4 crossf=2

* HALF A, ALWAYS ON
* Header and footer scale with the half's current. 25 and 12 um per unit drop about 3 and 1.2 mV,
* 1.4% of gm, since gm moves 0.35% per mV of rail. The footer gate sits on vddf rather than vdd, so the
* footer is 12 um per unit rather than 8 to hold its drop within 0.5 mV of half B's.
xhdra vdda vss vddf vddf sky130_fd_pr__pfet_01v8 w={50*(main+diode+cross)} l=0.15 ad={14.5*(main+diode+cross)} as={14.5*(main+diode+cross)} pd={100*(main+diode+cross)+0.58} ps={100*(main+diode+cross)+0.58}   $ 25 um per unit, 3 mV
xftra vssa vddf vss vss sky130_fd_pr__nfet_01v8 w={24*(main+diode+cross)} l=0.15 ad={6.96*(main+diode+cross)} as={6.96*(main+diode+cross)} pd={48*(main+diode+cross)+0.58} ps={48*(main+diode+cross)+0.58}   $ 12 um per unit, 1.2 mV

xmnan outn inp vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*main} l=0.35 nf={mainf} ad={0.29*main*(1+1/mainf)} as={0.29*main*(1+1/mainf)} pd={2*main*(1+1/mainf)+0.58} ps={2*main*(1+1/mainf)+0.58}   $ main inverter, one 2 um finger per unit
xmpan outn inp vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*main} l=0.5 nf={mainf} ad={0.58*main*(1+1/mainf)} as={0.58*main*(1+1/mainf)} pd={4*main*(1+1/mainf)+0.58} ps={4*main*(1+1/mainf)+0.58}   $ 4 um finger per unit, so the trip sits near vddf/2
xmnap outp inn vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*main} l=0.35 nf={mainf} ad={0.29*main*(1+1/mainf)} as={0.29*main*(1+1/mainf)} pd={2*main*(1+1/mainf)+0.58} ps={2*main*(1+1/mainf)+0.58}
xmpap outp inn vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*main} l=0.5 nf={mainf} ad={0.58*main*(1+1/mainf)} as={0.58*main*(1+1/mainf)} pd={4*main*(1+1/mainf)+0.58} ps={4*main*(1+1/mainf)+0.58}

xdnap outp outp vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*diode} l=0.35 nf={diodef} ad={0.29*diode*(1+1/diodef)} as={0.29*diode*(1+1/diodef)} pd={2*diode*(1+1/diodef)+0.58} ps={2*diode*(1+1/diodef)+0.58}   $ diode load, sets the output common mode
xdpap outp outp vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*diode} l=0.5 nf={diodef} ad={0.58*diode*(1+1/diodef)} as={0.58*diode*(1+1/diodef)} pd={4*diode*(1+1/diodef)+0.58} ps={4*diode*(1+1/diodef)+0.58}   $ 4 um finger per unit, as the main pMOS
xdnan outn outn vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*diode} l=0.35 nf={diodef} ad={0.29*diode*(1+1/diodef)} as={0.29*diode*(1+1/diodef)} pd={2*diode*(1+1/diodef)+0.58} ps={2*diode*(1+1/diodef)+0.58}
xdpan outn outn vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*diode} l=0.5 nf={diodef} ad={0.58*diode*(1+1/diodef)} as={0.58*diode*(1+1/diodef)} pd={4*diode*(1+1/diodef)+0.58} ps={4*diode*(1+1/diodef)+0.58}

xxnan outn outp vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*cross} l=0.35 nf={crossf} ad={0.29*cross*(1+1/crossf)} as={0.29*cross*(1+1/crossf)} pd={2*cross*(1+1/crossf)+0.58} ps={2*cross*(1+1/crossf)+0.58}   $ cross-coupled, a little larger than the diode so it cancels most of the drains' conductance
xxpan outn outp vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*cross} l=0.5 nf={crossf} ad={0.58*cross*(1+1/crossf)} as={0.58*cross*(1+1/crossf)} pd={4*cross*(1+1/crossf)+0.58} ps={4*cross*(1+1/crossf)+0.58}   $ 4 um finger per unit, as the main pMOS
xxnap outp outn vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*cross} l=0.35 nf={crossf} ad={0.29*cross*(1+1/crossf)} as={0.29*cross*(1+1/crossf)} pd={2*cross*(1+1/crossf)+0.58} ps={2*cross*(1+1/crossf)+0.58}
xxpap outp outn vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*cross} l=0.5 nf={crossf} ad={0.58*cross*(1+1/crossf)} as={0.58*cross*(1+1/crossf)} pd={4*cross*(1+1/crossf)+0.58} ps={4*cross*(1+1/crossf)+0.58}

* HALF B, OFF IN NARROW MODE
xhdrb vddb en_b vddf vddf sky130_fd_pr__pfet_01v8 w={50*(main+diode+cross)} l=0.15 ad={14.5*(main+diode+cross)} as={14.5*(main+diode+cross)} pd={100*(main+diode+cross)+0.58} ps={100*(main+diode+cross)+0.58}   $ same as half A, gate on en_b
xftrb vssb en vss vss sky130_fd_pr__nfet_01v8 w={24*(main+diode+cross)} l=0.15 ad={6.96*(main+diode+cross)} as={6.96*(main+diode+cross)} pd={48*(main+diode+cross)+0.58} ps={48*(main+diode+cross)+0.58}   $ gate at vdd, 0.85 mV

xmnbn outn inp vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*main} l=0.35 nf={mainf} ad={0.29*main*(1+1/mainf)} as={0.29*main*(1+1/mainf)} pd={2*main*(1+1/mainf)+0.58} ps={2*main*(1+1/mainf)+0.58}   $ same as half A, so the halves match
xmpbn outn inp vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*main} l=0.5 nf={mainf} ad={0.58*main*(1+1/mainf)} as={0.58*main*(1+1/mainf)} pd={4*main*(1+1/mainf)+0.58} ps={4*main*(1+1/mainf)+0.58}
xmnbp outp inn vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*main} l=0.35 nf={mainf} ad={0.29*main*(1+1/mainf)} as={0.29*main*(1+1/mainf)} pd={2*main*(1+1/mainf)+0.58} ps={2*main*(1+1/mainf)+0.58}
xmpbp outp inn vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*main} l=0.5 nf={mainf} ad={0.58*main*(1+1/mainf)} as={0.58*main*(1+1/mainf)} pd={4*main*(1+1/mainf)+0.58} ps={4*main*(1+1/mainf)+0.58}

xdnbp outp outp vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*diode} l=0.35 nf={diodef} ad={0.29*diode*(1+1/diodef)} as={0.29*diode*(1+1/diodef)} pd={2*diode*(1+1/diodef)+0.58} ps={2*diode*(1+1/diodef)+0.58}
xdpbp outp outp vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*diode} l=0.5 nf={diodef} ad={0.58*diode*(1+1/diodef)} as={0.58*diode*(1+1/diodef)} pd={4*diode*(1+1/diodef)+0.58} ps={4*diode*(1+1/diodef)+0.58}
xdnbn outn outn vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*diode} l=0.35 nf={diodef} ad={0.29*diode*(1+1/diodef)} as={0.29*diode*(1+1/diodef)} pd={2*diode*(1+1/diodef)+0.58} ps={2*diode*(1+1/diodef)+0.58}
xdpbn outn outn vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*diode} l=0.5 nf={diodef} ad={0.58*diode*(1+1/diodef)} as={0.58*diode*(1+1/diodef)} pd={4*diode*(1+1/diodef)+0.58} ps={4*diode*(1+1/diodef)+0.58}

xxnbn outn outp vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*cross} l=0.35 nf={crossf} ad={0.29*cross*(1+1/crossf)} as={0.29*cross*(1+1/crossf)} pd={2*cross*(1+1/crossf)+0.58} ps={2*cross*(1+1/crossf)+0.58}
xxpbn outn outp vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*cross} l=0.5 nf={crossf} ad={0.58*cross*(1+1/crossf)} as={0.58*cross*(1+1/crossf)} pd={4*cross*(1+1/crossf)+0.58} ps={4*cross*(1+1/crossf)+0.58}
xxnbp outp outn vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*cross} l=0.35 nf={crossf} ad={0.29*cross*(1+1/crossf)} as={0.29*cross*(1+1/crossf)} pd={2*cross*(1+1/crossf)+0.58} ps={2*cross*(1+1/crossf)+0.58}
xxpbp outp outn vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*cross} l=0.5 nf={crossf} ad={0.58*cross*(1+1/crossf)} as={0.58*cross*(1+1/crossf)} pd={4*cross*(1+1/crossf)+0.58} ps={4*cross*(1+1/crossf)+0.58}

* ESTIMATED WIRE LOADS
cwa1 vdda vss 20f
cwa2 vssa vss 20f
cwb1 vddb vss 20f
cwb2 vssb vss 20f
cwo1 outp vss 4f
cwo2 outn vss 4f
cwi1 inp vss 3f
cwi2 inn vss 3f

.ends nauta
