* Passive RC pole

.subckt rcpole inp inn outp outn en en_b trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* WIDE SEGMENT, 832 OHM WITH THE 50 OHM SOURCE AND THE BYPASS GATE
* res_high_po at w 2.85 um reads 143 ohm of heads plus 113.9 ohm/um at tt.
xr1p inp midp vss sky130_fd_pr__res_high_po w=2.85 l=5.2      $ 735 ohm, 832 less the source and the gate's 47 ohm
xr1n inn midn vss sky130_fd_pr__res_high_po w=2.85 l=5.2

* NARROW SEGMENT, BYPASSED IN WIDE MODE
xr2p midp outp vss sky130_fd_pr__res_high_po w=2.85 l=7.43    $ 989 ohm, puts the narrow pole at half the wide one (simulated at tt)
xr2n midn outn vss sky130_fd_pr__res_high_po w=2.85 l=7.43

* The pMOS of the gate is weak at vcm (|VGS| 0.65 V), so the nMOS sets the 47 ohm on-resistance.
xgnp midp en outp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6     $ 47 ohm with the pMOS, 6% of the segment
xgpp midp en_b outp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
xgnn midn en outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
xgpn midn en_b outn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6

* POLE CAPACITANCE, 2.0 PF PER SIDE AT WORD 32 WITH BIQUAD 1 ATTACHED
* The fixed MIM leaves room for biquad 1's input gates, the gates' junctions and the resistor bodies.
xcap outp outn trim5 trim4 trim3 trim2 trim1 trim0 vss capbank lsb=14.8 fixed=128 sw=4

* ESTIMATED WIRE LOADS
cwinp inp vss 10f
cwinn inn vss 10f
cwmidp midp vss 8f
cwmidn midn vss 8f
cwoutp outp vss 15f
cwoutn outn vss 15f

.ends rcpole
