Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan. They worked concrete cases through it (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported
only faults they could show. A second reading of the plan and the specification added DR-10 and
DR-11. Every fix below is in the design; no limit of the specification was eased.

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
       slowclk deck (CLK eight times slower) must find the same code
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
     - buffer bench prints venv_vg_delay_ns; the model's EVM with and without the lead is pending
       with the model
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
     - system deck prints t_cal_ns and the strobe figures; slowclk deck compares the found code
   * - DR-11
     - The plan's peak and amam benches never said which core netlist they simulate, so every
       row judged on the extracted core would pass on the schematic, while 40 fF of drain wiring
       moves the 155 fF class-E capacitance by 26 %.
     - output power, PAE or drain stress could pass on the table and miss on silicon
     - Once the core is drawn, its layout key makes peak and amam simulate the netlist extracted
       from that layout after DRC and LVS pass, and a missing extraction fails the run.
     - not built yet: the layout and that rule stand in the pending list
