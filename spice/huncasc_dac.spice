* huncasc_dac: 6-bit multiplying resistor string, tap decoder and VG source mux

* level shifter, VDD in, VDDH true and complement out
.subckt huncasc_dac_ls IN OUT OUTB VDD VDDH VSS
xmi1p inb IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ input inverter, about 4 fF to the logic
xmi1n inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2p int inb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmi2n int inb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* native pull-downs keep the rising and falling delays alike with only VDD on their gates
xmd1 hb int VSS VSS sky130_fd_pr__nfet_05v0_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd2 h inb VSS VSS sky130_fd_pr__nfet_05v0_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmx1 hb h VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half the pull-down width, so the latch flips at VDD = 1.71 V
xmx2 h hb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmo1p OUT hb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives up to eight decoder inputs
xmo1n OUT hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2p OUTB h VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2n OUTB h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwh h VSS 2f  $ wire, ~10 um of met1
Cwhb hb VSS 2f
.ends huncasc_dac_ls

* decoder gates at VDDH
.subckt huncasc_dac_and3 A B C Y VDDH VSS
xmp0 nand A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 nand B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 nand C VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn0 nand A s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn1 s1 B s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2 s2 C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmop Y nand VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ column line of 8 pass gates, about 0.2 pF
xmon Y nand VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends huncasc_dac_and3

.subckt huncasc_dac_and4 A B C D Y VDDH VSS
xmp0 nand A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 nand B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 nand C VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 nand D VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn0 nand A s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn1 s1 B s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2 s2 C s3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn3 s3 D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmop Y nand VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmon Y nand VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends huncasc_dac_and4

.subckt huncasc_dac VENV VB VREFH CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 SLAVE VDAC VDD VDDH VSS

* level shifters
xls0 CODE0 b0 b0n VDD VDDH VSS huncasc_dac_ls
xls1 CODE1 b1 b1n VDD VDDH VSS huncasc_dac_ls
xls2 CODE2 b2 b2n VDD VDDH VSS huncasc_dac_ls
xls3 CODE3 b3 b3n VDD VDDH VSS huncasc_dac_ls
xls4 CODE4 b4 b4n VDD VDDH VSS huncasc_dac_ls
xls5 CODE5 b5 b5n VDD VDDH VSS huncasc_dac_ls
xlss SLAVE sel seln VDD VDDH VSS huncasc_dac_ls

* column decoder, CODE2..0
xcol0 b2n b1n b0n col0 VDDH VSS huncasc_dac_and3
xcol1 b2n b1n b0 col1 VDDH VSS huncasc_dac_and3
xcol2 b2n b1 b0n col2 VDDH VSS huncasc_dac_and3
xcol3 b2n b1 b0 col3 VDDH VSS huncasc_dac_and3
xcol4 b2 b1n b0n col4 VDDH VSS huncasc_dac_and3
xcol5 b2 b1n b0 col5 VDDH VSS huncasc_dac_and3
xcol6 b2 b1 b0n col6 VDDH VSS huncasc_dac_and3
xcol7 b2 b1 b0 col7 VDDH VSS huncasc_dac_and3

* row decoder, CODE5..3, gated by SLAVE
xrow0 b5n b4n b3n sel row0 VDDH VSS huncasc_dac_and4
xrow1 b5n b4n b3 sel row1 VDDH VSS huncasc_dac_and4
xrow2 b5n b4 b3n sel row2 VDDH VSS huncasc_dac_and4
xrow3 b5n b4 b3 sel row3 VDDH VSS huncasc_dac_and4
xrow4 b5 b4n b3n sel row4 VDDH VSS huncasc_dac_and4
xrow5 b5 b4n b3 sel row5 VDDH VSS huncasc_dac_and4
xrow6 b5 b4 b3n sel row6 VDDH VSS huncasc_dac_and4
xrow7 b5 b4 b3 sel row7 VDDH VSS huncasc_dac_and4

* string, tap 0 at VB
* 64 segments of about 40 ohm keep the string at 0.3 to 0.45 mA for 1.0 V across it, under the 0.5 mA budget.
xr0 VB t1 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr1 t1 t2 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr2 t2 t3 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr3 t3 t4 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr4 t4 t5 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr5 t5 t6 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr6 t6 t7 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr7 t7 t8 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr8 t8 t9 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr9 t9 t10 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr10 t10 t11 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr11 t11 t12 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr12 t12 t13 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr13 t13 t14 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr14 t14 t15 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr15 t15 t16 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr16 t16 t17 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr17 t17 t18 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr18 t18 t19 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr19 t19 t20 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr20 t20 t21 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr21 t21 t22 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr22 t22 t23 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr23 t23 t24 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr24 t24 t25 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr25 t25 t26 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr26 t26 t27 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr27 t27 t28 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr28 t28 t29 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr29 t29 t30 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr30 t30 t31 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr31 t31 t32 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr32 t32 t33 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr33 t33 t34 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr34 t34 t35 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr35 t35 t36 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr36 t36 t37 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr37 t37 t38 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr38 t38 t39 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr39 t39 t40 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr40 t40 t41 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr41 t41 t42 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr42 t42 t43 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr43 t43 t44 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr44 t44 t45 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr45 t45 t46 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr46 t46 t47 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr47 t47 t48 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr48 t48 t49 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr49 t49 t50 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr50 t50 t51 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr51 t51 t52 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr52 t52 t53 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr53 t53 t54 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr54 t54 t55 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr55 t55 t56 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr56 t56 t57 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr57 t57 t58 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr58 t58 t59 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr59 t59 t60 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr60 t60 t61 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr61 t61 t62 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr62 t62 t63 sky130_fd_pr__res_generic_po w=1.2 l=1.5
xr63 t63 VENV sky130_fd_pr__res_generic_po w=1.2 l=1.5

* first level, tap 8*row + col onto the group node
* Native pass devices still conduct at the top tap with 3.0 V on the gate (Ron about 1 kohm at W = 8, 1.85 V, ss_cold).
xs0 VB col0 g0 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1 t1 col1 g0 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2 t2 col2 g0 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs3 t3 col3 g0 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs4 t4 col4 g0 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs5 t5 col5 g0 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs6 t6 col6 g0 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs7 t7 col7 g0 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs8 t8 col0 g1 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs9 t9 col1 g1 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs10 t10 col2 g1 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs11 t11 col3 g1 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs12 t12 col4 g1 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs13 t13 col5 g1 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs14 t14 col6 g1 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs15 t15 col7 g1 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs16 t16 col0 g2 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs17 t17 col1 g2 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs18 t18 col2 g2 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs19 t19 col3 g2 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs20 t20 col4 g2 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs21 t21 col5 g2 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs22 t22 col6 g2 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs23 t23 col7 g2 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs24 t24 col0 g3 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs25 t25 col1 g3 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs26 t26 col2 g3 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs27 t27 col3 g3 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs28 t28 col4 g3 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs29 t29 col5 g3 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs30 t30 col6 g3 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs31 t31 col7 g3 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs32 t32 col0 g4 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs33 t33 col1 g4 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs34 t34 col2 g4 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs35 t35 col3 g4 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs36 t36 col4 g4 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs37 t37 col5 g4 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs38 t38 col6 g4 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs39 t39 col7 g4 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs40 t40 col0 g5 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs41 t41 col1 g5 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs42 t42 col2 g5 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs43 t43 col3 g5 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs44 t44 col4 g5 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs45 t45 col5 g5 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs46 t46 col6 g5 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs47 t47 col7 g5 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs48 t48 col0 g6 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs49 t49 col1 g6 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs50 t50 col2 g6 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs51 t51 col3 g6 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs52 t52 col4 g6 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs53 t53 col5 g6 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs54 t54 col6 g6 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs55 t55 col7 g6 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs56 t56 col0 g7 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs57 t57 col1 g7 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs58 t58 col2 g7 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs59 t59 col3 g7 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs60 t60 col4 g7 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs61 t61 col5 g7 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs62 t62 col6 g7 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs63 t63 col7 g7 VSS sky130_fd_pr__nfet_05v0_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second level, group onto VDAC, three times the first level since it carries every tap
xg0 g0 row0 VDAC VSS sky130_fd_pr__nfet_05v0_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58
xg1 g1 row1 VDAC VSS sky130_fd_pr__nfet_05v0_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58
xg2 g2 row2 VDAC VSS sky130_fd_pr__nfet_05v0_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58
xg3 g3 row3 VDAC VSS sky130_fd_pr__nfet_05v0_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58
xg4 g4 row4 VDAC VSS sky130_fd_pr__nfet_05v0_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58
xg5 g5 row5 VDAC VSS sky130_fd_pr__nfet_05v0_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58
xg6 g6 row6 VDAC VSS sky130_fd_pr__nfet_05v0_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58
xg7 g7 row7 VDAC VSS sky130_fd_pr__nfet_05v0_nvt w=24 l=0.9 ad=6.96 as=6.96 pd=48.58 ps=48.58

* master-mode source
* A PMOS passes VREFH, which lies above where a native device conducts with VDDH on its gate.
xref VREFH sel VDAC VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
Cwg0 g0 VSS 5f  $ wire, ~25 um of met1
Cwg1 g1 VSS 5f
Cwg2 g2 VSS 5f
Cwg3 g3 VSS 5f
Cwg4 g4 VSS 5f
Cwg5 g5 VSS 5f
Cwg6 g6 VSS 5f
Cwg7 g7 VSS 5f
Cwc0 col0 VSS 15f  $ wire, ~80 um of met2 across the tree
Cwc1 col1 VSS 15f
Cwc2 col2 VSS 15f
Cwc3 col3 VSS 15f
Cwc4 col4 VSS 15f
Cwc5 col5 VSS 15f
Cwc6 col6 VSS 15f
Cwc7 col7 VSS 15f
Cwdac VDAC VSS 20f  $ wire, ~100 um of met2 to the buffer
.ends huncasc_dac
