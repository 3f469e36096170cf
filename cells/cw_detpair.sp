* cw_detpair: signal and replica source-follower detectors with their gate bias
.subckt cw_detpair vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn

* followers
XM1 vdd rf_in det_sig vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 as=17.4 ad=17.4 ps=120.6 pd=120.6 $ 60 um2 for about 1 mV pair offset sigma
XM2 vdd rep_gate det_rep vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 as=17.4 ad=17.4 ps=120.6 pd=120.6 $ 60 um2 for about 1 mV pair offset sigma

* signal sink
* Two strings of four unit devices copy half of the 1 uA reference with 64 um2 of
* gate, for a dI/I sigma near 0.5%. The stack runs about 10% below half because the
* reference diode gains from its higher drain voltage.
XM3 det_sig vbn signal_sink1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM4 signal_sink1_1 vbn signal_sink1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM5 signal_sink1_2 vbn signal_sink1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM6 signal_sink1_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM7 det_sig vbn signal_sink2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM8 signal_sink2_1 vbn signal_sink2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM9 signal_sink2_2 vbn signal_sink2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM10 signal_sink2_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series

* replica sink
XM11 det_rep vbn replica_sink1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM12 replica_sink1_1 vbn replica_sink1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM13 replica_sink1_2 vbn replica_sink1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM14 replica_sink1_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM15 det_rep vbn replica_sink2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM16 replica_sink2_1 vbn replica_sink2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM17 replica_sink2_2 vbn replica_sink2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series
XM18 replica_sink2_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit of the 1 uA reference, 4 in series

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
XRF1 vdd gate_filter vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 29 kohm, the Rg segment. Two drop 24 mV with the DAC's 0.41 uA, three would drop 36 mV
XRF2 gate_filter gate_supply vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 29 kohm, the Rg segment. Two drop 24 mV with the DAC's 0.41 uA, three would drop 36 mV
XMF1 vss gate_supply vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58 m=24 mult=24 $ 24 units, 75 pF for 4.5 us with 58 kohm, so a 10 mV step reaches the detectors as 0.38 mV at tt

* rf_bias decoupling
XM19 vss rf_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM20 vss rf_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM21 vss rf_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM22 vss rf_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM23 vss rf_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM24 vss rf_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM25 vss rf_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM26 vss rf_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz

* rep_gate decoupling
XM27 vss rep_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM28 vss rep_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM29 vss rep_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM30 vss rep_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM31 vss rep_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM32 vss rep_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM33 vss rep_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz
XM34 vss rep_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 0.7 pF of 5.3, RF ground at 434 MHz

.ends cw_detpair
