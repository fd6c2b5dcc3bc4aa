* huncasc_core: final gate drivers, switches and cascodes

.subckt huncasc_core DP DN VG XP XN VDD VSS
xp DP VG XP sdp VDD VSS huncasc_core_half
xn DN VG XN sdn VDD VSS huncasc_core_half
.ends huncasc_core

* Each device is drawn as two units of an even finger count, placed A B B A with the other
* half's units. A unit has its source at both ends and its drains inside. A stripe of one
* contact column is 0.29 um wide, one of two columns 0.63 um. Per stripe of width s the area
* is s Wf and the perimeter 2 Wf + 2 s, so a half with k drain stripes has ad = s Wf k and
* pd = (2 Wf + 2 s) k.
.subckt huncasc_core_half D VG X SD VDD VSS

* final inverter
* Wp is 2.5 Wn so the gate rises in about 40 ps at tt. The driver widens every pulse, so at
* A = 1 the gate is high for about 60 % of the period, and the network is tuned for that.
* Both use 6.5 um fingers: the n side 2 x 4 (4 drain, 6 source stripes), the p side 2 x 10
* (10 drain, 12 source stripes).
xfi_n gate D VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=8 ad=7.54 as=11.31 pd=54.32 ps=81.48
xfi_p gate D VDD VDD sky130_fd_pr__pfet_01v8 w=130 l=0.15 nf=20 ad=18.85 as=22.62 pd=135.8 ps=162.96

* switch and cascode
* On-resistance at tt is 4.0 ohm for the switch and 6.8 ohm for the cascode at VG = 2.45 V
* (7.9 and 27.9 ohm per 100 um), 7 % of the 152 ohm class-E load. Wider devices buy less
* on-resistance loss than their drain and gate capacitance cost.
* Switch 2 x 20 fingers of 5 um, cascode 2 x 20 of 10.25 um (20 drain, 22 source stripes each).
* The licons' resistance degenerates both devices, so every switch stripe and the cascode's
* sources take two contact columns; the cascode drains keep one for their capacitance at X.
xsw SD gate VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=63 as=69.3 pd=225.2 ps=247.72
xcas X VG SD VSS sky130_fd_pr__nfet_g5v0d10v5 w=410 l=0.5 nf=40 ad=59.45 as=142.065 pd=421.6 ps=478.72

* idle bleeder
* With no pulses the cascode leaks more than the off switch, so the switch drain drifts up to
* 1.88 V at ff_hot, and the first gate edge of a burst then kicks it to 2.0 V. A weak always-on
* device, two fingers of 0.42/8 um, holds it near 1.6 V at rest and takes nothing measurable at
* peak.
xbl SD VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
.ends huncasc_core_half
