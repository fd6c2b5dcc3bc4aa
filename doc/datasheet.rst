huncasc datasheet
=================

huncasc is a 2.4 GHz differential class-E power amplifier on SKY130 for a wireless sensor radio. It
carries an OFDM envelope without a supply modulator. Above the boundary amplitude A_b = 0.5, the
switches are driven by pulse-width pulse-position modulation (master mode, PW = A T / 2). Below it,
the pulse width is held at PW_s = 185 ps and the cascode gate follows the envelope,
V_G = aA + b (slave mode). At reset a successive-approximation search through the PA's own envelope
detector and comparator sets a, so that the two modes meet at A_b.

Operation
---------

After RST_N rises, the two-stage synchroniser takes two falling CLK edges. On the next rising edge
the detector's hold switch opens, keeping the master-mode output at A_b on the hold capacitor, and
on the third falling edge SLAVE rises with the trial code 32. One CLK cycle passes with no decision
while VG slews from VREFH to the trial tap, then one decision is made on each falling edge, bit 5
first. CMP = 1 (the slave output above the held master output) clears the trial bit. DONE rises on
the tenth falling edge after the release, at most 133.3 ns later, and CAL_SAT rises with it if the
search ended at code 0 or 63. SLAVE, HOLD, DONE, CAL_SAT and CODE each come from a flop of their
own. After DONE, SLAVE = slave_q OR (DONE AND MODE), and slave_q falls one CLK cycle after DONE, so
that only one input of that gate changes on any edge and MODE reaches SLAVE through gates only,
aligned with the pulse streams. A low MODE is therefore obeyed only from the first falling CLK edge
after DONE rises. While DONE is high the detector's currents, all but its gate-bias replica (16 to
28 uA), and the comparator's clock are off, and both wake when RST_N falls.

Release RST_N only once VG has reached VREFH, 51 to 57 ns after IBIAS reaches its 10 uA at the
four corners, with the other supplies up first (power-up deck, design notes). Released sooner, the
calibration can fail, since the hold capacitor may then keep a master output taken with VG still
below VREFH.

The baseband keeps A = A_b during reset and calibration, with both pulse streams running and
VENV = VB + 1.0 V. In slave mode it sets VENV = VB + (A / A_b) 1.0 V and leads VENV by the VENV-to-VG
delay, 1.8 to 2.5 ns (buffer bench). A VB trimmed once at room temperature and then held does not
follow the threshold, and the AM-AM span then fails its row at 85 C.

Ports
-----

============  ====  =======  ==========================================================
Port          Dir   Domain   Function
============  ====  =======  ==========================================================
PWM_P, PWM_N  in    VDD      master streams, PW = A T / 2, the N half half a period later
PWS_P, PWS_N  in    VDD      slave streams at PW_s = 185 ps, the same pulse positions
VENV          in    VDDH     envelope, VB + (A / A_b) 1.0 V below A_b, VB + 1.0 V above
VB            in    VDDH     b, from a diode-connected nfet_g5v0d10v5 (W 10 um, L 0.5 um)
                             carrying 2 uA on the same die, so that it follows the
                             cascode threshold with temperature (0.61 to 0.86 V over the
                             corners, code sweep deck); sinks the string current
VREFH         in    VDDH     cascode gate in master mode, 2.45 V
IBIAS         in    VDDH     10 uA drawn out of the pin by a current sink
CLK           in    VDD      75 MHz (f_RF / 32), high for 25 % of the period
RST_N         in    VDD      asynchronous reset; calibration runs at its release
MODE          in    VDD      1 selects slave mode and 0 master mode, from the first
                             falling CLK edge after DONE rises
OUTP, OUTN    out   RF       into 50 ohm differential
DONE          out   VDD      calibration finished
CAL_SAT       out   VDD      calibration ended at code 0 or 63
CODE[5:0]     out   VDD      calibrated code
VDD           pwr            1.71 to 1.89 V, logic, driver and detector
VDRAIN        pwr            1.7 to 1.9 V, PA drains through the matching network
VDDH          pwr            3.0 to 3.6 V, DAC and cascode-gate buffer
VSS           pwr            ground
============  ====  =======  ==========================================================

PWM_P, PWM_N, PWS_P and PWS_N take full-swing pulses with 25 ps edges, as from the benches'
100 ohm sources. A standard-cell buffer at the slow corners fails to pass the 104 ps pulse at A_b.

Operating conditions
--------------------

==========================  =========  ===================  =========
Condition                   Least      Typical              Greatest
==========================  =========  ===================  =========
VDD                         1.71 V     1.8 V                1.89 V
VDRAIN                      1.7 V      1.8 V                1.9 V
VDDH                        3.0 V      3.3 V                3.6 V
Temperature                 -20 C      27 C                 85 C
Load                                   50 ohm differential
CLK                                    75 MHz
Pulse-stream rate                      2.4 GHz
==========================  =========  ===================  =========

The corners that every row is judged at are tt (1.8 V, 1.8 V, 3.3 V, 27 C), ss_cold and ss_hot
(1.71 V, 1.7 V, 3.0 V at -20 C and 85 C, high R and C) and ff_hot (1.89 V, 1.9 V, 3.6 V, 85 C,
low R and C).

Results
-------

These figures come from ``signoff run signoff/huncasc.toml`` in the CI script on a clean clone of
commit f2dfcc0, on 2026-12-23, with the verdict SIGNOFF PASS. The core was simulated from its
finger-merged extraction with each terminal group's resistance from the resistance extraction, and
every other block from its schematic. The Status column is signoff's wording: it reads "on the
schematic", while the run's notes list the cells simulated from schematics and the core is not
among them. The EVM, average power and model rows are figures of the behavioural model, and its EVM
is an estimate, not a measurement (Model, below). The rows marked Recorded have no limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Peak differential output power into 50 ohm, extracted core
     - at least 12
     - 12.763
     - dBm
     - ss_hot
     - 12.763
     - 14.101
     - met on the schematic
   * - Power-added efficiency at peak, extracted core
     - at least 20
     - 22.911
     - %
     - ss_hot
     - 22.911
     - 27.622
     - met on the schematic
   * - Total DC power at peak, all supplies, typical
     - at most 100
     - 89.027
     - mW
     - tt
     - 89.027
     - 89.027
     - met on the schematic
   * - Largest cascode drain-to-gate voltage at peak, extracted core
     - at most 5
     - 3.5638
     - V
     - ff_hot
     - 2.3548
     - 3.5638
     - met on the schematic
   * - Largest switch drain-source voltage at peak, extracted core
     - at most 1.98
     - 1.817
     - V
     - ff_hot
     - 1.5506
     - 1.817
     - met on the schematic
   * - AM-AM strictly rising over 12 log-spaced amplitudes after calibration (1 = yes)
     - at least 1
     - 1
     -
     - tt
     - 1
     - 1
     - met on the schematic
   * - Output span of that monotonic AM-AM, peak over lowest amplitude
     - at least 30
     - 32.677
     - dB
     - ss_cold
     - 32.677
     - 35.331
     - met on the schematic
   * - Calibration finished, from the release of reset
     - at most 150
     - 133.16
     - ns
     - tt
     - 133.16
     - 133.16
     - met on the schematic
   * - Output step across the mode boundary after calibration
     - at least -1, at most 1
     - -0.21308
     - dB
     - ss_hot
     - -0.21308
     - -0.018475
     - met on the schematic
   * - The same step over a fixed-seed mismatch run, comparator and detector included
     - at least -1, at most 1
     - -0.36167
     - dB
     - tt sample 3
     - -0.36167
     - -0.04417
     - met on the schematic
   * - EVM with predistortion, 64-QAM OFDM, on the model (an estimate)
     - at most 3
     - 1.7143
     - %
     - ss_hot
     - 1.4229
     - 1.7143
     - met on the schematic
   * - Stretch: average output power with EVM under 5 %, on the model
     - at least 6
     - 7.2598
     - dBm
     - ss_hot
     - 7.2598
     - 8.6943
     - met on the schematic (stretch)
   * - Model AM-AM against the transistors at eight amplitudes
     - at most 0.5
     - 0.29533
     - dB
     - ss_hot
     - 0.12091
     - 0.29533
     - met on the schematic
   * - Whole circuit calibrates after reset, then amplifies in order (1 = yes), typical
     - at least 1
     - 1
     -
     - tt
     - 1
     - 1
     - met on the schematic
   * - Whole circuit calibrates after reset, then amplifies in order (1 = yes)
     - at least 1
     - 1
     -
     - tt
     - 1
     - 1
     - met on the schematic
   * - Phase margin of the cascode-gate Miller buffer, unity gain, loaded by its cascode gates
     - at least 45
     - 58.751
     - deg
     - ff_hot
     - 58.751
     - 63.812
     - met on the schematic
   * - Failures of the calibration logic's self-checking bench
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
   * - Routing and DRC violations left by the flow
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met
   * - Worst setup slack, slow corner, 5 % derate
     - at least 0
     - 0.2602
     - ns
     - tt
     - 0.2602
     - 0.2602
     - met
   * - Worst hold slack, slow corner, 5 % derate
     - at least 0
     - 0.5204
     - ns
     - tt
     - 0.5204
     - 0.5204
     - met
   * - Worst setup slack, fast corner, 5 % derate
     - at least 0
     - 0.9228
     - ns
     - tt
     - 0.9228
     - 0.9228
     - met
   * - Worst hold slack, fast corner, 5 % derate
     - at least 0
     - 0.1232
     - ns
     - tt
     - 0.1232
     - 0.1232
     - met
   * - Recorded: H2 of the differential output at peak, extracted core
     - no limit
     - -50.108
     - dBc
     - tt
     - -55.195
     - -43.758
     - measured on the schematic (stretch)
   * - Recorded: H3 of the differential output at peak, extracted core
     - no limit
     - -42.543
     - dBc
     - tt
     - -44.028
     - -39.599
     - measured on the schematic (stretch)
   * - Recorded: H3 power into the 50 ohm load at peak, extracted core
     - no limit
     - -28.606
     - dBm
     - tt
     - -31.036
     - -25.497
     - measured on the schematic (stretch)
   * - Recorded: 4.8 GHz common mode on each output at peak, extracted core
     - no limit
     - 0.40591
     - V
     - tt
     - 0.30665
     - 0.51134
     - measured on the schematic (stretch)
   * - Recorded: that common mode against the larger output's fundamental, extracted core
     - no limit
     - -5.8286
     - dBc
     - tt
     - -7.2989
     - -4.0299
     - measured on the schematic (stretch)
   * - Largest cascode drain-to-gate voltage in the first 2 ns of a burst, extracted core
     - at most 5
     - 3.9002
     - V
     - ff_hot
     - 2.7449
     - 3.9002
     - met on the schematic
   * - Largest switch drain-source voltage in the first 2 ns of a burst, extracted core
     - at most 1.98
     - 1.8463
     - V
     - ff_hot
     - 1.5716
     - 1.8463
     - met on the schematic
   * - Worst wiring section of the drawn core, current over the kit's electromigration limit at peak
     - at most 1
     - 0.51949
     -
     - ss_cold
     - 0.49383
     - 0.51949
     - met on the schematic

At the typical corner the found code is 52 and the step -0.02 dB. Over the eight mismatch samples
the code is 50 to 52 and the step -0.36 to -0.04 dB, which at one sample lies outside the 0.3 dB
aimed at. The first 2 ns of the peak run, from rest,
reach 1.85 V of switch drain-source voltage and 3.90 V of cascode drain-to-gate voltage at ff_hot,
held by rows of our own. The model's AM-AM lies within 0.30 dB of the transistors at every corner,
and its EVM with predistortion, replayed on the model corrected to the transistors at the found
code and one LSB either side, is 1.42 to 1.71 % (0.87 to 1.30 % through the model's exact inverse).
Without predistortion the replay gives 12.6 to 14.4 %, and with predistortion but no VENV lead 2.6
to 3.3 %.

The core's own configuration, ``signoff/core.toml``, judges the drawn core alone: DRC in KLayout and
Magic, LVS, and its switch and cascode on-resistance on signoff's resistance extraction, 17.9 to
24.6 ohm against 25 ohm. About 0.3 ohm of it is the drawn wiring, which a second row holds to 22.8
ohm, and about 2.8 ohm the extraction's resistance from each finger's source and drain to its metal
stripe. The whole-circuit benches simulate that resistance too (Layout, below), so every row above
includes it. It ended SIGNOFF PASS in the same CI run.

Harmonics and common mode
-------------------------

The two class-E halves switch half an RF period apart, each into one output. Their odd harmonics
are in antiphase like the fundamental and appear between OUTP and OUTN, while their even harmonics
are in phase and appear as a common mode on both pins. The 50 ohm differential load carries no
common-mode current, and the 20 fF of pad a side hardly any, so nothing terminates the 4.8 GHz
common mode. It stands on each output at 0.31 to 0.51 V, only 4.0 to 7.3 dB below that output's
fundamental, while H2 of the differential output is at least 43 dB below the carrier.

=======  =========  =========  =========  ===============  ===============
Corner   H2         H3         H3         2f0 common mode  2f0 common mode
=======  =========  =========  =========  ===============  ===============
tt       -50.1 dBc  -42.5 dBc  -28.6 dBm  0.406 V          -5.8 dBc
ss_cold  -55.2 dBc  -44.0 dBc  -30.4 dBm  0.328 V          -7.3 dBc
ss_hot   -54.3 dBc  -43.8 dBc  -31.0 dBm  0.307 V          -7.0 dBc
ff_hot   -43.8 dBc  -39.6 dBc  -25.5 dBm  0.511 V          -4.0 dBc
=======  =========  =========  =========  ===============  ===============

These come from the peak bench of the CI run on commit fa1e059, over the same 16 RF cycles before
24 ns as the output power row, and CI records them as rows with no limit. H2 and H3 are those of
OUTP - OUTN against its fundamental, and H3 in dBm is its power into the 50 ohm load. The common
mode is the 4.8 GHz amplitude of (OUTP + OUTN) / 2, and in dBc it is compared with the larger of
the two outputs' fundamentals.

The balun and output filter that follow OUTP and OUTN must handle two things. The balun must
reject the 4.8 GHz common mode, which is nearly as large as the fundamental on each pin. The filter
must reject H3, which leaves the IP 39.6 dB below the carrier (-25.5 dBm) at ff_hot, and H2, which
is 43.8 dB below it there. With the diode detector the common
mode is 0.06 V lower at ff_hot than with the Gilbert detector on the same drawing, so its
couplers load it a little more.

A load that does not reject the common mode shows what is at stake. In the split-load case the
50 ohm is split into 25 ohm from each output to ground. The differential signal sees the same
50 ohm, but the common mode now has 12.5 ohm to ground. ``make split`` runs it outside CI as the
peak bench with its differential resistor opened and the two 25 ohm resistors added (bench
peak_split of ``benches/split/huncasc_split.toml``, at ff_hot and tt, on commit 43e8fb5, with the
first rewired drawing and the Gilbert detector; it was not run again).

======================================  ==============  ==============  ==============  ==============
Figure                                  ff_hot, 50 ohm  ff_hot, split   tt, 50 ohm      tt, split
======================================  ==============  ==============  ==============  ==============
Output power at the fundamental         13.94 dBm       13.83 dBm       13.80 dBm       13.78 dBm
Power-added efficiency                  24.7 %          23.5 %          27.0 %          26.6 %
DC power, all supplies                  99.7 mW         102.1 mW        88.2 mW         89.3 mW
Largest cascode drain-to-gate voltage   3.52 V          3.60 V          3.07 V          3.18 V
H3 of the differential output           -39.2 dBc       -38.1 dBc       -42.5 dBc       -41.6 dBc
H3 power into the load                  -25.3 dBm       -24.3 dBm       -28.7 dBm       -27.9 dBm
2f0 common mode on each output          0.570 V         0.154 V         0.473 V         0.109 V
2f0 common-mode power into the load     none            -0.2 dBm        none            -3.2 dBm
======================================  ==============  ==============  ==============  ==============

At ff_hot -0.2 dBm of 4.8 GHz goes into the split load, only 14 dB below the carrier. The
supplies deliver 2.5 mW more and the fundamental drops by 0.1 dB, so the efficiency falls by 1.2
points, and the cascode's largest drain-to-gate voltage rises by 0.08 V. Were the split load an
antenna fed without a balun, this power would reach it at 2f0. The balun's common-mode rejection
at 4.8 GHz, together with the filter's loss there, sets how much of it reaches the antenna.

The specification's limits on the cascode drain-to-gate voltage (5.0 V) and the switch
drain-source voltage (1.98 V) are held over the first 2 ns of a burst as well, by rows of our
own. At ff_hot the switch drain reaches 1.85 V there, against 1.82 V over the last 16 cycles.

Curves
------

The pictures below are drawn by ``doc/plots.py`` (``make plots``) from the sign-off run named in
each picture's footer. The AM-AM and AM-PM lines are the model's at the code its own search finds;
the points are transistor runs after a calibration (the amam bench's twelve amplitudes and the
model bench's eight).

.. image:: plots/amam.png
   :width: 560

.. image:: plots/ampm.png
   :width: 560

.. image:: plots/pout_pae.png
   :width: 560

The calibration at tt: VHOLD keeps the master output at A_b when HOLD opens, and each decision
moves the trial code toward the level where VDET meets it.

.. image:: plots/calibration.png
   :width: 560

The OFDM replay at ss_cold, with and without the predistortion table:

.. image:: plots/ofdm_constellation.png
   :width: 560

.. image:: plots/ofdm_spectrum.png
   :width: 560

Model
-----

EVM is an estimate from the behavioural model in ``model/``, not a measurement. The model bench
simulates at each corner, in the same run: the driver with the extracted core and the matching
network over nine pulse widths in master mode and thirteen VG levels in slave mode (amplitude and
phase of the fundamental), the DAC and buffer (DC transfer, delay and lag of a small step, slew,
and the VENV-to-VG delay of a 10 MHz tone), the detector's transfer around A_b and its output
noise from .noise, and the comparator's offset. The master-mode widths at A = 1 and A_b are also
run with VG 0.35 to 1.05 V above VB, for the output while VG slews up to VREFH after a mode
change, and the buffer's rising and falling slews are measured apart. The model composes AM-AM and
AM-PM from these tables, runs the six-bit search with the detector noise and comparator offset, and replays 64-QAM
OFDM: 52 subcarriers on a 64-point FFT at 20 MHz, 128 symbols from a fixed seed, 10 times
raised-cosine upsampling (roll-off 0.15), one model step an RF cycle, a 100-point predistortion
table of AM-AM and AM-PM, and alignment by the least-error fractional delay and complex gain. The
drive puts A = 1 at 10 dB above the signal's rms, and the few samples beyond are clipped. VENV
leads the pulse streams by the delay that the buffer deck measures (1.8 to 2.5 ns).

The predistortion table is the inverse of the model's AM-AM and AM-PM at the code that the model's
own noiseless search finds, as a chip's table would be made before it is calibrated. The EVM row
does not replay that table on the same model. It replays it on the model corrected onto the
transistor run's AM-AM and AM-PM at its eight amplitudes, at the transistor run's calibrated code
and at one LSB either side, and reports the worst of the three. The figure therefore holds the
model's own error, the boundary step and a one-LSB spread of the found code. It leaves out a wider
spread of the code, drive above the nominal peak and VG ripple, and it remains an estimate. The
model bench also prints the average output power at the row's drive (pavg_dbm) and the old figure
with the model's exact inverse (evm_ideal_table_pct).

Detector
--------

The detector taps OUTP and OUTN through MIM couplers of about 0.1 and amplifies their difference in
a resistively loaded pair (gain 2.7 to 3.7 at 2.4 GHz). The pair's tail is split between VSS and a
node that carries the outputs' common mode, so the 4.8 GHz common-mode tone of each output (about
half the differential fundamental) moves the tail's both ends together and does not modulate the
pair's gain. The pair passes 0.03 to 0.05 of the tone into its differential output. Its outputs
drive a balanced bridge of diode-connected PMOS devices: one pair charges an upper envelope
capacitor with the larger output, the other a lower one with the smaller. Their difference holds
the envelope twice, and any product odd in the common mode enters both alike and cancels. Two
replica drops bring the lower envelope to the upper one's level, and a degenerated PMOS pair
amplifies the difference. Its load holds a triode nfet, whose resistance rises where the
envelope's slope falls (hot, slow, low VDD), and a replica of the follower's drop feeds it, so
that the slope and the level of VDET hold over the corners. A PMOS follower drives VDET and,
through the hold switch, the 1.8 pF hold capacitor. The offset of the chain is common to the live
and the held reading. While DONE is high the detector sleeps with its gate bias kept, and it wakes
within about 21 ns.

================================  ====================  =====================
Figure (det deck)                 worst                 at
================================  ====================  =====================
slope at A_b                      32.2 mV/dB            ff_hot_low (33.0 at
                                                        ss_hot, 40.8 at tt)
VDET over A_b +- 3 dB             0.870 to 1.162 V      ff_hot_low, tt
common-mode tone, four phases     0.23 LSB              ss_hot
master's tone against slave's     0.06 LSB              ss_hot
pre-stage common-mode ratio       0.048                 ff_rc_high
settling to 1 %                   7.8 ns                ss_hot
droop before a strobe             0.93 mV               ff_hot
kick on VHOLD while evaluating    5.2 mV                ff_hot
output loss                       0.0013 dB             ss_cold, ss_hot
supply power                      1.47 mW               ff_hot
current asleep                    27.5 uA               ff_hot
wake-up to 1 mV                   20.8 ns               ss_hot
================================  ====================  =====================

The figures come from the det deck's runs at the four corners and the three crossings named in the
design notes (block figures). The settling, the comparator's kick on VHOLD and the DC gain (1.3 to
2.1, with the pre-stage's gain ahead of the bridge) miss the plan's figures and stand in the
pending list. At ss_hot a trial's two strobes still differ by 0.72 LSB after a 16-code step. After a
calibration the detector sleeps. It wakes as RST_N falls and is settled within 21 ns, while the
hold switch opens about 30 ns after RST_N rises, so the wake-up adds nothing to the length of
reset.

Stability
---------

The buffer_stability row is the phase margin of the cascode-gate buffer's loop gain, measured in
the closed loop at the loop's own operating point. A copy of the buffer, wired at unity gain as
the top wires it and loaded by both cascode gates, carries a probe between its output and its
inverting input: a 0 V source in series and a current source to ground. Two .ac runs inject
through each in turn, and ``benches/loopprobe.py`` combines them by Middlebrook's double injection
into the loop gain T. The margin is read at T's first fall through 0 dB, at VG = 1.3 V and 2.45 V,
and the lower one counts. The margin of the same loop opened by a 1 kH inductor is printed beside
it as a cross-check where that measurement is clean.

Blocks
------

============  ==============================================================================
Block         Content
============  ==============================================================================
drv           per half a transmission-gate mux on SLAVE and a seven-stage taper at fan-out
              1.75, its first two stages skewed so that 80 ps passes at ss_cold
core          per half a 52/130 um final inverter, a 200 um nfet_01v8 switch, a 410 um
              nfet_g5v0d10v5 cascode and a 0.84/8 um idle bleeder on the switch drain; one VG
              for both halves; drawn, each device in two units placed A B B A with the other
              half's
match         per half a finite DC-feed class E at R = 152 ohm (8.2 nH feed, MIM top-up, series
              resonator, L-section to 25 ohm); coils are L with series R for Q = 15
dac           64-segment poly string from VB to VENV, 8 by 8 nfet_05v0_nvt tap tree, 1.8-to-3.3 V
              level shifters, VREFH through a pfet_g5v0d10v5 in master mode
buf           folded native-NMOS input, class-AB Miller output, 13 pF VG bypass, held off until
              IBIAS flows
det           diode envelope detector: 0.1 MIM couplers, a resistively loaded pair on a split
              tail, a balanced bridge of diode-connected PMOS onto upper and lower envelope
              capacitors, a DC amplifier with a temperature-tracking load and a follower-drop
              replica, a follower, and a low-threshold hold switch onto 1.8 pF; asleep with its
              gate bias kept while DONE is high
cmp           StrongARM on nfet_01v8_lvt inputs with sampling capacitors and a NAND latch; its
              tail clock held low while DONE is high
ctrl          SystemVerilog, synchroniser, search and mode gating, run in ngspice through Icarus
============  ==============================================================================

The figures of each block's own deck, and every design failure met while building it, are in the
design notes.

Layout
------

The core is drawn by ``layout/huncasc_core.py`` (``make layout``) and is DRC and LVS clean in the
kit's KLayout and Magic rules. From the bottom, the rows are the final inverters' PMOS and NMOS,
the switches and the cascodes, each device split in two units and placed A B B A about the centre
line, with field-poly dummies at the row ends and a tap ring around each row. The bleeders sit in
their own rings beside the inverter rows. The cell measures 88.0 by 58.1 um.

The wiring is sized for the class-E currents with 1.5 to spare against the kit's electromigration
limits at 90 C. The switch sources return through met3 and met4 into a met5 strap across the
cell, and the p inverters' sources into a second one. Their ends are the pins, so each supply must
be connected on both sides of the cell. The switch drains reach the cascode sources on met4 plates.
XN leaves on a met4 neck and XP on a met5 bus, both at the top edge, and VG on a met3 strap at the
left side. The tap rings carry body current only. The em bench holds every strap and via array on
those paths to the kit's limits at every corner, with the worst at 0.52 of its limit (ss_cold, ff_hot).

Every bench that holds the core simulates its finger-merged extraction, with one resistor in front
of each merged terminal taken from signoff's resistance extraction. That netlist gives the whole
extraction's peak within 0.03 dB in a sixth of the time. Against capacitance alone the peak is
0.49 to 0.51 dB lower, nearly all of it in the contacts and diffusion of the fingers (design notes,
core wiring). Every switch stripe and the cascode's source stripes carry two contact columns for
that reason, and every via array is drawn in blocks of at most 2 um (5 um for via4).

=====  ======  ========================================================
Pin    Metal   Place
=====  ======  ========================================================
VSS    met5    both sides, 12 um wide, over the switch row
VDD    met5    both sides, 5 um wide, below the inverter rows
XP     met5    top edge, a 4 um bus across the cascode row
XN     met4    top edge, a 6 um neck at the centre line
VG     met3    left side, a 2.4 um strap that reaches the right side too
DP     met3    below the inverter rows, at the centre line
DN     met3    below the inverter rows, at the centre line
=====  ======  ========================================================

.. image:: huncasc_core_layout.png
   :width: 480

The picture is written by ``layout/picture.py`` (``make picture``) from the GDS that
``make layout`` builds.
