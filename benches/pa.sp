* pa: drv, core and match in master mode at A = 1, output power, efficiency and stress

.param tper=416.667p pw=208p tedge=25p

* supplies
vvdd vdd 0 {vdd}
vvdrain vdrain 0 {vdrain}

* master mode: SLAVE low, slave streams idle
vslave slave_src 0 0
rslave slave_src slave 100
vpws pws_src 0 0
rpwsp pws_src pws_p 100
rpwsn pws_src pws_n 100

* PWM at A = 1, the N half half a period later
vpwmp pwmp_src 0 pulse(0 {vdd} 100p {tedge} {tedge} {pw-tedge} {tper})
vpwmn pwmn_src 0 pulse(0 {vdd} {100p+tper/2} {tedge} {tedge} {pw-tedge} {tper})
rpwmp pwmp_src pwm_p 100
rpwmn pwmn_src pwm_n 100

* cascode gate at VREFH
* The 10 pF is the estimated load of the buffer's own VG bypass capacitor.
vvg vg_src 0 2.45
rvg vg_src vg 20
cvg_est vg 0 10p

xdrv pwm_p pwm_n pws_p pws_n slave dp dn vdd 0 huncasc_drv
xcore dp dn vg xp xn vdd 0 huncasc_core
xmatch xp xn outp outn vdrain 0 huncasc_match
rload outp outn 50

.control
save v(vdd) v(vdrain) v(outp) v(outn) v(xp) v(xn) v(vg) v(xcore.sdp) v(xcore.sdn) v(xcore.xp.gate) v(pwm_p) v(pwm_n)
+ i(vvdd) i(vvdrain) i(vpwmp) i(vpwmn)
tran 1p 20n 0 2p

* 16 RF cycles after settling
let tstart = 13.3333e-9
let tstop = 20e-9
let fails = 0
if time[length(time)-1] < 0.999*tstop
  let fails = fails + 1
end

let vdiff = v(outp)-v(outn)
let vcos = vdiff*cos(2*pi*2.4e9*time)
let vsin = vdiff*sin(2*pi*2.4e9*time)
let pdrain_t = -v(vdrain)*i(vvdrain)
let pvdd_t = -v(vdd)*i(vvdd)
let pin_t = -v(pwm_p)*i(vpwmp) - v(pwm_n)*i(vpwmn)
let vdg_p = v(xp)-v(vg)
let vdg_n = v(xn)-v(vg)

* unchanged sentinels mark a failed measure
let icos = 1e99
let isin = 1e99
let pdrain = 1e99
let pvdd = 1e99
let pin = 1e99
let vdgp = 1e99
let vdgn = 1e99
let vdsp = 1e99
let vdsn = 1e99
let trise = 1e99
let tfall = 1e99
meas tran icos integ vcos from=13.3333n to=20n
meas tran isin integ vsin from=13.3333n to=20n
meas tran pdrain avg pdrain_t from=13.3333n to=20n
meas tran pvdd avg pvdd_t from=13.3333n to=20n
meas tran pin avg pin_t from=13.3333n to=20n
meas tran vdgp max vdg_p from=13.3333n to=20n
meas tran vdgn max vdg_n from=13.3333n to=20n
meas tran vdsp max v(xcore.sdp) from=13.3333n to=20n
meas tran vdsn max v(xcore.sdn) from=13.3333n to=20n
meas tran trise trig v(xcore.xp.gate) val=0.18 rise=40 targ v(xcore.xp.gate) val=1.53 rise=40
meas tran tfall trig v(xcore.xp.gate) val=1.53 fall=40 targ v(xcore.xp.gate) val=0.18 fall=40

foreach m icos isin pdrain pvdd pin vdgp vdgn vdsp vdsn trise tfall
  if $m > 1e98
    let fails = fails + 1
  end
end
if pdrain <= 0 or pvdd <= 0
  let fails = fails + 1
end
if fails > 0
  echo "error: $&fails measures failed"
  quit 1
end

let acos = 2*icos/(tstop-tstart)
let asin = 2*isin/(tstop-tstart)
let pout = (acos^2+asin^2)/2/50
let pout_dbm = 10*log10(pout/1e-3)
let pdrain_mw = pdrain*1e3
let pvdd_mw = pvdd*1e3
let pin_uw = pin*1e6
let drain_eff_pct = 100*pout/pdrain
let pae_pct = 100*(pout-pin)/(pdrain+pvdd)
let vdg_cas_max_v = vdgp
if vdgn > vdgp
  let vdg_cas_max_v = vdgn
end
let vds_sw_max_v = vdsp
if vdsn > vdsp
  let vds_sw_max_v = vdsn
end
let gate_rise_ps = trise*1e12
let gate_fall_ps = tfall*1e12
echo "pout_dbm = $&pout_dbm"
echo "pdrain_mw = $&pdrain_mw"
echo "pvdd_mw = $&pvdd_mw"
echo "pin_uw = $&pin_uw"
echo "drain_eff_pct = $&drain_eff_pct"
echo "pae_pct = $&pae_pct"
echo "vdg_cas_max_v = $&vdg_cas_max_v"
echo "vds_sw_max_v = $&vds_sw_max_v"
echo "gate_rise_ps = $&gate_rise_ps"
echo "gate_fall_ps = $&gate_fall_ps"
.endc
.end
