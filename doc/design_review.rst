Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. They worked concrete cases through it (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported
only faults they could show. A second reading of the plan and the specification added DR-10 and
DR-11. After the first whole circuit showed the detector's fault, the changed plan (a differential
detector, a flop for every calibration output, direct settling evidence and the cost of the
extracted core) was read by one fresh reviewer with only the specification and that plan, which
added DR-12 to DR-15. Once the specification stood, the drawn core was read with the peak runs'
currents and the changed plan by a fresh reviewer, which added DR-16 to DR-23: the core's wiring,
the diode detector with its slope and its common-mode reading, and the run's CPU time. Every fix
below is in the design except DR-21's CPU time and DR-23's tightened limit, which the table
explains; no limit of the specification was eased.

Severity says what the fault would have blocked. The last column names the test or run that covers
the case, and the figures it gave are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - At ss_cold a trial code had half a CLK period (6.67 ns) to settle through the buffer, tap
       tree, PA and detector before the strobe, and needs about 10 ns. The strobe saw 0.6 to
       3 LSB of error, so the boundary step reached 1.1 dB.
     - blocks boundary_step
     - CLK is high for 25 % of its period. The comparator evaluates while CLK is high, and ctrl
       applies the next trial on the falling edge, so a trial has 10 ns to settle.
     - system deck prints VDET less VHOLD and the last nanosecond's VDET movement at each strobe;
       the settle deck holds each trial for two strobes (DR-15), which replaced a comparison with
       an eight times slower CLK
   * - DR-2
     - With PW_s equal to PW_b the modes met in triode, where one LSB moves the output by 0.01 dB
       (below the comparator's offset, so CAL_SAT rose in half the mismatch samples). With
       V_SPAN = 1.5 V the crossing fell near code 30 at 0.6 dB per LSB.
     - blocks function and boundary_step
     - PW_s = 135 ps (about 1.3 PW_b) and V_SPAN = 1.0 V, so the crossing lies at code 31 to 59
       with 0.1 to 0.3 dB per LSB. Truncation is budgeted as one full LSB.
     - codesweep deck prints the crossing code and dB per LSB at each corner; system deck prints
       CODE at every corner and in the mismatch run. The taper widens narrow pulses more than wide
       ones, so PW_s became 185 ps to keep the crossing at code 44 to 57
   * - DR-3
     - The detector window of 0.4 to 1.4 V did not fit a comparator. An NMOS-input StrongARM at
       ss_cold is in weak inversion at 0.4 V and needs over 100 ns; a PMOS-input one fails at
       1.4 V with VDD = 1.71 V.
     - blocks function at ss_cold
     - Replica-biased detector diodes hold VDET and VHOLD at 1.0 +- 0.2 V over A_b +- 3 dB; an
       NMOS-input StrongARM with 0.3 V overdrive or more.
     - det deck prints VDET at A_b and +- 3 dB at each corner; cmp deck at ss_cold resolves 1 mV
       at 0.8 and 1.2 V
   * - DR-4
     - In slave mode the amplitude reaches VG about 1.5 ns after the phase reaches the switches.
       A single delay alignment can't remove it, and a 64-QAM replay gave 2.4 to 3.4 % EVM from
       that skew alone.
     - blocks evm
     - The baseband leads VENV by the VENV-to-VG delay that the buffer bench measures at the
       corner; the model applies the same lead.
     - buffer bench prints venv_vg_delay_ns; the model bench measures the same delay at each
       corner and prints EVM with the lead (evm_pct) and without it (evm_no_lead_pct)
   * - DR-5
     - An RF-choke class E needs about 220 fF at the planned power, but a cascode wide enough for
       its on-resistance brings about 290 fF, so zero-voltage switching was lost.
     - blocks pout_peak and pae_peak at the slow corners
     - A finite DC-feed class E in each half: R = 1.365 VDRAIN^2/P, C = 0.685/(wR),
       L_feed = 0.732 R/w.
     - peak bench at all four corners, ss_hot at 1.7 V and ff_hot at 1.9 V among them
   * - DR-6
     - At A_b each cascode turn-on pulls gate charge from VG at 4.8 GHz. Holding the ripple to
       50 mV on a 700 um cascode needed 26 pF and a 12 to 24 mW buffer.
     - blocks pdc_peak if the buffer is built fast
     - The smaller cascode of DR-5, a 10 pF VG bypass, 100 mV peak to peak allowed, and a
       class-AB buffer output.
     - buffer bench (pm_deg on its real load); ripple deck prints the VG ripple and DC shift with
       the switches running at A_b; peak bench prints pdc_mw
   * - DR-7
     - With VREFH = 2.2 V the cascode drain-to-gate voltage reached 5.2 V at ff_hot once the
       junction capacitance's voltage dependence was counted.
     - likely blocks vdg_cascode
     - VREFH = 2.45 V, the network tuned with the nonlinear junction capacitance, and VG kept off
       the VDDH rail through power-up.
     - peak bench at ff_hot prints both stresses; powerup deck (VDDH first, IBIAS late) prints
       the largest VG and switch drain-source voltage
   * - DR-8
     - At ss_cold and VDDH = 3.0 V, transmission gates barely conduct for taps of 1.37 to 1.68 V
       (codes 16 to 29), and VB, a diode replica, could not sink the 0.5 mA string current.
     - blocks evm and boundary_step at ss_cold
     - An 8 by 8 decoder of nfet_05v0_nvt pass devices; VB is a low-impedance trim source, set in
       each bench from a replica's operating point.
     - dac deck at ss_cold and VDDH = 3.0 V steps through every code and prints the worst
       settling time
   * - DR-9
     - Whole-circuit transients of 300 ns at 2.4 GHz at four corners with eight mismatch samples
       came to 300 to 500 CPU-minutes.
     - blocks the check
     - The system deck covers 200 ns and the amam deck 350 ns; decks save only what they
       measure; CI logs each deck's wall time.
     - the whole signoff run in CI, with each run's wall time in the log
   * - DR-10
     - The first trial was strobed before VG settled. In freeze VG sits at VREFH (2.45 V), and
       the first trial tap is near 1.3 V, a 1.15 V step rather than the half-scale 0.5 V that the
       10 ns budget assumed. With a crossing just above code 32, bit 5 could be wrongly cleared.
     - costs up to 0.45 dB of the boundary step budget
     - One CLK cycle with no decision between SLAVE rising and the bit 5 decision. DONE rises at
       the tenth falling edge after release, at most 133.3 ns later.
     - system deck prints t_cal_ns and the strobe figures; settle deck holds the first trial
       through its settle cycle and two strobes
   * - DR-11
     - The plan's peak and amam benches never said which core netlist they simulate, so every
       row judged on the extracted core would pass on the schematic, while 40 fF of drain wiring
       moves the 155 fF class-E capacitance by 26 %.
     - output power, PAE or drain stress could pass on the table and miss on silicon
     - The core is drawn, and its layout key makes every bench that holds it simulate the
       netlist extracted from that layout (finger-merged, DRC and LVS clean); a missing
       extraction fails the run.
     - the core's own configuration (drc, lvs, pex, core_ron); every whole-circuit row in CI
   * - DR-12
     - A rectifier of each output's single-ended peaks follows the common-mode second harmonic
       (0.50 V a side in master mode at A_b, 0.37 V in slave mode, against about 1 V of
       differential fundamental). The search ended at codes 39, 45 and 63 at ss_cold, ss_hot and
       ff_hot against crossings at 44, 57 and 55. A square-law cell less a common-mode replica
       can't cure it, because the common mode modulates the cell's own gain.
     - blocks boundary_step, function and amam_monotonic
     - The detector squares OUTP - OUTN in a Gilbert cell fed by 5 % MIM couplers. Each pair sees
       the common mode on both gates alike, its tail current is set by a cascode over a resistor,
       and a replica node feeds the tail's charging current, so the current split does not
       follow the common mode. A differential output stage drives VDET. The diode detector of
       DR-18 has since replaced it, with the same cases.
     - det deck with a 0.5 V 4.8 GHz common-mode tone at four phases and the master's tone
       against the slave's, within a quarter LSB at every corner; system deck's found code
       against the codesweep crossing
   * - DR-13
     - With SLAVE decoded from two state bits, and SLAVE = DONE ? MODE : slave_q after the
       search, a flop skew or MODE = 1 at the DONE edge changes two gate inputs on one edge. The
       runt reconnects VREFH to VDAC, and Icarus has zero delay, so no bench shows it.
     - moves a trial or the first slave output after calibration
     - SLAVE, HOLD, DONE, CAL_SAT and CODE each come from their own flop during calibration.
       SLAVE = slave_q OR (DONE AND MODE), with slave_q cleared one CLK after DONE, and MODE
       enters no flop.
     - an Icarus test (tests/test_ctrl.py) and the logic bench check that at most one input of
       that gate changes on any edge, MODE = 1 at the DONE edge included
   * - DR-14
     - Magic's flat extraction lists each finger as a device, so the core's 8 devices would
       become about 230 and every bench that holds the core would run about 1.5 times longer.
     - CI on a two-core machine could pass its 120 minutes
     - The project's finger-merged extraction (parallel fingers joined into one device with nf
       and summed junctions, every capacitor kept) is simulated through signoff's extracted key,
       which checks that it matches the schematic and keeps Magic's capacitance.
     - one peak run at tt: 43.8 s on the schematic, 65.3 s on Magic's flat netlist, 46.0 s on
       the merged one; the CPU-minutes by deck in CI
   * - DR-15
     - 2 mV of VDET movement in the last nanosecond before a strobe can hide 4.4 to 5.6 mV of
       single-pole residual, about one LSB, and a slower CLK can't tell settling from hold droop.
     - up to 0.19 dB of the boundary step
     - Hold each trial for two CLK cycles and compare VDET at its two strobes, which cancels the
       droop and the kickback.
     - settle deck at every corner
   * - DR-16
     - The core's supply pins sat on the 0.41 um met1 tap rings. The switches' source trunk
       reached the VSS ring through two via stacks of about 17 mA average each, 10, 7 and 15
       times over the via1, via2 and met1 limits at 90 C, and about 11 ohm of met1 lay in VSS.
       signoff's resistance extraction put core_ron at 32.7 to 39.5 ohm.
     - the peak rows passed only because the extraction held no resistor
     - Source trunks up through met3 and met4 straps with via arrays sized from the currents to
       met5 VSS and VDD straps, whose ends at both sides of the cell are the pins. The tap
       rings carry body current only.
     - em bench at every corner (em_ratio); core_ron and core_ron_wiring on the resistance
       extraction; make peak-rc
   * - DR-17
     - XP and XN left on 0.8 um met3 trunks at 17.4 mA average and 26.9 mA RMS against 5.4 and
       11.9 mA. The switch-drain risers had 10 via3 cuts for 8.7 mA, and the 0.26 um met1 drain
       stripes ran 1.2 times over.
     - electromigration life of the output stage
     - XN on a met4 plate and a 6 um neck, XP up 20 via4 cuts a unit into a 4 um met5 bus, both
       out at the top edge. The switch drains reach the cascode sources on met4 plates with
       110 and 200 via3 cuts a unit. The cascode's stripes are doubled on met2.
     - em bench at every corner (em_ratio)
   * - DR-18
     - The specification's Blocks section names a diode envelope detector with a hold
       capacitor, and the detector was a Gilbert-cell squarer with a track and hold.
     - one of the five analog blocks not built as specified
     - A diode detector (DR-19, DR-20): 0.1 MIM couplers, a resistively loaded pair on a split
       resistor tail, a balanced bridge of diode-connected PMOS devices onto an upper and a
       lower envelope capacitor, replica drops, a DC amplifier and a follower into the hold
       switch. It sleeps while DONE is high.
     - det deck's common-mode cases at every corner and at ff_rc_high; every system row at
       every corner and seed
   * - DR-19
     - Square-law diodes alone give 2 to 4 mV/dB, so the comparator's 3 mV offset sigma would
       be about 1 dB a sigma.
     - the mismatch row
     - Gain between the envelope capacitors and the hold switch (a pre-stage ahead of the
       bridge and a DC amplifier after it), whose offset is common to the live and the held
       reading.
     - det deck prints the slope at A_b at every corner
   * - DR-20
     - A diode's cubic term reads the common mode by its phase, about r (c/a) x cos(phi) / 2
       for one envelope, and diodes on the single-ended outputs read a^2 + c^2.
     - boundary_step and the mismatch row
     - A linear pre-stage whose common-mode-to-differential ratio at 4.8 GHz is 0.03 to 0.05,
       and the balanced bridge, whose difference cancels the odd-order term. The tail is split
       between VSS and a common-mode replica node, so that the tail current does not follow
       the common mode.
     - det deck's four phases and master-against-slave tones at every corner and at
       ff_rc_high; the pre-stage's ratio printed at each
   * - DR-21
     - The run took 169 CPU-minutes against the 150 that two cores give in 120 minutes.
     - CI on a two-core machine
     - The earlier work brought the run to 114 to 121 CPU-minutes (selected-stream drive,
       the reduced extraction). Mismatch samples that stop after the step and a shorter
       core_ron run followed. The CI run on commit f2dfcc0 read 148.0 on a slower machine
       (128.8 and 149.3 for one design in two earlier runs), so the fix is not yet in place.
     - the CPU-minutes by deck that CI prints
   * - DR-22
     - The current-density check left out VG and the rings. The cascodes' gate capacitance
       sends RF current into VG (17.5 mA RMS for both halves at ff_hot), against 6.1 mA for a
       0.41 um met1 ring and 4.5 mA for a 0.3 um met3 route.
     - electromigration of VG's wiring
     - VG on a 2.4 um met3 strap out to both sides of the cell, the switch gate straps widened
       on met2, and the check reads VG's strap and vias, the gate straps and risers and the
       cascode ring with their RMS currents from the em bench's own run.
     - em bench at every corner (em_ratio)
   * - DR-23
     - With 21.5 ohm capacitance-only at ss_hot, core_ron's 25 ohm let 3.5 ohm of new wiring
       pass unseen, about 0.5 dB of peak power.
     - a wiring regression could reach a release
     - The rewired core reads 24.6 ohm at ss_hot on the resistance extraction, so that
       figure plus 1 ohm would ease the limit, which stays at 25 ohm. A row of ours,
       core_ron with the resistors from each finger terminal to its stripe left out, holds the
       wiring at its worst figure, 21.8 ohm, plus 1 ohm.
     - core_ron and core_ron_wiring in signoff/core.toml

Review cases of the first whole circuit
---------------------------------------

The first whole circuit was read against the plan case by case. Each case has its fix or its run
here, and the figures are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The detector ranked the modes by their common-mode harmonics (DR-12).
     - blocks boundary_step, function and amam_monotonic
     - Gilbert-cell detector of OUTP - OUTN (DR-12); res_high_po at drawn widths (R7).
     - det deck at every corner; system deck at every corner and over 8 mismatch seeds
   * - R2
     - The last-nanosecond VDET movement did not bound the residual (DR-15). The DAC settles in
       2.5 ns against 1.5 and the buffer's half-scale step in 7.1 to 8.7 ns against 7.
     - up to about one LSB of the boundary step
     - The settle deck holds each trial for two strobes and prints the difference in LSB and the
       DAC's and VG's share of it.
     - settle deck at every corner
   * - R3
     - SLAVE was decoded from two state bits, and the run-mode gate could change two inputs on
       one edge (DR-13).
     - a runt on SLAVE during the search or at DONE
     - A flop for every calibration output and SLAVE = slave_q OR (DONE AND MODE).
     - tests/test_ctrl.py in Icarus; system deck at tt gives the same code and timing as before
   * - R4
     - The peak deck wrote rf.txt without checking that the transient reached 24 ns, and rfmeas
       measured the last 16 cycles of whatever it found.
     - a short run would have printed figures
     - The deck quits on a short run, and rfmeas measures the 16 cycles before 24 ns and refuses
       an earlier end.
     - tests/cases/peak_truncated must fail; tests/test_rfmeas.py
   * - R5
     - The ripple deck drove PW_s = 135 ps and trimmed VB from a replica of its own.
     - its slave ripple described neither the design nor the fixture
     - It drives 185 ps and copies the fixture's replica.
     - ripple deck at every corner
   * - R6
     - The cascode's 41 fingers could not be split into ABBA units, and one-stripe-a-finger
       junctions overstated its drain sidewall by about 400 um (about 34 fF).
     - the extraction would have moved the class-E tuning
     - Even finger counts in two units a half, junctions from the drawn stripes, and the network
       retuned on the extracted core.
     - peak bench at every corner on the extracted core
   * - R7
     - The detector used res_high_po at w = 1 um, a width the kit does not draw.
     - the netlist would not match a drawn detector
     - Every res_high_po is at 0.35, 1.41 or 5.73 um.
     - read from every block's netlist
   * - R8
     - The CPU time and the system run time in the pending list and README were taken while
       other simulations shared the machine.
     - a wrong budget
     - Both are taken from the decks' logs of a CI run on an idle machine.
     - walltime.py at the end of CI
   * - R9
     - The first 2 ns of a peak run, RF from rest, reached 2.00 V of switch drain-source voltage
       at ff_hot and 1.92 V at tt, because the idle switch drain leaks up to VDRAIN.
     - every burst would start over the 1.98 V limit
     - A weak always-on bleeder on each switch drain holds it near 1.6 V at rest.
     - peak bench prints the first 2 ns; powerup deck starts RF from rest at A = 1 at every
       corner and cuts a calibration short with a reset
   * - R10
     - Magic's flat extraction would raise the run's cost by about 1.5 times (DR-14).
     - CI on two cores
     - The finger-merged extraction through signoff's extracted key.
     - timed peak runs; the CPU-minutes by deck in CI

Review cases of the drawn core's wiring
---------------------------------------

The drawn core was read polygon by polygon with the peak runs' currents, and signoff's own
resistance extraction of it was simulated. Each case has its fix or its run here, and the figures
are in the design notes (core wiring).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - VSS and VDD were pins on the met1 tap rings, and the switch sources reached them through
       via stacks 7 to 15 times over their limits (DR-16). 11 ohm put in VSS of the schematic
       took core_ron at tt from 15.9 to 32.8 ohm and the peak from 14.41 to 11.95 dBm.
     - pout_peak and pae_peak at ss_hot with the wiring's resistance
     - Met3 and met4 straps over the source trunks, via arrays sized from the currents with 1.5
       to spare, met5 straps whose ends are the pins at both sides of the cell. The rings carry
       body current only.
     - em bench (worst path 0.52 of the kit's limit, ss_cold and ff_hot); core_ron_wiring;
       the wiring's resistance alone cost 0.11 to 0.12 dB of peak at tt and ss_hot on the
       first rewired drawing
   * - R2
     - XP and XN trunks, the switch-drain risers and the met1 drain stripes over their limits
       (DR-17).
     - electromigration life of the output stage
     - XN on met4 with a 6 um neck, XP on a 4 um met5 bus, the switch drains joined to the
       cascode sources on met4 plates with 110 to 200 via3 cuts a unit, the cascode's stripes
       doubled on met2. The switch's 5 um stripes are not doubled, because its buses leave
       0.3 um between them; they are 0.59 um wide on met1.
     - em bench at every corner
   * - R3
     - The core's own configuration extracted capacitance only, so core_ron saw an ideal VSS at
       the devices.
     - a wiring fault could pass core_ron
     - parasitics "rc" on the core in signoff/core.toml. On the first rewired drawing core_ron
       read 20.1 to 26.9 ohm and missed at ss_hot. The second attempt drew every via array in
       blocks, because the extraction takes a block of touching cuts at one point, and gave
       every switch stripe and the cascode's source stripes two contact columns. core_ron now
       reads 17.9 to 24.6 ohm.
     - core_ron at every corner (24.6 ohm at ss_hot against 25)
   * - R4
     - signoff checks no current density.
     - no check would see an overloaded strap or via
     - The em bench, a check of ours. It simulates drv, core and match at A = 1 with ammeters
       on every core port and reads each strap's width and each via array's cuts from the GDS
       at the sections that layout/huncasc_core.py lists beside it. It compares them with the
       average and RMS currents, against the limits read from the kit's tech LEF.
     - row em_ratio at every corner; tests/test_em_bench.py (known strap and array, both
       orders, missing or garbled GDS and LEF)
   * - R5
     - The peak on the resistance extraction was not run anywhere.
     - the wiring's cost in peak power unseen
     - make peak-rc runs it at every corner. On the first rewired drawing it lay 0.72 to 0.76
       dB below the capacitance-only peak, with 0.11 to 0.12 dB of that in the wiring and the
       rest in the extraction's resistors from each finger's source and drain terminal to its
       stripe. With two-column stripes and blocked via arrays it lies 0.49 to 0.51 dB below,
       and 0.13 to 0.18 dB above the first drawing's figure. The whole-circuit benches
       simulate a reduced resistance extraction: the finger-merged core with one resistor for
       each terminal group, computed from the whole extraction (layout/reduce_rc.py).
     - make peak-rc; the reduced extraction gives the whole extraction's peak within 0.03 dB
       at every corner; tests/test_reduce_rc.py
   * - R6
     - core_ron's 25 ohm let 3.5 ohm of new wiring pass unseen (DR-23).
     - a wiring regression could reach a release
     - The limit stays at 25 ohm, since the rewired core's worst figure plus 1 ohm (25.6 ohm)
       would ease it. core_ron_wiring, core_ron without the resistors from each finger
       terminal to its stripe, is held to its worst figure, 21.8 ohm, plus 1 ohm.
     - core_ron_wiring at every corner
   * - R7
     - No figure stated the harmonics. H3 is -37 to -43 dBc, and each output's 4.8 GHz common
       mode lies 2 to 5 dB below its fundamental because the load is differential only.
     - a user's balun and filter left unspecified
     - The peak bench prints H2, H3, H3 power and the 2f0 common mode at every corner as
       recorded figures, and the datasheet states what the balun and filter must reject, with
       the split-load case (make split).
     - goals of the peak bench; tests/test_rfmeas.py
   * - R8
     - The stress rows judge the last 16 cycles, while the first cycles of a burst are harder
       (4.57 V of cascode drain-to-gate voltage at ff_hot in the first 2 ns).
     - a burst's start could overstress the cascode or the switch
     - Rows of our own hold the first 2 ns to the specification's 5.0 V and 1.98 V.
     - rows vdg_cas_start and vds_sw_start at every corner

Review cases of the diode detector
----------------------------------

The detector was rebuilt as the specification names it, and the search was checked against the
code sweep at every corner. The figures are in the design notes (detector, whole circuit).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The detector was a Gilbert-cell squarer (DR-18). Square-law diodes alone give 2 to 4
       mV/dB (DR-19), diodes on the single-ended outputs read a^2 + c^2, and one envelope reads
       the common mode by its phase (DR-20).
     - the mismatch row and boundary_step; one of the five analog blocks not as specified
     - A diode detector as the plan's det row names it: 0.1 MIM couplers, a resistively
       loaded pair whose 4.8 GHz common-mode-to-differential ratio is 0.03 to 0.05, a tail split
       between VSS and a common-mode replica node, a balanced bridge of diode-connected PMOS
       devices onto an upper and a lower envelope capacitor, replica drops, a degenerated DC
       amplifier and a follower into the hold switch. The Gilbert squarer is gone. In four
       rounds the slope (32.2 mV/dB at least), the level window (0.870 to 1.162 V) and the
       wake-up (21 ns to 1 mV) came within the plan's figures, the DC amplifier's load tracking
       the envelope's slope over temperature and corner and a replica taking out the follower's
       drop. The settling (4.5 to 7.8 ns against 2 ns, so 0.72 LSB between a trial's two strobes
       at ss_hot), the comparator's kick on VHOLD (up to 5.2 mV while it evaluates) and the DC
       gain (1.3 to 2.1 against 10 to 15) are not met, and diode_detector stays pending with
       them after three recorded attempts on the settling.
     - det deck at every corner and at the three crossings (common-mode moves 0.23 LSB at
       most); system deck at every corner and over 8 mismatch seeds; settle deck at every corner
   * - R2
     - ff_hot found code 56 against a code-sweep crossing at 53.8, 2.2 codes above it, while a
       truncating search should stop within one LSB below.
     - a search that rounds up would put the step on the wrong side
     - The crossings had been taken on the capacitance-only extraction and the found codes on
       the reduced resistance extraction. Run again on the same extraction, the crossings
       moved up by 2.0 to 3.5 codes. The code sweep's master output at A_b also lies 0.05 to
       0.18 dB below the system deck's, whose pulse streams come from the stimulus, and that
       is 0.3 to 1.0 code. In the system deck's own terms, the slave output at the found code
       lies 0.02 to 0.21 dB below the master output at every corner, as a truncating search
       leaves it: within one LSB at three corners and 1.2 LSB at ss_hot (0.173 dB per LSB).
       No change was made to the search.
     - system deck's step_db, and the code sweep, at every corner (design notes, whole circuit)
   * - R3
     - MODE is obeyed only from the first falling CLK edge after DONE, which the Ports table
       did not say. The detector draws about 1 to 2 mW and serves only during calibration.
     - a user's mode change lost for up to a CLK cycle; PAE counting a block that does nothing
     - The Ports table says when MODE is obeyed. DONE puts the detector to sleep (every bias
       current off) and stops the comparator's tail clock, which a NAND with the wake signal
       now drives in place of the clock buffer's first inverter.
     - det deck's sleep and wake cases; cmp deck prints its supply power clocked and asleep

Review cases of the sign-off's figures
--------------------------------------

Three figures of the sign-off rested on a measurement that could mislead, and the run's CPU time
had no headroom. The figures are in the design notes (block figures, model, whole circuit).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The buffer's margin came from a loop opened by a 1 kH inductor, which gave no valid
       margin at ff_hot_low on an earlier tree and turns to noise at ss_rc_low on this one.
     - buffer_stability judged on a broken measurement
     - A closed-loop probe (a series source and a shunt current source, two .ac runs combined
       by Middlebrook's double injection) on a copy of the buffer wired as in the top, at VG =
       1.3 V and 2.45 V. The opened loop is printed beside it as a cross-check. The pending row
       crossing_buffer_ac is gone: the probe reads 55.6 to 64.6 deg at the three crossings.
     - buffer deck at every corner (buffer_stability); tests/test_loopprobe.py (a loop of
       known margin, both injection sides and run orders, a loop past the phase wrap, several
       crossings, missing and garbled files); the buf_miller_slip fault
   * - R2
     - The run took 169 CPU-minutes against the 150 that two cores give in 120 minutes (DR-21).
     - CI on a two-core machine
     - Not met. The system deck measures the step's two levels first and a mismatch sample stops
       after them (164.8 ns against 195.8), and core_ron is read in the fifth cycle of a 2.25 ns
       run in place of the ninth of 4 ns, both with the same figures to 0.002 dB and 0.5 mohm.
       The CI run on commit f2dfcc0 read 148.0 CPU-minutes on a machine whose unchanged buffer
       deck ran 15 % slower than in the run on fa1e059 (149.3) and 36 % slower than in the run
       on 58df322 (128.8, the same decks as fa1e059); scaled by it, about 109 to 129. A larger
       time-step cap made the deck slower. cpu_budget stays pending.
     - CPU-minutes by deck in CI, before and after (design notes, whole circuit)
   * - R3
     - The EVM row replayed the model through its own exact inverse at its own code, so the
       boundary step, the code's spread and the model's error never reached it.
     - an EVM figure that could not fail for those causes
     - The table is built from the uncorrected model at its own search code. The replay runs
       on the model corrected onto the transistor run's AM-AM and AM-PM at its eight
       amplitudes, at the transistor run's code and one LSB either side, and evm_pct is the
       worst of the three. The old figure is printed as evm_ideal_table_pct, and the average
       output power at the row's drive as pavg_dbm. pavg_evm5 takes the lowest of the three
       codes too.
     - model bench at every corner (evm at ss_cold and ss_hot); tests/test_model.py; the
       buf_miller_large fault
   * - R4
     - While VG slews up after a mode change the model scaled the master output by the slave
       curve's ratio, which no run measured, and it used the rising slew for both directions.
     - EVM blind to the master output with VG below VREFH
     - The model bench's core deck also runs A = 1 and A_b with VG 0.35, 0.7, 0.875 and 1.05 V
       above VB, and the model reads the master output from that table. The buffer deck steps
       both ways, and the lag takes separate rising and falling limits.
     - model bench at every corner; tests/test_model.py and tests/test_model_bench.py
   * - R5
     - Only .ci/run installed gdstk and pytest, unpinned, so the README's commands failed on a
       fresh Python.
     - a new user could not build or test
     - requirements.txt pins the packages; every make target installs what is missing into
       the python3 it runs, and the README's test command is make test, which .ci/run calls.
     - make test from a fresh virtual environment with none of the packages (346 tests passed)
   * - R6
     - The datasheet left open VB's source, the pulse streams' drive and the wait before
       releasing RST_N.
     - a user could not meet the rows
     - The Ports table and Operation state each condition.
     - code sweep and driver decks; power-up deck (vg_up_ns)
