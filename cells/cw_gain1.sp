* cw_gain1: first gain stage, lvt pair with poly loads and cascoded tail
.subckt cw_gain1 vdd vss inp inn outp outn vbn vbnc

* input pair
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.5 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 60 um2 for 1 mV pair offset sigma
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.5 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 60 um2 for 1 mV pair offset sigma

* loads
XR1 vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm, 0.29 V drop at 1 uA for a gain near 7.5
XR2 vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm, 0.29 V drop at 1 uA for a gain near 7.5

* tail
XM3 tail vbnc sink vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ cascode, 2 um per uA, holds RSS near 0.4 Gohm at the lowest input level
XM4 sink vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit sink
XM5 sink vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit sink

.ends cw_gain1
