* huncasc_drv: slave/master select and tapered pulse driver, one stage short of the switch gate

.subckt huncasc_drv PWM_P PWM_N PWS_P PWS_N SLAVE DP DN VDD VSS

* mode select buffer
* SLAVE enters a small inverter so the logic sees about 3 fF.
xsin_n slaveb SLAVE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin_p slaveb SLAVE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbuf_n sel slaveb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbuf_p sel slaveb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwsel sel VSS 6f
cwselb slaveb VSS 4f

xp PWM_P PWS_P sel slaveb DP VDD VSS huncasc_drv_half
xn PWM_N PWS_N sel slaveb DN VDD VSS huncasc_drv_half
.ends huncasc_drv

* one half: transmission-gate mux and seven inverters
.subckt huncasc_drv_half PWM PWS SEL SELB OUT VDD VSS

* mux
* Transmission gates at the inputs select the stream. A NAND mux costs two more stages, and each
* stage at ss_cold takes width off a narrow pulse.
xtm_n PWM SELB mx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtm_p PWM SEL mx VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xts_n PWS SEL mx VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xts_p PWS SELB mx VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* taper
* Seven stages at fan-out 1.75 with Wp = 2 Wn. A plain chain like this swallows a 104 ps pulse
* at ss_cold, because every stage there switches in about 60 ps. The first two stages are skewed
* instead (xi1 pulls down harder, xi2 pulls up harder), so each pulse leaves the chain 20 to 75 ps
* wider than it entered and an 80 ps pulse still reaches the switch gate at every corner. The
* widening grows monotonically with the input width, so the AM-AM only shifts.
xi1_n t1 mx VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xi1_p t1 mx VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xi2_n t2 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xi2_p t2 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xi3_n t3 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
xi3_p t3 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 nf=2 ad=2.494 as=2.494 pd=18.36 ps=18.36
xi4_n t4 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 ad=2.175 as=2.175 pd=16.16 ps=16.16
xi4_p t4 t3 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74
xi5_n t5 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=13.1 l=0.15 nf=3 ad=3.799 as=3.799 pd=27.94 ps=27.94
xi5_p t5 t4 VDD VDD sky130_fd_pr__pfet_01v8 w=26.3 l=0.15 nf=5 ad=7.627 as=7.627 pd=55.5 ps=55.5
xi6_n t6 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=0.15 nf=5 ad=6.67 as=6.67 pd=48.9 ps=48.9
xi6_p t6 t5 VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=9 ad=13.34 as=13.34 pd=97.22 ps=97.22
xi7_n OUT t6 VSS VSS sky130_fd_pr__nfet_01v8 w=40.2 l=0.15 nf=8 ad=11.66 as=11.66 pd=85.04 ps=85.04
xi7_p OUT t6 VDD VDD sky130_fd_pr__pfet_01v8 w=80.4 l=0.15 nf=16 ad=23.32 as=23.32 pd=170.1 ps=170.1

* wire
cwmx mx VSS 2f
cwt1 t1 VSS 2f
cwt2 t2 VSS 2f
cwt3 t3 VSS 3f
cwt4 t4 VSS 4f
cwt5 t5 VSS 6f
cwt6 t6 VSS 8f
cwout OUT VSS 15f
.ends huncasc_drv_half
