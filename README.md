# coswake

coswake is an always-on 433.92 MHz OOK wake-up receiver for a battery-powered
sensor chip, built at transistor level on SKY130 (sky130_fd_pr devices,
res_high_po loads) and simulated in ngspice. It draws 13.7 uW at the typical
corner, including its 1 uA bias current (power bench of the CI run, extracted
layout). It receives the 16-bit wake pattern from -36 to -10 dBm at every corner and
from -40 dBm at typical. The sign-off receives the pattern's first byte on the
transistors at every corner and sample, with all six cells drawn in layout and
simulated from their folded extractions, and the whole
pattern on an envelope model whose parameters come from block runs at the same
corner. A wake-pattern correlator in synthesizable SystemVerilog samples dout with
the host's 2 MHz clock and raises wake on the pattern. It is routed by the kit's
stock OpenROAD flow (131 cells, 2,903 um2, 2.41 uW estimated at tt, flow bench of
the CI run, routed netlist), proved
against din streams from the model at every corner, and co-simulated on the
transistors' dout in every run with nominal devices, where it wakes exactly once
after the last bit. The datasheet is `doc/datasheet.rst`.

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
          |                                                          +--> gain1 --> gain2 --> comparator --> dout --> correlator --> wake
        [Lc 680n]--vtest--+ rf_bias    replica detector --- det_rep --+
                          |     ^             ^ rep_gate
                          |     Rg            Rg
                          |     +- gate_supply -+--[Rf 58k]-- vdd, Cf 53 pF to vss
                          +------- trimdac ---+ <-- trim0..trim5
 ibias (1 uA from the board) --> bias --> vbn, vbnc to every block
 clk (2 MHz from the host), rst_n, clear, pattern[15:0], max_errors[1:0] --> correlator
```

## Results

Every row of the specification was run in one CI run (`.ci/run` in a fresh clone
at commit 63440f5, `signoff run` on every configuration in `signoff/`). The
datasheet (`doc/datasheet.rst`) gives the minimum, typical and maximum of each row
over the corners and samples, and its plots. The run
column names the bench and its folder under `build/signoff/coswake/spec/`, and
the worst case is the corner and mismatch sample that set the figure. Every
bench simulates all six cells from their folded extractions (C-only, with their
own junction areas), the nets between them with the estimated wire loads of
`cells/coswake.sp`, and the kit's inverter on dout from its netlist. Note that
signoff's table labels most rows "met on the schematic", because that inverter
has no layout. Its notes list only the inverter as simulated from SPICE, and the
cmrr rows, whose deck has no inverter, read "met".

| row | limit | result | worst case | run | from |
|---|---|---|---|---|---|
| segment_typical | 0 bit errors at -40 and -10 dBm, tt | 0 and 0, reads 10110001 (the whole pattern too) | | rx `tt_pin_dbm_-40`, `tt_pin_dbm_-10` | extracted layout |
| segment_corners | 0 bit errors at -36 and -10 dBm | 0 in all 6 runs | | rx `{tt,slow_cold,fast_hot}_pin_dbm_{-36,-10}` | extracted layout |
| segment_mismatch | 0 bit errors, 5 samples a corner | 0 in all 30 runs | | rx `*_sample_1` to `_5` | extracted layout |
| cmrr_dc | at least 60 dB | 84.4 dB | fast_hot sample 26 | cmrr, 90 runs | extracted layout |
| cmrr_1mhz | at least 40 dB | 61.1 dB | slow_cold sample 26 | cmrr, 90 runs | extracted layout |
| offset_trimmed | within +-0.4 mV | +0.191 mV | tt sample 14 | offset, 90 runs | extracted layout |
| offset_held | within +-1.5 mV | +0.331 mV | slow_cold sample 6 | offset, 90 runs | extracted layout |
| offset_untrimmed | reported | -5.44 to +1.21 mV | | offset, 90 runs | extracted layout |
| trim_lsb | at most 0.6 mV | 0.453 mV | slow_cold sample 14 | offset, 90 runs | extracted layout |
| noise | at most 60 uV rms | 53.6 uV rms | fast_hot | noise `fast_hot` | extracted layout |
| power | at most 40 uW, tt | 13.7 uW | | power `tt` | extracted layout |
| supply_edges (own row) | 0 dout edges | 0 at every corner | | supply, 3 runs | extracted layout |
| model_agreement | at most 1.5 dB | 0.52 dB | fast_hot, -10 dBm | model, 3 runs | model against extracted layout |
| pattern_model | 0 bit errors, -36 to -10 dBm | 0 at every corner | | model, 3 runs | model |
| pattern_model_typical | 0 bit errors, -40 to -10 dBm, tt | 0 | | model `tt` | model |
| segment_minus43 (stretch) | 0 bit errors at -43 dBm, tt | 0 | | rx `tt_pin_dbm_-43` | extracted layout |
| ber_model (stretch) | at most 1e-3 at -40 dBm | no error in 10,000 bits at any corner, 3e-4 (95% bound) | | model, 3 runs | model |
| correlator_bench | 0 failures | 0 at every corner, 3,748 cases each | | logic, 3 runs | correlator RTL on streams of the model |
| correlator_reset | 0 unknown outputs | 0 | | reset | correlator RTL |
| correlator_routed | 0 violations | 0 | | flow | routed correlator |
| correlator_slack_slow | at least 0 ns | +0.686 ns (hold) | | flow | routed correlator, ss_n40C_1v60 |
| correlator_slack_fast | at least 0 ns | +0.174 ns (hold) | | flow | routed correlator, ff_n40C_1v95 |
| wakes_typical (own row) | exactly 1 wake at -40 and -10 dBm, tt | 1 and 1 | | rx `tt_pin_dbm_-40`, `tt_pin_dbm_-10` | extracted layout with the correlator RTL |
| wakes_corners (own row) | exactly 1 wake at -36 and -10 dBm | 1 in all 6 runs | | rx `{tt,slow_cold,fast_hot}_pin_dbm_{-36,-10}` | extracted layout with the correlator RTL |
| wakes_minus43 (own stretch row) | exactly 1 wake at -43 dBm, tt | 1 | | rx `tt_pin_dbm_-43` | extracted layout with the correlator RTL |
| model_edges (own row) | dout delays within 50 ns at -36 and -10 dBm | 27.8 ns | tt, falling at -36 dBm | model, 3 runs | model against extracted layout |
| correlator_gate_reset (own row) | 0 unknown outputs | 0 | | flow | routed correlator |
| correlator_cells (own row) | at most 200 | 131 | | flow | routed correlator |
| correlator_area (own row) | at most 3,000 um2 | 2,903 um2 | | flow | routed correlator |
| correlator_power (own row) | at most 3 uW | 2.41 uW (estimate) | | flow | routed correlator, tt_025C_1v80 |

Every row of `signoff/coswake.toml` is met and `signoff/pending` is empty, so
the run prints SIGNOFF PASS for coswake, and for each of the six drawn cells in its
own configuration (`signoff/cw_*.toml`, see Layout). All five planted faults are
caught (see Planted faults). The own rows are the project's additions to the
specification's locked rows.

The mismatch figures moved from the last run with only cw_detpair and cw_gain1
drawn (CI run at commit 29b11fc: cmrr_dc 87.9 dB, cmrr_1mhz 64.9 dB, untrimmed
-4.66 to +0.55 mV), because every extraction draws its mismatch for other
instances. The power row moved from 12.9 to 13.7 uW because the power bench now
runs at the nominal trim code, where dout idles low as in use (see the design
failures).

With nominal devices at the typical corner the receiver reads as follows (same CI
run unless the run column says otherwise, extracted layout).

| figure | value | run |
|---|---|---|
| detector difference, largest change with the carrier ripple, at -43, -40, -36 and -10 dBm | 6.2, 10.3, 21.0 and 566 mV | rx |
| signal gate peak (`gate_peak_v`) at -40 and -10 dBm | 1.81 and 2.73 V | rx |
| trim code, decision point before and after trim | 38, -1.978 and -0.031 mV | `signoff sim signoff/coswake.toml offset --corner tt --samples 0` |
| trim step, mean and largest carry at 27 C and 1.8 V | 0.329 and 0.337 mV | same |
| trim range | 20.7 mV | same |
| offset with code 38 held, 1.62 to 1.98 V, -20 to 85 C | -0.085 to +0.066 mV | same |
| CMRR with nominal devices, DC and 1 MHz | 145.6 and 90.0 dB | `signoff sim signoff/coswake.toml cmrr --corner tt --samples 0` |
| gain1 differential gain at DC, tt, slow_cold, fast_hot | 7.42, 8.69, 6.04 | `signoff/cw_gain1.toml`, gain1_alone |
| gain1 tail resistance over the common-mode range, tt | 649 to 826 Mohm | `make gain1-tail` (schematic, commit 29b11fc) |
| noise at the detector output, 1 kHz to 300 kHz | 44.2 uV rms | noise `tt` |
| supply power, with the 1 uA bias, at code 38 | 13.7 uW | power `tt` |
| largest det_sig minus det_rep change for a -10 mV supply step | +0.47 mV, no dout edge | supply `tt` |

With matched devices the nominal CMRR at DC is only the solver's residue. At
1 MHz the extracted layout's own asymmetry (det_sig and det_rep see slightly
different wiring) sets about 90 dB. The CMRR figures that matter are the mismatch
samples above.

![The 8-bit segment received at -40 dBm](doc/rx_segment.png)

The plot is the rx run `tt_pin_dbm_-40` of the CI run (extracted layout), drawn by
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
| tt | +0.470 mV | +0.081 mV | +0.290 mV | -0.151 mV | 0 |
| slow_cold | +0.456 mV | +0.088 mV | +0.285 mV | -0.143 mV | 0 |
| fast_hot | +0.483 mV | +0.074 mV | +0.293 mV | -0.158 mV | 0 |

The DAC's whole 0.41 uA flows through Rf, so both gates sit about 24 mV lower and
the detector level about 21 mV lower than without the filter. With a steady
-36 dBm carrier the same step at tt left dout high, with no edge, and moved the
difference by at most +0.52 mV from its 12.09 mV with the carrier (`make
supply-carrier`, run once outside CI before the other four cells were drawn, with
cw_detpair and cw_gain1 extracted and the rest from their schematics, 9.2 minutes).

### Crossings

Each block's shortest bench was run once at five crossings of the ranges (slow
and cold, fast and hot at 1.62 V, each process against the opposite passives, and
slow and hot at 1.98 V), nominal devices (`make crossings` at commit 49cc1bf, with
cw_detpair and cw_gain1 extracted and the other cells from their schematics). Every
block works and every figure is inside its limit. The worst noise over the
crossings is 53.5 uV rms at ss, 85 C and 1.98 V, close to the 53.6 uV rms of the
fast_hot sign-off corner and the 53.7 uV rms that a review run found there on the
first-cut schematic. The table is in `doc/crossings.rst`.

## Layout

![The six drawn cells](doc/layout.png)

Every cell is drawn by a short gdstk script of its own, `layout/cw_*.py`, with the
kit's layers, rules and the device recipes the cells share in `layout/kit.py`
(`make gds`), and `make layout-plot` draws the picture above from the GDS. The
cells are shown apart, except cw_detpair and cw_gain1, which abut as in the
receiver. Placing them as one macro comes next. The GDS and the extractions are
never committed. Each cell has a configuration of its own (`signoff/cw_*.toml`),
and the figures below are from those configurations in the CI run, extracted
layout.

| cell | size | DRC (Magic full rules, KLayout deck) | LVS | extracted wiring | MOSFET instances, extracted and folded | row on the cell alone, worst corner |
|---|---|---|---|---|---|---|
| cw_detpair | 12,730 um2 | 0 and 0 | match | 823 fF | 24, 7 | detector step at a 30 mV gate amplitude, at least 2 mV: 3.24 mV at fast_hot |
| cw_gain1 | 3,094 um2 | 0 and 0 | match | 49.7 fF | 13, 5 | DC gain, at least 5: 6.04 at fast_hot |
| cw_gain2 | 2,455 um2 | 0 and 0 | match | 46.1 fF | 9, 5 | DC gain, at least 5: 5.82 at fast_hot |
| cw_comparator | 962 um2 | 0 and 0 | match | 93.7 fF | 30, 13 | hysteresis at its input, 10 to 50 mV: 15.7 mV at fast_hot, 23.2 mV at tt |
| cw_trimdac | 10,429 um2 | 0 and 0 | match | 922 fF | 359, 50 | largest gate step over the major carries, at most 0.6 mV, 30 samples a corner: 0.484 mV at slow_cold sample 27 |
| cw_bias | 1,814 um2 | 0 and 0 | match | 46.2 fF | 6, 4 | current into a gain stage's tail, 1.8 to 2.2 uA: 1.943 uA at slow_cold |

The detector followers (two w = 30 um fingers each) and their sinks are laid out
as ABBA arrays with a dummy at each end, the two Rg are interdigitated with end
dummies, and the two 0.45 pF output MIM capacitors sit side by side. The 5.3 pF
decoupling of rf_bias and rep_gate is two equal MIM capacitors stacked over the
supply filter's MOS capacitor. gain1's input pair is a cross-coupled
common-centroid quad with dummies, its two folded loads are interdigitated, and a
short strap joins the pair's common source to the cascode drain. The tail node
carries 14.7 fF of wiring in the extracted netlist, and the gain1_alone bench of the
CI run reads 0.30 pF in all on it at tt (0.26 pF at slow_cold, 0.31 pF at fast_hot,
extracted layout), far below
the 0.85 pF that cmrr_1mhz allows. gain1's inputs sit at
the heights of the detector outputs so that the two cells abut.

gain2 repeats gain1's plan with W = 10 um fingers in an ABBA row (a narrower
finger would fall in another model bin than the 20 um device), and its tail node
carries 10.1 fF. The comparator's diode and cross-coupled PMOS units (2, 2, 3 and
3 units), whose ratio sets the hysteresis, share one mirror-symmetric row with a
dummy at each end, and the gain device, the sinks and the output inverter sit
apart. The DAC's 63 bit units, the 3 units of its unit diode and the always-on
unit fill an array of 3 by 23 places in a ring of dummy units, placed
point-symmetric about the centre with bit 0 in the middle, and each bit's series
mid-nodes are joined by metal as in the schematic, so that its units fold into one
instance for each device of the stack. The PMOS mirror's 37 and 3 units share one
5 by 8 array, and the switches sit in a row under it. The bias cell's five string
segments run as one interdigitated group with end dummies. Every cell has a p-tap
ring on vss and every port labelled on metal.

### Folded extraction

Magic writes every parallel finger as an instance of its own, and ngspice
evaluates each instance at every time point, so the six cells drawn and extracted
as they are would hold 441 MOSFET instances against the schematics' 79.
`make extracted` (`coswake/fold.py`) takes each cell's extraction from `signoff
extract` and folds every group of instances with the same model, terminals, w and l
into one with m = mult = its count, which leaves 84. ngspice's m multiplies the
currents, charges and junctions exactly, each folded instance carries the mean of
its fingers' junction areas, so their sum is kept, and the kit scales a device's
mismatch sigma by 1/sqrt(l w mult), so a folded device has the statistics of its
fingers. Each cell's `extracted` key names its folded netlist through the variable
`folded`, and the fold extracts with that variable set empty, so that signoff runs
its own extraction. The fold deletes both netlists first, because `signoff extract`
leaves the old one in place when LVS fails, so a stale netlist can't be simulated.

The fold was checked on cw_detpair and cw_gain1 alone (the other four cells from
their schematics), each rx run at tt with nominal devices and the whole pattern
with the correlator, run four at a time (`signoff sim ... rx`, with `-D folded=`
for the unfolded netlists). The mean step is that of the first bit over its last
3 us and the edges are dout's crossings of vdd/2, both from the run's pattern
trace.

| level, reltol | mean detector step, unfolded and folded | largest dout edge difference | CPU seconds of the run, unfolded and folded |
|---|---|---|---|
| -40 dBm, 1e-4 as in CI | 5.964 and 5.964 mV (-0.004%) | 0.36 ns | 310 and 247 |
| -10 dBm, 3e-4 as in CI | 468.3 and 466.1 mV (-0.47%) | 3.05 ns, on the four falling edges | 299 and 205 |
| -10 dBm, 1e-4 | 477.8 and 477.3 mV (-0.10%) | 0.65 ns | 461 and 315 |

At the CI's reltol of 3e-4 the falling edges at -10 dBm moved by 2.7 to 3.1 ns, more
than the 2 ns the fold was held to. The same runs at 1e-4 agree within 0.65 ns, so
the difference comes from the looser step control taking another path (236,344
against 268,151 points), not from the fold. The mismatch statistics were compared
on one side of gain1's pair, four fingers against one instance of m = mult = 4 at
the same bias (`benches/fold_mismatch.sp` in `design/coswake.toml`, 200 samples at
tt, about 0.98 uA): the drain current's sigma read 17.25 nA unfolded and 19.00 nA
folded with the default seed, and 17.51 and 16.78 nA with seed 2. A sigma from 200
samples has a standard error of 5%, so the two agree within sampling error.

## Simulation cost

The run time of an rx transient is set by the number of simulated device
instances. The first cut had 285 MOSFETs (211 in the DAC). Each DAC bit is now one
instance of each unit device with m = mult = 2^k, the 48-device reference stack
became a 4-unit copy into a 37 to 3 PMOS mirror, and groups of equal units were
merged, which leaves 79 on the schematic. Drawn and extracted finger by finger the
six cells hold 441, and folded (see Layout) they hold 84, with 2 more in the kit's
inverter on dout. The extracted wiring adds 495 capacitors to the rx netlist
(298 of them in the DAC), which the schematics did not have.

CI's budget is a ratio: a change's whole `.ci/run` may take at most the CPU time of
the landed commit's, both measured on the same machine on the same day. The runs
below are `/usr/bin/time` around `.ci/run` in a fresh clone with an empty HOME, on
8 cores, one after the other.

| commit | what is drawn | wall | CPU (user + system) |
|---|---|---|---|
| 279e031 | cw_detpair and cw_gain1, extracted finger by finger | 25.1 minutes | 9,497 s (158.3 minutes) |
| 28a8634 | all six cells, folded, power bench still at code 32 | 23.0 minutes | 8,465 s (141.1 minutes), 0.89 of 279e031 |
| 63440f5 | all six cells, folded | 23.8 minutes | 8,728 s (145.5 minutes), 0.92 of 279e031 |

The two runs of the folded receiver ran the same benches apart from the power
deck's code, which costs under a second, so their difference of 3% is the
spread between runs on this machine.

Runs added and removed, from the run folders of the two CI runs (the sum of each
run's wall time in `build/signoff/*/spec`, which for these single-threaded runs is
close to their CPU time; the faults, DRC, LVS and the flow's own steps are not in
it):

| bench | runs | 279e031, minutes | 63440f5, minutes |
|---|---|---|---|
| rx, nominal devices (whole pattern, correlator) | 8 | 39.3 | 32.6 |
| rx, mismatch samples (8-bit segment) | 30 | 68.8 | 59.1 |
| offset | 90 | 21.0 | 22.5 |
| cmrr | 90 | 4.5 | 3.7 |
| model | 3 | 6.1 | 4.5 |
| logic | 3 | 6.0 | 4.7 |
| flow | 1 | 2.2 | 1.8 |
| supply, noise, power, reset | 8 | 0.5 | 0.6 |
| detpair_alone and gain1_alone | 6 | 0.3 | 0.1 |
| added: gain2_alone, comparator_alone, bias_alone | 9 | | 0.1 |
| added: trimdac_alone, 30 samples a corner | 90 | | 1.4 |
| sum | | 148.7 | 131.3 |

The rx transients are still the lever, and they took 15% less with every cell
folded than with two cells drawn finger by finger. The four new cell
configurations add about 2 minutes with their DRC and LVS, most of it the DAC's 90
mismatch samples, and the gain2 faults now draw and extract every cell again in
their build (about 20 s each). The logic bench gained 192 streams a corner for the
pattern rules, which cost no measurable time.

One rx run alone at tt and -40 dBm (nominal devices: the trim, then the whole
pattern with the correlator co-simulated) took 292 s wall and 289 s CPU with every
cell folded (`farm-bench -n 1 --warmup 0 -- signoff sim signoff/coswake.toml rx
--corner tt --samples 0 --at pin_dbm=-40`, commit f83ac16, idle machine).

Earlier figures of the same kind, all before the four cells were drawn:

| figure | value |
|---|---|
| one rx run alone, tt, -10 dBm, nominal devices: trim, then the whole pattern with the correlator co-simulated at reltol 3e-4 | 403 s wall, 397 s CPU (`farm-bench -n 1 -- signoff sim signoff/coswake.toml rx --corner tt --samples 0 --at pin_dbm=-10`, commit 29b11fc); 564 and 554 s at reltol 1e-4 (commit c6f46ba) |
| whole `.ci/run` held to 2 cores | 106.9 minutes wall, 205 CPU-minutes at commit f30562e on another machine (`taskset -c 0,1` and `/usr/bin/time` around `.ci/run` in a fresh clone with an empty HOME) |
| whole `.ci/run` on 8 cores | 36.1 minutes wall, 222 CPU-minutes at commit 29b11fc on that machine, with the same benches and figures |

The rx transient has no maximum step and runs at reltol 1e-4 at -40 and -43 dBm.
Over the first 9 us at tt and -40 dBm (`make rx-step-check`, before the four cells
were drawn) it reads the largest
detector change 2.0% above a run with a maximum step of 1/40 of a carrier period
and the mean step of the first bit 2.6% above it, with the dout edges within 3 ns.
A run at 1/80 period, which is within 0.3% of 1/160, reads the mean 3.6% below the
deck. A tighter reltol of 6e-5 brings that to 2.6% but makes one rx run 172 s,
over the 150 s that the CI budget allows, so the deck stays at 1e-4.

From -36 dBm up the detector steps are larger and the bench loosens reltol,
checked the same way over the first 9 us at tt (`make rx-step-check-levels` at
commit 29b11fc):

| level | reltol | mean step of the first bit, against 1/40 period | dout edges against 1/40 period | points against 1e-4 |
|---|---|---|---|---|
| -36 dBm | 1.5e-4 | 14.18 mV against 13.83 mV, +2.5% (1e-4: +1.7%) | within 2.9 ns | 83% |
| -10 dBm | 3e-4 | 468.8 mV against 481.7 mV, -2.7% (1e-4: -0.7%) | within 0.4 ns | 61% |

At -10 dBm 5e-4 moved the falling edge by 37 ns, and at -36 dBm 2e-4 read the step
3.1% high, so neither was taken.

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
receiver itself short bursts at five levels, compares the detector steps at
-40, -30, -20 and -10 dBm, and compares dout's rising and falling delays at -36
and -10 dBm (the project row model_edges). The model takes the detector's fall
from the discharge of its largest burst run and the comparator's delays from the
receiver's bursts at -30 and -20 dBm, so it does not see the levels that the row
judges.

| corner | agreement, worst of -40, -30, -20, -10 dBm | pattern errors, -40 to -10 dBm | errors at -40 dBm | bench time in the CI run |
|---|---|---|---|---|
| tt | -0.39 dB at -10 dBm | 0 | 0 in 10,000 bits | 85 s |
| slow_cold | -0.33 dB at -10 dBm | 0 | 0 in 10,000 bits | 84 s |
| fast_hot | -0.52 dB at -10 dBm | 0 | 0 in 10,000 bits | 84 s |

These are the model runs of the CI run, which are those of `make model`
(extracted layout, nominal devices). The dout delays of the model are within 28 ns
of the receiver's at -36 and -10 dBm at every corner, always early and on the
falling edge at -36 dBm. On the transistors the rx runs with nominal devices
receive the whole pattern without error at every corner (see Wake-pattern
correlator). The model's
error rate drops from every one lost to no error in 40,000 bits within 1 dB,
between -45 and -44 dBm at tt (`make ber`). The datasheet has the parameters at
each corner, the agreement at every level and the plots.

## Wake-pattern correlator

`rtl/cw_correlator.sv` samples dout (its din) with the host's 2 MHz clock, eight
samples a bit. din passes a two-register synchroniser and a three-sample majority
filter. Only rising edges restart the bit timing, because dout rises 0.15 to
0.30 us after the carrier at every level but falls 0.35 to 1.15 us after it, later
the stronger the carrier (the model bench's transistor bursts of the CI run,
extracted layout). Each bit is read four samples after the last rising
edge and every eight samples after that, shifted into a 16-bit window and
compared with pattern, and wake rises when the window is within max_errors of it.
The window's clock is gated, because its 16 registers load once a bit. The pins,
the timing, the pattern rules and the false-wake rates are in the datasheet.

| bench | what it runs | result |
|---|---|---|
| logic (every corner) | the model's block runs at the corner, then din streams from the model in a self-checking Icarus testbench: 0xB1E4 from -46 to -10 dBm at -5%, 0 and +5% clock and 16 phases, 0 to 3 bits wrong against each max_errors, 0x81E4 at the 7-bit gap limit, 0xB1E4 after two preambles that bring the stream to the clock limits across its start, clear and reset in the middle of a pattern, and 780 random 64-bit streams at max_errors 1 to 3 with every wake checked against an ideal correlator | 0 failures at every corner, 3,748 cases each. Every clock error and phase woke from -44 dBm at tt and slow_cold and from -42 dBm at fast_hot, and below that the model itself loses bits |
| reset | every input unknown until rst_n falls, any X or Z on wake from the next clock edge, Icarus on the RTL | 0 unknown outputs |
| flow | the kit's stock OpenROAD flow for sky130hd with the slow and fast libraries, `coswake/flow.py` | 0 violations, slack +0.686 ns (ss_n40C_1v60) and +0.174 ns (ff_n40C_1v95), both hold with a 5% derate, 131 cells, 2,903 um2, 2.41 uW, 0 unknown outputs on the routed netlist |
| rx (nominal devices) | the correlator co-simulated on dout with d_cosim and Icarus, 2 MHz clock, -5% in the -10 dBm runs | exactly 1 wake in all 8 runs, 1.005 us after the end of the last bit at 2 MHz, 1.320 us at 1.9 MHz at fast_hot and 1.847 us, one clock later, at tt and slow_cold, and the whole pattern read without error |

The random data matched the pattern 18, 113 and 530 times at max_errors 1, 2 and
3, and the correlator woke exactly then at every corner (logic bench of the CI
run, correlator RTL on streams of the model). The pattern woke every time after
preambles that reach 4 ones in a row, or 7 bits from the last rising edge, through
its start. One more one before it, a run of 5, was missed once in 48 streams at
+5% clock and -10 dBm at slow_cold, and a run of 6 three times at tt and eight times
at slow_cold (printed by the same bench, not judged), so the rule of 4 binds the
bits sent before the pattern too. `make false-wakes` (run before the four cells
were drawn) sends 2 million random bits at max_errors 0 through the model at tt:
22 wakes against 22
from the ideal correlator in 1,630,346 windows, 1.35e-5 a window against the
1.53e-5 of the pattern length (11.5 minutes on two cores).

![The routed correlator](doc/correlator.png)

## Planted faults

| fault | slip | caught by |
|---|---|---|
| `tests/faults/gain2_drain_gate_swapped.patch` | gain2's XM2 with its drain and gate nets swapped in its schematic and its layout script alike, so LVS still matches, and it draws current from g1n and starves gain1's device on that side | cmrr_dc, every corner and sample (0.36 to 10.4 dB in the CI run against at least 84.4 dB clean) |
| `tests/faults/gain1_crossed_drains.patch` | two entries of gain1's strip net list swapped in `layout/cw_gain1.py`, so two of the pair's fingers drain into the wrong output | lvs of cw_gain1 |
| `tests/faults/bias_vbnc_wrong_joint.patch` | cw_bias's vbnc tap drawn at the third joint of the cascode-bias string in place of the first, in `layout/cw_bias.py` alone | lvs of cw_bias |
| `tests/faults/gain2_loads_short.patch` | gain2's loads drawn and written as six 1.5 um segments in place of six of 50 um, in its schematic and its layout script alike, so its gain falls to 0.3 to 0.4 and the comparator's hysteresis reaches the detector output 20 times wider | pattern_model at every corner (112 errors at each in the CI run: dout stays high after the first one) |
| `tests/faults/correlator_distance_below.patch` | the correlator's distance to the pattern compared with `<` in place of `<=`, so it accepts one mismatch fewer than max_errors allows and never wakes at max_errors 0 | correlator_bench at every corner (1,614 to 1,662 failures in the CI run) |

Both gain2 faults make the same slip in `cells/cw_gain2.sp` and in
`layout/cw_gain2.py`, which LVS can't see, and their build (`make layout`) draws
and extracts every cell again, so the folded netlist that the rows simulate carries
the slip. The two layout faults change a layout script alone, and their build
(`make redraw`) draws again and leaves no extraction, so LVS refuses them and no
stale netlist is simulated.

With gain2's short loads the receiver's bursts in the model bench give dout no
edge at all, so the bench leaves out edge_error_ns (and model_edges fails too) but
still runs the model without the comparator's delays and prints its pattern
errors.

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
- ngspice 45 with its shared library (libngspice) and the XSPICE code models with
  d_cosim and its Icarus interface (ivlng), Magic, netgen and KLayout, and the
  sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).
- Icarus Verilog 13 (iverilog, vvp) and Verilator for the correlator's testbenches
  and lint, and OpenROAD-flow-scripts under `$FLOW_HOME` (default
  `/opt/orfs/flow`) with its Yosys (read_slang built in), OpenROAD and OpenSTA.
- Python 3.11 with numpy. `make` installs the `coswake` package, pytest,
  matplotlib and gdstk.

Two commands do all of the set-up on a fresh machine:

```
make rx      # the receiver at typical from -40 dBm, printing the segment it received
make check   # the tests, the GDS, the folded extractions and the whole sign-off run on every configuration in signoff/
```

`.ci/run` calls `make check`. Other targets:

| target | what it does |
|---|---|
| `make gds` | draws every cell into `build/gds/` |
| `make extracted` | extracts every drawn cell with `signoff extract` and folds its parallel fingers into `build/extracted/CELL.folded.spice`, the netlists that every configuration simulates |
| `make layout` | deletes the GDS and the extractions, then draws and extracts every cell again (`make check` runs it before the sign-off) |
| `make redraw` | deletes the GDS and the extractions and draws every cell again without extracting, for a layout fault that LVS must refuse |
| `make layout-plot` | draws `doc/layout.png` from the GDS |
| `make rx-step-check` | repeats the comparison of the rx transient's step control with maximum steps of 1/40 and 1/80 of a carrier period |
| `make rx-step-check-levels` | the same at -36 and -10 dBm: the transient at the level's own reltol, at 1e-4, and at 1e-4 with a maximum step of 1/40 period |
| `make supply-carrier` | the supply step with a steady -36 dBm carrier at tt |
| `make gate-stress` | the signal follower's terminal voltages with a steady -10 dBm carrier at every corner (`design/coswake.toml`) |
| `make gain1-tail` | gain1's tail resistance and pair gm over the common-mode range, schematic (`design/coswake.toml`) |
| `make crossings` | each block's shortest bench at the crossing corners of `crossings/coswake.toml` |
| `make tables`, `make sizing` | rebuild the gm/ID tables from the kit, print every device's sizing |
| `make plots` | draws `doc/rx_segment.png` from the trace of an rx run (`make plots RX_RUN=folder` takes another run's) |
| `make model` | the model bench at the three corners, with its block runs and figures |
| `make model-plots` | the step against input power and the parameter table of the datasheet, from the runs of `make model` |
| `make ber` | the error rate on the model from -46 to -36 dBm at every corner, 40,000 bits a level |
| `make pattern`, `make pattern-plot` | the rx runs at tt and -40 dBm and at slow_cold and -36 dBm, which receive the 16-bit pattern with the correlator co-simulated (about 7 minutes each), and the plot of the first |
| `make false-wakes` | the false-wake rate at max_errors 0 on 2 million random bits through the model at tt (the record of `make model`, or `FALSE_WAKES_RECORD=file`), counted by the correlator in Icarus and by the ideal correlator (about 12 minutes on two cores) |
| `make flow` | the correlator through the kit's stock OpenROAD flow into `build/flow/`, printing its routed figures (about 3 minutes on one core) |
| `make correlator-plot` | draws `doc/correlator.png` from the routed GDS of `make flow` |
| `make datasheet` | the characteristics table and the sign-off plots of the datasheet from a sign-off run (`SIGNOFF_RUN=folder`) |
| `make supply-current` | the power bench at -20, 27 and 85 C at every corner, and its plot |

## What is where

| folder | contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, and `coswake.sp`, the top level with estimated wire loads. `cw_trimdac.sp` is written by `gen_trimdac.py`. |
| `rtl/` | `cw_correlator.sv`, the wake-pattern correlator |
| `flow/` | the correlator's ORFS configuration, its SDC, the OpenSTA scripts of slack and power, the activity testbench and the layout picture's script |
| `layout/` | one gdstk script a cell (`cw_*.py`), `kit.py` with the kit's layers, rules and the device recipes they share, and `plot.py`, which draws the picture |
| `benches/` | plain ngspice testbenches: `rx`, `offset`, `cmrr`, `noise`, `power`, `supply`, the model's `model` and `model_detector`, the six cell benches (`*_alone`), `gain1_tail`, `gate_stress`, `fold_mismatch`, and the board network and fixture they share; the correlator's co-simulation wrapper, and its testbench and reset test in `benches/logic/` |
| `coswake/` | the Python package: gm/ID tables and sizing, the measurements, the trim search, the drivers of the rx, offset and supply benches, the envelope model and its bench, the correlator's logic and reset benches, the flow script, the fold of the extracted netlists, and the datasheet's tables and plots |
| `signoff/` | the sign-off configurations (the receiver's and one for each drawn cell), the locked limits and the pending list |
| `crossings/`, `design/` | configurations outside the sign-off: the crossing corners, the schematic-only tail target, the gate stress and the fold's mismatch comparison |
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

An rx run with nominal devices sends the whole pattern instead and runs 5 us past
its last bit. After the trim it loads the deck a second time with the correlator
added: Icarus compiles `rtl/cw_correlator.sv` and the wrapper
`benches/cw_correlator_cosim.sv` into the run's folder, an adc_bridge turns clk
(a pulse source with 3 ns edges), rst_n and dout into its inputs, and a
dac_bridge brings wake back as a node. With nominal devices there is no mismatch
sample to keep, so the reload is safe. An Icarus run can't be restarted in one
process, and a failed one leaves no error in ngspice, so the wrapper also returns
clk divided by two, which the bench counts over the whole record. The bench
prints `bit_errors` over the first byte, `pattern_errors` over all 16 bits,
`wakes` (the rising edges of wake after the start of the last bit, so an early
wake counts as none) and when wake rose.

The logic bench makes the model's block runs at its corner exactly as the model
bench does, writes din as edge times from the model's dout for each case into a
stimulus file, and runs `benches/logic/cw_correlator_tb.sv` in Icarus on it. The
expected wakes come from an ideal correlator on the sent bits in Python, which
knows nothing of the correlator's sampling, and the testbench judges every wake
against its window, 1 us before to 3 us after the end of the matching bit. Where
the model lost bits of the pattern below the sensitivity, a missed wake is not
counted, but an early one is.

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
