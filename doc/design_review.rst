Design review
=============

The plan was reviewed by reading, against the specification and its locked rows,
before any circuit was drawn. Each finding below was shown with a concrete failing
case. The table keeps the case, how much it matters, what the design does about it,
and the test or run that now covers it. No requirement or limit was eased for any
finding.

Severity is *breaks a row* (a binding row would fail as planned), *blocks a
measurement* (a figure could not be measured for some samples) or *open* (no row
covers it).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trim injected at gain1 is referred through 1/gm1, which grows with absolute
       temperature in weak inversion. A sample needing 6.5 mV of correction drifts
       1.26 mV at 85 C, and the held offset lands near 1.9 mV against 1.5 mV.
     - breaks a row
     - The DAC steers its current between the two gate-bias resistors Rg in
       cw_detpair (outa to rf_bias, outb to rep_gate), so the step is 2 Iu Rg k and
       drifts only with the resistor and the follower slope.
     - offset bench, ``offset_held`` over 30 samples at three corners
   * - R2
     - Reading det_sig minus det_rep at the trips as an absolute value trims only
       gain1 onwards. A sample whose detectors differ by +2.5 mV with no carrier
       holds dout high through the zeros of the segment.
     - breaks a row
     - The decision point is the change of det_sig minus det_rep from its no-signal
       value at the same code (``coswake.measure.decision_point``).
     - ``test_decision_point_removes_detector_offset`` (offsets of both signs);
       rx bench, ``segment_mismatch``
   * - R3
     - An upward-only sweep finds no trip for a code whose decision point is below
       zero, so about half of the samples could not be measured.
     - blocks a measurement
     - vtest, in series with the matching network's choke, sweeps from -25 mV to
       +25 mV and back, starting outside the hysteresis band. A sweep that starts
       inside the band is refused.
     - ``test_decision_point_below_zero``,
       ``test_decision_point_sweep_starting_inside_band_fails``; offset bench at
       every sample
   * - R4
     - Driving both gates, the detectors' own pole mismatch turns common mode into
       a differential input at 1 MHz (37 to 39 dB before gain1 with 1 pF filters
       at fast_hot), which a plain output ratio would charge to gain1.
     - breaks a row
     - The CMRR bench solves a common-mode and a differential drive for gain1's own
       ADM and ACM-DM from the phasors at its inputs and outputs. The filters are
       0.5 pF and the detector sinks are long stacks of unit devices.
     - ``test_two_drive_known_answer`` (a common-mode drive with a differential
       part); cmrr bench, ``cmrr_1mhz``
   * - R5
     - In weak inversion gm/dgm follows the pair's own offset and is only 7 to 13.
       A 0.35 Mohm tail gives 45 dB at DC and a 9 pF tail node gives 21 dB at
       1 MHz in the worst sample at slow_cold.
     - breaks a row
     - gain1's tail is a cascoded NMOS sink, sized for RSS above 2 Mohm at the
       lowest common-mode point at slow_cold with a small tail node.
     - cmrr bench at slow_cold over 30 samples, five common-mode points
   * - R6
     - A small DAC unit and a temperature-dependent step put the 31 to 32 carry
       near 0.9 mV, and the step reached 0.59 mV at 85 C before any carry error.
     - breaks a row
     - Temperature-flat step (R1), steps read at 27 C and 1.8 V and at 85 C and
       1.98 V, and the unit sized from the worst case (R10).
     - offset bench, ``trim_lsb``
   * - R7
     - A shunt inductor that also resonates the 0.3 pF pad gives 17.5 dB of passive
       gain, not 20 dB, and the -40 dBm step only just clears the rising trip.
     - breaks a row
     - The bench's network resonates the rf_in node with a series inductor
       (270 nH, Q of 10) and returns the gate to rf_bias through a choke, for
       21.2 dB at 433.92 MHz (AC run of the fixture with the receiver's gate).
     - ``segment_typical`` at -40 dBm; ``segment_minus43`` (stretch)
   * - R8
     - A maximum step applies to a whole ngspice run, so the rx runs alone would
       take 19 to 30 minutes of CI on 8 cores.
     - breaks the CI budget
     - No maximum step in the rx transient, breakpoints at the envelope edges from
       the PWL source, and a once-off comparison with a maximum step of 1/40 of a
       carrier period (``make rx-step-check``).
     - the measured time of one rx run and of the whole CI run (README)
   * - R9
     - At -10 dBm the gate peaks about 1 V above vdd, beyond the 1.8 V devices'
       rating. No row covers it.
     - open
     - The rx bench prints ``gate_peak_v`` at every level, and the README states
       it. An input limiter is a candidate for a later mode.
     - rx bench at -10 dBm
   * - R10
     - res_high_po is 14% high at the slow corner and 3.4% higher at 85 C, so a
       0.40 mV step becomes 0.47 mV and the 31 to 32 carry exceeds 0.6 mV in most
       30-sample seeds.
     - breaks a row
     - Nominal step near 0.33 mV at tt, long units for a unit mismatch of 1.5% or
       less, range still past +-9 mV at the fast process.
     - offset bench, ``trim_lsb`` at slow_cold
   * - R11
     - Plain successive approximation ends on the code just past the target, so up
       to a whole step remains (0.66 mV at the slow corner).
     - breaks a row
     - After the six decisions the search measures the chosen code and its
       neighbour and keeps the nearer (``coswake.trim.search``).
     - ``test_trim.py``: a synthetic DAC with a half-step carry error, target on
       each side
   * - R12
     - Without TMAX, ngspice still caps the step at TSTEP, so a 0.1 ns TSTEP makes
       an rx run 5 to 7 minutes.
     - breaks the CI budget
     - The rx transient is ``tran 10n 37u`` with no TMAX, accuracy from the
       truncation error control, compared once with the fixed-step run (R8).
     - ``make rx-step-check``; the measured time of one rx run

The first cut was then read as at a design review, with short runs at single
corners, together with the plan for the drawn core, the CI budget and the planted
faults. Seven more findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At baseband the signal gate carries the board's 10 pF block capacitor and
       the pad through the inductors, and rep_gate does not, so the two Rg C time
       constants were about 450 and 150 ns. At tt, code 38 and no carrier, a
       -10 mV supply step with a 10 ns edge raised det_sig minus det_rep by
       3.3 mV and dout rose at 0.91 us, a false wake-up.
     - breaks a row
     - Both Rg are fed from one on-chip node, gate_supply, filtered from vdd by Rf
       and a MOS capacitor with a time constant far longer than either gate's. A
       supply step then reaches both gates alike, whatever the board hangs on
       rf_bias.
     - supply bench, ``supply_edges`` at every corner (step and ripple at 10 kHz,
       100 kHz and 1 MHz)
   * - R14
     - The CMRR bench drove rf_in and rep_gate from ideal sources, bypassing Rg,
       the DAC, the decoupling and the matching network, so the path of R13 was
       never measured.
     - breaks a row
     - The common mode is driven through the real gate-bias networks and the
       board network, and the two-drive solve stays.
     - cmrr bench, ``cmrr_dc`` and ``cmrr_1mhz``
   * - R15
     - The CMRR deck read gain1's device parameters (gm, id, gds), which an
       extracted netlist renumbers, so every run would fail once gain1 is drawn.
     - blocks a measurement
     - The deck reads only nets. gain1's RSS and gm over the common-mode range
       moved to a schematic-only target.
     - cmrr rows on the extracted core; ``make gain1-tail``
   * - R16
     - With 285 MOSFETs, 211 of them in the DAC, one rx run took about 5 minutes
       and the whole CI run 371 CPU-minutes, beyond what a 2-core machine ends in
       two hours.
     - breaks the CI budget
     - Each DAC bit is one instance of each unit device with m and mult of 2^k,
       the 48-device reference stack became a mirror whose ratio is set by m,
       and groups of units were merged (285 to 86 MOSFETs on the schematic).
       The drawn detector pair has MIM decoupling over its filter and wide
       fingers, so its extraction adds 24 MOSFETs, not 104.
     - the measured time of one rx run and of the whole CI run (README)
   * - R17
     - A DAC bit drawn as one wide device falls in another model bin than the
       unit, and an nf-fingered one gets another corner shift of vth, so every
       major carry moves.
     - breaks a row
     - A bit is the unit device with m = mult = 2^k, so its current is exactly
       2^k units at every corner and its one mismatch draw has the sigma of 2^k
       units.
     - offset bench, ``trim_lsb``; carry steps at tt compared with the first cut
   * - R18
     - A netlist fault in a drawn cell never reaches the simulation, which reads
       the extracted layout, so it either passes or breaks LVS, which is a crash
       and not a catch.
     - blocks a measurement
     - Netlist faults go in undrawn cells and aim at a cmrr row. A slip in a
       drawn cell goes in the layout script.
     - the ``[[fault]]`` entries in ``signoff/``
   * - R19
     - The hysteresis is about 0.45 mV wide at the detector output, so a slip in
       its ratio can't fail the model's pattern row.
     - blocks a measurement
     - The model's fault is sized from the decision arithmetic at every corner.
       A gain2 load at a tenth of its length leaves the falling trip 22 uV below
       idle at tt and above it at slow_cold and fast_hot, which the noise would
       decide. Loads at a twentieth put it 0.68 to 2.01 mV below idle at every
       corner, so dout stays high after the first one.
     - the model's fault ``gain2_loads_short`` on ``pattern_model``

The plan for the wake-pattern correlator was reviewed by reading once the
receiver had landed, working cases by hand from the datasheet, the model's
parameters and the kit's Liberty. The edge delays in R20 were then measured on
the rx traces of the CI run at commit 66cd5c3. Four more findings came out of it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - dout rises 0.12 to 0.22 us after the envelope at every level but falls
       0.36 us after it at -40 dBm and up to 1.08 us after it at -10 dBm
       (slow_cold), so a received one is up to a quarter bit longer than sent.
       Sampling four times a bit and restarting the bit timing on both edges,
       the clock 5% off loses a bit of 0xB1E4 in 9 to 35% of clock phases at
       -10 dBm.
     - breaks a row
     - The correlator samples eight times a bit (2 MHz), restarts its bit timing
       on rising edges only and reads each bit four samples after the last
       rising edge and every eight samples after that. The datasheet gives the
       longest gap between rising edges and the longest run of ones that a
       pattern may have at a 5% clock error.
     - logic bench, ``correlator_bench``: the pattern from -46 to -10 dBm at
       -5%, 0 and +5% and 16 clock phases, and a pattern at the gap limit, at
       every corner
   * - R21
     - The correlator acted on the transistors only at tt and -40 dBm, where a
       one is stretched by only 0.14 us, not at slow_cold and -10 dBm, the case
       of R20.
     - breaks a row
     - The rx runs with nominal devices send the whole pattern, run 5 us past
       its last bit and co-simulate the correlator's RTL on dout (d_cosim with
       Icarus), with the clock at -5% in the -10 dBm runs.
     - rx bench, project rows ``wakes_typical`` and ``wakes_corners`` (exactly
       one wake, after the last bit, at every level and corner of the segment
       rows)
   * - R22
     - din streams from committed model parameters at tt never see slow_cold's
       longer fall, and nothing held the model's dout edges to the transistors,
       so a change that doubled the detector's output capacitance would leave CI
       green while the part loses bits.
     - blocks a measurement
     - The logic bench makes the model's block runs at its own corner. The model
       bench's bursts run 1.5 us past their end, and the model's dout delays are
       compared with the extracted receiver's.
     - ``correlator_bench`` at every corner; project row ``model_edges``
       (within 50 ns at -36 and -10 dBm, every corner)
   * - R23
     - wake holds until clear, so random data shows one wake however many
       windows match, and a reference that copies the sticky output passes a
       correlator that accepts one error too few or too many.
     - blocks a measurement
     - The logic bench pulses clear one cycle after each wake and compares every
       wake time with an ideal correlator on the sent bits, with about 20
       expected matches at max_errors 1. The rate at max_errors 0 is counted by
       a make target.
     - logic bench, random-data cases; ``make false-wakes``; the logic fault
       ``correlator_distance_below``

Smaller points from the same review went into the plan without a finding of their
own. A match wins over clear in the same cycle (the logic bench's clear_match
case). The reset test also runs on the routed netlist with the kit's cell models,
because Icarus takes the else branch of an unknown if and passes a register
without reset on the RTL (flow bench, project row ``correlator_gate_reset``). The
cell budget counts logic cells only, and the power budget is an OpenSTA estimate
at tt with stated activities (project rows ``correlator_cells`` and
``correlator_power``). The datasheet states when a pattern can wake early.

The plan for drawing the remaining cells, the macro and the two modes was reviewed
by reading once every row was met, against signoff's documentation, the kit's
models and the project's netlists, with one trial of the folded extraction on the
CI run's netlists at commit 279e031. Five more findings came out of it. R24 and
R27 bear on the drawn cells and are covered below. R25 (the macro's schematic and
wire loads), R26 (start-up from sleep) and R28 (the correlator's current in sleep)
come with the macro and the modes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - signoff compares a given extracted netlist with the schematic, never with
       the GDS, and ``signoff extract`` leaves the old netlist in place when LVS
       fails. With gain1's layout fault applied and the GDS redrawn, the stale
       folded netlist of the clean layout would still be simulated, and a gain2
       fault that patches schematic and layout together would meet a netlist
       that no longer matches its schematic (a crash, not a catch).
     - breaks a row
     - ``python3 -m coswake.fold`` deletes both netlists of a cell before it runs
       ``signoff extract``, and writes the folded file only from a fresh
       extraction. Each folded file depends on its GDS, schematic and
       configuration in the Makefile, ``make check`` draws and extracts every
       cell again before ``signoff run`` (``make layout``), the circuit faults
       in gain2 rebuild the extraction in their build, and a layout-only fault
       redraws with no extraction left (``make redraw``).
     - ``test_a_failed_extraction_leaves_no_folded_file``; the faults
       ``gain2_drain_gate_swapped`` and ``gain2_loads_short`` caught by their
       rows at every corner; the layout faults caught by lvs
   * - R27
     - The runs that drawing, the macro and the modes add were not booked
       against the CI budget, which is the landed commit's CPU time on the same
       machine. Drawn and extracted finger by finger, the four new cells would
       add about 260 MOSFET instances to every rx run.
     - breaks a row
     - Every drawn cell is simulated from its folded extraction, which has about
       the instance count of its schematic, and each change books the runs it
       adds and removes in a table against the landed commit's CI time.
     - the CI time of each landing against the landed commit's, measured on the
       same machine (README, Simulation cost)
