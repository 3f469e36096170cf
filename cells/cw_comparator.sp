* cw_comparator: continuous-time comparator with hysteresis and CMOS output
.subckt cw_comparator vdd vss inp inn dout vbn

* input pair
XM1 left inp common vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ standard Vt keeps the source low, input sits at vdd - 0.25 V
XM2 right inn common vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ standard Vt keeps the source low, input sits at vdd - 0.25 V
XM3 common vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.5 uA tail

* loads with positive feedback
* Ratios are built from equal units because the lvt PMOS threshold moves with width
* (one W=12 device carries about a third less than six W=2 units). Each group is one
* instance of the unit with m and the kit's mult, which is that many exact units.
XM4 left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ diode, two units
XM5 right right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2 $ diode, two units
XM6 right left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3 mult=3 $ cross, three units, 3 to 2 sets the hysteresis
XM7 left right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=3 mult=3 $ cross, three units, 3 to 2 sets the hysteresis

* gain stage
XM8 drive right vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8 mult=8 $ 8 units against 2, beats the sink from 40% of the tail
XM9 drive vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.5 uA sink

* output inverter
XM10 dout drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long enough to limit crossover current
XM11 dout drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ long enough to limit crossover current

.ends cw_comparator
