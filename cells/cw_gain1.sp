* cw_gain1: first gain stage, lvt pair with poly loads and cascoded tail
.subckt cw_gain1 vdd vss inp inn outp outn vbn vbnc

* input pair
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.5 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 60 um2 for 1 mV pair offset sigma
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1.5 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 60 um2 for 1 mV pair offset sigma

* loads
* Each 300 kohm load is drawn as six straight segments joined by metal, and every
* segment extracts as its own resistor with its own end effects, so the schematic
* lists the same six segments.
XR1 vdd loadn1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR2 loadn1 loadn2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR3 loadn2 loadn3 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR4 loadn3 loadn4 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR5 loadn4 loadn5 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR6 loadn5 outn vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR7 vdd loadp1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR8 loadp1 loadp2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR9 loadp2 loadp3 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR10 loadp3 loadp4 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR11 loadp4 loadp5 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5
XR12 loadp5 outp vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm with a 0.29 V drop at 1 uA for a gain near 7.5

* tail
XM3 tail vbnc sink vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ cascode, 2 um per uA, holds RSS near 0.4 Gohm at the lowest input level
XM4 sink vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit sink
XM5 sink vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 uA unit sink

.ends cw_gain1
