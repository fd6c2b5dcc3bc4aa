huncasc amam: calibration, then 12 log-spaced amplitudes
* Stimulus and schedule come from benches/stimulus.py (make stim); benches/rfmeas.py measures rf.txt.
* The slave amplitudes run first, from A_b down, then the two master ones.

.include $ROOT/benches/fixture.inc
.include $ROOT/build/stim/amam.inc

.control
save vbsrc outp outn rst_n done cal_sat clk code5 code4 code3 code2 code1 code0 xdut.vdet xdut.vhold
+ vdd vdrain vddh vrefh_s venv_s ibias pwm_p pwm_n pws_p pws_n
+ i(vvdd) i(vvdrain) i(vvddh) i(vvrefh) i(evb) i(venvofs) i(vpwm_p) i(vpwm_n) i(vpws_p) i(vpws_n)
* KLU runs the whole circuit about 20 % faster than the default solver
option klu
tran 2p 279.8n 0 4p
meas tran vb_trim_v find v(vbsrc) at=1n
let vout = v(outp) - v(outn)
* DC power into huncasc from every source, and the drive power of the pulse streams
let pdc = -v(vdd)*i(vvdd) - v(vdrain)*i(vvdrain) - v(vddh)*i(vvddh) - v(vrefh_s)*i(vvrefh)
+ - v(vbsrc)*i(evb) - (v(venv_s)-v(vbsrc))*i(venvofs) - v(ibias)*10e-6
let pin = -v(pwm_p)*i(vpwm_p) - v(pwm_n)*i(vpwm_n) - v(pws_p)*i(vpws_p) - v(pws_n)*i(vpws_n)
let vdet = v(xdut.vdet)
let vhold = v(xdut.vhold)
set wr_singlescale
set wr_vecnames
wrdata rf.txt vout pdc pin rst_n done cal_sat clk vdet vhold code5 code4 code3 code2 code1 code0
.endc
.end
