* cw_detpair: signal and replica source-follower detectors with their gate bias
.subckt cw_detpair vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn

* followers
XM1 vdd rf_in det_sig vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 as=17.4 ad=17.4 ps=120.6 pd=120.6 $ 60 um2 for about 1 mV pair offset sigma
XM2 vdd rep_gate det_rep vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 as=17.4 ad=17.4 ps=120.6 pd=120.6 $ 60 um2 for about 1 mV pair offset sigma

* signal sink
* Two strings of four unit devices copy half of the 1 uA reference with 64 um2 of
* gate, for a dI/I sigma near 0.5%. The stack runs about 10% below half because the
* reference diode gains from its higher drain voltage. The two strings are one stack
* of four kit devices with m=2 mult=2, which is two exact strings. One w=2 l=16 device
* is not: it falls in another bin and conducts 31% more than four units in series.
XM3 det_sig vbn signal_sink_1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ unit of the 1 uA reference, 4 in series, two strings
XM4 signal_sink_1 vbn signal_sink_2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ unit of the 1 uA reference, 4 in series, two strings
XM5 signal_sink_2 vbn signal_sink_3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ unit of the 1 uA reference, 4 in series, two strings
XM6 signal_sink_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ unit of the 1 uA reference, 4 in series, two strings

* replica sink
XM7 det_rep vbn replica_sink_1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ unit of the 1 uA reference, 4 in series, two strings
XM8 replica_sink_1 vbn replica_sink_2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ unit of the 1 uA reference, 4 in series, two strings
XM9 replica_sink_2 vbn replica_sink_3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ unit of the 1 uA reference, 4 in series, two strings
XM10 replica_sink_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ unit of the 1 uA reference, 4 in series, two strings

* output filters
XC1 det_sig vss sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 $ 0.45 pF, pole above 5 MHz and about 1 V/us fall
XC2 det_rep vss sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 $ 0.45 pF, pole above 5 MHz and about 1 V/us fall

* gate bias resistors
XR1 vdd rf_bias vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 29 kohm, with the 6.25 nA DAC unit sets the 0.33 mV trim step at tt
XR2 vdd rep_gate vss sky130_fd_pr__res_high_po w=0.69 l=62 $ 29 kohm, with the 6.25 nA DAC unit sets the 0.33 mV trim step at tt

* rf_bias decoupling
XM11 vss rf_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 m=8 mult=8 $ eight units of 0.7 pF, 5.3 pF in all, RF ground at 434 MHz

* rep_gate decoupling
XM12 vss rep_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 m=8 mult=8 $ eight units of 0.7 pF, 5.3 pF in all, RF ground at 434 MHz

.ends cw_detpair
