* Nauta transconductor

* Sizes are in units per half. Every inverter of nauta is built from the gmtune replica's unit (nMOS W 2
* L 0.35, pMOS W 4 L 0.5, 0.275 mS on the tuned rail). The main inverters are fingers of the unit's width, so
* that they trip where the replica does. The diode and cross-coupled inverters take fewer, wider fingers,
* 1.6 to 2.1 units each. nauta_long uses a long unit (nMOS W 2.6 L 0.5, pMOS W 7.2 L 0.7) with an intrinsic
* gain of 54 at tt and 43 at fast_hot against the short unit's 37 and 27. It gives 1.06 of the short unit's
* gm and trips 5 to 15 mV lower.
* Sizes are written out in each line because signoff may bring this subcircuit in more than once,
* and ngspice breaks on a redefined subcircuit that holds .param lines.
.subckt nauta inp inn outp outn en en_b vddf vss main=6 mainf=6 diode=2.2 diodef=2 cross=2.4 crossf=2 supplyf=1

* HALF A, ALWAYS ON
* Header and footer scale with the half's current. 25 and 12 um per unit drop about 3 and 1.2 mV,
* 1.4% of gm, since gm moves 0.35% per mV of rail. The footer gate sits on vddf rather than vdd, so the
* footer is 12 um per unit rather than 8 to hold its drop within 0.5 mV of half B's.
* supplyf splits header and footer into fingers. A header of 1590 um as one device lies outside every width
* bin of the kit's model.
xhdra vdda vss vddf vddf sky130_fd_pr__pfet_01v8 w={50*(main+diode+cross)} l=0.15 nf={supplyf} ad={14.5*(main+diode+cross)} as={14.5*(main+diode+cross)} pd={100*(main+diode+cross)+0.58} ps={100*(main+diode+cross)+0.58}   $ 25 um per unit, 3 mV
xftra vssa vddf vss vss sky130_fd_pr__nfet_01v8 w={24*(main+diode+cross)} l=0.15 nf={supplyf} ad={6.96*(main+diode+cross)} as={6.96*(main+diode+cross)} pd={48*(main+diode+cross)+0.58} ps={48*(main+diode+cross)+0.58}   $ 12 um per unit, 1.2 mV

xmnan outn inp vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*main} l=0.35 nf={mainf} ad={0.145*2*main*(1+1/mainf)} as={0.145*2*main*(1+1/mainf)} pd={2*main*(1+1/mainf)+0.58} ps={2*main*(1+1/mainf)+0.58}   $ main inverter, one unit-wide finger per unit
xmpan outn inp vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*main} l=0.5 nf={mainf} ad={0.145*4*main*(1+1/mainf)} as={0.145*4*main*(1+1/mainf)} pd={4*main*(1+1/mainf)+0.58} ps={4*main*(1+1/mainf)+0.58}   $ unit-wide fingers, so the trip sits on the replica's
xmnap outp inn vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*main} l=0.35 nf={mainf} ad={0.145*2*main*(1+1/mainf)} as={0.145*2*main*(1+1/mainf)} pd={2*main*(1+1/mainf)+0.58} ps={2*main*(1+1/mainf)+0.58}
xmpap outp inn vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*main} l=0.5 nf={mainf} ad={0.145*4*main*(1+1/mainf)} as={0.145*4*main*(1+1/mainf)} pd={4*main*(1+1/mainf)+0.58} ps={4*main*(1+1/mainf)+0.58}

xdnap outp outp vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*diode} l=0.35 nf={diodef} ad={0.145*2*diode*(1+1/diodef)} as={0.145*2*diode*(1+1/diodef)} pd={2*diode*(1+1/diodef)+0.58} ps={2*diode*(1+1/diodef)+0.58}   $ diode load, sets the output common mode
xdpap outp outp vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*diode} l=0.5 nf={diodef} ad={0.145*4*diode*(1+1/diodef)} as={0.145*4*diode*(1+1/diodef)} pd={4*diode*(1+1/diodef)+0.58} ps={4*diode*(1+1/diodef)+0.58}
xdnan outn outn vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*diode} l=0.35 nf={diodef} ad={0.145*2*diode*(1+1/diodef)} as={0.145*2*diode*(1+1/diodef)} pd={2*diode*(1+1/diodef)+0.58} ps={2*diode*(1+1/diodef)+0.58}
xdpan outn outn vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*diode} l=0.5 nf={diodef} ad={0.145*4*diode*(1+1/diodef)} as={0.145*4*diode*(1+1/diodef)} pd={4*diode*(1+1/diodef)+0.58} ps={4*diode*(1+1/diodef)+0.58}

xxnan outn outp vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*cross} l=0.35 nf={crossf} ad={0.145*2*cross*(1+1/crossf)} as={0.145*2*cross*(1+1/crossf)} pd={2*cross*(1+1/crossf)+0.58} ps={2*cross*(1+1/crossf)+0.58}   $ cross-coupled, cancels the diode and part of the drains
xxpan outn outp vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*cross} l=0.5 nf={crossf} ad={0.145*4*cross*(1+1/crossf)} as={0.145*4*cross*(1+1/crossf)} pd={4*cross*(1+1/crossf)+0.58} ps={4*cross*(1+1/crossf)+0.58}
xxnap outp outn vssa vss sky130_fd_pr__nfet_01v8_lvt w={2*cross} l=0.35 nf={crossf} ad={0.145*2*cross*(1+1/crossf)} as={0.145*2*cross*(1+1/crossf)} pd={2*cross*(1+1/crossf)+0.58} ps={2*cross*(1+1/crossf)+0.58}
xxpap outp outn vdda vddf sky130_fd_pr__pfet_01v8_lvt w={4*cross} l=0.5 nf={crossf} ad={0.145*4*cross*(1+1/crossf)} as={0.145*4*cross*(1+1/crossf)} pd={4*cross*(1+1/crossf)+0.58} ps={4*cross*(1+1/crossf)+0.58}

* HALF B, OFF IN NARROW MODE
xhdrb vddb en_b vddf vddf sky130_fd_pr__pfet_01v8 w={50*(main+diode+cross)} l=0.15 nf={supplyf} ad={14.5*(main+diode+cross)} as={14.5*(main+diode+cross)} pd={100*(main+diode+cross)+0.58} ps={100*(main+diode+cross)+0.58}   $ same as half A, gate on en_b
xftrb vssb en vss vss sky130_fd_pr__nfet_01v8 w={24*(main+diode+cross)} l=0.15 nf={supplyf} ad={6.96*(main+diode+cross)} as={6.96*(main+diode+cross)} pd={48*(main+diode+cross)+0.58} ps={48*(main+diode+cross)+0.58}   $ gate at vdd, 0.85 mV

xmnbn outn inp vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*main} l=0.35 nf={mainf} ad={0.145*2*main*(1+1/mainf)} as={0.145*2*main*(1+1/mainf)} pd={2*main*(1+1/mainf)+0.58} ps={2*main*(1+1/mainf)+0.58}   $ same as half A, so the halves match
xmpbn outn inp vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*main} l=0.5 nf={mainf} ad={0.145*4*main*(1+1/mainf)} as={0.145*4*main*(1+1/mainf)} pd={4*main*(1+1/mainf)+0.58} ps={4*main*(1+1/mainf)+0.58}
xmnbp outp inn vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*main} l=0.35 nf={mainf} ad={0.145*2*main*(1+1/mainf)} as={0.145*2*main*(1+1/mainf)} pd={2*main*(1+1/mainf)+0.58} ps={2*main*(1+1/mainf)+0.58}
xmpbp outp inn vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*main} l=0.5 nf={mainf} ad={0.145*4*main*(1+1/mainf)} as={0.145*4*main*(1+1/mainf)} pd={4*main*(1+1/mainf)+0.58} ps={4*main*(1+1/mainf)+0.58}

xdnbp outp outp vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*diode} l=0.35 nf={diodef} ad={0.145*2*diode*(1+1/diodef)} as={0.145*2*diode*(1+1/diodef)} pd={2*diode*(1+1/diodef)+0.58} ps={2*diode*(1+1/diodef)+0.58}
xdpbp outp outp vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*diode} l=0.5 nf={diodef} ad={0.145*4*diode*(1+1/diodef)} as={0.145*4*diode*(1+1/diodef)} pd={4*diode*(1+1/diodef)+0.58} ps={4*diode*(1+1/diodef)+0.58}
xdnbn outn outn vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*diode} l=0.35 nf={diodef} ad={0.145*2*diode*(1+1/diodef)} as={0.145*2*diode*(1+1/diodef)} pd={2*diode*(1+1/diodef)+0.58} ps={2*diode*(1+1/diodef)+0.58}
xdpbn outn outn vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*diode} l=0.5 nf={diodef} ad={0.145*4*diode*(1+1/diodef)} as={0.145*4*diode*(1+1/diodef)} pd={4*diode*(1+1/diodef)+0.58} ps={4*diode*(1+1/diodef)+0.58}

xxnbn outn outp vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*cross} l=0.35 nf={crossf} ad={0.145*2*cross*(1+1/crossf)} as={0.145*2*cross*(1+1/crossf)} pd={2*cross*(1+1/crossf)+0.58} ps={2*cross*(1+1/crossf)+0.58}
xxpbn outn outp vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*cross} l=0.5 nf={crossf} ad={0.145*4*cross*(1+1/crossf)} as={0.145*4*cross*(1+1/crossf)} pd={4*cross*(1+1/crossf)+0.58} ps={4*cross*(1+1/crossf)+0.58}
xxnbp outp outn vssb vss sky130_fd_pr__nfet_01v8_lvt w={2*cross} l=0.35 nf={crossf} ad={0.145*2*cross*(1+1/crossf)} as={0.145*2*cross*(1+1/crossf)} pd={2*cross*(1+1/crossf)+0.58} ps={2*cross*(1+1/crossf)+0.58}
xxpbp outp outn vddb vddf sky130_fd_pr__pfet_01v8_lvt w={4*cross} l=0.5 nf={crossf} ad={0.145*4*cross*(1+1/crossf)} as={0.145*4*cross*(1+1/crossf)} pd={4*cross*(1+1/crossf)+0.58} ps={4*cross*(1+1/crossf)+0.58}

.ends nauta

* DAMPING CELL
* Every inverter is the long unit, so its drains drift less on the node that it damps
.subckt nauta_long inp inn outp outn en en_b vddf vss main=6 mainf=6 diode=2.2 diodef=2 cross=2.4 crossf=2 supplyf=1

* HALF A, ALWAYS ON
* Header and footer scale with the half's current. 25 and 12 um per unit drop about 3 and 1.2 mV,
* 1.4% of gm, since gm moves 0.35% per mV of rail. The footer gate sits on vddf rather than vdd, so the
* footer is 12 um per unit rather than 8 to hold its drop within 0.5 mV of half B's.
* supplyf splits header and footer into fingers. A header of 1590 um as one device lies outside every width
* bin of the kit's model.
xhdra vdda vss vddf vddf sky130_fd_pr__pfet_01v8 w={50*(main+diode+cross)} l=0.15 nf={supplyf} ad={14.5*(main+diode+cross)} as={14.5*(main+diode+cross)} pd={100*(main+diode+cross)+0.58} ps={100*(main+diode+cross)+0.58}   $ 25 um per unit, 3 mV
xftra vssa vddf vss vss sky130_fd_pr__nfet_01v8 w={24*(main+diode+cross)} l=0.15 nf={supplyf} ad={6.96*(main+diode+cross)} as={6.96*(main+diode+cross)} pd={48*(main+diode+cross)+0.58} ps={48*(main+diode+cross)+0.58}   $ 12 um per unit, 1.2 mV

xmnan outn inp vssa vss sky130_fd_pr__nfet_01v8_lvt w={2.6*main} l=0.5 nf={mainf} ad={0.145*2.6*main*(1+1/mainf)} as={0.145*2.6*main*(1+1/mainf)} pd={2.6*main*(1+1/mainf)+0.58} ps={2.6*main*(1+1/mainf)+0.58}   $ long unit for intrinsic gain and matching
xmpan outn inp vdda vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*main} l=0.7 nf={mainf} ad={0.145*7.2*main*(1+1/mainf)} as={0.145*7.2*main*(1+1/mainf)} pd={7.2*main*(1+1/mainf)+0.58} ps={7.2*main*(1+1/mainf)+0.58}   $ pMOS L 0.7, widened to 7.2 to hold the trip
xmnap outp inn vssa vss sky130_fd_pr__nfet_01v8_lvt w={2.6*main} l=0.5 nf={mainf} ad={0.145*2.6*main*(1+1/mainf)} as={0.145*2.6*main*(1+1/mainf)} pd={2.6*main*(1+1/mainf)+0.58} ps={2.6*main*(1+1/mainf)+0.58}
xmpap outp inn vdda vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*main} l=0.7 nf={mainf} ad={0.145*7.2*main*(1+1/mainf)} as={0.145*7.2*main*(1+1/mainf)} pd={7.2*main*(1+1/mainf)+0.58} ps={7.2*main*(1+1/mainf)+0.58}

xdnap outp outp vssa vss sky130_fd_pr__nfet_01v8_lvt w={2.6*diode} l=0.5 nf={diodef} ad={0.145*2.6*diode*(1+1/diodef)} as={0.145*2.6*diode*(1+1/diodef)} pd={2.6*diode*(1+1/diodef)+0.58} ps={2.6*diode*(1+1/diodef)+0.58}   $ diode load, long unit
xdpap outp outp vdda vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*diode} l=0.7 nf={diodef} ad={0.145*7.2*diode*(1+1/diodef)} as={0.145*7.2*diode*(1+1/diodef)} pd={7.2*diode*(1+1/diodef)+0.58} ps={7.2*diode*(1+1/diodef)+0.58}
xdnan outn outn vssa vss sky130_fd_pr__nfet_01v8_lvt w={2.6*diode} l=0.5 nf={diodef} ad={0.145*2.6*diode*(1+1/diodef)} as={0.145*2.6*diode*(1+1/diodef)} pd={2.6*diode*(1+1/diodef)+0.58} ps={2.6*diode*(1+1/diodef)+0.58}
xdpan outn outn vdda vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*diode} l=0.7 nf={diodef} ad={0.145*7.2*diode*(1+1/diodef)} as={0.145*7.2*diode*(1+1/diodef)} pd={7.2*diode*(1+1/diodef)+0.58} ps={7.2*diode*(1+1/diodef)+0.58}

xxnan outn outp vssa vss sky130_fd_pr__nfet_01v8_lvt w={2.6*cross} l=0.5 nf={crossf} ad={0.145*2.6*cross*(1+1/crossf)} as={0.145*2.6*cross*(1+1/crossf)} pd={2.6*cross*(1+1/crossf)+0.58} ps={2.6*cross*(1+1/crossf)+0.58}   $ cross-coupled, long unit
xxpan outn outp vdda vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*cross} l=0.7 nf={crossf} ad={0.145*7.2*cross*(1+1/crossf)} as={0.145*7.2*cross*(1+1/crossf)} pd={7.2*cross*(1+1/crossf)+0.58} ps={7.2*cross*(1+1/crossf)+0.58}
xxnap outp outn vssa vss sky130_fd_pr__nfet_01v8_lvt w={2.6*cross} l=0.5 nf={crossf} ad={0.145*2.6*cross*(1+1/crossf)} as={0.145*2.6*cross*(1+1/crossf)} pd={2.6*cross*(1+1/crossf)+0.58} ps={2.6*cross*(1+1/crossf)+0.58}
xxpap outp outn vdda vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*cross} l=0.7 nf={crossf} ad={0.145*7.2*cross*(1+1/crossf)} as={0.145*7.2*cross*(1+1/crossf)} pd={7.2*cross*(1+1/crossf)+0.58} ps={7.2*cross*(1+1/crossf)+0.58}

* HALF B, OFF IN NARROW MODE
xhdrb vddb en_b vddf vddf sky130_fd_pr__pfet_01v8 w={50*(main+diode+cross)} l=0.15 nf={supplyf} ad={14.5*(main+diode+cross)} as={14.5*(main+diode+cross)} pd={100*(main+diode+cross)+0.58} ps={100*(main+diode+cross)+0.58}   $ same as half A, gate on en_b
xftrb vssb en vss vss sky130_fd_pr__nfet_01v8 w={24*(main+diode+cross)} l=0.15 nf={supplyf} ad={6.96*(main+diode+cross)} as={6.96*(main+diode+cross)} pd={48*(main+diode+cross)+0.58} ps={48*(main+diode+cross)+0.58}   $ gate at vdd, 0.85 mV

xmnbn outn inp vssb vss sky130_fd_pr__nfet_01v8_lvt w={2.6*main} l=0.5 nf={mainf} ad={0.145*2.6*main*(1+1/mainf)} as={0.145*2.6*main*(1+1/mainf)} pd={2.6*main*(1+1/mainf)+0.58} ps={2.6*main*(1+1/mainf)+0.58}   $ same as half A, so the halves match
xmpbn outn inp vddb vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*main} l=0.7 nf={mainf} ad={0.145*7.2*main*(1+1/mainf)} as={0.145*7.2*main*(1+1/mainf)} pd={7.2*main*(1+1/mainf)+0.58} ps={7.2*main*(1+1/mainf)+0.58}
xmnbp outp inn vssb vss sky130_fd_pr__nfet_01v8_lvt w={2.6*main} l=0.5 nf={mainf} ad={0.145*2.6*main*(1+1/mainf)} as={0.145*2.6*main*(1+1/mainf)} pd={2.6*main*(1+1/mainf)+0.58} ps={2.6*main*(1+1/mainf)+0.58}
xmpbp outp inn vddb vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*main} l=0.7 nf={mainf} ad={0.145*7.2*main*(1+1/mainf)} as={0.145*7.2*main*(1+1/mainf)} pd={7.2*main*(1+1/mainf)+0.58} ps={7.2*main*(1+1/mainf)+0.58}

xdnbp outp outp vssb vss sky130_fd_pr__nfet_01v8_lvt w={2.6*diode} l=0.5 nf={diodef} ad={0.145*2.6*diode*(1+1/diodef)} as={0.145*2.6*diode*(1+1/diodef)} pd={2.6*diode*(1+1/diodef)+0.58} ps={2.6*diode*(1+1/diodef)+0.58}
xdpbp outp outp vddb vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*diode} l=0.7 nf={diodef} ad={0.145*7.2*diode*(1+1/diodef)} as={0.145*7.2*diode*(1+1/diodef)} pd={7.2*diode*(1+1/diodef)+0.58} ps={7.2*diode*(1+1/diodef)+0.58}
xdnbn outn outn vssb vss sky130_fd_pr__nfet_01v8_lvt w={2.6*diode} l=0.5 nf={diodef} ad={0.145*2.6*diode*(1+1/diodef)} as={0.145*2.6*diode*(1+1/diodef)} pd={2.6*diode*(1+1/diodef)+0.58} ps={2.6*diode*(1+1/diodef)+0.58}
xdpbn outn outn vddb vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*diode} l=0.7 nf={diodef} ad={0.145*7.2*diode*(1+1/diodef)} as={0.145*7.2*diode*(1+1/diodef)} pd={7.2*diode*(1+1/diodef)+0.58} ps={7.2*diode*(1+1/diodef)+0.58}

xxnbn outn outp vssb vss sky130_fd_pr__nfet_01v8_lvt w={2.6*cross} l=0.5 nf={crossf} ad={0.145*2.6*cross*(1+1/crossf)} as={0.145*2.6*cross*(1+1/crossf)} pd={2.6*cross*(1+1/crossf)+0.58} ps={2.6*cross*(1+1/crossf)+0.58}
xxpbn outn outp vddb vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*cross} l=0.7 nf={crossf} ad={0.145*7.2*cross*(1+1/crossf)} as={0.145*7.2*cross*(1+1/crossf)} pd={7.2*cross*(1+1/crossf)+0.58} ps={7.2*cross*(1+1/crossf)+0.58}
xxnbp outp outn vssb vss sky130_fd_pr__nfet_01v8_lvt w={2.6*cross} l=0.5 nf={crossf} ad={0.145*2.6*cross*(1+1/crossf)} as={0.145*2.6*cross*(1+1/crossf)} pd={2.6*cross*(1+1/crossf)+0.58} ps={2.6*cross*(1+1/crossf)+0.58}
xxpbp outp outn vddb vddf sky130_fd_pr__pfet_01v8_lvt w={7.2*cross} l=0.7 nf={crossf} ad={0.145*7.2*cross*(1+1/crossf)} as={0.145*7.2*cross*(1+1/crossf)} pd={7.2*cross*(1+1/crossf)+0.58} ps={7.2*cross*(1+1/crossf)+0.58}

.ends nauta_long
