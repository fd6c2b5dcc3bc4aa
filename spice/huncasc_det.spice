* huncasc_det: balanced diode-bridge envelope detector with DC gain, hold and power-down

.subckt huncasc_det OUTP OUTN HOLD SLEEP VDET VHOLD VDD VSS

* sleep control
xms1n slb SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1p slb SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2n sl slb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2p sl slb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwsl sl VSS 3f
cwslb slb VSS 3f

* Kicks and gate dummies on inverters of their own. On SL and SLB they carried the 4.8 GHz
* common mode, which the dummies and tail switches pick up, onto nb and pb.
xmkn1n kn sl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn1p kn sl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkp1n kp slb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp1p kp slb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqd1n sld slb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqd1p sld slb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwkn kn VSS 2f
cwkp kp VSS 2f
cwsld sld VSS 2f

* current reference, 20 uA at tt
xmsr rs sl VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrref rs nb VSS sky130_fd_pr__res_high_po w=0.35 l=43  $ 44 kohm for VDD less one VGS
xmnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=9.16  $ low overdrive, so the 0.2 V sinks stay saturated
xmnbo nb sl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnp pb nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=9.16
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt, headroom above VL at 1.71 V
xmpbo pb slb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnb nb VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcpb pb VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwnb nb VSS 5f
cwpb pb VSS 5f

* Start-up kicks. As SLEEP falls, KN lifts nb and KP pulls pb down by about their working
* swing, so the reference does not slew them from its own 20 uA.
xckn kn nb sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3  $ set on the wake-up transient at tt and ss_hot
xckp pb kp sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ as the one on nb

* Gate bias of the pre-stage: an eighth-width replica of one pair device over sixteen times the
* tail resistance, so the tail sits where the replica's source does. It stays on while asleep,
* because vg0 and the gates behind their 10 kohm feeds settle with a time constant of about 10 ns.
xrgb VDD vg0 VSS sky130_fd_pr__res_high_po w=0.35 l=34.5  $ 35 kohm, 19 uA
xmrep vg0 vg0 vs0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrep vs0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19  $ 16 times RT2 in parallel with RT + RCM
xcvg0 vg0 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cwvg0 vg0 VSS 5f
cwvs0 vs0 VSS 3f

* Couplers, about 0.1 of each output at the gates
xccp OUTP gp sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xccn OUTN gn sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xcsp gp VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2  $ less the wake-up dummy's 10 fF
xcsn gn VSS sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2
xrgp vg0 gp VSS sky130_fd_pr__res_high_po w=0.35 l=9  $ 10 kohm, far above the gate's 250 ohm at 2.4 GHz
xrgn vg0 gn VSS sky130_fd_pr__res_high_po w=0.35 l=9
cwgp gp VSS 3f
cwgn gn VSS 3f

* Wake-up charge for the gates. Asleep the pair's channels are full with the outputs and tail at
* VSS, and they hand charge back to the gates as the pair starts, which the 10 kohm feeds would
* need some 30 ns to drain. Each dummy's channel fills as SLD falls and takes that charge.
xmqp sld gp sld VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.0 ps=12.0  $ set on the wake-up transient
xmqn sld gn sld VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.0 ps=12.0

* Common-mode replica. Both outputs meet on one MIM node, and the tail returns partly to it
* through RT, so that the tail current stays put while the 4.8 GHz common mode moves the source
* node. The node runs at (1 + RT/R2) times the gates' share, and CX from it supplies the charging
* current of the source junctions. A tail current that followed the common mode would modulate
* the pair's gain and turn the tone into an amplitude error that depends on its phase.
xcrp OUTP cm sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xcrn OUTN cm sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xcrs cm VSS sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5  $ set at tt for no move at 90 and 270 degrees
xcx cm s sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75  $ set at tt for no move at 0 and 180 degrees
xrcm cm tcm VSS sky130_fd_pr__res_high_po w=1.41 l=9.8  $ 2.5 kohm, far above the node's 160 ohm at 4.8 GHz
cwcm cm VSS 5f

* pre-stage, 150 uA a side
xm1 op gp s VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=18.32  $ gain about 3 into the bridges at 2.4 GHz
xm2 on gn s VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=18.32
xrt s cm VSS sky130_fd_pr__res_high_po w=1.41 l=9.8  $ 2.5 kohm
xrt2 s t2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.4  $ 2.0 kohm
cws s VSS 2f

* Tail switches and load header. Asleep the pair carries no current while its gates stay
* biased, and its outputs fall to one drop above the clamped VU.
xmt2 t2 slb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.48 pd=22.0 ps=24.0  $ about 25 ohm against 2.0 kohm
xmtcm tcm slb VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.0 ps=12.0
xrlp vddp op VSS sky130_fd_pr__res_high_po w=0.69 l=12  $ 6.2 kohm, outputs near 1.0 V
xrln vddp on VSS sky130_fd_pr__res_high_po w=0.69 l=12
xmhd vddp sl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=43.16 ps=46.32  $ about 10 mV at 300 uA
cwvddp vddp VSS 5f
cwop op VSS 5f
cwon on VSS 5f

* Upper bridge. Diode-connected PMOS with the well on the source, so no device sees body
* effect and both bridges follow one law.
xmu1 vu vu op op sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=9.16  $ 3 uA, near weak inversion
xmu2 vu vu on on sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=9.16
xcu vu VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 20 fF, enough against the 4.8 GHz ripple with the DC amplifier's pole
xmbu vu nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.7 as=0.7 pd=6.38 ps=6.38  $ 6 uA
cwvu vu VSS 3f

* VU rests at VSS while asleep, so the diodes lift it at once on wake-up. From VDD its 6 uA sink
* alone takes over 20 ns to bring it down.
xmvuc vu sl VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* lower bridge
xml1 op op vl vl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=9.16
xml2 on on vl vl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=9.16
xcl vl VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ as the upper one
xmbl vl pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 ad=2.09 as=2.09 pd=15.0 ps=15.0  $ bridge 6 uA and drops 12 uA
cwvl vl VSS 3f

* Replica drops. Two devices at the bridge's current density take the lower envelope down by
* two diode drops, to the upper envelope's level, so the drops and their drift cancel ahead of
* the DC amplifier.
xmsh1 vm vm vl vl sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=34.32  $ 12 uA, the bridge's density
xmsh2 vlr vlr vm vm sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=34.32
xmbs vlr nb VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.39 as=1.39 pd=10.18 ps=10.18  $ 12 uA
cwvm vm VSS 2f
cwvlr vlr VSS 3f

* DC amplifier. The degeneration keeps the pair linear over the whole envelope difference
* (about 0.25 V at A_b + 3 dB), and a sink takes most of the standing current out of XA, so the
* gain of about 2 does not come with a large pedestal. XA rises with the amplitude.
*
* XA's load is part poly and part a long nfet held in triode by VDD. The envelope difference
* follows the pre-stage gm, and its slope falls by about 1.6 to 1 from ff_rc_high to ss_hot. The
* channel's resistance rises with temperature, with the slow corner's threshold and with a low
* VDD, so the DC gain moves the other way and keeps the slope spread near 1.25 to 1.
xmta ta pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=26.32  $ 60 uA
xrsa ta sa VSS sky130_fd_pr__res_high_po w=0.35 l=3.6  $ 4.5 kohm
xrsb ta sb VSS sky130_fd_pr__res_high_po w=0.35 l=3.6
xma xa vlr sa sa sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.48 pd=22.0 ps=24.0  $ gate capacitance on the envelope nodes against gm
xmb xb vu sb sb sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.48 pd=22.0 ps=24.0
xrla xa xl VSS sky130_fd_pr__res_high_po w=0.35 l=9  $ 9.9 kohm, the fixed part of the load
xmla xl VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.9 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 20 kohm at tt, set on the slopes at ss_hot and ff_rc_high
xrlb xb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=47  $ 48 kohm
xmka xa nb VSS VSS sky130_fd_pr__nfet_01v8 w=15.6 l=1 nf=2 ad=2.26 as=4.52 pd=16.2 ps=16.8  $ 39 uA, centres VDET at A_b near 1.0 V
xmkb xb nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=9.16  $ 20 uA, keeps XB low enough for its device to stay saturated
cwta ta VSS 3f
cwsa sa VSS 2f
cwsb sb VSS 2f
cwxa xa VSS 3f
cwxb xb VSS 3f
cwxl xl VSS 2f

* Follower drop cancel. A small pfet at the follower's current density feeds XA through a resistor
* about as large as XA's load, with its gate at a fixed share of VDD. Its current falls by VSG over
* that resistor, so XA falls by about as much as the follower's VSG rises. The follower's VSG
* alone spreads by 0.2 V over the corners (0.51 V at ff_hot, 0.71 V at ss_cold).
xmsc rc sl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrva rc vgc VSS sky130_fd_pr__res_high_po w=0.35 l=95  $ 95 kohm, 0.53 of VDD at vgc
xrvb vgc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=106
xrc rc sc VSS sky130_fd_pr__res_high_po w=0.35 l=29  $ 30 kohm, about XA's load
xmc xa vgc sc sc sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.49 as=0.49 pd=3.98 ps=3.98  $ about 9 uA, the follower's density
cwrc rc VSS 2f
cwvgc vgc VSS 2f
cwsc sc VSS 2f

* output follower, 120 uA
xmfs VDET pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=50.0 ps=54.0
xmf VSS xa VDET VDET sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=3.48 pd=22.0 ps=24.0  $ about 0.6 kohm out, for the comparator's kick
cwvdet VDET VSS 20f

* hold control
xmh1n holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh1p holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh2n holdi holdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh2p holdi holdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold switch. Low-threshold devices, because a standard transmission gate barely conducts
* near 1 V at ss_cold with 1.71 V. Half-size dummies take back the channel charge.
xmsn VDET holdi VHOLD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp VDET holdb VHOLD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdumn VHOLD holdb VHOLD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdump VHOLD holdi VHOLD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch VHOLD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwvhold VHOLD VSS 20f

.ends huncasc_det
