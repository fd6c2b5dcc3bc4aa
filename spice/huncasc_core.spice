* huncasc_core: final gate drivers, switches and cascodes

.subckt huncasc_core DP DN VG XP XN VDD VSS
xp DP VG XP sdp VDD VSS huncasc_core_half
xn DN VG XN sdn VDD VSS huncasc_core_half
.ends huncasc_core

.subckt huncasc_core_half D VG X SD VDD VSS

* final inverter
* Wp is 2.5 Wn so the gate rises in about 40 ps at tt. The driver widens every pulse, so at
* A = 1 the gate is high for about 60 % of the period, and the network is tuned for that.
xfi_n gate D VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=10 ad=15.08 as=15.08 pd=109.8 ps=109.8
xfi_p gate D VDD VDD sky130_fd_pr__pfet_01v8 w=130 l=0.15 nf=26 ad=37.7 as=37.7 pd=275.1 ps=275.1

* switch and cascode
* On-resistance at tt is 4.0 ohm for the switch and 6.8 ohm for the cascode at VG = 2.45 V
* (7.9 and 27.9 ohm per 100 um), 7 % of the 152 ohm class-E load. Wider devices buy less
* on-resistance loss than their drain and gate capacitance cost.
xsw SD gate VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58 as=58 pd=423.2 ps=423.2
xcas X VG SD VSS sky130_fd_pr__nfet_g5v0d10v5 w=410 l=0.5 nf=41 ad=118.9 as=118.9 pd=843.8 ps=843.8

* idle bleeder
* With no pulses the cascode leaks more than the off switch, so the switch drain drifts up to
* 1.88 V at ff_hot, and the first gate edge of a burst then kicks it to 2.0 V. A weak always-on
* device holds it near 1.6 V at rest and takes nothing measurable at peak.
xbl SD VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire
cwgate gate VSS 20f
cwsd SD VSS 15f
cwx X VSS 25f
.ends huncasc_core_half
