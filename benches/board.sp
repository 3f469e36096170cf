* coswake board: matching network from the 50 ohm port (node port) to rf_in and rf_bias

.param f_carrier = 433.92e6
.param vtest = 0
.param vtest_ac = 0

* inductors with a Q of 10 at the carrier
* A series inductor resonates the rf_in node (pad, detector gate, wiring) for about
* 22 dB of passive gain. The choke returns the gate to rf_bias and carries vtest.
.param l_series = 270n
.param l_choke = 680n
.param c_block = 10p
.param c_pad = 0.3p
.param q_inductor = 10

cblock port match {c_block}
lseries match series_r {l_series}
rseries series_r rf_in {2*3.14159265*f_carrier*l_series/q_inductor}
lchoke match choke_r {l_choke}
rchoke choke_r choke_v {2*3.14159265*f_carrier*l_choke/q_inductor}
vtest choke_v rf_bias dc {vtest} ac {vtest_ac}
cpad rf_in vss {c_pad}
