* cw_detpair: signal and replica source-follower detectors with their gate bias
.subckt cw_detpair vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn

* followers
XM1 vdd rf_in det_sig vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 as=17.4 ad=17.4 ps=120.6 pd=120.6 $ 60 um2 for about 1 mV pair offset sigma
XM2 vdd rep_gate det_rep vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 as=17.4 ad=17.4 ps=120.6 pd=120.6 $ 60 um2 for about 1 mV pair offset sigma

* sinks
* Each sink is two w=2 l=16 devices on vbn, 64 um2 of gate for a dI/I sigma near
* 0.5%. Note that they copy 0.59 uA from the w=2 l=4 reference diode at a 1.1 V
* drain, where a stack of four w=2 l=4 units copies 0.45 uA, because the long
* device's threshold is not the short unit's (op at 27 C, all three processes).
XM3 det_sig vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.59 uA, two 32 um2 devices for 0.5% current match
XM4 det_rep vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.59 uA, two 32 um2 devices for 0.5% current match

* output filters
XC1 det_sig vss sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 $ 0.45 pF, pole above 5 MHz and about 1 V/us fall
XC2 det_rep vss sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 $ 0.45 pF, pole above 5 MHz and about 1 V/us fall

* gate bias resistors
XR1 gate_supply rf_bias vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 29 kohm, with the 6.25 nA DAC unit sets the 0.33 mV trim step at tt
XR2 gate_supply rep_gate vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 29 kohm, with the 6.25 nA DAC unit sets the 0.33 mV trim step at tt

* gate supply filter
* Both Rg hang from one filtered node. At baseband the signal gate also carries the
* board's block capacitor and pad, so its Rg C is about three times that of rep_gate.
* A supply step must reach both gates through a pole much slower than either, or it
* arrives as a differential pulse (3.3 mV at the detectors for a 10 mV step).
XR3 vdd supply_filter1 vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 29 kohm, the Rg segment. Two drop 24 mV with the DAC's 0.41 uA, three would drop 36 mV
XR4 supply_filter1 gate_supply vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 29 kohm, the Rg segment. Two drop 24 mV with the DAC's 0.41 uA, three would drop 36 mV
XM5 vss gate_supply vss vss sky130_fd_pr__nfet_01v8 w=28 l=20 m=12 mult=12 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ 12 fingers, 53 pF for 3.1 us with 58 kohm, so a 10 mV step reaches the detectors as 0.47 mV at tt. w=28 is the widest finger within LU.2 reach of its row taps

* decoupling
* MIMs stacked over the filter fingers. A 51.315 um square is 5.3 pF at tt in the kit's
* model (2.0 fF/um2 and 0.19 fF/um of edge, sides 0.025 um short).
XC3 rf_bias vss sky130_fd_pr__cap_mim_m3_1 w=51.315 l=51.315 $ 5.3 pF, RF ground at 434 MHz
XC4 rep_gate vss sky130_fd_pr__cap_mim_m3_1 w=51.315 l=51.315 $ 5.3 pF, matches rf_bias so both gates settle alike

.ends cw_detpair
