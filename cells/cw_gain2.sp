* cw_gain2: second gain stage, same topology as cw_gain1
.subckt cw_gain2 vdd vss inp inn outp outn vbn vbnc

* input pair
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 20 um2, 0.25 mV offset sigma referred to the gain1 input
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 20 um2, 0.25 mV offset sigma referred to the gain1 input

* loads
* Each 300 kohm load is drawn as six straight segments joined by metal, and every
* segment extracts as its own resistor with its own end effects, so the schematic
* lists the same six segments.
XR1 vdd loadn1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR2 loadn1 loadn2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR3 loadn2 loadn3 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR4 loadn3 loadn4 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR5 loadn4 loadn5 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR6 loadn5 outn vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR7 vdd loadp1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR8 loadp1 loadp2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR9 loadp2 loadp3 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR10 loadp3 loadp4 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR11 loadp4 loadp5 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7
XR12 loadp5 outp vss sky130_fd_pr__res_high_po w=0.35 l=50 $ one of six 50 um segments, 300 kohm for a gain near 7

* tail
XM3 tail vbnc sink vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ cascode, 2 um per uA
XM4 sink vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ two 1 uA unit sinks

.ends cw_gain2
