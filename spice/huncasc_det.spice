* huncasc_det: replica-biased full-wave envelope detector with track and hold

.subckt huncasc_det OUTP OUTN HOLD VDET VHOLD VDD VSS

* Replica bias. VDD, 39 kohm, the replica, 12 kohm and the mirror diode in one string put the
* resting output near 0.8 V. The resistors' share of VDD falls as the two gate-source drops
* rise, so VDET at A_b stays within 0.95 to 1.03 V over the corners.
xr1 VDD vbias VSS sky130_fd_pr__res_high_po w=0.35 l=41.5
xma vbias vbias vrep VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr2 vrep vmir VSS sky130_fd_pr__res_high_po w=0.35 l=12
xmb vmir vmir VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbias vbias VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcmir vmir VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwvbias vbias VSS 10f
cwvmir vmir VSS 5f

* couplers and gate bias
* The PA swings about 0.5 V a side at A_b. 0.6 pF into 0.27 pF and the 18 fF gate passes 68 % of
* it, so the rectifier sees the 0.34 V it is biased for. 2.5 kohm returns the gate level in 2.2 ns.
xccp OUTP gp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xccn OUTN gn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcsp gp VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xcsn gn VSS sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
xrbp vbias gp VSS sky130_fd_pr__res_high_po w=1 l=6.5
xrbn vbias gn VSS sky130_fd_pr__res_high_po w=1 l=6.5
cwgp gp VSS 5f
cwgn gn VSS 5f

* rectifier pair and tail
* Each side carries 10 times the replica current on 10 times its width (3.3 uA/um, gm/ID 21
* at tt), so the resting output equals the replica source. The tail mirrors the string 20:1.
xmdp VDD gp vraw VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmdn VDD gn vraw VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmt vraw vmir VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc1 vraw VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
cwvraw vraw VSS 10f

* second pole
xra vraw VDET VSS sky130_fd_pr__res_high_po w=1 l=0.5
xc3 VDET VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwvdet VDET VSS 20f

* hold control
xmh1n holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh1p holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh2n holdi holdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh2p holdi holdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold switch. It taps the rectifier ahead of the second pole, so that the hold capacitor never
* loads VDET while the search runs. Low-threshold devices, because a standard transmission gate
* barely conducts near 1 V at ss_cold with 1.71 V. Half-size dummies take back the channel charge.
xmsn vraw holdi VHOLD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp vraw holdb VHOLD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdumn VHOLD holdb VHOLD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdump VHOLD holdi VHOLD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwvhold VHOLD VSS 20f

.ends huncasc_det
