huncasc powerup: VDDH first, VDD and VDRAIN later, IBIAS last, with the PA switching

* VDDH ramps over 0 to 100 ns, VDD and VDRAIN over 120 to 220 ns
vdd vdd 0 pwl(0 0 120n 0 220n {vdd})
vdrain vdrain 0 pwl(0 0 120n 0 220n {vdrain})
vddh vddh 0 pwl(0 0 100n {vddh})

* VREFH follows VDDH up to 2.45 V
vrefh vrefh_s 0 pwl(0 0 {100n*2.45/vddh} 2.45)
rrefh vrefh_s vrefh 20

* IBIAS switched on at 230 ns
ibias ibias 0 pwl(0 0 230n 0 240n 10u)

* VB from a replica fed from VDDH, VENV 1.0 V above it, both through 20 ohm
irep vddh vrep 10u
xrep vrep vrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
evb vb_s 0 vrep 0 1
rvb vb_s vb 20
vspan venv_s vb_s pwl(0 0 100n 1.0)
rvenv venv_s venv 20

* master mode at code 32, logic levels following VDD
rslave slave 0 1k
rcode5 vdd code5 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* pulse streams at A = 1 from 240 ns, 30 ps edges
.param trf=30p per=416.67p
vpwmp pwmp_s 0 pulse(0 {vdd} {240n} {trf} {trf} {208p-trf} {per})
vpwmn pwmn_s 0 pulse(0 {vdd} {240n+per/2} {trf} {trf} {208p-trf} {per})
rpwmp pwmp_s pwm_p 100
rpwmn pwmn_s pwm_n 100
rpws_p pws_p 0 100
rpws_n pws_n 0 100

* cascode-gate driver and PA
xdac venv vb vrefh code5 code4 code3 code2 code1 code0 slave vdac vdd vddh 0 huncasc_dac
xbuf vdac ibias vg vddh 0 huncasc_buf
xdrv pwm_p pwm_n pws_p pws_n slave dp dn vdd 0 huncasc_drv
xcore dp dn vg xp xn vdd 0 huncasc_core
xmatch xp xn outp outn vdrain 0 huncasc_match

* load: 50 ohm differential, 20 fF of pad and wire a side
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f

.control
save v(vg) v(vrefh) v(xcore.sdp) v(xcore.sdn)
tran 5p 300n 0 20p uic
if time[length(time) - 1] < 299.9e-9
  echo "powerup: transient stopped early"
  quit 1
end
let vg_max_v = vecmax(v(vg))
let vg_over_vrefh_v = vecmax(v(vg) - v(vrefh))
let vds_sw_max_v = vecmax(v(xcore.sdp))
let vds_sdn = vecmax(v(xcore.sdn))
if vds_sdn > vds_sw_max_v
  let vds_sw_max_v = vds_sdn
end
print vg_max_v vg_over_vrefh_v vds_sw_max_v
.endc
.end
