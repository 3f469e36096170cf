coswake noise: gain2 output noise referred to the detector output
.include $ROOT/cells/coswake.sp
.include $ROOT/benches/fixture.sp

* port terminated, no carrier
rport port 0 50

* The spectra go to files for coswake.post noise, which refers them to the
* detector output by the gain from vtest and integrates 1 kHz to 300 kHz.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(xrx.g2p, xrx.g2n) vtest dec 20 500 600k
setplot noise1
wrdata noise_out.txt onoise_spectrum
alterparam vtest_ac = 1
reset
ac dec 20 500 600k
let chain = v(xrx.g2p) - v(xrx.g2n)
let detector = v(xrx.det_sig) - v(xrx.det_rep)
wrdata noise_gain.txt chain detector
.endc
.end
