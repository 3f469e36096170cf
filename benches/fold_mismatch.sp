coswake fold_mismatch: gain1's pair side as four extracted fingers and as one folded instance

* Both copies see the same bias, so over the samples the two currents differ only in
* how their mismatch is drawn: four fingers with a draw each, or one folded instance
* with m = mult = 4, whose one draw the kit scales by 1/sqrt(l w mult).
vdd vdd 0 {vdd}
vgate gate 0 0.376
vunfolded drain_unfolded 0 0.5
vfolded drain_folded 0 0.5

* fingers as Magic writes them for one side of cw_gain1's pair
x1 drain_unfolded gate 0 0 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5
x2 0 gate drain_unfolded 0 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5
x3 drain_unfolded gate 0 0 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5
x4 0 gate drain_unfolded 0 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5

* the same side folded
x5 drain_folded gate 0 0 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5 m=4 mult=4

.control
set num_threads=1
op
let unfolded_na = -i(vunfolded)*1e9
let folded_na = -i(vfolded)*1e9
print unfolded_na folded_na
.endc
.end
