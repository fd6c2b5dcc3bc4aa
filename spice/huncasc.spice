* huncasc top: analog blocks and the calibration logic

.subckt huncasc PWM_P PWM_N PWS_P PWS_N VENV VB VREFH IBIAS CLK RST_N MODE OUTP OUTN
+ DONE CAL_SAT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VDRAIN VDDH VSS

* pulse path
xdrv PWM_P PWM_N PWS_P PWS_N slave dp dn VDD VSS huncasc_drv
xcore dp dn vg xp xn VDD VSS huncasc_core
xmatch xp xn OUTP OUTN VDRAIN VSS huncasc_match

* cascode gate
xdac VENV VB VREFH CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 slave vdac VDD VDDH VSS huncasc_dac
xbuf vdac IBIAS vg VDDH VSS huncasc_buf

* calibration loop
xdet OUTP OUTN hold DONE vdet vhold VDD VSS huncasc_det
xcmp vdet vhold CLK DONE cmp VDD VSS huncasc_cmp

* Logic runs in Icarus. Bridges use one threshold, since a band between two makes a clock edge
* count twice, and explicit delays, since XSPICE defaults to 1 ns.
actrl_in [CLK RST_N MODE cmp] [d_clk d_rst_n d_mode d_cmp] ctrl_adc
actrl [d_clk d_rst_n d_mode d_cmp]
+ [d_slave d_hold d_done d_cal_sat d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] null ctrl_cosim
actrl_out [d_slave d_hold d_done d_cal_sat d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [slave hold DONE CAL_SAT CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] ctrl_dac

* wire
cwslave slave VSS 20f
cwhold hold VSS 10f
cwcmp cmp VSS 5f
cwvg vg VSS 50f

.model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/huncasc_ctrl.vvp"] delay=10p
.ends huncasc
