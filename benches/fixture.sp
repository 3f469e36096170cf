* coswake on its board: supply, bias current, trim pins, matching network, dout load
* Each bench adds its own drive at node port (a 50 ohm source) or terminates it.

.param code = 32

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
.include board.sp

* receiver
xrx vdd vss ibias rf_in rf_bias trim0 trim1 trim2 trim3 trim4 trim5 dout coswake

* dout load
xload dout vss vss vdd vdd dout_b sky130_fd_sc_hd__inv_1
