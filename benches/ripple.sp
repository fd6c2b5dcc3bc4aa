huncasc ripple: VG under the switching cores at A_b, master and slave

* supplies
vdd vdd 0 {vdd}
vdrain vdrain 0 {vdrain}
vddh vddh 0 {vddh}
vrefh vrefh_s 0 2.45
rrefh vrefh_s vrefh 20
ibias ibias 0 10u

* VB trim, as in the whole-circuit fixture: the replica's voltage copied onto the VB source
.include $ROOT/benches/vb_replica.inc
evb vb_s 0 vbrep 0 1
rvb vb_s vb 20
vspan venv_s vb_s 1.0
rvenv venv_s venv 20

* pulse streams at A_b from 15 ns, 30 ps edges, N half T/2 after P
* PWM is 104 ps wide and PWS 185 ps at half height, on the same centres
.param trf=30p per=416.67p
vpwmp pwmp_s 0 pulse(0 {vdd} {15n+52p} {trf} {trf} {104p-trf} {per})
vpwmn pwmn_s 0 pulse(0 {vdd} {15n+52p+per/2} {trf} {trf} {104p-trf} {per})
vpwsp pwsp_s 0 pulse(0 {vdd} {15n+52p-40.5p} {trf} {trf} {185p-trf} {per})
vpwsn pwsn_s 0 pulse(0 {vdd} {15n+52p-40.5p+per/2} {trf} {trf} {185p-trf} {per})
rpwmp pwmp_s pwm_p 100
rpwmn pwmn_s pwm_n 100
rpwsp pwsp_s pws_p 100
rpwsn pwsn_s pws_n 100

* master until 55 ns, then slave at code 48
vslave slave_s 0 pwl(0 0 55n 0 55.05n {vdd})
rslave slave_s slave 1k
vcode5 code5_s 0 {vdd}
rcode5 code5_s code5 1k
vcode4 code4_s 0 {vdd}
rcode4 code4_s code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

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
save v(vg) v(vdac) v(outp) v(outn)
tran 2p 95n 0 5p
if time[length(time) - 1] < 94.9e-9
  echo "ripple: transient stopped early"
  quit 1
end

* unloaded VG before the pulses, and windows of 24 RF cycles at the end of each mode
let w0 = (time ge 10e-9) * (time le 15e-9)
let wm = (time ge 45e-9) * (time le 55e-9)
let ws = (time ge 85e-9) * (time le 95e-9)
let vg0 = mean(v(vg)*w0)/mean(w0)
let vgm = mean(v(vg)*wm)/mean(wm)
let vgs = mean(v(vg)*ws)/mean(ws)
let vdacs = mean(v(vdac)*ws)/mean(ws)
let vg_ripple_mv = (vecmax(v(vg)*wm) + vecmax(-v(vg) - 10*(1 - wm)))*1e3
let vg_ripple_slave_mv = (vecmax(v(vg)*ws) + vecmax(-v(vg) - 10*(1 - ws)))*1e3
let vg_shift_mv = (vgm - vg0)*1e3
let vg_shift_slave_mv = (vgs - vdacs)*1e3
let vod = v(outp) - v(outn)
let vout_pk_master = vecmax(abs(vod)*wm)
let vout_pk_slave = vecmax(abs(vod)*ws)
print vg_ripple_mv vg_shift_mv vg_ripple_slave_mv vg_shift_slave_mv vout_pk_master vout_pk_slave
.endc
.end
