coswake 433.92 MHz OOK wake-up receiver
=======================================

coswake is an always-on receiver for on-off keyed data at 433.92 MHz and
250 kb/s, built from SKY130 transistors for a battery-powered sensor chip. It
takes the carrier from a passive matching network on the board, detects its
envelope with a source follower, and compares the result against a matched
replica detector. Two resistor-loaded differential stages and a comparator with
hysteresis turn the difference into data on dout. A 6-bit trim code, found once
per part at 27 C and 1.8 V, sets the decision point 2.0 mV above the detector's
no-signal level. The receiver draws 7.62 uA from a 1.8 V supply at tt and 27 C,
including the 1 uA bias current that the board supplies (power bench of ``make
supply-current``, extracted layout). A wake-pattern correlator, clocked by the host
at 2 MHz, watches dout and raises wake when the 16-bit wake pattern arrives. It
takes an estimated 2.41 uW more at tt (flow bench of the CI run, routed netlist).

Unless a figure names another run, it is from the CI run, which is ``.ci/run``
(``signoff run`` on every configuration in ``signoff/``) in a fresh clone at commit
63440f5, with its output in that clone's ``build/signoff/coswake``. Every run
there simulates the extracted layout: all six cells from their folded C-only
extractions, the nets between them with the estimated wire loads of
``cells/coswake.sp``, and the kit's inverter on dout from its netlist. Runs of
``make`` targets that name an earlier commit, or say that they came before the four
cells were drawn, simulated cw_detpair and cw_gain1 from their extractions and the
other cells from their schematics.

Block diagram
-------------

.. code-block:: text

   rf_in ---------------------> signal detector --- det_sig --+
                                                              +--> gain1 --> gain2 --> comparator --> dout --> correlator --> wake
                rep_gate -----> replica detector -- det_rep --+                                                ^
                                                                         clk, rst_n, clear, pattern, max_errors
                   |
   rf_bias --+     |            trim0..trim5 --> trim DAC, steers current
             |     |                             between rf_bias and rep_gate
             Rg    Rg
             |     |
             +-----+-- gate_supply -- Rf 58 kohm -- vdd
                            |
                          Cf 53 pF

   ibias --> bias --> vbn and vbnc to every block

rf_bias and rep_gate are each decoupled to vss by 5.3 pF on chip. The correlator
is logic on sky130_fd_sc_hd cells from the same vdd, clocked by the host.

The detectors pass half of the envelope and all of their supply and temperature
drift as common mode, so gain1 sits on a cascoded tail and is held to a
common-mode rejection of at least 60 dB at DC and 40 dB at 1 MHz. The trim DAC
moves the two gate voltages against each other, so its step drifts only with
the gate resistors and the followers and not with the gain stages. Both gate
resistors hang from one on-chip node (gate_supply), filtered from vdd with a
3.1 us time constant, so that a supply step reaches both gates alike.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 30 34

   * - Pin
     - Type
     - Direction
     - Range
     - Notes
   * - vdd
     - supply
     - in
     - 1.62 to 1.98 V
     -
   * - vss
     - ground
     - in
     - 0 V
     -
   * - ibias
     - analog
     - in
     - 1 uA into the pin
     - Drawn from vdd by the board. The pin sits at 1.015 V.
   * - rf_in
     - RF
     - in
     - DC at the rf_bias level, carrier from -40 to -10 dBm at the port
     - Gate of the signal detector, returned to rf_bias by the board's choke.
       The gate peaks at 1.81 V at -40 dBm and 2.64 V at -10 dBm at tt.
   * - rf_bias
     - analog
     - out
     - 29.8 mV below vdd at code 32
     - DC return of the matching network, decoupled on chip by 5.3 pF.
       23.8 mV of the drop is across the supply filter and the rest across Rg.
   * - trim0 to trim5
     - digital
     - in
     - 0 V or vdd, static
     - Trim code, trim5 is the MSB. A higher code raises the decision point,
       and code 32 gives no correction.
   * - dout
     - digital
     - out
     - 0 V to vdd
     - High while the carrier is on. Every bench loads it with one
       sky130_fd_sc_hd__inv_1.

The correlator's pins are all digital, 0 V or vdd.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Notes
   * - clk
     - in
     - Sampling clock from the host's always-on oscillator, 2 MHz within 5%.
   * - rst_n
     - in
     - Asynchronous reset, active low. It clears wake at once and is released
       inside on the second rising clk edge.
   * - din
     - in
     - dout of the receiver, asynchronous to clk.
   * - pattern[15:0]
     - in
     - The wake pattern, first bit received in the MSB. Static while running.
       Every figure here is for 0xB1E4.
   * - max_errors[1:0]
     - in
     - The largest number of bits in which a received window may differ from
       pattern and still wake. Static while running.
   * - clear
     - in
     - Synchronous to clk. Clears wake on the next rising clk edge, unless a match
       sets it in the same cycle.
   * - wake
     - out
     - Rises after the last bit of a matching pattern and stays high until clear
       or rst_n.

The pin voltages are the operating point of the power deck at tt with code 32
(an ``op`` in place of its transient, run before the four cells were drawn). The
gate peaks are ``gate_peak_v`` of the CI run's rx run ``tt_pin_dbm_-40`` and the
highest gate voltage of ``make gate-stress`` at tt.

Operating conditions
--------------------

The specification is checked at three corners. The mismatch rows add 30
samples at each corner (5 for the received segment). Where a bench trims, the
code is found at 27 C and 1.8 V for each process corner and sample and is then
held at the corner's own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 85 C
     - low

The received segment is checked at -36 and -10 dBm at every corner and at -40
and -10 dBm at tt.

Default conditions
------------------

Typical figures are taken under these conditions unless stated otherwise.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.8 V
   * - temperature
     - 27 C
   * - process
     - tt, nominal devices
   * - bias current
     - 1 uA into ibias
   * - trim code
     - 38, the result of the trim search at 27 C and 1.8 V with nominal devices
       (``trim_code`` of the CI run's rx run ``tt_pin_dbm_-40``)
   * - board
     - the network below, with the port terminated in 50 ohm when there is no
       carrier

Board network
-------------

Every figure assumes this network between the 50 ohm antenna port and the pins.
It is the bench's own network (``benches/board.sp``).

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Between
   * - block capacitor
     - 10 pF
     - port and the match node
   * - series inductor
     - 270 nH, Q of 10 at 433.92 MHz
     - match node and rf_in
   * - choke
     - 680 nH, Q of 10
     - match node and rf_bias, with vtest in series (0 V in use)
   * - pad and package
     - 0.3 pF
     - rf_in to vss
   * - bias current
     - 1 uA
     - vdd into ibias
   * - dout load
     - one sky130_fd_sc_hd__inv_1
     - dout

The series inductor resonates the rf_in node for 21.2 dB of passive gain at
433.92 MHz (an AC run of the fixture with the first cut's detector gate,
schematic). A board with a different network changes the gain ahead of the
detector, and the figures below were run with this network only.

Absolute maximum conditions
---------------------------

No stress ratings have been characterized. The receiver has only been
simulated up to these conditions, and they should not be exceeded.

.. list-table::
   :header-rows: 1

   * - Condition
     - Highest simulated
     - Source
   * - supply
     - 1.98 V
     - the fast_hot corner
   * - temperature
     - -20 to 85 C
     - the slow_cold and fast_hot corners
   * - carrier at the port
     - -10 dBm
     - the rx runs at -10 dBm
   * - signal gate peak at -10 dBm
     - 2.87 V at fast_hot (2.65 V at tt, 2.44 V at slow_cold)
     - ``make gate-stress``, steady carrier, extracted layout

At -10 dBm the signal gate swings about 0.89 V above its 1.98 V supply at
fast_hot. The follower's drain is vdd and its body vss, so its terminal voltages
follow from rf_in and det_sig alone. With a steady -10 dBm carrier they read as
follows over 1 to 3 us after the carrier starts (``make gate-stress``, nominal
devices, extracted layout, code 32).

.. list-table::
   :header-rows: 1

   * - Corner
     - Vgs
     - Vgd
     - Vds, highest
     - Gate to bulk
   * - tt
     - -0.934 to +0.843 V
     - -1.063 to +0.850 V
     - 0.129 V
     - 0.737 to 2.651 V
   * - slow_cold
     - -0.902 to +0.815 V
     - -1.003 to +0.817 V
     - 0.101 V
     - 0.617 to 2.437 V
   * - fast_hot
     - -0.967 to +0.879 V
     - -1.138 to +0.893 V
     - 0.170 V
     - 0.842 to 2.873 V

The rx runs at -10 dBm read the peak 2% higher (``gate_peak_v`` of 2.93, 2.73 and
2.52 V in the CI run), because their transient runs at a reltol of 3e-4 where
this bench keeps 1e-4. Gate to source and gate to drain stay within 1.14 V, inside
the rating of the kit's 1.8 V devices. Only gate to bulk exceeds it, by up to 0.9 V across an
inverted channel. No row of the specification covers this stress, and an input
limiter is a candidate for a later revision.

Electrical characteristics
--------------------------

The table is generated by ``make datasheet`` from the CI run. Each row is
judged against its limit at the corners and samples that the row names, and the
Runs column counts them.

.. include:: characteristics.rst

The offset and CMRR rows are run on mismatch samples only. With nominal devices
at tt they read as follows (extracted layout).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - trim code, decision point minus +2.0 mV before and after trim
     - 38, -1.978 and -0.031 mV
     - ``signoff sim signoff/coswake.toml offset --corner tt --samples 0``
   * - offset with code 38 held, 1.62 to 1.98 V and -20 to 85 C
     - -0.085 to +0.066 mV
     - same
   * - trim step at 27 C and 1.8 V, mean and largest carry
     - 0.329 and 0.337 mV
     - same
   * - trim range at 27 C and 1.8 V
     - 20.7 mV
     - same
   * - first-stage CMRR, worst point at DC and at 1 MHz
     - 145.6 and 90.0 dB
     - ``signoff sim signoff/coswake.toml cmrr --corner tt --samples 0``

With matched devices the CMRR at DC is only the residue of the solver, and at
1 MHz it is set by the small wiring difference between det_sig and det_rep in
the extracted layout.

Supply current
--------------

The supply current is set almost entirely by copies of the 1 uA bias, so it
hardly moves with temperature. The power bench (idle, no carrier, code 38, so
that dout idles low as in use) was run at -20, 27 and 85 C at each corner's own
supply with ``make supply-current`` at commit 63440f5 (nominal devices, extracted
layout, output in ``build/signoff/supply-current``). About 0.46 uA of the total is
the comparator's second stage, which draws its sink current only while dout is
low.

.. include:: supply_current.rst

.. figure:: supply_current.png

   Idle supply current with the 1 uA bias against temperature at each corner's
   own supply. Power bench of ``make supply-current``, nominal devices,
   extracted layout.

Typical performance
-------------------

The plots are drawn by ``make datasheet`` from the CI run.

.. figure:: offset_trim.png

   Decision point minus its nominal +2.0 mV, referred to the detector output,
   for 30 mismatch samples at each corner. The upper plot is the middle code
   before trim (-2.0 mV with nominal devices, in the nominal offset run above).
   The lower plot is the code found at 27 C and 1.8 V (dots) and the worst case
   of that code held over 1.62 to 1.98 V and -20 to 85 C (crosses), with the
   limits of +-0.4 and +-1.5 mV. Offset bench of the CI run, extracted layout. A
   sample keeps its mismatch draw at every corner, so the untrimmed pattern
   repeats.

.. figure:: cmrr.png

   First-stage CMRR at DC and at 1 MHz against the detectors' common-mode level,
   five points from 50 mV below the no-signal level to 300 mV above it (or to
   0.15 V below vdd), for every sample at each corner. The worst points are
   84.4 dB at DC (fast_hot sample 26) and 61.1 dB at 1 MHz (slow_cold sample 26),
   against limits of 60 and 40 dB. cmrr bench of the CI run, extracted layout.

.. figure:: noise_density.png

   Noise density referred to the detector output at each corner with nominal
   devices. The differential output noise of gain2 from ``.noise`` is divided by
   the chain gain from the detector output, which an AC run with vtest gives.
   The shaded band from 1 kHz to 300 kHz is integrated for the noise row. noise
   bench of the CI run, extracted layout.

Data output timing
------------------

dout follows the carrier's envelope with a delay. It rises 0.15 to 0.30 us after
the carrier starts at every level, because the detector charges its output
filter within tens of nanoseconds and the chain then only has to cross the
decision point. It falls later, and more so the stronger the carrier: the sink
current discharges the detector's output filter at about 1 V/us, and the gain
stages recover from limiting. A received one is therefore longer than it was
sent, by up to a quarter bit at -10 dBm, and a zero after it as much shorter.
The correlator's bit timing is built around this (see Wake-pattern correlator).

.. list-table::
   :header-rows: 1

   * - Level
     - tt, rising / falling
     - slow_cold, rising / falling
     - fast_hot, rising / falling
   * - -40 dBm
     - 271 / 412 ns
     - 269 / 483 ns
     - 296 / 353 ns
   * - -36 dBm
     - 219 / 470 ns
     - 228 / 540 ns
     - 215 / 413 ns
   * - -30 dBm
     - 189 / 542 ns
     - 206 / 610 ns
     - 174 / 490 ns
   * - -20 dBm
     - 174 / 685 ns
     - 192 / 762 ns
     - 154 / 630 ns
   * - -10 dBm
     - 167 / 990 ns
     - 186 / 1144 ns
     - 146 / 861 ns

Each delay runs from the middle of the envelope's 20 ns edge to dout crossing
vdd/2, for a burst from 0.2 to 1.0 us (the model bench's transistor bursts in the
CI run, the same as ``make model``, nominal devices, extracted layout). The
envelope model gives the same delays within 28 ns at -36 and -10 dBm at every
corner, where the project row ``model_edges`` holds it to 50 ns. Elsewhere in the
table its rises are early by 9 to 34 ns, except at -40 dBm at fast_hot by 69 ns,
and its falls within 30 ns. The drawn comparator's wiring made every delay 23 to
79 ns longer than with its schematic.

Wake-pattern correlator
-----------------------

The correlator turns dout into wake, the one signal that the host acts on. It is
synthesizable SystemVerilog (``rtl/cw_correlator.sv``) on sky130_fd_sc_hd cells,
from the receiver's vdd, and samples din with the host's 2 MHz clock, eight
samples a bit at 250 kb/s.

din passes a two-register synchroniser and a majority filter over three samples,
so a one-sample glitch never reaches the bit timing. Every rising edge of the
filtered din restarts a sample count, and a bit is read 4 samples after the edge
and every 8 samples after that until the next rising edge. Falling edges are not
used, because their delay moves by 0.7 us with the level (table above) while the
rising delay stays within 0.13 us. Each bit read is shifted into a 16-bit window,
and after each bit the number of positions in which the window differs from
pattern is compared with max_errors. A match sets wake, which holds until clear
or rst_n. If clear is high in the cycle of a match, the match wins.

The window loads only once a bit, so its clock is gated by a latch and an AND gate
on the read strobe, because a flip-flop clocked at 2 MHz takes about 81 nW
whatever its data does (OpenSTA at tt on the routed netlist). With a clock tree
of small buffers, that halved the estimated power from 4.8 to 2.4 uW (flow runs
of the ungated and the gated RTL, activities from a gate-level simulation of the
routed netlist).

Timing
~~~~~~

The last bits of 0xB1E4 and the wake, with the carrier at the port (each mark
of the read line is a bit read):

.. code-block:: text

                bit 13       bit 14       bit 15
   carrier   ___|‾‾‾‾‾‾‾‾‾‾‾|____________|____________|_________________
   dout      ____|‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________________________________
   read             ^            ^            ^
   wake      _____________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾
                                                          |<->|
                                              0.05 to 2.0 us after the end of bit 15

With the nominal clock each bit is read from dout as it stood about 2.1 to 2.8 us
after the bit's start (four samples after the rising edge, plus the edge's own
delay from the table above and up to one sample of phase, worked out from the
RTL), and wake rises about 2.5 us after the read
point of the last bit, which the synchroniser, the filter and two register stages
take. On the logic bench wake rose 0.05 to 2.0 us after the end of the last bit
over every level, clock error and phase, and in the co-simulated transistor runs
(see Receiving the wake pattern) 1.0 to 1.3 us after it.

After rst_n rises, the correlator reads no bit until the first rising edge of
din, and the window holds zeros until then.

Clock tolerance and patterns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a clock error e, the read point drifts by 8 R e samples over R bits after a
rising edge. At 5% a pattern must keep to two rules, or the correlator can lose a
bit even with a perfect dout:

- At most 7 bits from one rising edge to the next. With the clock 5% slow, the
  last zero of a longer gap would be read after the next rising edge has already
  restarted the count.
- At most 4 ones in a row. With the clock 5% fast, the first zero after a longer
  run would be read while dout is still high from a -10 dBm carrier.

The rules bind the whole transmitted stream, not the pattern alone, so the bits
sent just before the pattern count too. 0xB1E4 starts with a one, so a stream that
ends in 0111 just before it already makes a run of 4 ones through its first bit,
the most that the rule allows, and the last rising edge before the pattern may sit
at most 7 bits before the pattern's first bit.

0xB1E4 has at most 6 bits between rising edges (bits 7 to 13) and at most 4 ones
in a row. The logic bench runs 0x81E4, whose gap of 7 bits sits at the limit, at
-10 dBm and at the lowest level at which 0xB1E4 woke, with the clock at -5%, 0
and +5% and 16 phases each, and it woke every time at every corner.

The same bench sends 0xB1E4 after two 10-bit preambles that take the stream to
the limits across the pattern's start: 1100100111, which makes 4 ones in a row
through the pattern's first bit, and 1101000000, whose last rising edge sits 7
bits before the pattern's first bit. At -10 dBm and at the lowest level at which
the plain pattern woke, with the clock at -5%, 0 and +5% and 16 phases, it woke
every time at every corner. As a printed count that gates nothing, it also sends
the pattern after preambles that break the run rule: after a run of 5 ones it was
missed once in 48 streams at slow_cold and -10 dBm, and after a run of 6 three
times at tt and eight times at slow_cold, all at -10 dBm and +5% clock.

Two more rules keep a pattern from waking early or on nothing. It must hold more
than max_errors ones, since the window is all zeros before the first bit. Each
zero-padded partial overlap with itself (the pattern shifted right by 1 to 15
bits) must differ from it in more than max_errors bits, or the first bits of a
pattern can wake the correlator before the pattern ends. For example 0x00FF at
max_errors 3 wakes three bits early. 0xB1E4 has 8 ones and its nearest overlap
differs in 7 bits, so it is safe at every max_errors.

False wakes
~~~~~~~~~~~

A 16-bit window of random OOK data matches the pattern within k errors with the
probability sum over i from 0 to k of C(16, i)/2^16 for each bit. This is a
property of the pattern length, not a fault, and the host should expect it when
the channel carries other traffic.

.. list-table::
   :header-rows: 1

   * - max_errors
     - Probability a bit
     - Counted on the logic bench, expected / woke
   * - 0
     - 1.53e-5
     - 22 / 22 in 1,630,346 windows (``make false-wakes`` before the four cells
       were drawn)
   * - 1
     - 2.59e-4
     - 18 / 18
   * - 2
     - 2.09e-3
     - 113 / 113
   * - 3
     - 1.06e-2
     - 530 / 530

The logic bench sends 780 streams of 64 random bits within the clock rules, at
-30 and -10 dBm and the three clock errors, at every corner, and pulses clear
one cycle after each wake, so every match is counted. The expected count comes
from an ideal correlator on the sent bits, and every wake must fall within 1 us
before to 3 us after the end of its matching bit. The counts were the same at all
three corners (CI run). The clock rules make a match about 1.5 times as likely as
on free random bits. With no carrier dout stays low, because the decision point
(+2.0 mV) lies about 40 noise sigmas above idle (37 to 54 uV rms, noise bench of
the CI run, extracted layout), so an idle channel gives no false wake.

Implementation
~~~~~~~~~~~~~~

``python3 -m coswake.flow`` (``make flow``, and the flow bench of the sign-off)
takes the RTL through the kit's stock OpenROAD flow for sky130hd, with the slow
(ss_n40C_1v60) and fast (ff_n40C_1v95) libraries both repaired.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - logic cells (without taps, fill and decaps)
     - 131, of which 36 are port, clock, hold and tie buffers and 31 are registers and the latch
   * - core area
     - 2,903 um2 (53.4 by 54.4 um)
   * - routed DRC and antenna violations
     - 0
   * - worst slack at ss_n40C_1v60, 5% derate
     - +0.686 ns (hold; setup +9.535 ns)
   * - worst slack at ff_n40C_1v95, 5% derate
     - +0.174 ns (hold; setup +9.880 ns)
   * - power at tt_025C_1v80, 2 MHz, random data at 250 kb/s
     - 2.41 uW (estimate)
   * - unknown outputs after reset, routed netlist
     - 0

Each slack is the worse of setup and hold, with each library loaded alone and
the routed SPEF. The tightest setup path is the 10 ns maximum delay allowed from
the asynchronous inputs din and rst_n to their first register, met by 9.5 ns, so
hold sets both figures. The fast library stops at 1.95 V, below the 1.98 V corner of the
receiver. The power is an estimate from OpenSTA, with the activity of every pin
taken from a unit-delay simulation of the routed netlist with 1,000 random bits
on din. The reset test holds every input unknown until rst_n falls and counts any
X or Z on wake from the first clock edge after that, in Icarus on the RTL and on
the routed netlist with the kit's cell models.

.. figure:: correlator.png

   The routed correlator, 58.9 by 59.8 um (``make correlator-plot`` from the GDS
   of ``make flow``).

Receiving the wake pattern
--------------------------

The receiver is meant to find the 16-bit wake pattern 0xB1E4 (1011000111100100,
sent MSB first at 250 kb/s). A bit is read on dout at 0.75 of its period, and every
dout edge that the data does not call for counts as an error.

Every rx run of the sign-off with nominal devices sends the whole pattern, goes
on for 5 us after its last bit, and co-simulates the correlator's RTL on dout
(d_cosim with Icarus, pattern 0xB1E4, max_errors 0). Its clock comes from a
pulse source with 3 ns edges at 2 MHz, and 5% slow in the -10 dBm runs, where
dout stretches a one the most. The locked segment rows judge the first byte. The
mismatch samples keep the 8-bit record without the correlator, because mismatch
does not reach the logic. The project rows ``wakes_typical`` and
``wakes_corners`` hold the correlator to exactly one wake, after the start of the
last bit.

.. list-table::
   :header-rows: 1

   * - Corner and level
     - Trim code
     - reltol, clock
     - Pattern errors
     - Wakes
     - Wake after the last bit
     - Transient
   * - tt, -43 dBm
     - 38
     - 1e-4, 2 MHz
     - 0
     - 1
     - +1.005 us
     - 270 s, 329,812 points
   * - tt, -40 dBm
     - 38
     - 1e-4, 2 MHz
     - 0
     - 1
     - +1.005 us
     - 266 s, 330,715 points
   * - tt, -36 dBm
     - 38
     - 0.00015, 2 MHz
     - 0
     - 1
     - +1.005 us
     - 222 s, 277,254 points
   * - tt, -10 dBm
     - 38
     - 0.0003, 1.9 MHz
     - 0
     - 1
     - +1.847 us
     - 216 s, 236,177 points
   * - slow_cold, -36 dBm
     - 37
     - 0.00015, 2 MHz
     - 0
     - 1
     - +1.005 us
     - 226 s, 276,749 points
   * - slow_cold, -10 dBm
     - 37
     - 0.0003, 1.9 MHz
     - 0
     - 1
     - +1.847 us
     - 210 s, 233,006 points
   * - fast_hot, -36 dBm
     - 39
     - 0.00015, 2 MHz
     - 0
     - 1
     - +1.005 us
     - 228 s, 278,463 points
   * - fast_hot, -10 dBm
     - 39
     - 0.0003, 1.9 MHz
     - 0
     - 1
     - +1.320 us
     - 243 s, 257,365 points

Every run read 1011000111100100. These are the rx runs of the CI run (nominal
devices, extracted layout), each after the trim search at 27 C and 1.8 V. wake
rises on a clock edge, and the clock starts at the same phase in every run, so
the runs at one clock frequency wake on the same edge or one later. At 1.9 MHz
dout's rising edges at tt and slow_cold come late enough to move every read one
clock (0.526 us) later than at fast_hot. The -43 dBm run serves the
stretch rows. The transients from -36 dBm up run at a looser reltol than the
deck's 1e-4, because the steps there are large. Over the first 9 us at tt each
reads the detector step within 3% of a run with a maximum step of 1/40 carrier
period and the dout edges within 5 ns (``make rx-step-check-levels``).

.. figure:: pattern.png

   The pattern at -40 dBm at tt. The rx run ``tt_pin_dbm_-40`` of the CI run is
   drawn with 20 ns means of the detector difference, and the envelope model's
   run from the block runs of the CI run's model bench at tt is drawn beside it
   without noise. The model's dout is drawn at 0.9 of its height to keep it
   visible.

Envelope model
--------------

Every level from -40 to -10 dBm at every corner, and an error rate with enough
bits, are far beyond a transistor run in CI, so the receiver also has an envelope
model (``coswake/model.py``). It follows the signal through the blocks:

1. The carrier amplitude at the detector gate is the port's open-circuit
   amplitude times the board network's gain at 433.92 MHz, from an AC run of the
   board with the detector pair as its load.
2. The detector's step is interpolated in log-log between five burst runs of the
   detector pair on the board at gate amplitudes of 10, 33, 110, 360 and
   1200 mV (set with the small-signal gain, so the network's compression at
   large drive is in the law), and goes on as a square law below 10 mV. It rises
   with the 63% time of the burst at that amplitude. It falls at the rate that
   the 1200 mV run shows at the same height above its final value, because a
   large step discharges nearly linearly through the sink current, and the last
   2% of that step settles first order with the 10 mV run's fall time.
3. gain1 and gain2 are their DC transfer curves (which hold their limiting)
   followed by one pole each. The curves come from a DC sweep of vtest through
   the whole receiver, read at det_sig minus det_rep, at gain1's outputs and at
   gain2's outputs, so each stage is loaded by the next. The poles are the -3 dB
   points of the AC run of the same receiver.
4. The comparator is its two trip points at its own input, read off the same
   sweep at the vtest of dout's rising and falling trips, and its two delays
   from gain2's output crossing a trip to dout crossing vdd/2 (the load inverter
   included), the means of the receiver's bursts at -30 and -20 dBm.
5. Noise is drawn with a fixed seed from the ``.noise`` density of the receiver,
   referred to the detector output by the chain's gain, from 500 Hz to 600 kHz.
   The offset is the decision point of the trim search at the corner with the
   code held, and the model moves its referred trips by the small difference
   between that point and the one its own curves give.

The model bench (``python3 -m coswake.model_bench``, the sign-off bench
``model``) makes every block run at the corner on the same netlists as the other
benches, writes the parameters to ``model_parameters.json``, reads them back and
runs the model. No figure of the model is typed in.

.. include:: model_parameters.rst

The table is generated by ``make model-plots`` from the three model runs of the
CI run, which are the runs of ``make model`` (nominal devices, extracted layout).

Agreement
~~~~~~~~~

The specification compares the model with the receiver on one figure, the
baseband step at the detector output. A burst from 0.2 to 1.0 us is sent at -40,
-30, -20 and -10 dBm,
and the step is the mean of det_sig minus det_rep over whole carrier periods from
0.5 to 1.0 us, less its mean from 0.1 to 0.2 us. The model's step is taken over
the same windows of its own burst. The same bursts, read until 1.5 us after
their end and with one more at -36 dBm, give dout's delays, which the project
row ``model_edges`` holds within 50 ns of the receiver's (see Data output
timing), so that the correlator's testbench gets streams with the receiver's own
edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 dBm
     - -30 dBm
     - -20 dBm
     - -10 dBm
     - Worst
   * - tt
     - 5.908 / 5.981 mV, -0.11 dB
     - 43.82 / 44.15 mV, -0.06 dB
     - 178.7 / 179.3 mV, -0.03 dB
     - 457.4 / 478.2 mV, -0.39 dB
     - 0.39 dB
   * - slow_cold
     - 6.589 / 6.667 mV, -0.10 dB
     - 47.54 / 47.81 mV, -0.05 dB
     - 183.7 / 184.1 mV, -0.02 dB
     - 515.6 / 535.5 mV, -0.33 dB
     - 0.33 dB
   * - fast_hot
     - 5.030 / 5.095 mV, -0.11 dB
     - 39.20 / 39.54 mV, -0.08 dB
     - 172.2 / 172.9 mV, -0.04 dB
     - 381.1 / 404.4 mV, -0.52 dB
     - 0.52 dB

Each cell gives the model's step, the extracted receiver's step and their ratio
(``make model``, nominal devices). The limit is 1.5 dB. The model reads the
-10 dBm step 0.3 to 0.5 dB low at every corner. There the follower is pushed
against the supply, and the interpolation between the 360 and 1200 mV runs does
not follow that bend exactly.

.. figure:: model_steps.png

   Detector step against input power from the model (lines) and from the
   extracted receiver's burst runs (circles) at each corner, ``make model`` and
   ``make model-plots``.

The same runs give the model's pattern figures. The 16-bit pattern is received
without error at every level from -40 to -10 dBm in 2 dB steps at all three
corners (``pattern_errors`` and ``pattern_errors_typical`` of 0). The
specification asks for -36 dBm at every corner and -40 dBm at tt.

Error rate
~~~~~~~~~~

``make ber`` sends 40,000 seeded random bits at each level from -46 to -36 dBm
in 1 dB steps at each corner through the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Every bit lost (errors = ones sent)
     - No error in 40,000 bits (95% bound 7.5e-5)
   * - tt
     - -46 and -45 dBm
     - -44 to -36 dBm
   * - slow_cold
     - -46 dBm
     - -45 to -36 dBm
   * - fast_hot
     - -46 to -44 dBm
     - -43 to -36 dBm

The edge is a cliff within 1 dB. The noise referred to the detector output is 37
to 54 uV rms, while the step changes by about 26% a dB near the decision point,
so a level either clears the rising trip by many times the noise or never
reaches it. At -40 dBm the sign-off bench counts no error in 10,000 bits at any
corner, which it reports as ``ber_minus40`` = 3e-4, the 95% bound (the
specification's stretch figure is 1e-3).

.. figure:: ber.png

   Bit error rate against input power on the model, ``make ber`` from the
   records of ``make model``. Where no error was counted the 95% upper bound is
   drawn.

Note that the model only holds the noise that ``.noise`` gives. Interference and
a carrier off its frequency are not in it.

Layout
------

Every cell is drawn by a short gdstk script of its own (``layout/cw_*.py``, with
the kit's layers, rules and shared device recipes in ``layout/kit.py``) into
``build/gds/`` by ``make gds``. Each cell has a configuration of its own in
``signoff/``, which checks it in Magic's full DRC rules and the kit's KLayout deck,
matches it to its schematic by LVS and holds one row on the cell alone at the
three corners, on its folded extraction. The GDS and the extractions are never
committed.

.. figure:: layout.png

   The six cells as drawn (``make layout-plot`` from the GDS of ``make gds``),
   with the signal chain in the upper row. cw_detpair and cw_gain1 abut as in the
   receiver, and the other cells are shown apart, not placed.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - MOSFET instances, extracted and folded
     - Row on the cell alone
     - Worst of the three corners
   * - cw_detpair
     - 12,730 um2
     - 823 fF
     - 24, 7
     - detector step at a 30 mV gate amplitude, at least 2 mV
     - 3.24 mV at fast_hot
   * - cw_gain1
     - 3,094 um2
     - 49.7 fF
     - 13, 5
     - DC gain, at least 5
     - 6.04 at fast_hot
   * - cw_gain2
     - 2,455 um2
     - 46.1 fF
     - 9, 5
     - DC gain, at least 5
     - 5.82 at fast_hot
   * - cw_comparator
     - 962 um2
     - 93.7 fF
     - 30, 13
     - hysteresis at its input, 10 to 50 mV
     - 15.7 mV at fast_hot (23.2 mV at tt)
   * - cw_trimdac
     - 10,429 um2
     - 922 fF
     - 359, 50
     - largest gate step over the major carries, 30 samples a corner, at most 0.6 mV
     - 0.484 mV at slow_cold, sample 27
   * - cw_bias
     - 1,814 um2
     - 46.2 fF
     - 6, 4
     - current into a gain stage's tail, 1.8 to 2.2 uA
     - 1.943 uA at slow_cold

Each cell has no DRC marker in either deck and matches its schematic. The figures
are from the cell configurations of the CI run (extracted layout). The drawn cells
hold 31,484 um2 of layout in all.

Matching. Both detectors, their gate resistors and gain1's input pair are laid
out as common-centroid or interdigitated arrays with dummies, and gain1's inputs
sit at the heights of the detector outputs, so the two cells abut and det_sig and
det_rep carry only the wiring of their extracted layout. gain2's pair is an ABBA
row of W = 10 um fingers with end dummies and its loads are interdigitated, as in
gain1. The comparator's diode and cross-coupled PMOS units (2, 2, 3 and 3 units)
share one mirror-symmetric row with dummies at each end, because their ratio sets
the hysteresis. The DAC's 63 bit units, the 3 units of its unit diode and the
always-on unit sit in one array of 3 by 23 places inside a ring of dummy units,
placed point-symmetric about the centre with bit 0 in the middle, and the PMOS
mirror's 37 and 3 units share one 5 by 8 array. The bias cell's five string
segments are one interdigitated group with end dummies.

Folded extraction. Magic writes every finger as an instance of its own, and the
rx transients evaluate each instance at every time point. ``make extracted`` takes
each cell's extraction from ``signoff extract`` and folds every group of instances
with the same model, terminals, w and l into one with m = mult = its count (the kit
scales a device's mismatch sigma by 1/sqrt(l w mult), so the folded device keeps
its fingers' statistics). Each bit's series mid-nodes in the DAC are joined in the
layout as in the schematic, so that its units fold into one instance for each
device of the stack. The receiver is simulated from these folded netlists, 84
MOSFET instances against 441 unfolded, and the cells' internal wiring rides along
as extracted. The estimated wire loads of ``cells/coswake.sp`` on the nets between
the cells stay until the receiver is placed as one macro.

Finding the trim code
---------------------

Each part needs its own code, because the untrimmed decision point spreads over
about 5 mV. The code is found once at 27 C and 1.8 V with no carrier and is then
held at every supply and temperature. The search drives vtest, the DC source in
series with the choke, which moves rf_in against rf_bias. With vtest at 0 V the
part is in normal use.

1. Terminate the port in 50 ohm, set vdd to 1.8 V and hold the part at 27 C.
2. For a code under test, sweep vtest from -25 mV to +25 mV and back. Note the
   vtest at which dout rises on the way up and at which it falls on the way
   down. Their mean is the decision point at that code, and their difference is
   the hysteresis.
3. Starting from code 0, set trim5 and keep it if the decision point is still at
   or below the target. Do the same for trim4 down to trim0.
4. Measure the code found and the code above it, and keep the one whose decision
   point is nearer the target.

The target is +2.0 mV at the detector output. A vtest change reaches the
detector difference with a gain of 0.878 to 0.890 (the CI run's cmrr runs at
every corner and sample, differential drive at 1 Hz at the two common-mode
points nearest the no-signal level, extracted layout), so the target at vtest is
+2.26 mV. The spread of that gain moves the trimmed decision point by less than
0.02 mV. For example, with nominal devices at tt the decision point at code 32
is 2.0 mV short of the target, and the search ends on code 38, 0.03 mV below it
(the nominal offset run above).

The benches run the same search (``coswake.trim.search``) but read the
detector difference directly. It needs at most eight measurements. The codes
span about 20 mV, about 10 mV either side of code 32, and a part whose decision
point lies beyond that ends on code 0 or 63 short of the target.
