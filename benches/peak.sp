* peak: huncasc in master mode at A = 1, reset held, output power, efficiency and stress

.include $ROOT/benches/fixture.inc

.param tper=416.667p tedge=25p

* envelope at full scale, VB + 1.0 V
vvenv venv_s vbsrc 1.0
rvenv venv_s venv 20

* PWM at A = 1 and PWS at PW_s, the N half half a period later
vpwmp pwmp_s 0 pulse(0 {vdd} 100p {tedge} {tedge} 183p {tper})
vpwmn pwmn_s 0 pulse(0 {vdd} {100p+tper/2} {tedge} {tedge} 183p {tper})
vpwsp pwsp_s 0 pulse(0 {vdd} 100p {tedge} {tedge} 160p {tper})
vpwsn pwsn_s 0 pulse(0 {vdd} {100p+tper/2} {tedge} {tedge} 160p {tper})
rpwmp pwmp_s pwm_p 100
rpwmn pwmn_s pwm_n 100
rpwsp pwsp_s pws_p 100
rpwsn pwsn_s pws_n 100

* clock, reset held, master mode
vclk clk_s 0 pulse(0 {vdd} 1n 100p 100p 3.233n 13.333n)
rclk clk_s clk 100
* reset asserted with an edge, so that the logic starts defined
vrst rst_s 0 pwl(0 {vdd} 100p {vdd} 200p 0)
rrst rst_s rst_n 100
vmode mode_s 0 0
rmode mode_s mode 100

.control
save outp outn vdd vdrain vddh vrefh_s vbsrc venv_s ibias pwm_p pwm_n pws_p pws_n
+ xdut.xp xdut.xn xdut.vg xdut.xcore.sdp xdut.xcore.sdn
+ i(vvdd) i(vvdrain) i(vvddh) i(vvrefh) i(evb) i(vvenv) i(vpwmp) i(vpwmn) i(vpwsp) i(vpwsn)
* KLU runs the whole circuit about 20 % faster than the default solver
option klu
* benches/rfmeas.py measures the 16 cycles before 24 ns, harmonics included
tran 1p 24n 0 2p
if time[length(time) - 1] < 23.999e-9
  echo "peak: transient stopped early"
  quit 1
end

* outputs, differential and each side
let vout = v(outp)-v(outn)
let voutp = v(outp)
let voutn = v(outn)

* DC power into huncasc from every source; the IBIAS sink takes 10 uA out of its pin
let pdc = -v(vdd)*i(vvdd) - v(vdrain)*i(vvdrain) - v(vddh)*i(vvddh) - v(vrefh_s)*i(vvrefh)
+ - v(vbsrc)*i(evb) - (v(venv_s)-v(vbsrc))*i(vvenv) - v(ibias)*10e-6
let pin = -v(pwm_p)*i(vpwmp) - v(pwm_n)*i(vpwmn) - v(pws_p)*i(vpwsp) - v(pws_n)*i(vpwsn)
let vdg_p = v(xdut.xp)-v(xdut.vg)
let vdg_n = v(xdut.xn)-v(xdut.vg)
let vds_p = v(xdut.xcore.sdp)
let vds_n = v(xdut.xcore.sdn)
set wr_singlescale
set wr_vecnames
wrdata rf.txt vout voutp voutn pdc pin vdg_p vdg_n vds_p vds_n
.endc
.end
