* cw_bias: 1 uA reference mirror and low-voltage cascode bias
.subckt cw_bias vdd vss ibias vbn vbnc

* reference diode
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit, every sink in the chip copies it

* cascode bias string
* The 1 uA reference itself sets vbnc = vbn + 1 uA * 4 R, so the cascode bias costs no
* branch of its own and the sink drains sit at about 0.25 V. The top segment only
* separates the ibias pin from vbnc.
XR1 ibias vbnc vss sky130_fd_pr__res_high_po w=0.35 l=68 $ 64 kohm, one segment of the string
XR2 vbnc string2 vss sky130_fd_pr__res_high_po w=0.35 l=68 $ 4 x 64 kohm for 0.25 V over vbn
XR3 string2 string3 vss sky130_fd_pr__res_high_po w=0.35 l=68 $ 4 x 64 kohm for 0.25 V over vbn
XR4 string3 string4 vss sky130_fd_pr__res_high_po w=0.35 l=68 $ 4 x 64 kohm for 0.25 V over vbn
XR5 string4 vbn vss sky130_fd_pr__res_high_po w=0.35 l=68 $ 4 x 64 kohm for 0.25 V over vbn

* decoupling
XM2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ about 0.8 pF, holds vbn against sink drain kicks
XM3 vss vbnc vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 m=2 mult=2 $ two units of about 0.8 pF, vbnc sees 0.35 Mohm

.ends cw_bias
