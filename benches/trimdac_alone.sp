coswake trimdac_alone: trim DAC alone, largest step across its major carries at the gate-bias resistors
.include $ROOT/cells/cw_bias.sp
.include $ROOT/cells/cw_detpair.sp

.param code = 0

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 1u
xbias vdd vss ibias vbn vbnc cw_bias

* trim pins at vdd or vss, trim5 is the MSB
vtrim0 trim0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

* DAC under test into the detector pair's two Rg, outa on rf_bias and outb on rep_gate
xdut vdd vss trim0 trim1 trim2 trim3 trim4 trim5 rf_bias rep_gate vbn cw_trimdac
xdet vdd vss rf_in rf_bias rep_gate det_sig det_rep vbn cw_detpair

* board network with the port terminated, no carrier, rf_in returned to rf_bias through the choke
.include $ROOT/benches/board.sp
rport port 0 50

* One operating point at each code on the two sides of every major carry, kept
* in the const plot at full precision. The mismatch sample holds across
* alterparam and reset.
.control
set num_threads=1
let differences = vector(11)
let index = 0
foreach code 0 1 2 3 4 7 8 15 16 31 32
  alterparam code = $code
  reset
  op
  let const.differences[const.index] = v(rf_bias) - v(rep_gate)
  let const.index = const.index + 1
end
setplot const
let carry_steps = vector(6)
let carry_steps[0] = abs(differences[1] - differences[0])
let carry_steps[1] = abs(differences[2] - differences[1])
let carry_steps[2] = abs(differences[4] - differences[3])
let carry_steps[3] = abs(differences[6] - differences[5])
let carry_steps[4] = abs(differences[8] - differences[7])
let carry_steps[5] = abs(differences[10] - differences[9])
let step_mv = vecmax(carry_steps)*1e3
print step_mv
.endc
.end
