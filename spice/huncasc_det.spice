* huncasc_det: differential Gilbert-cell envelope detector with track and hold

.subckt huncasc_det OUTP OUTN HOLD VDET VHOLD VDD VSS

* Bias string, 25 uA at tt. The taps put the tail source near 0.37 V, the lower drains near
* 0.56 V and the gate of the cascode 0.15 V above the tail resistor.
xr1 VDD nu VSS sky130_fd_pr__res_high_po w=0.35 l=19.3
xr2 nu nl VSS sky130_fd_pr__res_high_po w=0.35 l=9.2
xr3 nl nc VSS sky130_fd_pr__res_high_po w=0.35 l=7.7
xmb nc nc nrb VSS sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18  $ 1/15 of the cascode, same density
xrtb nrb VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24  $ 15 times the tail resistor
xcnu nu VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcnl nl VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcnc nc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwnu nu VSS 5f
cwnl nl VSS 5f
cwnc nc VSS 5f

* Couplers. 29 fF into 0.5 pF and the gate passes 5 % of each output, so the cell sees about
* 50 mV of differential amplitude and 25 mV of the second-harmonic common mode at A_b. A larger
* share raises the slope, but the common-mode error grows faster than the signal.
xcclp OUTP glp sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xccln OUTN gln sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xcslp glp VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcsln gln VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xrblp nl glp VSS sky130_fd_pr__res_high_po w=0.35 l=10  $ 11 kohm, 6 ns to the gate bias
xrbln nl gln VSS sky130_fd_pr__res_high_po w=0.35 l=10
xccup OUTP gup sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xccun OUTN gun sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xcsup gup VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcsun gun VSS sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xrbup nu gup VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrbun nu gun VSS sky130_fd_pr__res_high_po w=0.35 l=10
cwglp glp VSS 3f
cwgln gln VSS 3f
cwgup gup VSS 3f
cwgun gun VSS 3f

* Common-mode replica. The two outputs meet on one node, so it carries the common mode alone,
* at about 0.14 of the outputs. Through 27 fF it supplies the charging current of the tail
* node, which otherwise flows through the pair, splits with the signal and reads as amplitude.
* The shunt was set in the det testbench at tt for the least move over the four phases.
xccmp OUTP cm sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xccmn OUTN cm sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2
xccms cm VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xrcm nl cm VSS sky130_fd_pr__res_high_po w=0.35 l=10
xcx cm s sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
cwcm cm VSS 3f

* lower pair
* 3.9 uA/um, gm/ID about 18. Drains on the outer and odd strips, so the tail node gets only
* the four inner source strips.
xm1 d1 glp s VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=32.9 ps=2.32
xm2 d2 gln s VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=32.9 ps=2.32
cws s VSS 2f

* Tail, 375 uA. A resistor below the cascode keeps the current linear in the tail voltage: a
* transistor there shifted the total current with the common mode by 0.05 %, which the
* single-ended output reads as a level change.
xmc s nc c VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=2.32 ps=47.9
xrt c VSS VSS sky130_fd_pr__res_high_po w=5.73 l=5.5  $ 390 ohm, 0.15 V
cwc c VSS 2f

* commutating quad
* Sources on the inner strips of each device. Shares the upper couplers' signal, so the
* quad multiplies the lower pair's current by the same differential input.
xm3 op gup d1 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=5.22 as=3.48 pd=19.74 ps=1.16
xm4 on gun d1 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=5.22 as=3.48 pd=19.74 ps=1.16
xm5 op gun d2 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=5.22 as=3.48 pd=19.74 ps=1.16
xm6 on gup d2 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=5.22 as=3.48 pd=19.74 ps=1.16
cwd1 d1 VSS 3f
cwd2 d2 VSS 3f

* Loads and first pole. ON carries half the tail less the squared signal and OP half the tail
* plus it, so ON - OP is the squared amplitude and the tail current itself cancels.
xrlp VDD op VSS sky130_fd_pr__res_high_po w=1.41 l=19.5
xrln VDD on VSS sky130_fd_pr__res_high_po w=1.41 l=19.5
xc1 on VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1p op VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cwon on VSS 5f
cwop op VSS 5f

* Output stage. The pair turns ON - OP into VDET, so a shift of the total current, which moves
* ON and OP alike, does not reach the comparator. 375 uA a side, gm about 5.6 mS, into 860 ohm
* from a 1.27 k / 2.67 k divider: gain 2.4 and 0.3 ns with the comparator's 0.3 pF.
xm7 VDD on t2 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=1.74 ps=22.32
xm8 VDET op t2 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=1.74 ps=22.32
xmt2 t2 nc c2 VSS sky130_fd_pr__nfet_01v8_lvt w=144 l=0.15 nf=16 ad=20.88 as=23.49 pd=4.64 ps=86.22  $ 30 times the replica
xrt2 c2 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.7  $ 1/30 of the replica's resistor
xrup VDD VDET VSS sky130_fd_pr__res_high_po w=1.41 l=5.2
xrdn VDET VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.9
cwt2 t2 VSS 3f
cwc2 c2 VSS 2f
cwvdet VDET VSS 20f

* hold control
xmh1n holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh1p holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh2n holdi holdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh2p holdi holdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold switch. The hold capacitor loads VDET only while HOLD is high, and 1.8 pF on 860 ohm
* tracks in 1.6 ns. Low-threshold devices, because a standard transmission gate barely
* conducts near 1 V at ss_cold with 1.71 V. Half-size dummies take back the channel charge.
xmsn VDET holdi VHOLD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp VDET holdb VHOLD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdumn VHOLD holdb VHOLD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdump VHOLD holdi VHOLD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwvhold VHOLD VSS 20f

.ends huncasc_det
