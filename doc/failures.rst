Design failures
===============

Each entry is a failure met while the receiver was built, with its cause and the
fix that stands in the design now. Figures are from the schematic unless the
entry names an extracted run.

Matching network short of the planned gain
------------------------------------------

The planned shunt inductor with a series capacitor from the 50 ohm port reaches
only 17.4 dB of passive gain with a 0.35 pF node and a Q of 10. The series
capacitor's reflected part adds about 1 pF to the node, which lowers the inductor
and its parallel loss resistance. We resonate the rf_in node with a series inductor
instead (270 nH) and return the gate to rf_bias through a 680 nH choke that also
carries vtest. An AC run of the fixture with the receiver's gate gives 21.2 dB at
433.92 MHz.

Detector step read 29% low in the rx transient
----------------------------------------------

With ``tran 10n`` and the default tolerances, the step grew to about a third of a
carrier period and the -40 dBm detector swing read 6.85 mV. A run over the first
9 us with a maximum step of 57.6 ps (40 points per carrier period) read 9.65 mV
and moved the first dout edge by 0.2 us. Tightening reltol to 1e-4 in the rx deck
gives 9.67 mV with a quarter of the points of the fixed-step run, so the deck keeps
no maximum step and relies on the tighter tolerance (``make rx-step-check``).
These figures are from the first cut's 33 kohm gate-bias resistors. After the change
to 29 kohm the same check reads 10.18 mV against 9.98 mV, 2% high, because the figure
is the largest point of the carrier ripple, and the dout edges agree within 3 ns.

Detector step below the square law at the carrier
-------------------------------------------------

At 434 MHz the follower's gate-source capacitance makes the source follow about
16% of the gate swing even with the 0.45 pF filter, so the rectified step is about
half of k^2 A^2/(4 UT): 3.4 mV for a 30 mV gate amplitude at tt instead of 4 to
6 mV. Among follower shapes of 60 um2, W = 60 um and L = 1 um gives the largest
step (3.7 mV against 2.8 mV for W = 20 um and L = 3 um) and was kept. The 21 dB
network gives the margin at -40 dBm. The carrier ripple at the detector outputs
is about 10 mV peak to peak and is filtered by gain1's 3.9 MHz bandwidth.

Cascode bias from a diode left the sinks in triode
--------------------------------------------------

A diode-connected device at 0.25 uA for vbnc left a cascoded test sink at 0.12 V
of drain voltage and 0.89 uA. cw_bias now passes the bench current through a
res_high_po string above the reference diode, so vbnc sits 4 x 64 kohm x 1 uA
above vbn and the sink drains sit at 0.26 to 0.28 V, with no extra branch.

No model bin for a narrow long device at ss
-------------------------------------------

nfet_01v8 at W = 0.42 um and L = 20 um fails ngspice's model check at the slow
corner (negative Pclm), although tt runs. The DAC units use W = 1 um and two
devices of L = 16 um in series instead.

Short major carry in the trim DAC
---------------------------------

With equal minimum switches, the 31 to 32 step came out 7% short. The MSB's 32
units share one switch, so their common node sat 0.11 V lower and the drain
voltage effect summed over the units. Switch widths now scale with the bit weight.

Comparator hysteresis from one wide load device
-----------------------------------------------

A single W = 12 um pfet_01v8_lvt against W = 3 um diodes gave only +-2.7 mV of
hysteresis at tt and never won against its sink at fast_hot, because the lvt PMOS
threshold shifts with width (-0.27 V at W = 12 um against -0.21 V at W = 2 um).
Every PMOS ratio in the comparator is now built from equal W = 2 um, L = 2 um units.

DC sweeps that lose the comparator's state
------------------------------------------

A plain deck under the kit's ``ngbehavior=hsa`` gave trips with negative hysteresis
in a DC sweep, so the comparator's state was not carried from point to point. The
trim search's sweeps run in one loaded circuit and keep the state (0.44 to 0.49 mV
of hysteresis at the detector output at tt). The offset and rx benches refuse any
sweep pair whose rising trip is not above its falling trip, so a lost state fails
the run instead of giving a wrong decision point.

Trim step 12% above the plan
----------------------------

The first cut of the gate-bias resistors, 33 kohm (L = 70 um), gave a trim step of
0.367 mV at tt, 27 C and 1.8 V, and 0.386 mV at 85 C and 1.98 V at the slow corner,
against the planned 0.33 mV that leaves room for the 14% high res_high_po and the
carry errors under the 0.6 mV limit. Rg is now 29 kohm (L = 62 um): the offset bench
reads a mean step of 0.330 mV at tt (largest carry 0.338 mV) with a range of
20.8 mV, about +-10.4 mV around the middle code.

False wake-up on a supply step
------------------------------

With each Rg running straight from vdd, a -10 mV supply step with a 10 ns edge
at tt and code 38 (no carrier) moved det_sig minus det_rep by +3.27 mV and
raised dout 0.4 us after the step, with a second edge on the way back up
(supply bench, schematic). At baseband the signal gate also carries the board's
10 pF block capacitor and the 0.3 pF pad through the inductors, so its Rg C is
about 450 ns against 150 ns on rep_gate, and the two gates followed the step at
different speeds. Both Rg now hang from one node, gate_supply, which is fed from
vdd through two Rg segments (58 kohm). The node was first held by 24 MOS capacitor
units of 20 x 20 um (75 pF), a 4.5 us pole, and the same bench read +0.38 mV and
no dout edge at tt, slow_cold and fast_hot. It is now held by 12 fingers of
W = 28 um and L = 20 um (53 pF), a 3.1 us pole, to cut the extracted device
count (see below). With the extracted detector pair the bench reads an
excursion of 0.47 mV at tt, 0.46 mV at slow_cold and 0.49 mV at fast_hot, with no
dout edge (``signoff sim signoff/coswake.toml supply --samples 0`` at each corner).
The DAC's 0.41 uA through the filter resistor lowers both gates by 24 mV and the
detector level by 21 mV at tt. A third segment would have needed less capacitance
but drops 36 mV.

Dummy sinks left in the LVS netlist
-----------------------------------

The first drawing of the detector sinks tied each end dummy's gate and source to
vss but left its drain strip unconnected. Magic extracted both dummies as extra
nfet_01v8 devices with a floating drain, and LVS counted 7 devices against 5. LVS
drops a dummy only when its gate, source and drain share one net, so the dummy
drains in ``layout/cw_detpair.py`` now join their gate bars on vss, and the pair dummies
are tied to the strip beside them (tail in gain1, vdd in the detectors).

gain1 tail beyond the latch-up reach
------------------------------------

Centring gain1's pair on the detector port heights moved the cascode and sinks up
by 2 um, and Magic's full rules reported LU.2 at the sink row, whose far corner was
then more than 15 um from every p-tap contact of the ring. The tail rows now have
their own tap strip underneath, which also takes the sink sources, so the reach no
longer depends on where the ports sit.

Mean detector step read 3.6% high by the rx deck
------------------------------------------------

The step-control check compared only the largest detector change, a peak of the
carrier ripple. The mean of the detector difference over the first bit (whole
carrier periods from 2 to 5 us, less its idle level) read 5.853 mV with the deck's
reltol of 1e-4, against 5.703, 5.647 and 5.633 mV with a maximum step of 1/40, 1/80
and 1/160 of a carrier period (tt, -40 dBm, first 9 us), so the deck reads the mean
2.6% above the 1/40 run and 3.6% above the converged one. At reltol 6e-5 it reads
5.794 mV (2.6% above the 1/80 run), but one rx run on the extracted core then takes
172 s against the 150 s budget, so the deck stays at 1e-4 and the bias is stated
beside it. The error falls steadily with reltol and trtol (their product sets the
step), so tightening either costs the same. Gear is not steady: at reltol 2e-4 it
read 1.1% high and at 3e-4 3.1% low, so the deck stays trapezoidal.

A long device is not a string of units
--------------------------------------

The first merge of the detector sinks assumed that one nfet_01v8 of W = 2 um and
L = 16 um copies vbn like a string of four W = 2 um, L = 4 um units. It falls in
another model bin and conducts 31% more (590 against 451 nA at tt and a 1.2 V
drain). The layout draws the long device, two for each sink, because the sinks
only have to match each other and the gate area is unchanged. The schematic says
so beside each sink, and the extra 0.28 uA for the pair is in the power figure.

One reference copy drifts with its drain voltage
------------------------------------------------

A single reference unit copying the 1 uA from vbn into a 55-unit PMOS diode gave the
DAC unit current within 0.4% of the first cut's at 27 C and 1.8 V but 2.4% above at
85 C and 1.98 V, because the copy's drain follows the PMOS diode's gate (0.77 to
1.05 V), and it costs 1 uA of supply. Four units in series into a 37-unit diode hold
the unit current within 0.3% at tt, ss and ff and 1.1% at -20 C and 1.62 V, for
0.22 uA.

Extracted fingers more than doubled the rx run time
---------------------------------------------------

The receiver benches simulate cw_detpair from its extracted layout, where every
drawn finger is one MOSFET instance. The schematic has 7 MOSFET instances and the
first drawing extracted 104. The rf_bias and rep_gate decoupling was 64 fingers of
W = 10 um and L = 2 um, the supply filter 24 units, the followers 8 fingers of
W = 15 um with 2 dummies, and the sinks 4 devices with 2 dummies. One rx run at tt
and -40 dBm took 301 s on that extraction, where the present schematic takes 125 s
(``--schematic``, trim 6.9 s and transient 117.2 s), and the rx bench's 40 runs
set the length of the sign-off run.

The decoupling is now one MIM capacitor on each gate, which extracts as a single
capacitor. A 51.315 um square gives 5.3 pF at tt in the kit's model, and both
squares are stacked over the filter fingers on met3 and met4, so they cost no area.
Their bottom plate is vss. The filter is 12 fingers of W = 28 um, which keeps the
middle of each finger within Magic's LU.2 reach of the row taps (28.3 um fails),
and each follower is two fingers of W = 30 um. The follower row reads dummy, A, B B, A, dummy in three
diffusions, because an A finger and a B finger cannot share a strip while the
dummies sit on vdd. The extraction now holds 24 MOSFETs.

An AC run of the kit's models at tt and 1.776 V gives 5.30 pF for each MIM against
5.12 pF for the MOS capacitor it replaces, and 52.8 pF for the filter against
75.4 pF. The rx and supply figures below are from ``signoff sim`` at tt with the
extracted detector pair and gain1, before and after the change.

=====================================  ==========================  ==========================
figure                                 104 MOSFETs                 24 MOSFETs
=====================================  ==========================  ==========================
rx at -40 dBm, bit errors              0                           0
rx run time (trim, transient, points)  301 s (17.1 s, 280.9 s,     172 s (9.3 s, 159.9 s,
                                       202k)                       202k)
rx detector swing                      10.37 mV                    10.29 mV
supply excursion, dout edges           0.38 mV, 0                  0.47 mV, 0
cw_detpair step row (extracted)        3.19 mV                     3.24 mV
cw_detpair area                        18,032 um2                  12,730 um2
=====================================  ==========================  ==========================

Stale wire loads in the cmrr netlist
------------------------------------

The cmrr bench places the cells one by one (``benches/detector_supply.sp``) so that
the detector pair can have a supply of its own. When the drawn core took over the
wiring of det_sig and det_rep, their 8 fF estimates were removed from the top level
but stayed in this copy, so the cmrr rows counted that wiring twice. The copy now
matches the top level, and ``tests/test_decks.py`` fails whenever an instance or
wire load of the two differs, apart from the detector pair's supply pin.

Detector law read without the trim DAC
--------------------------------------

The model's first detector runs placed the detector pair, bias and gain1 on the
board without the trim DAC, to save device evaluations. The DAC's 0.41 uA through
the supply filter and the two Rg lowers both gates by about 30 mV, and without it
the follower output sat that much nearer vdd, so its step at -10 dBm had less room.
The model read the -10 dBm step 1.01 dB below the receiver's own run at tt (425.7
against 478.4 mV), and agreed within 0.1 dB at the three lower levels. The
detector runs now carry the DAC at the code that the trim search found, and the
difference at -10 dBm is 0.39 dB (457.5 mV, model bench at tt).

Model noise records 3 dB high
-----------------------------

The first noise generator of the model split each frequency bin's power between
its real and imaginary parts without allowing for the doubling of every bin by
the inverse real FFT, so its records carried sqrt(2) times the rms of the .noise
density. The model test with a flat density over 1 kHz to 1 MHz read 137 uV
against 100 uV. Each part now has a standard deviation of half the bin's rms.

The model's fault at a tenth of a load
--------------------------------------

gain2's loads written at a tenth of their length (l = 30) widen the hysteresis at
the detector output from 0.44 mV to 3.98 mV at tt, 2.55 mV at slow_cold and
4.09 mV at fast_hot (model bench, trips after trim). The falling trip then lies
22 uV below the idle level at tt and 0.07 and 0.51 mV above it at the other two
corners, against 44 to 54 uV rms of noise, so whether the model's pattern fails
would be decided by the noise record. The planted fault writes the loads at
l = 15, which puts the falling trip 2.01, 0.68 and 1.93 mV below idle, and dout
stays high after the first one at every level and corner. The AC run of that
faulted gain2 shows no -3 dB point below 1 GHz, so the bench now takes the top of
the sweep as the pole instead of stopping.

Model runs at the wrong trim code
---------------------------------

The trim search was made cheaper by setting a new code straight on the six trim
sources, without the reset that reads the netlist again. The model bench resets
the receiver after the search to switch on vtest's AC drive, and the reset took the
sources back from the code parameter, which at tt (where the search runs at the
corner's own supply and temperature) still held the middle code. The chain's AC
and noise runs and the four bursts ran at code 32 instead of 38, and gain2 read 7.05
at 10.08 MHz instead of 6.87 at 11.55 MHz. A code set without a reset now sets the
code parameter too, and a test checks it.

Model dout edges ahead of the receiver's
----------------------------------------

With the model bench's bursts read until 1.5 us after their end, the model's dout
rose about 75 ns after the middle of the envelope ramp at -40 dBm and at once at
-10 dBm, where the extracted receiver takes 222 and 137 ns, and fell about 120 and
605 ns after it against 348 and 924 ns (model bench at tt). Two parts were missing.
The comparator and its load inverter take 130 ns to raise dout and 200 to 210 ns to
drop it after gain2 crosses a trip, and the model switched dout at once. The
detector fell first order with the 63% fall time of the detector run looked up by
the present step, so a 0.47 V step started down at 1.5 V/us, while the sink current
discharges it nearly linearly at 0.95 V/us. Fed the receiver's own detector output,
the model's gain1 and gain2 follow the receiver's within a few millivolts through
the recovery from limiting, so the stages needed no change.

The model now delays each dout edge by the comparator's delays, the means of the
receiver's bursts at -30 and -20 dBm (levels that the edge row does not judge), and
discharges the detector at the rate that
the largest detector run shows at the same height, first order with the smallest
run's fall time below 2% of that step. The largest difference at -36 and -10 dBm is
now 26, 24 and 25 ns at tt, slow_cold and fast_hot (each the falling delay at
-36 dBm, model early), and the agreement and pattern figures are unchanged.

Correlator co-simulation failing without an error
-------------------------------------------------

An Icarus simulation loaded by d_cosim runs once per process. A second transient
printed "This VVP simulation has already run and can not be reused" straight to
the process output, and ngspice finished the run with the correlator's outputs
never driven and no error of its own. A sim_args path to a missing file behaves
the same way. The rx bench therefore runs exactly one transient on the deck with
the correlator, and the wrapper returns a second output (beat, clk divided by two)
that must rise once every two clock periods over the whole record, or the run
fails.

The rx transient twice as long with the correlator
--------------------------------------------------

With any XSPICE code model in the circuit ngspice lowers trtol from 7 to 1. The
first co-simulated run at tt and -40 dBm took 691,303 points and 861 s of transient
against 328,085 points for the same pattern without the bridges. An adc_bridge
alone, with no correlator, doubled the points of a 1.6 us run just as much (12,920
against 6,194). The correlator's netlist now sets ``.option xtrtol=7``, which gives
6,193 points over that run, and the co-simulated pattern takes 330,707 points.

Correlator power over its budget
--------------------------------

The first routed correlator clocked all 30 of its registers at 2 MHz and read
6.1 uW at tt against the 3 uW budget (OpenSTA with register activities set by
hand and the rest propagated). With the activities of a gate-level run of
random data it still read 4.8 uW. A sky130_fd_sc_hd reset flip-flop takes about
81 nW of clock power at 2 MHz whatever its data does, and the clock tree took
another 1.7 uW, of which 0.5 uW was a dummy load that CTS adds to balance its
branches (the stock tree of clkbuf_16 had taken 2.8 uW). The 16-bit window loads
only once a bit, so its clock is now gated by a latch and an AND gate on the
read strobe. The tree is built from clkbuf_2 in one cluster without dummy
loads, and the routed block reads 2.41 uW, with the activities of a unit-delay
simulation of the routed netlist on 1,000 random bits (the flow bench).
Propagating activities from the registers instead read the popcount tree's
power six times high, because it counts every input of an XOR tree as toggling
on its own, while the window's bits all change on one edge.

Model fault caught only as a crash
----------------------------------

With the comparator's delays first read from the receiver's bursts at -36 and
-10 dBm, the planted fault in gain2's loads left dout high from the trim onwards,
so no burst had a dout edge and the model bench stopped without figures (model
bench on a patched copy at tt). A bench that stops is a crash, not a caught fault.
The delays now come from the bursts at -30 and -20 dBm, which the edge row does
not judge. A burst without a dout edge only leaves its delays out: the bench then
prints no edge_error_ns, so model_edges fails, and runs the model without the
comparator's delays, whose pattern_model reads 112 errors at every corner.

CI over its budget with the whole pattern
-----------------------------------------

The first CI run with the whole pattern in the 8 runs with nominal devices took
39.4 minutes and 263 CPU-minutes on 8 cores, against 30 minutes and 200. The
pattern has twice the carrier-on time of the first byte, which the plan's 2.3
CPU-minutes more a run did not count, and the -10 dBm transients took 1.4 ms a
point against 1.2 ms at -36 dBm. From -36 dBm up the transient now runs at a
looser reltol (1.5e-4 and, from -20 dBm, 3e-4), each checked against a fixed-step
run within 3% on the step and 5 ns on the edges (``make rx-step-check-levels``).
The CI run then took 36.1 minutes and 222 CPU-minutes on 8 cores, and 106.9
minutes and 205 CPU-minutes held to 2 cores, inside CI's 120 minutes but still 2%
over the 200 CPU-minutes. It stays open.


Stale extraction after a layout change
--------------------------------------

``signoff extract`` leaves the old netlist in place when LVS fails, and signoff
compares a given extracted netlist with the schematic only. With a folded netlist
named as every drawn cell's extracted netlist, a layout slip would have been
simulated as the clean layout. The fold (``python3 -m coswake.fold``) now deletes
both netlists of the cell before it extracts, ``make check`` draws and extracts
every cell again, and a fault that changes a layout script rebuilds the extraction
in its build (``make layout``) or leaves none (``make redraw``).

Extraction refused while the folded netlist was missing
-------------------------------------------------------

With ``extracted`` naming the folded file, ``signoff extract`` stopped because that
file did not exist yet, so the fold could not make it. Each configuration now names
the file through the variable ``folded``, and the fold extracts with ``-D folded=``,
which lets signoff run its own extraction.

DAC tap columns too close to the tap rows
-----------------------------------------

Where the unit array's tap columns butt its tap rows, their first contacts sat
within 0.17 um of the rows' contacts (22 Magic and 32 KLayout markers of licon.2),
because a column's contacts started 0.3 um from its end, inside the row. They now
start past the tap row.

Spare DAC positions counted as devices
--------------------------------------

The array has 69 positions for 67 units, and the two spare positions were first
drawn on the shared unit_gate stripe with drain and source on vss. LVS found 40
nfet_01v8 against 39, because only a device with every terminal on one net is
dropped as a dummy. Their poly is now cut from the stripe and tied to vss, so they
join the ring's dummy group and fold with it (one instance of m = 116).

DAC reference tap reached vss only through the substrate
--------------------------------------------------------

The tap strip beside the reference stack had no metal path to vss, and LVS refused
it as a net joined only through the substrate. The strip now butts the array's last
tap column, whose li joins the ring.

DAC step bench rounded to six digits
------------------------------------

Carrying each operating point's difference from one code to the next as a string
(``set x = "$&vec"``) keeps six significant digits, about 1e-4 mV of step
resolution at code 0. The trimdac_alone deck now keeps the values in a vector of
the const plot at full precision.

The comparator's own DC sweep lost its state too
------------------------------------------------

The first comparator_alone deck met the failure of the plain decks above. Under
``ngbehavior=hsa`` its DC sweep restarted 1,372 of 2,402 points from gmin stepping,
and inside the band each landed in either state, so it read a rising trip of
-9.3 mV against a falling trip of +11.9 mV. The deck now ramps the input in a slow
transient that starts far outside the band, 3.2 ms each way. A ramp of 0.2 ms read
25.4 mV against 23.2 mV, because the latch regenerates slowly near a trip, and
12.8 ms read only 0.4% narrower than 3.2 ms.

A drawn slip that LVS caught for the wrong reason
-------------------------------------------------

The first layout of gain2's drain-and-gate fault put the met2 pad of the via stack
down to the B gate bar on the tail strap, which shorted outp to tail. LVS caught
the short, so the fault was a mismatch and not the slip it is meant to be. The
drop now lands at the other end of the bar, and schematic and layout agree.

gain2's tail probe read no capacitance
--------------------------------------

The tail capacitance probe copied from gain1_alone read 1.34 pF on gain2, which is
not a capacitance, because gain2's input gates hang on gain1's 300 kohm outputs and
the AC current into the tail also moves them. The probe was removed. The tail node's
wiring (10.1 fF) is read from the folded netlist instead.

Idle power read with dout high
------------------------------

The power bench ran at code 32, where with nominal devices the decision point lies
at the idle level, inside the comparator's hysteresis. Its operating point settled
with dout high at every corner until the four cells were drawn, after which fast_hot
at -20 C settled low and drew 0.5 uA more (``make supply-current``). dout high is
not the idle state: after trim the point sits 2 mV above idle and dout idles low,
and then the comparator's second stage carries its 0.5 uA sink current, which it
does not with dout high. The bench now runs at code 38, the nominal trim code at tt
(37 to 39 at the other corners), and reads 13.7 uW at tt in place of 12.9 uW.

Slower dout edges with the comparator drawn
-------------------------------------------

With the comparator and gain2 simulated from their extractions, dout rises 23 to
55 ns and falls 54 to 79 ns later than with their schematics (the model bench's
transistor bursts in the CI run against those at commit 279e031). The comparator's latch nodes carry about
25 fF of wiring, most of it on the node that runs to the gain device's eight
units, and its delay from gain2's trip to dout grew from 128 to 155 ns rising and
from 206 to 259 ns falling at tt. The correlator still woke on every stream of the
logic bench and once in every rx run, and the model follows the new delays within
28 ns, so the layout was kept. A shorter route from the latch to the gain device is
the first thing to change should the edges need to be faster.
