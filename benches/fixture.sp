* coswake on its board: supply, bias current, trim pins, matching network, dout load
* Each bench adds its own drive at node port (a 50 ohm source) or terminates it.

.param f_carrier = 433.92e6
.param code = 32
.param vtest = 0
.param vtest_ac = 0

* matching network, inductors with a Q of 10 at the carrier
* A series inductor resonates the rf_in node (pad, detector gate, wiring) for about
* 22 dB of passive gain. The choke returns the gate to rf_bias and carries vtest.
.param l_series = 270n
.param l_choke = 680n
.param c_block = 10p
.param c_pad = 0.3p
.param q_inductor = 10

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 1u

* static trim code, trim5 is the MSB
vtrim0 trim0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

* matching network
cblock port match {c_block}
lseries match series_r {l_series}
rseries series_r rf_in {2*3.14159265*f_carrier*l_series/q_inductor}
lchoke match choke_r {l_choke}
rchoke choke_r choke_v {2*3.14159265*f_carrier*l_choke/q_inductor}
vtest choke_v rf_bias dc {vtest} ac {vtest_ac}
cpad rf_in vss {c_pad}

* receiver
xrx vdd vss ibias rf_in rf_bias trim0 trim1 trim2 trim3 trim4 trim5 dout coswake

* dout load
xload dout vss vss vdd vdd dout_b sky130_fd_sc_hd__inv_1
