Design notes
============

Each failure met while building huncasc, with its cause and fix, and the figures of the block decks
with the run that made them.

Failures
--------

The VB trim broke the calibration logic
   VB was to be trimmed with an operating-point run of the replica, then ``alterparam`` and
   ``reset`` before the transient. In a deck with the logic this left ctrl with no ports ("mismatched
   XSPICE/co-simulator input counts: 4/0"), because ngspice's d_cosim cannot start Icarus a second
   time in one process: any analysis after the first one of a run loses the logic. Its outputs then
   stay low, which in the peak bench looks like a working reset. We now copy the replica's voltage
   onto the VB source with a unity voltage-controlled source in the bench fixture, during the same
   transient, and each deck runs exactly one analysis.

The held level was the operating point's
   In the first whole-circuit run VHOLD stayed at 0.915 V through reset while VDET sat at 1.26 V,
   and the search ended at code 24 with a 9.3 dB step, although function_tt passed. HOLD was low
   from the first instant: RST_N was low from t = 0, and Icarus runs an asynchronous reset branch
   only on the falling edge, so no flop was reset until its first clock edge. A real flop resets
   on the level, so the benches now assert RST_N with an edge (high at t = 0, low at 0.1 ns), as
   any reset sequence does.

The detector saw 0.5 V a side, not 0.35 V
   The detector had been biased for 0.35 V a side at A_b, but the PA delivers 9.4 to 10.3 dBm
   there (0.46 to 0.52 V a side), which put VDET at 1.26 V, outside its 1.0 +- 0.2 V window. Each
   coupler is now a capacitive divider (0.6 pF into 0.27 pF at the rectifier gate), and the det
   deck drives 0.5 V a side.

The detector ranked the modes by their common-mode harmonics
   In the whole circuit the calibration ended at code 39 at ss_cold, 45 at ss_hot and 63 at ff_hot
   (CAL_SAT), although the code sweep puts the crossing of the fundamentals at 44, 57 and 55. The
   step was -1.74, -3.07 and +0.99 dB, and 0.33 dB at tt. Each output carries a large common-mode
   second harmonic, because the two halves run half a period apart and the 50 ohm load is
   differential only: at tt in master mode at A_b it is 0.50 V against 1.03 V of differential
   fundamental, and in slave mode about 0.37 V against 0.98 V. The full-wave rectifier follows the
   single-ended peaks, so the master reads high against the slave, by a share that moves with the
   corner. At ff_hot the slave at code 63 is 1 dB above the master in fundamental yet reads 49 mV
   lower. The figures come from a scratch copy of the codesweep deck with the detector added and
   both outputs written out, run with signoff sim at tt and ff_hot.

   This is the first recorded attempt at boundary_step, function and amam_monotonic at those
   corners. Two second-harmonic traps at the rectifier gates were tried in the same scratch
   deck, each a series LC at 4.8 GHz that stands in for the divider's shunt capacitor at 2.4 GHz.
   With the 0.6 pF coupler (5.5 nH, 0.2 pF) the detector placed the master within about two codes
   of the fundamental's crossing at tt, but the trap loaded the outputs' second harmonic enough to
   raise the master output at A_b at ff_hot above the slave at code 63. With a 0.2 pF coupler
   (20.9 nH, 52 fF) the PA was undisturbed, but the detector was still about 5 codes off at tt
   (-1.2 dB) and ff_hot (+1 dB). Neither is in the design. The next attempt should sense the
   differential signal itself rather than filter the single-ended one.

Comparator decisions followed the previous one
   The NAND latch gate whose other input is low adds Miller load to one side of the StrongARM only,
   so 1 mV decisions repeated the last result. Two inverters on each side now isolate the latch
   from the NAND gates.

Kickback moved the held level
   The input pair's kickback put 10 to 12 mV on the 1.8 pF hold capacitor, and unequal input
   impedances would turn that into offset. Each comparator input now samples onto its own 0.3 pF
   MIM through a low-threshold transmission gate that opens with CLK and closes two gate delays
   after the internal clock falls, so the pair's charge never reaches the detector.

Transmission gates had a dead band near 1 V at ss_cold
   A standard transmission gate (W 1/2 um) measures about 60 kohm at 1.0 V at ss_cold and
   VDD = 1.71 V. The comparator's sampling gates and the detector's hold switch use
   nfet_01v8_lvt devices.

The held value drifted at each strobe
   The input pair's source node rose back slowly in weak inversion, so its gate charge had not
   returned when the sampling gate closed. The tail node is now precharged to VDD and the gate
   closes two gate delays later.

VDET settled in about 7 ns
   In track mode the 1.8 pF hold capacitor charged through the filter resistor. The hold switch
   now taps the rectifier output ahead of the second pole, so the hold capacitor never loads VDET.

The rectifier gate bias settled slowly
   A 5 kohm gate bias against about 0.8 pF of coupler and gate took about 4 ns to settle after each
   amplitude step. The bias resistor is now 2.5 kohm and the rectifier devices are 30/0.15 um.

Decoder outputs sat at mid-level
   An internal node ``y`` and the port ``Y`` of a decoder gate were one node, because SPICE
   ignores case. The internal node is now ``nand``.

VDAC rose slowly behind the column lines
   The pass devices acted as source followers of weakly driven gate lines. The decoder's output
   inverters are now 16/8 um, for a column line of about 0.2 pF.

Code changes kicked the string below VB
   The 5 V level shifter had one fast and one slow edge, so a new row and column turned on about
   0.5 ns before the old ones turned off. Native pull-downs against cross-coupled PMOS make both
   edges alike, which cut the kicks several-fold.

The DAC's monotonicity check read the buffer's kickback
   Reading each code at the end of a 3 ns slot caught the buffer's input still settling. The dac
   deck now checks monotonicity from an operating point at each of the 64 codes, and measures
   settling separately.

mult= did nothing on the kit's transistors
   In the sky130_fd_pr transistor subcircuits ``mult`` appears only in the mismatch expression, so
   the buffer's output stage carried about 1/25 of its intended current. Every block uses nf= with
   W as the total width.

The class-AB quiescent current was off by about 2x
   The class-AB replicas fell in a different model bin from the output devices. Each replica is
   now one finger of the device it mirrors.

The buffer had 44 to 50 deg of margin
   The output pole was low and the Miller capacitor made a right-half-plane zero. More output
   current and poly in series with each Miller capacitor (2.7 kohm then, 1.8 kohm now) give 59 to
   64 deg.

VG ripple was 114 mV with 9.5 pF of bypass
   The cascode is 410 um a half, wider than first estimated. 13 pF of bypass gives 84 mV.

The buffer deck crawled under signoff
   signoff runs ngspice in its hsa compatibility mode, in which the loop-opened copy of the buffer
   crawled through the transient. The deck now closes the loop (a 1 ohm resistor) after the .ac
   runs, and the transient takes about 35 s.

The planted Miller fault crashed the buffer deck instead of failing its row
   With the Miller capacitors shrunk, the loop rings and the deck's transient measures failed, so
   the deck quit with an error at three corners and signoff saw no margin at all. The deck now
   prints the phase margin before the transient, and a failed transient measure leaves out only
   the transient figures.

The first matching network gave 5.5 dBm
   The series resonator's capacitor had been sized for resonance near 3.7 GHz. It is now computed
   from Cs = 1/(w^2 L) and the series branch's impedance is checked numerically.

The device capacitance filled the class-E C at R = 250 to 290 ohm
   The off-state drain capacitance of a 200 to 250 um cascode is 150 to 240 fF, already the whole
   class-E capacitance at the first R of 290 ohm. Each half now works at R = 152 ohm, where about 300 fF is
   allowed, and the network is tuned by transient with the junction capacitance's voltage
   dependence.

Drain efficiency stayed near 38 %
   Conduction loss in the cascode dominated. It is now 410 um wide; above about 460 um the added
   capacitance and drive cost more than the on-resistance saves.

drv swallowed 104 ps at ss_cold
   A NAND-NAND mux and a fan-out-3 taper are too slow here (104 ps came out as 63 ps even at tt).
   The mux is now a pair of transmission gates, the taper runs at fan-out 1.75, and its first two
   stages are skewed so that each pulse widens by 20 to 75 ps. 80 ps passes at every corner.

The skewed stages raised the A = 1 duty to about 60 %
   That pushed the RF path to 91 mW at tt. R went from 139 to 152 ohm, the cascode from 460 to
   410 um, the switch from 230 to 200 um and the final inverter from 60/150 to 52/130 um.

The modes did not meet at PW_s = 135 ps
   The taper widens narrow pulses more than wide ones (104 ps reaches the switch gate as 146 to
   161 ps, 135 ps as 180 to 199 ps), so with VG limited to VB + 1.0 V the slave output at code 63
   stayed below the master output at A_b at tt, ss_hot and ff_hot, and calibration would have
   ended at code 63 with CAL_SAT set. A wider cascode raised both curves together, and a higher VB
   would have cut the AM-AM floor to about 20 dB. PW_s is now 185 ps; the codesweep deck places the
   crossing at code 44 to 57 at every corner with 0.18 to 0.25 dB per LSB. The argument is
   unchanged: the slave pulse is wider than the boundary pulse, so the modes meet at the cascode's
   current knee.

The drv bench read the wrong pulse
   The driver's 250 to 400 ps latency put the previous pulse in the measuring window. The deck now
   measures the latency first and windows each pulse relative to it.

The switch drain idled at VDRAIN
   With no pulses the cascode leaks more than the off switch, so the switch drain drifted up to
   1.88 V at ff_hot (the peak deck's operating point). The first gate edge of a burst couples
   about 0.12 V more onto it through the switch's gate-drain overlap, so the first 2 ns of every
   peak run reached 2.00 V at ff_hot and 1.92 V at tt, against 1.98 V, while the settled cycles
   stayed at 1.64 V. Each half now has a weak always-on bleeder (two fingers of 0.42/8 um) from
   the switch drain to ground. On the extracted core the peak deck's first 2 ns reach 1.61 V at
   tt and 1.73 V at ff_hot, and the settled figures did not move (14.70 dBm and 4.08 V at ff_hot).
   The peak deck now prints the first 2 ns as vds_sw_start_v and vdg_cas_start_v.

The powerup deck's first burst ran before VG was up
   IBIAS reaches the buffer at 230 to 240 ns, and the buffer then took about 40 ns to bring VG
   from about 1.06 V to VREFH. The first version started the pulses at 240 ns, so its burst ran at
   VG near 1.2 V and read 2.0 V of drain-to-gate stress. The pulses now start at 300 ns, and the
   deck prints VG over the nanosecond before them (2.458 to 2.466 V at every corner).

The peak deck measured whatever the run had written
   rfmeas took the last 16 cycles of rf.txt, so a transient cut short would still have printed
   figures. The deck now quits on a short run, and rfmeas measures the 16 cycles before 24 ns and
   refuses a file that stops earlier (tests/cases/peak_truncated).

The ripple deck did not describe the design
   It still drove PW_s = 135 ps and trimmed VB from a 1 uA/um replica of its own, so its 49 mV of
   slave ripple at tt belonged to neither. It now drives 185 ps and copies the fixture's replica.

The cascode could not be split into common-centroid units
   It had 41 fingers, and every core device took its junctions from a one-stripe-a-finger
   formula, so the cascode's drain sidewall was about 400 um too long (about 34 fF of the 299 fF
   class-E capacitance). Every core device now has an even finger count in two units a half,
   with ad, as, pd and ps from the drawn stripes (drains shared between fingers). The cascode is
   2 x 20 fingers of 10.25 um.

The drawn drains carried five times the estimated wire load
   The first extraction put about 125 fF on each drain against the 25 fF estimate, mostly 65 fF
   of coupling between the drain and the switch-to-cascode node and 30 fF between XP and XN.
   Narrower met2 buses (2.4 um), the XN trunk kept over its own units and no met4 over the drains
   brought these to 51 fF and 6.6 fF. The shunt MIM of the matching network went from 4 x 4 um
   to 6.5 x 6.5 um for the rest. The network is now tuned to the extracted core: with the
   schematic core and no wire loads, the first 2 ns of the peak deck would reach 5.10 V of
   drain-to-gate stress at ff_hot.

The core's LVS refused the wire loads and missed the bleeders
   LVS rejects ideal capacitors, so the core schematic lost its wire-load estimates once the
   layout existed; the extraction now supplies the wiring. When the bleeders entered the
   schematic, LVS failed until each was drawn in its own tap ring under the switch row.

Via cuts broke their spacing
   Each via cut had been snapped to the 5 nm grid on its own, so some via1 spacings came out at
   0.165 um. The script now snaps an array's origin and adds whole pitches.

The first differential squarer rectified its own tail
   A squarer of OUTP - OUTN with a transistor tail and couplers of 0.1 to 0.15 moved VDET by 20 to
   50 mV under the 4.8 GHz common-mode tone at 90 and 270 degrees, because the tail and the lower
   pair sat at or near triode and the tone's swing on the source node was rectified. The couplers
   now pass 5 % of each output (29 fF into 0.5 pF). A larger share raises the slope, but the
   common-mode error grows faster than the signal (0.2 to 0.5 dB at about 7 %).

A transistor tail let the common mode move the total current
   With a cascoded transistor tail the total current moved by 0.05 % with the common mode, which a
   single-ended output reads as 0.6 to 1 mV (0.07 to 0.1 dB). Longer or wider tail devices made it
   worse. The tail is now a cascode over a 390 ohm resistor, a common-mode replica node (both
   outputs summed on one MIM node) feeds the tail's charging current through 27 fF, and a
   differential output stage turns ON - OP into VDET, so a shift of the total current cancels.
   A PMOS mirror folding OP into ON (8 to 13 mV of move), the replica fed into the lower drains
   and a wider pair in weaker inversion were tried and not kept.

The det deck's tone left charge on the couplers
   A tone switched on at full amplitude at t = 0 left charge on the couplers that decayed over
   tens of nanoseconds and read as several mV of move at 90 and 270 degrees. The deck now ramps
   the tone over 3 ns and measures about 70 ns later.

The detector settles in 2.6 to 4.8 ns and its slope is half the plan's
   Two of the plan's detector budgets are missed. At CLK fall the comparator's sampling
   capacitors reconnect and kick VDET by about 16 mV, which decays through the 860 ohm output, so
   a 3 dB step settles in 2.6 to 4.8 ns against 2 ns (1.7 ns at tt with a plain 0.3 pF load). A
   trial has 10 ns, and the settle deck shows the residual at the strobes. The slope is 12 to
   16 mV/dB against about 30, because a larger coupler share costs more in common-mode error than
   it gains and there is no headroom for more gain at 1.71 V. With the comparator's 2.4 mV offset
   sigma that is about 0.15 dB a sigma, and the eight mismatch samples stay within 0.32 dB.

SLAVE was decoded from two state bits
   ctrl's state was binary and SLAVE was decoded from both bits, so a skew between the flops at
   the SETTLE to SEARCH edge could make a runt, and after DONE the gate could change two inputs on
   one edge. A one-hot step register now runs the search, every calibration output has its own
   flop, and SLAVE = slave_q OR (DONE AND MODE) with slave_q cleared one CLK after DONE. The
   system deck at tt gives the same code, step and timing as before. SLAVE now stays high for one
   more CLK cycle after DONE when MODE = 0.

A trial's residual hid in the detector's gate bias
   The settle deck showed 0.22 to 0.25 LSB between the two strobes of a trial with the first
   detector, most of it from the rectifier's gate bias (39 kohm and 0.8 pF, about 30 ns), which
   each amplitude step kicked. The Gilbert-cell detector's gate bias settles in about 6 ns.

A lower Miller-zero resistor made the buffer faster but settle later
   Replacing the buffer's two 2.7 kohm zero resistors with 1.9 to 6 kohm of res_high_po raised
   the unity-gain frequency from 93 to 137 MHz at tt, but the half-scale step settled in 7.7 to
   13.4 ns against 7.1, and at 6 kohm the margin fell to 47 deg. Not kept.

The buffer was still in its undershoot one strobe after a trial
   At ss_hot the settle deck left 0.30 LSB between a trial's two strobes, 0.15 LSB of it on VG:
   the buffer overshot its half-scale step by about 3 % and was still recovering 10 ns later.
   The gate capacitance of the output devices, close to the 0.29 pF Miller capacitors, held the
   output pole down. The Miller capacitors are now 0.45 pF, their series resistors 1.8 kohm and
   the native pair 20 um. The half-scale step settles in 5.5 to 6.6 ns, and the worst search
   residual at ss_hot fell to 0.03 LSB. The large-signal slew of a full-scale step fell from
   0.26 to 0.19 V/ns at ss_hot. Tried and not kept, at ss_hot: the series resistor alone (1.7 to
   3.9 kohm; above 2.7 kohm the pole it forms with the output gates rings near 180 MHz), larger
   Miller capacitors alone (49 to 62 MHz, 12 to 16 ns), bypass capacitors on the bias lines (no
   change), 0.58 pF with a 35 um pair (full-scale slew 0.15 V/ns, 56 deg at ff_hot) and a larger
   tail current.

VG ripple stays over its budget at ff_hot
   With the switches running at A_b in master mode, VG carries 137 mV peak to peak at ff_hot on
   the extracted core (116 mV on the schematic core) against the 100 mV budgeted; slave mode and
   the other corners stay within it. A 16.7 pF bypass in place of 13 pF took the schematic figure
   only from 116 to 109 mV and cut the margin to 54 deg, so the ripple is not set by the bypass
   alone. No row moves with it, since every whole-circuit bench simulates it, and it is left as
   a missed budget.

Device bypass froze the buffer at ss_cold
   To save CPU time we tried ngspice's device bypass in the long decks. At tt the peak and system
   figures moved by 0.03 dB at most and the runs were about 12 % faster, but at ss_cold the
   buffer's output sat near 1.5 V through reset instead of at VREFH, then overshot to 2.97 V when
   it woke at about 30 ns, and the search ended at code 31 in place of 44 (model deck, ss_cold).
   The same deck without bypass holds VG at 2.452 V from the start. Bypass is not used anywhere.

A larger time-step cap made the system deck slower
   With the transient's largest step at 8 ps in place of 4 ps, the system deck at tt took 61300
   time points against 66990 but 328 s against 286 s in the same conditions, with the step 0.004
   dB apart, since the larger steps cost more Newton iterations and rejected points. The cap
   stays at 4 ps.

The system deck's reordered levels had not settled
   With the step's two levels moved to the front, a 14 ns master level and a 17 ns slave level at
   A_b/4 left VG still slewing at tt: the master output read 0.085 dB low and A_b/4 1 dB high. The
   output climbs for about 8 ns after VG starts up towards VREFH and falls for over 10 ns on the
   way back down. The levels are now 20 ns and 22 ns, and every corner's step lies within 0.002
   dB of the earlier order's.

The detector deck stopped at the first envelope step
   With the envelope stepping in 50 ps under a 2.4 GHz tone, the model's detector deck stopped
   with "timestep too small" at the second level at tt. The envelope now steps in 200 ps, which
   the detector's own bandwidth cannot tell apart.

.noise found nothing to keep
   After the detector deck's transient, whose save list names only three nodes, .noise ran with
   "no data saved" and the deck printed no total. The noise analysis now runs first, before the
   save list is set.

A measurement window ended a rounding error past the run
   The last window of the model's core and transistor decks ended exactly at the stop time, which
   the deck reads back rounded to 0.1 ps, so the measurement found the window outside the run.
   Both decks now run 0.1 ns past their last window.

An ideal PA gave 0.31 % EVM in the model
   The OFDM upsampling kept one spectral period before the raised-cosine filter, which is then
   not a Nyquist filter. The spectrum is now repeated (zero stuffing) before the filter, and the
   receiver samples the raised-cosine band, so an ideal PA gives 4e-8 %.

The model's lag led by half a step
   The first-order lag of the buffer used each time step's end input, which advanced VG by half a
   step (0.2 ns at one step an RF cycle), so EVM moved from 0.83 % to 0.92 % with the step size on
   the test parameters. It now uses the mid-step input.

The stock flow drops the clock's duty cycle
   At global routing the flow redefines each clock from its period alone, which turned the 25 %
   duty CLK into a square wave for detailed routing and the final report, and showed a false
   setup failure of -3.6 ns. A hook after global routing reads our constraints again, under a
   variable of our own, since the flow clears SDC_FILE after synthesis. The flow's own DRC deck
   for sky130hd skips the front-end rules, so the flow bench runs the kit's KLayout deck with them.
   sky130hd has no falling-edge flop with set, so code[5], which resets to 1, is a rising-edge
   flop behind a clock inverter, and it is the slowest output path.

The core's supply pins sat on its tap rings
   The first drawing put VSS and VDD on the 0.41 um met1 tap rings, and the switch sources
   reached them through two via stacks, 7 to 15 times over their limits. Nothing in CI saw it,
   since every bench simulated a capacitance-only extraction. The core is now rewired for its
   currents (core wiring, below), and the em bench checks every strap and via array on the
   current paths.

Doubled switch stripes broke met2 spacing
   The first rewiring doubled the switch's stripes on met2 as well as the cascode's, which gave
   84 via1 and 336 met2 spacing errors. The switch's 5 um fingers leave only 0.3 um between its
   drain and source buses, so there is nowhere to double a stripe. Its 0.26 um met1 stripes
   alone carried 0.62 of their limit at ff_hot, and only the cascode's stripes are doubled. The
   switch's stripes are 0.59 um wide on met1 now, with two contact columns.

VDD islands overlapped the riser landings
   The met4 islands over the p inverters' source trunk ran into the VDD risers' own via3
   stacks, and the overlapping cuts merged into via3 shapes longer than 0.2 um. The islands now
   stop short of the risers.

The switch gate straps were over their RMS limit
   The em bench's first run at ff_hot put the switch gate straps (met1 and met2, 0.41 um each)
   at 1.01 of their RMS limit, from the gate charge that the final inverter moves each cycle.
   Their met2 now reaches 1.0 um below the poly bar, which brings them to 0.46.

core_ron missed at ss_hot on the resistance extraction
   On the first rewired drawing core_ron read 26.9 ohm at ss_hot against 25, although the
   wiring from the drawn pins added only about 1 ohm. Two causes were found. The extraction
   joins the touching cuts of a via array into one contact and takes its current at one point,
   so the sources of each outer switch unit ran about 16 um along the met2 bus and the met3 trunk
   to the middle of their arrays, 0.45 ohm of the P half's 1.08. The licons of the 0.29 um
   stripes, one column of 185 ohm cuts (the kit's Magic tech file), held most of the rest. Every
   via array is now drawn as blocks of at most 2 um (5 um for via4) with one cut left out between
   them, which costs about a sixth of the cuts. Every switch stripe and the cascode's source
   stripes are 0.63 um wide with two licon and mcon columns, while the cascode drains keep one
   column for their capacitance at X. core_ron now reads 24.6 ohm at ss_hot (second attempt),
   and the cell grew from 73.0 to 88.0 um in width.

Wider switch units shorted the gate risers
   With the two-column stripes the switch's B units grew from 9.1 to 16.2 um, so the GP riser at
   x = 14.85 landed on an N unit, and widening the P gate strap to reach it shorted GP to GN (LVS:
   seven nfet_01v8 in the layout against six). The riser now stands over the A units at
   x = 25.5, and the cell edge moved from 36.5 to 44.0 um for the wider cascode row.

The comparator deck's asleep copy doubled the kickback
   The copy of the comparator that measures the supply asleep first shared the input network of
   the clocked one, and its sampling switches read as 2.33 mV of kickback against 1.18. It has
   its own 1 kohm and 1.8 pF inputs now.

Block figures
-------------

Each figure below was printed by ``signoff sim signoff/huncasc.toml BENCH --corner CORNER
--samples 0``, with the core simulated from its reduced resistance extraction and the diode
detector, unless a paragraph names another run or an earlier drawing.

Code sweep (DR-2), slave mode at A_b with PW_s = 185 ps against master mode at A_b, on the drawing
with two-column stripes (ff_rc_high from the crossing configuration):

==========  =============  ===================  ==============  ==========  =========
Corner      VB (V)         master at A_b (dBm)  crossing code   dB/LSB      floor (dB)
==========  =============  ===================  ==============  ==========  =========
tt          0.744          10.88                51.5            0.211       33.4
ss_cold     0.860          10.55                45.6            0.215       31.4
ss_hot      0.714          9.97                 57.6            0.173       32.9
ff_hot      0.613          10.11                57.3            0.187       32.9
ff_rc_high  0.757          12.37                47.9            0.211       32.7
==========  =============  ===================  ==============  ==========  =========

On the capacitance-only extraction of the first drawing the crossings were at codes 48.5, 43.6,
55.5 and 53.8; on the reduced resistance extraction of this drawing they lie 2.0 to 3.5 codes
higher.
The floor is the slave output at code 0 below the master output at A_b.

Detector (DR-18 to DR-20), the diode detector, 0.5 V a side at A_b through 25 ohm a side into the
PA's load, from ``signoff sim signoff/huncasc.toml det`` and, for the three crossings, ``signoff sim
benches/crossing/huncasc_crossing.toml det``. VDET is read at A_b - 3 dB, A_b and A_b + 3 dB. The
LSB is the deck's slope times the code sweep's dB per LSB, and the moves are the largest over the
four phases of a 0.5 V common-mode tone at 4.8 GHz (tone), and between the master's tone (0.50 V)
and the slave's (0.37 V) at each phase (modes). The deck picks the dB per LSB by temperature and
supply, so ff_hot_low and ss_rc_low take ss_hot's 0.173, since no code sweep was run at those two
crossings. The envelope column is the slope across the two envelope nodes ahead of the DC
amplifier, and the DC gain is the rest of the slope:

==========  =====================  =====  ========  =======  ==========  ===========  ======
Corner      VDET (V)               mV/dB  envelope  DC gain  tone (LSB)  modes (LSB)  settle
                                          (mV/dB)                                     (ns)
==========  =====================  =====  ========  =======  ==========  ===========  ======
tt          0.917 / 1.013 / 1.162  40.8   24.4      1.67     0.043       0.012        5.9
ss_cold     0.940 / 1.032 / 1.157  36.2   22.5      1.61     0.145       0.041        6.8
ss_hot      0.883 / 0.959 / 1.081  33.0   17.5      1.89     0.225       0.061        7.8
ff_hot      0.945 / 1.022 / 1.147  33.6   20.6      1.63     0.188       0.050        5.7
ff_rc_high  0.911 / 0.999 / 1.121  35.0   27.7      1.26     0.193       0.055        4.5
ff_hot_low  0.870 / 0.944 / 1.063  32.2   18.5      1.74     0.175       0.047        6.4
ss_rc_low   0.910 / 0.996 / 1.160  41.8   19.9      2.10     0.222       0.058        7.1
==========  =====================  =====  ========  =======  ==========  ===========  ======

==========  ======  ===========  ===========  =================  ========  ======  ======  =======  ==========
Corner      droop   hold offset  VHOLD peak   strobe ripple      pre-stage  loss    supply  asleep   wake-up to
            (mV)    (mV)         (mV)         master/slave (mV)  cm ratio   (dB)    (mW)    (uA)     1 mV (ns)
==========  ======  ===========  ===========  =================  ========  ======  ======  =======  ==========
tt          0.34    0.43         3.03         0.29 / 0.26        0.035     0.0011  1.11    19.7     18.3
ss_cold     0.05    -0.19        1.59         0.21 / 0.18        0.033     0.0013  0.83    15.6     18.3
ss_hot      0.19    -0.02        2.30         0.15 / 0.12        0.038     0.0013  0.85    15.7     20.8
ff_hot      0.93    1.28         5.21         0.31 / 0.28        0.044     0.0008  1.47    27.5     17.9
ff_rc_high  0.47    0.21         2.95         0.27 / 0.24        0.048     0.0013  1.14    19.1     17.9
ff_hot_low  0.70    1.08         4.52         0.29 / 0.25        0.046     0.0008  1.14    23.7     17.9
ss_rc_low   0.15    0.37         3.04         0.23 / 0.20        0.026     0.0009  1.09    20.5     18.3
==========  ======  ===========  ===========  =================  ========  ======  ======  =======  ==========

Every common-mode move is within the quarter LSB at every corner and crossing, and the strobe
ripple is alike in both modes. The slope (32.2 mV/dB at least) and the level window (0.870 to
1.162 V against 1.0 +- 0.2 V) are met everywhere, and so is the wake-up, 17.9 to 20.8 ns from
SLEEP falling to VDET within 1 mV of its level at the same CLK phase (the comparator kicks VDET at
every edge). SLEEP falls with RST_N, and the hold switch opens about 30 ns after RST_N rises. Three figures of the plan's det
row are not met, and the diode_detector row stays in the pending list with them:

- Settling to 1 % takes 4.5 to 7.8 ns against 2 ns. The envelope nodes come within 1 % in about 5
  ns at ss_hot, XA follows with a time constant of about 1.2 ns (30 to 40 kohm on about 40 fF),
  and VDET follows XA through the follower into the comparator's sampling capacitors. The settle
  deck (two strobes a trial, below) shows what is left at a strobe.
- The comparator's kick on VHOLD peaks at 1.6 to 5.2 mV against 2 mV while the comparator
  evaluates. At the strobes VHOLD lies within 0.93 mV of its held value at every corner (droop).
  The hold switch and the comparator are those of the first cut.
- The DC amplifier's gain is 1.26 to 2.10, with the pre-stage's 2.7 to 3.7 ahead of the bridge,
  where the plan names a DC gain of 10 to 15. The bridge works nearer a peak detector than a
  square law at these levels (its envelope slope follows the pre-stage's gain almost linearly),
  which is where the slope comes from.

Asleep the detector draws 15.6 to 27.5 uA, most of it the pre-stage's gate-bias replica, which
stays on because its node and the gates behind their 10 kohm feeds settle with a time constant of
about 10 ns. Each run of the det deck takes 20 to 25 minutes on one thread beside six others.

The settle deck holds each trial code for two strobes, and the residual is the difference between
them in LSB, the largest over the six search trials (``signoff sim signoff/huncasc.toml settle``):
0.02 LSB at tt, 0.29 at ss_cold, 0.72 at ss_hot and 0.05 at ff_hot, against a quarter LSB. The
first cut's detector gave 0.92 LSB at ss_hot in the same deck. The residual grows with the step
(0.72 LSB after the 16-code step, 0.25 after the 2-code one), so at ss_hot a decision can go wrong
only where the crossing lies within that residual of the trial code, and the found code then lies
below the crossing by at most the residual more than truncation leaves it.

The detector took four rounds. The first cut met the common-mode cases, loss, droop and power. It
missed the slope at ss_hot (27.9 mV/dB), the level at A_b + 3 dB at ss_cold and ff_rc_high (1.265
and 1.238 V), the settling (5.4 to 8.0 ns) and the wake-up (57 to 120 ns to 1 %). Its attempts,
each in a short scratch deck:

- Bridge devices of W 2 um at 10 uA sat in moderate inversion and rectified a fifth of what an
  exponential diode would; W 8 um at 3 uA rectifies about half.
- The mirrors on pfet_01v8 left the lower bridge's source in triode (1.33 V of VSG); they are
  pfet_01v8_lvt.
- An undegenerated DC pair reached a gain of only 1.2, and one that mirrored half of one side's
  current into the other reached 2.8 but clipped at A_b + 3 dB. The degenerated pair with
  pedestal sinks replaced both.
- The tail returned to the common-mode node alone left 2 mV at 0 and 180 degrees (0.4 LSB), the
  source junctions' charging current. A 75 ohm replica resistor cancelled it at tt only (0.34 to
  0.62 LSB at the other corners). The tail split between VSS and the replica node, with 8 fF from
  that node to the sources, replaced it.

The second round brought the wake-up to 23.8 to 32.9 ns to 1 mV, but its switches and kick
capacitors, on the sleep signal's shared inverters, carried the 4.8 GHz tone onto the mirrors
and raised the strobe ripple from 0.15 mV to 1.4 to 2.9 mV. Envelope capacitors of 3 by 3 um
gave 6.8 ns of settling at ss_hot, and a DC amplifier with a third of the load at three times the
current gave 8.1 ns at 19.8 mV/dB. That round was not kept.

The third round split the slope into its factors. The envelope slope followed the pre-stage's
gain, 2.76 at ss_hot to 3.77 at ff_rc_high, and the first cut's DC gain made the spread worse,
since its pair's 1/gm (about 6 kohm) was larger than its 4.5 kohm of degeneration, so the gain
fell where gm fell. Most of the level's spread came from the follower's VSG (0.51 V at ff_hot,
0.71 V at ss_cold). Two changes were kept: XA's load is 9.9 kohm of poly in series with a long
nfet_01v8 held in triode by VDD, whose resistance rises with temperature, at the slow corner and at
low VDD, where the envelope slope is low, so the DC gain now runs the other way; and a small
pfet at the follower's current density feeds XA through 30 kohm with its gate at 0.53 of VDD, so
XA falls by about as much as the follower's VSG rises. VDET at A_b now spans 0.94 to 1.03 V
against 0.88 to 1.13 V. The envelope capacitors went to 3 by 3 um and the DC pair to W 20 um.
Its other attempts, in short decks at ss_hot unless named:

- All nb mirrors three times as wide (a third of the overdrive): 27.1 mV/dB at ss_hot, the spread
  unchanged.
- XA's load returned one follower VSG below a divider through a diode-connected pfet: the
  replica's current pulled the divider down and the levels moved by 0.03 V only.
- XA's load referred to the pre-stage's output common mode through two 100 kohm taps: the taps'
  capacitance cut the envelope slope by 9 % and the levels spread by 0.2 V.
- Four times the bridge current with 2.5 by 2.5 um envelope capacitors: 15.0 mV/dB and 7.0 ns;
  twice the current, 23.1 mV/dB and 5.5 ns.
- Bridge devices twice as wide at twice the current: the upper diodes' wells on the pre-stage's
  outputs cut its gain from 2.76 to 1.82 and the slope to 12.5 mV/dB.
- A follower twice as wide at twice the current: 7.5 ns, since its gate adds to XA.
- Twice the bridge current with twice the DC tail and a lower load: 6.8 ns at ss_hot and 4.8 ns at
  tt, but 26.2 mV/dB at ff_hot and 1.71 mW there.

A faster XA at this gain needs a proportionally larger transconductance, and the lvt PMOS pair
reaches a gm/ID of only about 4.5 per volt here, so 0.3 ns at XA would take a tail of about 300
uA or more, over the 2 mW at ff_hot. We expect 2 ns to need another DC amplifier, for example an
nfet pair on level-shifted envelopes. The fourth round ported the second round's power-down with
an inverter of its own for the kick capacitors and one for the gate dummies, and left the strobe
ripple and every third-round figure as they were, the tone's move at ss_hot aside (0.162 to 0.225
LSB, inside the quarter LSB). The sleep circuits are listed in the block's comments.

Comparator (DR-3), decision time after CLK rises for 1 mV at a common mode of 0.8 V and 1.2 V, and
its supply power clocked at 75 MHz and asleep (SLEEP high, the tail clock held low), from
``signoff sim signoff/huncasc.toml cmp`` with the NAND clock stage:

========  ============  ============  =======  =========  ==============  =============
Corner    0.8 V (ns)    1.2 V (ns)    correct  kick (mV)  clocked (uW)    asleep (uW)
========  ============  ============  =======  =========  ==============  =============
tt        0.675         0.478         1        1.18       66              8.0
ss_cold   0.900         0.626         1        0.92       57              6.6
ss_hot    0.832         0.618         1        0.93       61              7.3
ff_hot    0.567         0.408         1        1.48       77              11.5
========  ============  ============  =======  =========  ==============  =============

Asleep, the comparator's sampling switches still follow CLK, which is what remains. The NAND in
place of the clock buffer's first inverter moved the decision times by 6 ps at most.

The input pair is nfet_01v8_lvt, so at 0.8 V and ss_cold it has 0.22 V of overdrive, short of the
0.3 V budgeted; no 1.8 V NMOS in the kit has a lower threshold. The 1 mV decision within 1 ns, which
the overdrive was for, is met. A 30-sample mismatch run of the pair device gave 1.7 mV of threshold
sigma a device, about 2.4 mV for the pair, against a budget of 3 mV.

DAC (DR-8), every code at each corner: worst settling 2.50 ns at tt, 2.52 at ss_cold, 2.59 at
ss_hot and 2.51 at ff_hot against a budget of 1.5 ns, monotonic over all 64 taps at every corner,
string current 0.20 to 0.27 mA. About 0.7 ns of the settling is decoder and level-shifter delay,
and the rest is the tree (about 1 kohm a level) recovering from gate charge. The settle deck shows
that the DAC has settled well before every strobe (at most 0.006 LSB), so the budget miss costs
nothing.

Buffer, unity gain on both cascode gates and the 13 pF bypass. The margin and the unity-gain
frequency are the closed-loop probe's (the lower of VG = 1.3 V and 2.45 V), with the loop opened by
a 1 kH inductor beside them as a cross-check:

=======  ========  =========  ===========  ==========  ===========  ===========  =============
Corner   PM (deg)  UGF (MHz)  PM, opened   power (mW)  slew (V/ns)  settle (ns)  VENV-VG (ns)
=======  ========  =========  ===========  ==========  ===========  ===========  =============
tt       60.7      118.0      60.7         7.0         0.20         5.95         1.88
ss_cold  60.1      114.6      60.1         4.9         0.20         5.51         1.97
ss_hot   63.8      86.7       63.9         5.7         0.16         6.32         2.51
ff_hot   58.8      115.5      58.8         8.8         0.20         6.59         1.83
=======  ========  =========  ===========  ==========  ===========  ===========  =============

The probe's arithmetic (``benches/loopprobe.py``) is tested on a two-pole loop of kit resistors and
capacitors around a behavioural gain stage, whose margin an opened copy gives as 62.86 deg at 5.26
MHz; the probe reads 62.86 deg at 5.26 MHz. The slew column is the slower of a half-scale rise and
fall. The model bench's buffer deck fits the two apart, 0.27 to 0.33 V/ns rising and 0.19 to 0.21
V/ns falling, and the model now slews each way at its own rate.

Settling is to 1/2 LSB after a half-scale step, now within the 7 ns budgeted. The unity-gain
frequency at ss_hot (87 MHz), the margin at ff_hot (59.0 deg) and the slew (0.16 to 0.20 V/ns
against 0.3) miss the plan's figures; more first-stage current would leave little room under the
10 mW budget at ff_hot. The slowest step, VREFH to the first trial tap when SLAVE rises, has a
whole CLK cycle with no decision after it. The baseband's VENV lead must use the VENV-to-VG delay
of 1.8 to 2.5 ns.

Trial settling (DR-15), settle deck: each trial of a search toward the crossing (codes 32, 48, 56,
52, 54 and 53) is held for two strobes, then a 10 and a 63 LSB step. The LSB is the deck's own
VDET step between codes 52 and 56, and the figure is the VDET difference between a trial's two
strobes:

========  =======  ==================  ==================
Corner    LSB mV   worst search (LSB)  63 LSB step (LSB)
========  =======  ==================  ==================
tt        3.31     0.040               0.040 (code 48)
ss_cold   0.89     0.165               1.10
ss_hot    3.16     0.026               0.089
ff_hot    2.42     0.044               0.061
========  =======  ==================  ==================

Every search trial settles within a quarter LSB. At ss_cold the codes of this deck lie well above
the crossing at 43.6, where the slave output compresses and the LSB is small, and the detector's
recovery from the full-scale drop to code 0 leaves 1.1 LSB; no search makes that step.

VG ripple (DR-6), switches running at A_b, master mode and slave mode at code 48:

========  ===============  ================  ===============  ================
Corner    master (mV pp)   master shift mV   slave (mV pp)    slave shift mV
========  ===============  ================  ===============  ================
tt        93.6             -2.8              57.4             8.4
ss_cold   62.1             3.5               60.7             -0.7
ss_hot    56.0             3.3               57.0             0.7
ff_hot    137.1            -8.6              40.3             6.9
========  ===============  ================  ===============  ================

The ff_hot master figure misses the 100 mV budgeted (see the failures above).

Power-up (DR-7, R9): VDDH first, then VDD and VDRAIN, IBIAS last, RF from rest at A = 1 once VG is
up, a drop to A_b, a calibration started and cut short by a reset after its third decision:

========  ===========  ===========  =============  =============  ============  =============
Corner    VG up after  VG over      first 2 ns     first 2 ns     whole run     VG over VREFH
          IBIAS (ns)   VREFH (V)    vdg (V)        vds (V)        vds (V)       in cal. (V)
========  ===========  ===========  =============  =============  ============  =============
tt        52.8         0.010        3.67           1.71           1.71          0.067
ss_cold   55.1         0.012        3.15           1.57           1.57          0.047
ss_hot    57.4         0.005        2.74           1.58           1.61          0.042
ff_hot    51.1         0.027        3.89           1.85           1.85          0.107
========  ===========  ===========  =============  =============  ============  =============

VG up after IBIAS (vg_up_ns) counts from IBIAS reaching its 10 uA until VG lies within 10 mV of
VREFH. The figures come from ``signoff sim signoff/huncasc.toml powerup --corner
tt,ss_cold,ss_hot,ff_hot --samples 0`` on commit 08ef9ed.

Every figure stays within 5.0 V, 1.98 V and VREFH + 0.2 V. The power-up deck starts from a
transient operating point, so the idle switch drain has not drifted up as it does over a long
idle time; the peak deck's operating point covers that case (vds_sw_start_v). Before the buffer
was recompensated, VG rose 0.27 V above VREFH at ss_cold as the buffer came up.

Driver, width at the switch gate for a pulse at its input (ps), from the first circuit's runs:

========  ====  ====  ====  ====  ==========
Corner    80    104   135   208   skew (ps)
========  ====  ====  ====  ====  ==========
tt        124   155   188   262   0.18
ss_cold   118   161   200   279   0.22
ss_hot    101   160   199   280   0.28
ff_hot    123   150   182   255   0.10
========  ====  ====  ====  ====  ==========

Its input capacitance is 13 to 16 fF against a budget of 10 fF, and the switch gate rises in 53 to
55 ps at ss_cold against 40 ps. Neither moves a row: peak meets every limit at every corner.

Model
-----

The model bench (``make model CORNER=NAME``) runs five decks at the corner through the corner's
models and the listed cells, builds the parameter file ``params.json`` in its run folder, and then
runs the model. The decks are:

- the driver, the extracted core and the matching network, with the detector as the outputs'
  load, over nine pulse widths in master mode and thirteen VG levels in slave mode, then the
  widths at A = 1 and A_b with VG 0.35, 0.7, 0.875 and 1.05 V above VB, which give the master
  output while VG slews up to VREFH after a mode change (40 ns more of the 136 ns run). VG is driven
  behind 50 ohm onto a copy of the buffer's 13 pF bypass, so every level settles in a nanosecond.
  A first version drove the buffer's input instead, and its 5 ns levels had not settled at ss_hot
  (VG up to 13 mV high), which put the model 0.56 dB above the transistors there;
- the DAC and the buffer on the cascode gates: the DC transfer at five levels of code 48, a
  0.2 V step for the dead time and lag, the 10 MHz tone of the buffer testbench for the lead, and
  the steps to VREFH and back to the tap for the rising and falling slews;
- the detector at six levels from A_b - 9 dB to A_b + 4 dB, and its output noise from .noise at
  its operating point with no RF (an estimate);
- the comparator on an up-and-down ramp of 0.25 mV steps, for its offset;
- the whole circuit: a calibration, then eight amplitudes from 0.02 to 1, log-spaced.

The model's AM-AM is compared with the transistors at the transistors' own calibrated code, so
that the search's prediction is judged on its own (model_code against transistor_code).

The EVM row does not trust the model's own inverse. The predistortion table is made from the
uncorrected model at the code its noiseless search finds, as a chip would be programmed. The
replay then runs on the model corrected onto the transistor run's AM-AM and AM-PM at its eight
amplitudes, at the transistor run's code and one LSB either side, and evm_pct is the worst of
the three. The correction is interpolated in log A between the points of each mode and held
outside them, so it may jump at A_b as the transistors' step does. The old figure, the model
played through its own exact inverse, is still printed as evm_ideal_table_pct.

The figures of the CI run on commit f2dfcc0 are below, the same as in the run on commit fa1e059
but for the detector's noise. The AM-AM error is the largest of the eight
levels, model less transistors, and the step is the model's own prediction at its code. The EVM
columns are the replay on the corrected model at the transistor run's code less one LSB, at that
code and one LSB above it (the row takes the worst), the old replay through the model's exact
inverse, and the replays without the table and without the lead. Every EVM is an estimate; the
difference between two seeds of the 128-symbol frame was 0.01 to 0.04 %.

========  ===========  ==========  ==========  ==================  =========  =========  ========  =========
Corner    code, model  AM-AM       model step  EVM at code -1, 0,  EVM, exact EVM, no    EVM, no   P at 5 %
          / circuit    error (dB)  (dB)        +1 (%)              table (%)  table (%)  lead (%)  EVM (dBm)
========  ===========  ==========  ==========  ==================  =========  =========  ========  =========
tt        51 / 52      0.17        -0.15       0.92, 1.07, 1.43    0.95       13.5       2.59      8.36
ss_cold   46 / 46      0.27        -0.12       1.42, 1.00, 0.93    0.96       12.6       2.78      8.17
ss_hot    58 / 57      0.30        -0.10       1.71, 1.26, 0.93    0.87       14.1       3.34      7.26
ff_hot    58 / 58      0.12        -0.04       1.59, 1.27, 1.25    1.30       14.4       2.76      8.69
========  ===========  ==========  ==========  ==================  =========  =========  ========  =========

The EVM row's figure is thus 1.42 % at ss_cold and 1.71 % at ss_hot against 1.02 % and 0.91 % in
the CI run on commit 91e9646, where the replay ran through the model's exact inverse. The average
output power at the row's drive was 4.52, 3.22, 2.26 and 3.97 dBm at the four corners.

The buffer's lead (the 10 MHz tone's delay) was 1.87, 1.96, 2.50 and 1.83 ns, its small-step dead
time 1.33 to 1.68 ns and lag 0.90 to 1.25 ns, and its slew 0.27 to 0.33 V/ns rising and 0.19 to
0.21 V/ns falling. The detector's output noise from .noise was 0.63 to 2.03 mV rms (0.96 to 1.38
with the first cut), and the
comparator's offset was zero within the ramp's resolution at every corner, since the corners carry
no mismatch. Over 2000 searches with that noise the model's worst step was -0.43 dB (ff_hot). With
the buffer's Miller capacitors drawn ten times too large (the planted fault) the transistor run
calibrated to code 15 at ss_cold in a run outside CI, and the model's EVM rose to 35.8 %, with the
model's AM-AM 6.7 dB off the transistors'.

Logic
-----

The calibration logic is checked against a behavioural model of the loop: the slave output
against CODE with settling delays, the detector and its hold switch, and a clocked comparator with
an offset. Every edge of 124 searches is compared with a reference written apart from the RTL: all
64 crossings, both saturating ends, offsets of both signs, resets part way through, and MODE
changes up to and including the DONE edge. On every edge the bench checks that only one input of
the SLAVE gate changes. A separate Icarus test asserts reset from power-up and from every stage of
a search and of run mode, with MODE and CMP at 0, 1, X and Z. In the CI run both gave 0 (failures
and unknown outputs), and the planted decision-polarity fault gave failures.

The logic goes through the stock OpenROAD flow on sky130hd (``make flow``) with the
ss 100 C 1.60 V and ff -40 C 1.95 V Liberty and a 5 % derate. It is routed with no violation,
the kit's KLayout DRC included, and has 0.26 ns of setup slack at the slow corner and 0.12 ns of
hold slack at the fast corner (0.52 ns hold slow, 0.92 ns setup fast). CODE and SLAVE are given
7 ns of the 10 ns before the next strobe for the level shifters, DAC and detector, HOLD must reach
its level shifter within 0.5 ns of the falling edge, and CMP arrives at most 2 ns after the rising
edge, since the comparator's latch holds its decision until the next one.

Crossing runs
-------------

Each block's shortest deck was run once outside CI (``make crossing``, run with
``signoff sim benches/crossing/huncasc_crossing.toml``) at three crossings of the operating range:
fast and hot at the low supplies (ff, 1.71 V, 1.7 V drain, 3.0 V VDDH, 85 C), slow devices against
low passives (ss, low R and C, low supplies, 85 C) and fast devices against high passives (ff, high
R and C, high supplies, -20 C). Slow and cold is ss_cold already.

==========  ==========================  ==========================  ==========================
Block       ff_hot_low                  ss_rc_low                   ff_rc_high
==========  ==========================  ==========================  ==========================
drv         80 ps passes, 104 ps as     80 ps passes, 104 ps as     80 ps passes, 104 ps as
            154 ps, skew 0.58 ps        160 ps, skew 0.49 ps        152 ps, skew 0.31 ps
core and    13.64 dBm, PAE 32.2 %,      13.45 dBm, 30.5 %,          15.57 dBm, 38.1 %,
match (pa)  3.45 V, 1.68 V              3.44 V, 1.54 V              3.92 V, 1.67 V
dac         2.52 ns, monotonic          2.60 ns, monotonic          2.41 ns, monotonic
buf         57.0 deg, 101.6 MHz         55.6 deg, 98.3 MHz          64.6 deg, 145.1 MHz
            (closed-loop probe)         (closed-loop probe)         (closed-loop probe)
det         not run with the diode      not run with the diode      tone 0.23 LSB, window
            detector                    detector                    0.95 to 1.24 V
cmp         1 mV in 0.61 ns at 0.8 V    1 mV in 0.86 ns at 0.8 V    1 mV in 0.52 ns at 0.8 V
==========  ==========================  ==========================  ==========================

The Gilbert detector read 0.185, 0.21 and 0.268 LSB at the three crossings. The diode detector
reads 0.229 LSB at ff_rc_high with the earlier code sweep's 0.2085 dB per LSB, and 0.226 LSB with
this drawing's (0.211 dB per LSB, crossing at code 47.9).
The buffer and det figures are from the current buffer and detector; the others are from the
extracted core before the buffer was recompensated, which they do not contain.

The buffer's margins come from the closed-loop probe of the buffer deck (``benches/loopprobe.py``),
run at the three crossings with the drawn core's two-column stripes. The loop opened by a 1 kH
inductor had given no valid margin at ff_hot_low on an earlier tree (0 deg at a crossing that jumped
between 5 and 8 MHz). On this tree it gives 57.1 deg there, within 0.05 deg of the probe, but turns
to noise at ss_rc_low with 1.3 V (twelve unity crossings), where the probe reads 55.6 deg. Its
result thus depends on what else the circuit holds, while the probe stays clean, so the row is
judged on the probe and the loop-broken figure is only printed beside it. The half-scale step
settles in 7.67 ns at ff_hot_low and 8.17 ns at ss_rc_low, over the 7 ns budgeted; no row covers
the crossings, and the settle deck's two strobes a trial absorb it at the specification's corners.

Whole circuit
-------------

These figures come from the CI run on commit f2dfcc0, with the core simulated from its reduced
resistance extraction (core wiring, below) and the diode detector of the fourth round.

Calibration: DONE rose 133.2 ns after the release of reset at every corner (the release falls just
after a CLK edge, the slowest case), with CAL_SAT low. The found code against the code sweep's
crossing on the same extraction (block figures), with the master and slave outputs at A_b that the
system deck measures after the calibration:

========  ==========  ========  =============  =============  =========  ===========  ===========
Corner    found code  crossing  master at A_b  code sweep's   step (dB)  step (LSB)   AM-AM span
                                (dBm)          master (dBm)                           (dB)
========  ==========  ========  =============  =============  =========  ===========  ===========
tt        52          51.5      10.97          10.88          -0.02      -0.08        34.7
ss_cold   46          45.6      10.61          10.55          -0.05      -0.21        32.7
ss_hot    57          57.6      10.02          9.97           -0.21      -1.22        33.8
ff_hot    58          57.3      10.29          10.11          -0.02      -0.10        35.3
========  ==========  ========  =============  =============  =========  ===========  ===========

The search truncates, so the slave output at the found code should lie within one LSB below the
master output. In the system deck's own terms it does at three corners and lies 1.2 LSB below at
ss_hot, where the step is -0.21 dB. Against the code sweep's crossing the found code lies up to
0.7 code above, because the code sweep's master output at A_b is 0.05 to 0.18 dB below the system
deck's (its pulse streams come from ideal-edged sources, the system deck's from the stimulus), which
is 0.3 to 1.0 code. The ff_hot code of 56 against a crossing at 53.8, seen before, compared a code
found on the reduced resistance extraction with a crossing taken on the capacitance-only one. In the
eight mismatch samples at tt the code was 50 to 52 and the step -0.36 to -0.04 dB, against -0.26 to
+0.04 dB with the first cut's detector. Sample 3 found code 50, 1.5 codes below tt's crossing, and
its -0.36 dB lies outside the 0.3 dB aimed at (the limit is 1 dB). This was not looked into
further, and it stands in the pending list. The system deck now measures the step's two levels
first, straight after calibration, and a mismatch sample stops there, since only the step is
judged on it; the master level waits 20 ns for VG's slew up to VREFH, and the step at each corner
lies within 0.002 dB of the earlier order's.

Peak (on the reduced extraction): 12.76 to 14.10 dBm, PAE 22.9 to 27.6 %, 89.0 mW at tt, cascode
drain-to-gate 3.56 V and switch drain-source 1.82 V at ff_hot. The peak run's first 2 ns from rest
reach 3.90 V and 1.85 V at ff_hot. DC power at ff_hot is 99.8 mW, which no row bounds. The peak
deck holds reset, so the detector is awake in it; after a calibration it sleeps, and all but 16 to
28 uA of its 0.83 to 1.47 mW leave the supply.

CPU time (DR-9, DR-14, DR-21), from the decks' logs, in CPU-minutes, in three CI runs on an 8-core
machine with nothing else running: commit fa1e059 (the design before this work), commit 58df322
(the same design and decks, documents only) and commit f2dfcc0 (after):

=====================================  =======  =======  =======  ==========================================
Deck                                   fa1e059  58df322  f2dfcc0  what changed
=====================================  =======  =======  =======  ==========================================
system (4 corners, 8 samples)          55.5     50.7     56.0     the step's two levels first; a sample
                                                                  stops after them (164.8 ns against
                                                                  195.8); a corner runs to 210.8 ns
amam (4)                               25.6     24.0     30.0     the fourth-round detector
model (4 corners)                      28.1     22.6     31.0     the fourth-round detector
peak (4)                               3.8      3.2      4.5      the fourth-round detector
buffer (4)                             1.3      1.1      1.5      nothing
em (4)                                 0.3      0.3      0.3      nothing
faults                                 17.6     11.5     15.5     as the model and buffer decks
core: core_ron on the resistance       16.9     15.3     9.2      read in the fifth cycle, the run stopped
extraction, and core_wiring                                       at 2.25 ns in place of 4 ns
total                                  149.3    128.8    148.0
=====================================  =======  =======  =======  ==========================================

The run on commit f2dfcc0 read 148.0 CPU-minutes, over the 130 aimed at, and the cpu_budget row
stays in the pending list. The machine's own speed moves these figures more than the changes do.
The runs on fa1e059 and 58df322 had the same decks and read 149.3 and 128.8, and the buffer deck,
which did not change, read 1.3, 1.1 and 1.5 CPU-minutes in the three runs. Scaled by the buffer
deck, the last run would read about 129 CPU-minutes on the machine of the fa1e059 run and about 109
on that of the 58df322 run, an estimate from four short runs. Two changes cut time at the same
speed: core_ron's four runs take 131 to 144 s each against 225 to 238 s in the 58df322 run, and a
mismatch sample simulates 164.8 ns in place of 195.8. The detector of the fourth round has 18 more devices, resistors and
capacitors than the first cut, which every whole-circuit deck carries. Two things did not help
and were not kept: a larger time-step cap (failure notes), and shorter amam levels, since levels 2
ns shorter than now read up to 0.2 dB off at ss_hot in the CI run's own waveforms. The faults
cannot be cut to one corner: signoff runs a fault's row at the row's corners. The logic bench
takes about a second and the flow bench about 1.5 CPU-minutes, neither counted by the logs. The
whole CI run took 32.8 minutes on 8 cores.

Core wiring
-----------

The switches return their source current through met3 trunks, met4 straps and via4 rows into a
12 um met5 strap across the cell, whose two ends are the VSS pins (5 um on the first drawing; the
wider strap took 0.08 ohm off each half's source wiring). The p inverters' sources reach
a met5 VDD strap the same way, and both supply pins must be connected on both sides. The switch
drains reach the cascode sources on met4 plates, SDN in the middle and SDP outside it. XN leaves on
a met4 plate and a 6 um neck, and XP on a 4 um met5 bus, both at the top edge. VG runs on a 2.4 um
met3 strap to both sides of the cell, with its pin on the left. Every strap and via array on those
paths was sized for its current with 1.5 to spare against the kit's limits at 90 C, from the tech
LEF of its standard-cell library.

The em bench checks this. It simulates drv, core and match at A = 1 as the peak bench drives
them, with ammeters on every core port, and a kit diode with the cascode drain's area on a copy of
each drain voltage for the junction current that the tap rings carry. At every section that the
layout script lists beside the GDS it reads the strap's width or the via array's cuts from the
GDS, and compares them with the average and RMS currents. Where a section's current can't be
measured at a port, the check takes a bound. The switch-drain plates are charged with the cascode
drain current, and the gate straps with twice VDD's mean square. In the CI run on commit fa1e059
the worst section stood at 0.50, 0.52, 0.49 and 0.52 of the kit's limit at tt, ss_cold, ss_hot and
ff_hot (0.60 to 0.63 on the first rewired drawing, before the via blocks and the 12 um VSS strap).
At ff_hot the currents were 17.2 mA average and 26.0 mA RMS in each drain, 38.7 mA average in VSS,
15.1 mA RMS in VG and 2.0 mA RMS of junction current a half, and the worst path of each kind:

===================================  =====
Path                                 ratio
===================================  =====
VSS via3 and via4 under the strap    0.52
gate straps and risers               0.47
switch and cascode stripes           0.45
XP and XN                            0.42
VG strap and vias                    0.42
cascode ring                         0.40
switch-to-cascode plates and vias    0.23
switch sources' vias                 0.19
VSS pins and strap                   0.16
VDD vias and pins                    0.10
===================================  =====

The via blocks leave out one cut between blocks, about a sixth of each array, and the check counts
the cuts drawn.

core_ron with capacitance only (``signoff sim signoff/core.toml core -D par=c``), on the
resistance extraction (bench core), and with each terminal group's resistance taken from where its
current enters the wiring (bench core_wiring), from the runs of ``signoff run signoff/core.toml``
and the capacitance-only bench on the drawing with two-column stripes:

========  ================  ==========  ===========
Corner    capacitance only  resistance  wiring only
========  ================  ==========  ===========
tt        15.91             18.69       16.23
ss_cold   14.89             17.91       15.19
ss_hot    21.52             24.61       21.81
ff_hot    19.16             21.88       19.52
========  ================  ==========  ===========

The drawn wiring now adds 0.3 ohm at every corner, and the resistors from each finger's terminal
to its stripe about 2.8 ohm more. The attempts at ss_hot on the resistance extraction were:

=============================================================  ===========
Drawing                                                        ss_hot ohm
=============================================================  ===========
first rewired drawing, one contact column a stripe             26.86
switch stripes with two columns                                25.87
and every via array in blocks with a cut left out between      24.97
and the cascode's source stripes with two columns              24.61
=============================================================  ===========

With the whole extraction reduced, halving each terminal group's resistor in turn gave the weight
of each group at ss_hot: the switch sources 1.29 ohm of core_ron, the switch-to-cascode node 1.09,
the cascode drains 0.16 and the switch gates 0.15. Source resistance counts about twice, because it
takes gate drive from the switch and the cascode. The via blocks brought the wiring of the P
half's switch sources from 0.45 to 0.08 ohm. With 1 A from the cascode sources to the switch
drains of one half, the cascode's terminal resistors took 0.59 ohm before their stripes were
widened and 0.26 ohm after, and the switch drains' 0.57 ohm.

Peak at A = 1 in dBm, with PAE in parentheses, from ``signoff sim signoff/huncasc.toml peak`` on
the drawing with two-column stripes. The columns are the finger-merged capacitance extraction,
signoff's whole resistance extraction (``make peak-rc``, about 7 minutes a run) and the reduced
one that the whole-circuit benches simulate. The first rewired drawing's figures follow in the
last two columns:

========  ============  ============  ============  ============  ============
Corner    capacitance   resistance    reduced       first, cap.   first, res.
========  ============  ============  ============  ============  ============
tt        14.47 (30.4)  13.97 (27.3)  13.95 (27.2)  14.54 (31.4)  13.81 (27.0)
ss_cold   14.12 (29.9)  13.63 (27.4)  13.60 (27.2)  14.20 (31.0)  13.47 (27.3)
ss_hot    13.31 (25.0)  12.80 (22.8)  12.77 (22.6)  13.43 (26.3)  12.68 (22.9)
ff_hot    14.65 (28.6)  14.14 (25.2)  14.11 (25.2)  14.71 (29.3)  13.96 (24.7)
========  ============  ============  ============  ============  ============

The resistance now costs 0.49 to 0.51 dB against 0.72 to 0.76 dB on the first drawing, while the
wider stripes' capacitance took 0.06 to 0.12 dB and about one point of PAE off the
capacitance-only figures, so the peak on the resistance extraction rose by 0.13 to 0.18 dB. The
0.5 dB that remains is mostly the contacts of the fingers and can't be tuned away. On the whole
resistance extraction the ff_hot peak's cascode drain-to-gate voltage is 3.54 V and the switch
drain-source voltage 1.83 V (3.93 V and 1.71 V capacitance-only). DC power at ff_hot is 102 mW,
which no row bounds (the specification holds DC power at the typical corner).

The reduced extraction (``layout/reduce_rc.py``, ``make extracted``) keeps the finger-merged
devices and capacitors and puts one resistor in front of each merged terminal. For a net with a
port, its value is the mean voltage of the group's finger terminals when 1 A leaves the port
spread evenly over them. On a net without a port (the switch-to-cascode nodes, the switch gates)
it is taken between that group and the net's first group. Its 26 resistors run from 0.46 ohm
(cascode drains) to 224 ohm (the bleeders' drains), with 0.66 ohm for the switch sources, 0.87 ohm
for the cascode sources and 29 to 30 ohm for the switch gates. It gives the whole extraction's peak
within 0.03 dB at every corner, at about a sixth of its run time. core_wiring reduces the same
way, but reads each group's voltage where its current leaves the finger terminals' resistors and
enters the wiring, weighted by that current. The network was not retuned for the wider stripes,
since their capacitance sits on the switch-to-cascode node and the grounded sources rather than at
X.
