# coswake

coswake is an always-on 433.92 MHz OOK wake-up receiver for a battery-powered
sensor chip, built at transistor level on SKY130 (sky130_fd_pr devices,
res_high_po loads) and simulated in ngspice. It draws 12.9 uW at the typical
corner, including its 1 uA bias current (power bench of the CI run, extracted
core). It receives the 16-bit wake pattern from -36 to -10 dBm at every corner and
from -40 dBm at typical. The sign-off receives the pattern's first byte on the
transistors at every corner and sample, with the detector pair and the first gain
stage drawn in layout and simulated from their extracted netlists, and the whole
pattern on an envelope model whose parameters come from block runs at the same
corner. The datasheet is `doc/datasheet.rst`.

A source-follower detector turns the carrier's envelope into a baseband step, and
a matched replica detector gives the reference. Two resistor-loaded differential
stages and a continuous-time comparator with hysteresis turn the difference into
data. The detectors deliver half of the envelope, and all of their temperature and
supply drift, as common mode. The first gain stage therefore sits on a cascoded
NMOS tail whose output resistance stays above 340 Mohm over the detectors' whole
output range at every corner (`make gain1-tail`, nominal devices, schematic), so
that pair mismatch converts little of that common mode into a differential error.
A 6-bit current DAC trims the offset by steering current between the two
detectors' gate-bias resistors Rg, so the trim step drifts only with the resistor
and the follower, not with 1/gm of the gain stage. Both Rg hang from one on-chip
node, gate_supply, filtered from vdd with a 3 us time constant, so that a supply
step reaches both detector gates alike whatever the board hangs on rf_bias.

```
 50 ohm port   matching network (board)
 ---[Cb]--+--[Ls 270n]------ rf_in ---> signal detector --- det_sig --+
          |                                                          +--> gain1 --> gain2 --> comparator --> dout
        [Lc 680n]--vtest--+ rf_bias    replica detector --- det_rep --+
                          |     ^             ^ rep_gate
                          |     Rg            Rg
                          |     +- gate_supply -+--[Rf 58k]-- vdd, Cf 53 pF to vss
                          +------- trimdac ---+ <-- trim0..trim5
 ibias (1 uA from the board) --> bias --> vbn, vbnc to every block
```

## Results

Every row of the specification was run in one CI run (`.ci/run` in a fresh clone
at commit bb03906, `signoff run` on every configuration in `signoff/`). The
datasheet (`doc/datasheet.rst`) gives the minimum, typical and maximum of each row
over the corners and samples, and its plots. The run
column names the bench and its folder under `build/signoff/coswake/spec/`, and
the worst case is the corner and mismatch sample that set the figure. Every
bench simulates the extracted cw_detpair and cw_gain1 (C-only extraction, with
their own junction areas) and the schematics of the other five cells. Note that
signoff's table labels these rows "met on the schematic", because five of the
seven cells have no layout. Its notes list only those five as simulated from
SPICE, and each run's netlist holds the extracted core.

| row | limit | result | worst case | run | from |
|---|---|---|---|---|---|
| segment_typical | 0 bit errors at -40 and -10 dBm, tt | 0 and 0, reads 10110001 | | rx `tt_pin_dbm_-40`, `tt_pin_dbm_-10` | extracted core |
| segment_corners | 0 bit errors at -36 and -10 dBm | 0 in all 6 runs | | rx `{tt,slow_cold,fast_hot}_pin_dbm_{-36,-10}` | extracted core |
| segment_mismatch | 0 bit errors, 5 samples a corner | 0 in all 30 runs | | rx `*_sample_1` to `_5` | extracted core |
| cmrr_dc | at least 60 dB | 87.9 dB | fast_hot sample 21 | cmrr, 90 runs | extracted core |
| cmrr_1mhz | at least 40 dB | 64.9 dB | slow_cold sample 27 | cmrr, 90 runs | extracted core |
| offset_trimmed | within +-0.4 mV | +0.167 mV | slow_cold sample 8 | offset, 90 runs | extracted core |
| offset_held | within +-1.5 mV | +0.331 mV | slow_cold sample 16 | offset, 90 runs | extracted core |
| offset_untrimmed | reported | -4.66 to +0.55 mV | | offset, 90 runs | extracted core |
| trim_lsb | at most 0.6 mV | 0.454 mV | slow_cold sample 15 | offset, 90 runs | extracted core |
| noise | at most 60 uV rms | 53.6 uV rms | fast_hot | noise `fast_hot` | extracted core |
| power | at most 40 uW, tt | 12.9 uW | | power `tt` | extracted core |
| supply_edges (own row) | 0 dout edges | 0 at every corner | | supply, 3 runs | extracted core |
| model_agreement | at most 1.5 dB | 0.54 dB | fast_hot, -10 dBm | model, 3 runs | model against extracted core |
| pattern_model | 0 bit errors, -36 to -10 dBm | 0 at every corner | | model, 3 runs | model |
| pattern_model_typical | 0 bit errors, -40 to -10 dBm, tt | 0 | | model `tt` | model |
| segment_minus43 (stretch) | 0 bit errors at -43 dBm, tt | 0 | | rx `tt_pin_dbm_-43` | extracted core |
| ber_model (stretch) | at most 1e-3 at -40 dBm | no error in 10,000 bits at any corner, 3e-4 (95% bound) | | model, 3 runs | model |

Every row of `signoff/coswake.toml` is met. The run still ends in SIGNOFF OPEN,
because the wake-pattern correlator and its logic are not built and stand in
`signoff/pending`. The two drawn cells end in SIGNOFF PASS in their own
configurations (`signoff/cw_detpair.toml`, `signoff/cw_gain1.toml`). All three
planted faults are caught (see Planted faults).

With nominal devices at the typical corner the receiver reads as follows (same CI
run unless the run column says otherwise, extracted core).

| figure | value | run |
|---|---|---|
| detector difference, largest change with the carrier ripple, at -43, -40, -36 and -10 dBm | 6.2, 10.3, 20.9 and 561 mV | rx |
| signal gate peak (`gate_peak_v`) at -40 and -10 dBm | 1.81 and 2.66 V | rx |
| trim code, decision point before and after trim | 38, -2.000 and -0.030 mV | `signoff sim signoff/coswake.toml offset --corner tt --samples 0` |
| trim step, mean and largest carry at 27 C and 1.8 V | 0.329 and 0.337 mV | same |
| trim range | 20.7 mV | same |
| offset with code 38 held, 1.62 to 1.98 V, -20 to 85 C | -0.084 to +0.066 mV | same |
| CMRR with nominal devices, DC and 1 MHz | 145.6 and 89.7 dB | `signoff sim signoff/coswake.toml cmrr --corner tt --samples 0` |
| gain1 differential gain at DC, tt, slow_cold, fast_hot | 7.42, 8.69, 6.04 | `signoff/cw_gain1.toml`, gain1_alone |
| gain1 tail resistance over the common-mode range, tt | 649 to 826 Mohm | `make gain1-tail` (schematic) |
| noise at the detector output, 1 kHz to 300 kHz | 44.2 uV rms | noise `tt` |
| supply power, with the 1 uA bias | 12.9 uW | power `tt` |
| largest det_sig minus det_rep change for a -10 mV supply step | +0.47 mV, no dout edge | supply `tt` |

With matched devices the nominal CMRR at DC is only the solver's residue. At
1 MHz the extracted layout's own asymmetry (det_sig and det_rep see slightly
different wiring) sets about 90 dB. The CMRR figures that matter are the mismatch
samples above.

![The 8-bit segment received at -40 dBm](doc/rx_segment.png)

The plot is the rx run `tt_pin_dbm_-40` of the CI run (extracted core), drawn by
`coswake.plots`. The upper trace is the detector difference averaged over 20 ns,
which hides most of the carrier ripple at the detector outputs.

### Supply steps

The board's 10 pF block capacitor and 0.3 pF pad reach the signal gate at
baseband through the inductors, and nothing on the board reaches rep_gate. With
each Rg fed straight from vdd, the two gates settled with about 450 and 150 ns, so
a -10 mV supply step with a 10 ns edge moved det_sig minus det_rep by +3.27 mV and
gave a false wake-up at tt, code 38 (supply bench on the first-cut schematic).
Now both Rg are fed from gate_supply, which follows vdd through Rf (two 29 kohm
segments) and Cf (53 pF of MOS capacitance), a 3.1 us pole much slower than either
gate. The supply bench (the step down and back up, then 10 mV peak-to-peak ripple
at 10 kHz, 100 kHz and 1 MHz, no carrier, at the trimmed code) reads in the CI run:

| corner | step | 10 kHz | 100 kHz | 1 MHz | dout edges |
|---|---|---|---|---|---|
| tt | +0.472 mV | +0.082 mV | +0.293 mV | -0.116 mV | 0 |
| slow_cold | +0.459 mV | +0.088 mV | +0.287 mV | -0.103 mV | 0 |
| fast_hot | +0.485 mV | +0.075 mV | +0.296 mV | -0.131 mV | 0 |

The DAC's whole 0.41 uA flows through Rf, so both gates sit about 24 mV lower and
the detector level about 21 mV lower than without the filter. With a steady
-36 dBm carrier the same step at tt left dout high, with no edge, and moved the
difference by +0.44 and -0.36 mV (`make supply-carrier`, schematic of the design
with the 75 pF filter of the first fix, run once outside CI).

### Crossings

Each block's shortest bench was run once at five crossings of the ranges (slow
and cold, fast and hot at 1.62 V, each process against the opposite passives, and
slow and hot at 1.98 V), extracted core, nominal devices (`make crossings`). Every
block works and every figure is inside its limit. The worst noise over the
crossings is 53.5 uV rms at ss, 85 C and 1.98 V, close to the 53.6 uV rms of the
fast_hot sign-off corner and the 53.7 uV rms that a review run found there on the
first-cut schematic. The table is in `doc/crossings.rst`.

## Layout

![The drawn core: cw_detpair and cw_gain1](doc/layout.png)

`layout/core.py` draws both cells with gdstk into `build/gds/` (`make gds`), and
`make layout-plot` draws the picture above from the GDS. The GDS is never
committed. The figures in the table are from the two cell configurations of the
CI run, extracted layout.

| cell | size | DRC (Magic full rules, KLayout deck) | LVS | extracted wiring | row on the cell alone |
|---|---|---|---|---|---|
| cw_detpair | 12,730 um2 | 0 and 0 | match | 823 fF | detector step at a 30 mV gate amplitude, at least 2 mV: 3.24 mV at fast_hot, the lowest corner |
| cw_gain1 | 3,094 um2 | 0 and 0 | match | 49.7 fF | DC gain at least 5: 6.04 at fast_hot, the lowest corner |

The detector followers (two w = 30 um fingers each) and their sinks are laid out
as ABBA arrays with a dummy at each end, the two Rg are interdigitated with end
dummies, and the two 0.45 pF output MIM capacitors sit side by side. The 5.3 pF
decoupling of rf_bias and rep_gate is two equal MIM capacitors stacked over the
supply filter's MOS capacitor. gain1's input pair is a cross-coupled
common-centroid quad with dummies, its two folded loads are interdigitated, and a
short strap joins the pair's common source to the cascode drain. The tail node
carries 14.7 fF of wiring in the CI run's extracted netlist, and the gain1_alone
bench of the same run reads 0.30 pF in all on it at
tt (0.26 pF at slow_cold, 0.31 pF at fast_hot), far below the 0.85 pF that
cmrr_1mhz allows. Both cells have a p-tap ring on vss and every port labelled on
metal, and gain1's inputs sit at the heights of the detector outputs so that the
two cells abut.

## Simulation cost

The run time of an rx transient is set by the number of MOSFET instances. The
first cut had 285 (211 in the DAC). Each DAC bit is now one instance of each unit
device with m = mult = 2^k, the 48-device reference stack became a 4-unit copy into
a 37 to 3 PMOS mirror, and groups of equal units were merged, which leaves 79 on
the schematic. The carry steps at tt moved by at most 0.0012 mV from the first
cut's (offset bench, extracted core). The drawn core adds its fingers and dummies,
so the simulated receiver holds 106.

| figure | value |
|---|---|
| one rx run alone, tt, -40 dBm, trim and transient | 137 s wall and CPU, trim 4.0 s, transient 130.1 s (`farm-bench -n 1 -- signoff sim signoff/coswake.toml rx --corner tt --samples 0 --at pin_dbm=-40`) |
| one model run alone, tt | 82 s wall, 83 s CPU (`farm-bench -n 1 -- signoff sim signoff/coswake.toml model --corner tt --samples 0`) |
| whole `.ci/run` on 8 cores | 20.5 minutes wall, 146 CPU-minutes at commit bb03906 (`/usr/bin/time` around `.ci/run` in a fresh clone with an empty HOME) |

The rx transient has no maximum step and runs at reltol 1e-4. Over the first 9 us
at tt and -40 dBm (`make rx-step-check`) it reads the largest detector change 2.0%
above a run with a maximum step of 1/40 of a carrier period and the mean step of
the first bit 2.6% above it, with the dout edges within 3 ns. A run at 1/80 period,
which is within 0.3% of 1/160, reads the mean 3.6% below the deck. A tighter
reltol of 6e-5 brings that to 2.6% but makes one rx run 172 s, over the 150 s that
the CI budget allows, so the deck stays at 1e-4.

## Pins, board network and stress

The pins, the board network that every figure assumes, the default conditions and
the gate stress at -10 dBm are in the datasheet, `doc/datasheet.rst`.

No block has a feedback loop that needs a stability run. The gain stages are open
loop with resistor loads, and the comparator's positive feedback is its
hysteresis. Every bias is mirrored from the board's 1 uA, and the supply filter is
a passive RC, so no block is self-biased and there is no start-up state to show.

## Envelope model

The model (`coswake/model.py`) carries the 16-bit pattern at every level and the
error rate, which a transistor run in CI can't. The carrier amplitude at the gate
comes from the board's AC gain, the detector's step from five burst runs of the
detector pair, gain1 and gain2 from their DC transfer curves and poles in the
receiver, the comparator from its two trips, and the noise from `.noise` referred
to the detector output. The sign-off bench `model` (`coswake/model_bench.py`)
makes all of those block runs at its corner, writes them to
`model_parameters.json` and runs the model from that file. It also sends the
receiver itself four short bursts and compares the detector steps.

| corner | agreement, worst of -40, -30, -20, -10 dBm | pattern errors, -40 to -10 dBm | errors at -40 dBm | bench time |
|---|---|---|---|---|
| tt | -0.39 dB at -10 dBm | 0 | 0 in 10,000 bits | 83 s |
| slow_cold | -0.32 dB at -10 dBm | 0 | 0 in 10,000 bits | 83 s |
| fast_hot | -0.54 dB at -10 dBm | 0 | 0 in 10,000 bits | 84 s |

These are the runs of `make model` (extracted core, nominal devices). On the
transistors the whole pattern is read without error at tt and -40 dBm and at
slow_cold and -36 dBm (`make pattern`, 278 and 263 s of transient). The model's
error rate drops from every one lost to no error in 40,000 bits within 1 dB,
between -45 and -44 dBm at tt (`make ber`). The datasheet has the parameters at
each corner, the agreement at every level and the plots.

## Planted faults

| fault | slip | caught by |
|---|---|---|
| `tests/faults/gain2_drain_gate_swapped.patch` | gain2's XM2 with its drain and gate nets swapped, so it draws current from g1n and starves gain1's device on that side | cmrr_dc, every corner and sample (checked by hand on a patched copy, schematic: 0.05 to 10.2 dB against at least 84 dB clean) |
| `tests/faults/gain1_crossed_drains.patch` | two entries of gain1's strip net list swapped in `layout/core.py`, so two of the pair's fingers drain into the wrong output | lvs of cw_gain1 |
| `tests/faults/gain2_loads_short.patch` | gain2's loads written at l=15 instead of l=300, so its gain falls to about 0.4 and the comparator's hysteresis reaches the detector output 18 times wider | pattern_model at every corner (112 errors at each on a patched copy: dout stays high after the first one) |

A netlist fault in cw_bias's cascode string was tried first. No slip there failed a
cmrr row, because the input pair's own drain-conductance mismatch limits the DC
figure too (the string's top segment landing on vbn took RSS from 359 to 14 Mohm
and left 74 dB in the worst of 5 samples at slow_cold, cmrr bench on a patched
copy of the schematic).

## Using it

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS`
  is signed off. `SIGNOFF OPEN` means that everything that failed stands in
  `signoff/pending` with its reason.
- ngspice 45 with its shared library (libngspice), Magic, netgen and KLayout, and
  the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).
- Python 3.11 with numpy. `make` installs the `coswake` package, pytest,
  matplotlib and gdstk.

Two commands do all of the set-up on a fresh machine:

```
make rx      # the receiver at typical from -40 dBm, printing the segment it received
make check   # the tests, the GDS and the whole sign-off run on every configuration in signoff/
```

`.ci/run` calls `make check`. Other targets:

| target | what it does |
|---|---|
| `make gds` | draws the core into `build/gds/` |
| `make layout-plot` | draws `doc/layout.png` from the GDS |
| `make rx-step-check` | repeats the comparison of the rx transient's step control with maximum steps of 1/40 and 1/80 of a carrier period |
| `make supply-carrier` | the supply step with a steady -36 dBm carrier at tt |
| `make gain1-tail` | gain1's tail resistance and pair gm over the common-mode range, schematic (`design/coswake.toml`) |
| `make crossings` | each block's shortest bench at the crossing corners of `crossings/coswake.toml` |
| `make tables`, `make sizing` | rebuild the gm/ID tables from the kit, print every device's sizing |
| `make plots` | draws `doc/rx_segment.png` from the trace of an rx run (`make plots RX_RUN=folder` takes another run's) |
| `make model` | the model bench at the three corners, with its block runs and figures |
| `make model-plots` | the step against input power and the parameter table of the datasheet, from the runs of `make model` |
| `make ber` | the error rate on the model from -46 to -36 dBm at every corner, 40,000 bits a level |
| `make pattern`, `make pattern-plot` | the 16-bit pattern on the extracted core at tt and -40 dBm and at slow_cold and -36 dBm (about 5 minutes each), and its plot |
| `make datasheet` | the characteristics table and the sign-off plots of the datasheet from a sign-off run (`SIGNOFF_RUN=folder`) |
| `make supply-current` | the power bench at -20, 27 and 85 C at every corner, and its plot |

## What is where

| folder | contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, and `coswake.sp`, the top level with estimated wire loads. `cw_trimdac.sp` is written by `gen_trimdac.py`. |
| `layout/` | `core.py`, which draws cw_detpair and cw_gain1, and `plot.py`, which draws the picture |
| `benches/` | plain ngspice testbenches: `rx`, `offset`, `cmrr`, `noise`, `power`, `supply`, the model's `model` and `model_detector`, the two cell benches, `gain1_tail`, and the board network and fixture they share |
| `coswake/` | the Python package: gm/ID tables and sizing, the measurements, the trim search, the drivers of the rx, offset and supply benches, the envelope model and its bench, and the datasheet's tables and plots |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/`, `design/` | configurations outside the sign-off: the crossing corners, and the schematic-only tail target |
| `tests/` | pytest cases of the package, the planted faults in `tests/faults/`, inputs in `tests/cases/` |
| `doc/` | the datasheet, the design review table, the design failures, the crossings table and the plots |

## How the benches work

The rx, offset and supply benches run the trim search of the specification at
27 C and 1.8 V: vtest, in series with the matching network's choke, moves the
signal gate, the decision point is read from both trips of dout relative to the
no-signal difference at the same code, and a
successive approximation with a final check of the neighbouring code picks the
code nearest +2.0 mV. The rx bench then runs the 8-bit segment 10110001 (the
first byte of the wake pattern 0xB1E4) at 250 kb/s at the corner's own supply and
temperature with the code held, reads each bit at 0.75 of its period, and counts
every extra edge of dout as an error. These benches load the deck once into
ngspice's shared library, so the mismatch sample holds across the search and the
transient.

Each decision point first sweeps vtest from -25 to +25 mV in 1 mV steps, which
gives the no-signal difference and brackets the rising trip. Two sweeps at 50 uV,
on the grid of a full sweep, then run up and down through a window 3 mV beyond the
bracket, each starting outside the hysteresis band. Should a window fail its
checks, the code is measured again with the full 1001-point sweeps both ways. A
new code at the same supply and temperature is set on the trim sources without a
reset, which reads the netlist again. Against the full sweeps both ways, the
offset bench's figures at the three corners agree within 0.00002 mV, and one
offset run at tt takes 13.9 s instead of 38.1 s (farm-bench).

The cmrr bench places the cells one by one as the top level does and gives the
detector pair its own supply source, vdet. The common mode is driven from vdet, so
it reaches both gates through the supply filter and the two Rg, and vdet's DC value
sets five common-mode points from 50 mV below the detectors' no-signal level to
300 mV above it. The differential drive is vtest at the board's choke. The deck
reads only the nets det_sig, det_rep, g1p and g1n, and the two drives are solved
for gain1's own differential gain and common-mode-to-differential gain at 1 Hz and
1 MHz. No bench that judges a row reads a device of a drawn cell, because
extraction renumbers the devices.

The trim step is read from the no-signal difference of the detector outputs at
each code. The chain after the detectors does not depend on the code, so this is
the change of the decision point. The offset rows are the decision point minus its
nominal +2.0 mV.
