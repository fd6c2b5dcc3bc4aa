* huncasc_buf: two-stage Miller buffer at unity gain with class-AB output and the VG bypass

* IBIAS is the drain of a diode-connected PMOS from VDDH, so the bench sinks 10 uA from the pin.
* The amplifier is kept apart from its feedback wire so that a testbench can open the loop.
.subckt huncasc_buf_amp INP INM IBIAS OUT VDDH VSS

* bias from 10 uA
xmpb IBIAS IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit 10 uA
xmpb1 vbn IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb1 vbn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit 10 uA
xmpb2 vcn IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb2 vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ long and narrow, so vcn is Vgs + Vdsat
xmnb3 vcp vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb3 vcp vcp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long and narrow, so vcp is VDDH - Vsg - Vdsat

* class-AB references
* Each replica is one finger of the device it mirrors, so the translinear loops stay in one model bin.
xmnb4 vabp vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 30 uA
xmpa1 pa pa VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ one finger of mpo
xmpa2 vabp vabp pa VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ one finger of mpf
xmpb4 vabn IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78  $ 48 uA
xmna2 vabn vabn na VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one finger of mnf
xmna1 na na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one finger of mno

* native input pair, folded
* The native pair keeps its tail out of triode at 0.5 V and its drains out of triode at 2.6 V (VDDH = 3.0 V).
xmnt tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 300 uA, 0.33 V/ns into the 0.9 pF of Miller capacitance
xmn1 f1 INM tail VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16  $ gm sets the unity-gain frequency against the Miller capacitance
xmn2 f2 INP tail VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=0.9 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmp3 f1 IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 310 uA, above the tail so a slewing side never starves
xmp4 f2 IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmp5 x1 vcp f1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp6 op vcp f2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmn7 x1 vcn y1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn8 on vcn y2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn9 y1 x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn10 y2 x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* floating class-AB control
xmpf on vabp op VDDH sky130_fd_pr__pfet_g5v0d10v5 w=21 l=0.5 nf=3 ad=6.09 as=6.09 pd=43.74 ps=43.74
xmnf op vabn on VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* output
xmpo OUT op VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=280 l=0.5 nf=40 ad=81.2 as=81.2 pd=583.2 ps=583.2  $ about 1.3 mA, gm 12 mS
xmno OUT on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=125 l=0.5 nf=25 ad=36.25 as=36.25 pd=264.5 ps=264.5  $ with mpo puts the output pole near 200 MHz on 15 pF

* Miller, 0.45 pF a side with 1.8 kohm in series for a zero near 200 MHz
* The Miller capacitors are kept well above the gate capacitance of mpo and mno, which would otherwise
* hold the output pole down. A larger resistor would bring the pole it forms with those gates near it.
xrz1 OUT z1 sky130_fd_pr__res_generic_po w=1 l=36
xcc1 z1 op sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xrz2 OUT z2 sky130_fd_pr__res_generic_po w=1 l=36
xcc2 z2 on sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Until IBIAS flows, bok stays low and both output gates are held off, so VG is never driven to VDDH.
xmpk1 bok IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnw1 bok VDDH w1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnw2 w1 VDDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpi bokb bok VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni bokb bok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpk op bok VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnk on bokb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VG bypass, about 13 pF
xcb0 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb5 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb6 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
Cwop op VSS 10f  $ wire, ~50 um of met2 to the output fingers
Cwon on VSS 10f
Cwf1 f1 VSS 5f
Cwf2 f2 VSS 5f
Cwout OUT VSS 50f  $ wire, VG strap to the bypass array
.ends huncasc_buf_amp

.subckt huncasc_buf INP IBIAS VG VDDH VSS
xamp INP VG IBIAS VG VDDH VSS huncasc_buf_amp
.ends huncasc_buf
