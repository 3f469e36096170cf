* pair, extracted by Magic
.subckt pair vdd vss inp inn outp outn tail
X0 tail inp outn vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1.5
X1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=0.5 ps=3.0 w=10 l=1.5
X2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1.5
X3 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X4 vdd outn vss sky130_fd_pr__res_high_po_0p35 l=50
X5 outp vdd vss sky130_fd_pr__res_high_po_0p35 l=50
X6 outn vdd vss sky130_fd_pr__res_high_po_0p35 l=50
X7 outp outn sky130_fd_pr__cap_mim_m3_1 l=14.7 w=14.7
X8 outn outp sky130_fd_pr__cap_mim_m3_1 l=14.7 w=14.7
Cw0 inn inp 1.02851e-15
Cw1 tail vss 3.3e-15
.ends pair
