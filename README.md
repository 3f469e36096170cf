# coswake

coswake is an always-on 433.92 MHz OOK wake-up receiver for a battery-powered
sensor chip, built at transistor level on SKY130 (sky130_fd_pr devices,
res_high_po loads) and simulated in ngspice. It draws 12.0 uW at the typical
corner, including its 1 uA bias current (power bench, schematic). A 16-bit wake pattern is planned from
-36 to -10 dBm at every corner and from -40 dBm at typical. The first 8 bits of the
pattern are received on transistors now.

A source-follower detector turns the carrier's envelope into a baseband step, and
a matched replica detector gives the reference. Two resistor-loaded differential
stages and a continuous-time comparator with hysteresis turn the difference into
data. The detectors deliver half of the envelope, and all of their temperature and
supply drift, as common mode. The first gain stage therefore sits on a cascoded
NMOS tail whose output resistance stays above 0.37 Gohm over the detectors' whole
output range at every corner and sample (cmrr bench, 90 samples, schematic), so that pair mismatch converts little of that common mode into a
differential error. A 6-bit current DAC trims the offset by steering current
between the two detectors' gate-bias resistors, so the trim step drifts only with
the resistor and the follower, not with 1/gm of the gain stage.

```
 50 ohm port   matching network (board)
 ---[Cb]--+--[Ls 270n]------ rf_in ---> signal detector --- det_sig --+
          |                                                          +--> gain1 --> gain2 --> comparator --> dout
        [Lc 680n]--vtest--+ rf_bias    replica detector --- det_rep --+
                          |     ^             ^ rep_gate
                          |  Rg to vdd        |  Rg to vdd
                          +------- trimdac ---+ <-- trim0..trim5
 ibias (1 uA from the board) --> bias --> vbn, vbnc to every block
```

## Results

Every figure below comes from the transistor schematic, with the kit's corners
and fixed-seed mismatch samples. No block is drawn yet, so no figure is from an
extracted layout, and no envelope model exists yet.

Every row of the specification that has a bench was run in one `signoff run
signoff/coswake.toml` (52 minutes on 8 cores). The run column names the bench and
its folder under `build/signoff/coswake/spec/`, and the worst case is the corner
and mismatch sample that set the figure.

| row | limit | result | worst case | run | from |
|---|---|---|---|---|---|
| segment_typical | 0 bit errors at -40 and -10 dBm, tt | 0 and 0, reads 10110001 | | rx `tt_pin_dbm_-40`, `tt_pin_dbm_-10` | schematic, the row asks for the extracted core |
| segment_corners | 0 bit errors at -36 and -10 dBm | 0 in all 6 runs | | rx `{tt,slow_cold,fast_hot}_pin_dbm_{-36,-10}` | schematic |
| segment_mismatch | 0 bit errors, 5 samples a corner | 0 in all 30 runs | | rx `*_sample_1` to `_5` | schematic |
| cmrr_dc | at least 60 dB | 86.9 dB | slow_cold sample 14 | cmrr, 90 runs | schematic, the row asks for the extracted core |
| cmrr_1mhz | at least 40 dB | 72.0 dB | slow_cold sample 14 | cmrr, 90 runs | schematic, the row asks for the extracted core |
| offset_trimmed | within +-0.4 mV | +0.169 mV | slow_cold sample 25 | offset, 90 runs | schematic |
| offset_held | within +-1.5 mV | +0.268 mV | fast_hot sample 3 | offset, 90 runs | schematic |
| offset_untrimmed | reported | -5.37 to -0.32 mV | | offset, 90 runs | schematic |
| trim_lsb | at most 0.6 mV | 0.470 mV | slow_cold sample 20 | offset, 90 runs | schematic |
| noise | at most 60 uV rms | 53.4 uV rms | fast_hot | noise `fast_hot` | schematic |
| power | at most 40 uW, tt | 12.0 uW | | power `tt` | schematic |
| model_agreement | at most 1.5 dB | not measured | | | no envelope model yet |
| pattern_model | 0 bit errors | not measured | | | no envelope model yet |
| pattern_model_typical | 0 bit errors | not measured | | | no envelope model yet |
| segment_minus43 (stretch) | 0 bit errors at -43 dBm, tt | 0 | | rx `tt_pin_dbm_-43` | schematic |
| ber_model (stretch) | at most 1e-3 at -40 dBm | not measured | | | no envelope model yet |

The run ends in SIGNOFF OPEN. The three model rows fail because the envelope model
does not exist yet, and they stand in `signoff/pending` with the other parts of the
specification still to be built (the drawn core, its extracted resimulation and
the planted faults).

With nominal devices at the typical corner the receiver reads as follows.

| figure | value | run |
|---|---|---|
| bit errors at -40 and -10 dBm | 0 and 0 | rx `tt_pin_dbm_-40`, `tt_pin_dbm_-10` of the sign-off run |
| detector difference, largest change with the carrier ripple, at -43, -40, -36 and -10 dBm | 6.1, 10.2, 20.4 and 534 mV | rx, same run |
| detector difference at -40 dBm, mean over the carrier | 5.9 mV | `make rx`, plotted below |
| signal gate peak (`gate_peak_v`) at -40 and -10 dBm | 1.83 and 2.64 V | rx, same run |
| decision point before trim, at code 32 | 0.00 mV, an offset of -2.00 mV | `signoff sim signoff/coswake.toml offset --corner tt --samples 0` |
| decision point after trim, at code 38 | +1.993 mV, an offset of -0.007 mV | same |
| offset with code 38 held, 1.62 to 1.98 V, -20 to 85 C | -0.039 to +0.067 mV | same |
| trim step, mean and largest carry at 27 C and 1.8 V | 0.330 and 0.338 mV | same |
| trim range | 20.8 mV | same |
| CMRR, worst of 30 samples, DC and 1 MHz | 88.3 and 73.3 dB | cmrr `tt_sample_*` of the sign-off run |
| gain1 differential gain, DC and 1 MHz | 7.3 and 7.05 | `signoff sim signoff/coswake.toml cmrr --corner tt --samples 0` |
| gain1 tail resistance RSS over the common-mode range | 670 to 836 Mohm | same |
| noise at the detector output, 1 kHz to 300 kHz | 44.5 uV rms | noise `tt` of the sign-off run |
| supply power, with the 1 uA bias | 12.0 uW | power `tt` of the sign-off run |

With matched devices the first stage has no common-mode to differential path, and
the bench reads 240 dB, which is only the solver's residue. The CMRR figures that
matter are the mismatch samples above.

![The 8-bit segment received at -40 dBm](doc/rx_segment.png)

The plot is the rx bench at tt and -40 dBm on the schematic (`make rx`, drawn by
`make plots`). The upper trace is the detector difference averaged over 20 ns,
which hides most of the carrier ripple at the detector outputs.

One rx run takes 5.1 minutes alone (`make rx`, with the install) and 5.4 to 8.3
minutes when eight run side by side (22 to 26 s of trim search, then 300 to 470 s
of transient with 166k to 207k points). The whole sign-off run takes 52 minutes on
8 cores, and the rx bench's 40 runs take most of it.

The trim step is read from the no-signal difference of the detector outputs at
each code. The chain after the detectors does not depend on the code, so this is
the change of the decision point. The offset rows are the decision point minus its
nominal +2.0 mV.

## Pins

| pin | kind | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | analog input | 1 uA drawn from vdd by the board. The pin sits at 1.02 V. |
| rf_in | RF input | signal detector gate. The benches add the 0.3 pF pad. |
| rf_bias | analog output | DC return for the matching network at vdd - 6.0 mV, decoupled on chip by about 5.3 pF of MOS capacitors (the sizing in cw_detpair) |
| trim0 to trim5 | digital input | static trim code, trim5 is the MSB. A higher code raises the decision point, and code 32 gives no correction. |
| dout | digital output | received data, high while the carrier is on |

The pin voltages are the operating point of the power bench at tt with code 32
(schematic, `build/signoff/coswake/spec/power/tt/run.sp` with an `op` in place of
its transient).

At -10 dBm the detector gate peaks at 2.64 V at tt (0.84 V above vdd) and at 2.86 V
at fast_hot (0.88 V above its 1.98 V supply), beyond the rating of the 1.8 V
devices (`gate_peak_v` of the rx runs at -10 dBm in the sign-off run, schematic).
No row of the specification covers this yet.

No block has a feedback loop that needs a stability run. The gain stages are open
loop with resistor loads, and the comparator's positive feedback is its
hysteresis. Every bias is mirrored from the board's 1 uA, so no block is
self-biased and there is no start-up state to show.

## Using it

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS`
  is signed off. `SIGNOFF OPEN` means that everything that failed stands in
  `signoff/pending` with its reason.
- ngspice 45 with its shared library (libngspice), and the sky130A kit under
  `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11 with numpy. `make` installs the `coswake` package, pytest and
  matplotlib.

Two commands do all of the set-up on a fresh machine:

```
make rx      # the receiver at typical from -40 dBm, printing the segment it received
make check   # the tests and the whole sign-off run
```

`.ci/run` calls `make check`. Other targets: `make tables` rebuilds the gm/ID
tables from the kit, `make sizing` prints every device's current, gm/ID, W and L
with the budget it serves, `make rx-step-check` repeats the comparison of the
rx transient's step control with a maximum step of 1/40 of a carrier period, and
`make plots` draws `doc/rx_segment.png` from the trace of an rx run (by default the
one of `make rx`; `make plots RX_RUN=folder` takes another run's folder).

## What is where

| folder | contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, and `coswake.sp`, the top level with estimated wire loads. `cw_trimdac.sp` is written by `gen_trimdac.py`. |
| `benches/` | plain ngspice testbenches: `rx`, `offset`, `cmrr`, `noise`, `power`, and the board fixture they share |
| `coswake/` | the Python package: gm/ID tables and sizing, the measurements, the trim search, and the drivers of the rx and offset benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases of the package, with inputs in `tests/cases/` |
| `doc/` | the design review table, the design failures met so far and the plot of the received segment |

## How the benches work

The rx and offset benches run the trim search of the specification at 27 C and
1.8 V: vtest, in series with the matching network's choke, sweeps the signal gate
from -25 mV to +25 mV and back, the decision point is read from both trips of dout
relative to the no-signal difference at the same code, and a successive
approximation with a final check of the neighbouring code picks the code nearest
+2.0 mV. The rx bench then runs the 8-bit segment 10110001 (the first byte of the
wake pattern 0xB1E4) at 250 kb/s at the corner's own supply and temperature with
the code held, reads each bit at 0.75 of its period, and counts every extra edge
of dout as an error. Both benches load the deck once into ngspice's shared
library, so the mismatch sample holds across the search and the transient.

The rx transient has no maximum step. Its reltol of 1e-4 was chosen against a run
with a maximum step of 1/40 of a carrier period over the first 9 us at tt and
-40 dBm (`make rx-step-check`, schematic). With the present design the deck reads a
largest detector change of 10.18 mV against 9.98 mV in the fixed-step run (2% high,
a peak of the carrier ripple), and places the two dout edges within 3 ns of the
fixed-step run's (1.2394 and 5.3682 us against 1.2415 and 5.3655 us). It takes 70 s
for 42k points, where the fixed-step run takes 160 s for 156k points.
