Design notes
============

Each failure met while building huncasc, with its cause and fix, and the figures of the block decks
with the run that made them.

Failures
--------

The VB trim broke the calibration logic
   The plan trims VB with an operating-point run of the replica, then ``alterparam`` and ``reset``
   before the transient. In a deck with the logic this left ctrl with no ports ("mismatched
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

The first matching network gave 5.5 dBm
   The series resonator's capacitor had been sized for resonance near 3.7 GHz. It is now computed
   from Cs = 1/(w^2 L) and the series branch's impedance is checked numerically.

The device capacitance filled the class-E C at R = 250 to 290 ohm
   The off-state drain capacitance of a 200 to 250 um cascode is 150 to 240 fF, already the whole
   class-E capacitance at the plan's R. Each half now works at R = 152 ohm, where about 300 fF is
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
   crossing at code 44 to 57 at every corner with 0.18 to 0.25 dB per LSB. The plan's argument is
   unchanged: the slave pulse is wider than the boundary pulse, so the modes meet at the cascode's
   current knee.

The drv bench read the wrong pulse
   The driver's 250 to 400 ps latency put the previous pulse in the measuring window. The deck now
   measures the latency first and windows each pulse relative to it.
