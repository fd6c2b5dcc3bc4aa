huncasc powerup: supplies in order, RF from rest at A = 1, then a calibration cut short by reset
* The stimulus and its times come from benches/stimulus.py (make stim).

.include $ROOT/spice/huncasc.spice
.include $ROOT/benches/vb_replica.inc
.include $ROOT/build/stim/powerup.inc

* VDDH ramps over 0 to 100 ns, VDD and VDRAIN over 120 to 220 ns
vvdd vdd 0 pwl(0 0 120n 0 220n {vdd})
vvdrain vdrain 0 pwl(0 0 120n 0 220n {vdrain})
vvddh vddh 0 pwl(0 0 100n {vddh})

* VREFH follows VDDH up to 2.45 V, and IBIAS comes last, full from t_ibias
.param t_ibias=240n
vvrefh vrefh_s 0 pwl(0 0 {100n*2.45/vddh} 2.45)
rvrefh vrefh_s vrefh 20
ibias ibias 0 pwl(0 0 {t_ibias-10n} 0 {t_ibias} 10u)

* VB trim, as in the whole-circuit fixture
evb vbsrc 0 vbrep 0 1
rvb vbsrc vb 20

* load: 50 ohm differential, 20 fF of pad and wire a side
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f

xdut pwm_p pwm_n pws_p pws_n venv vb vrefh ibias clk rst_n mode outp outn done cal_sat
+ code5 code4 code3 code2 code1 code0 vdd vdrain vddh 0 huncasc

* The stimulus times reach the control script as the voltages of these unconnected sources.
vtrf trf 0 {t_rf}
vtab tab 0 {t_ab}
vtrel trel 0 {t_release}
vtabort tabort 0 {t_abort}
vtstop tstop 0 {t_stop}
vtibias tibias 0 {t_ibias}

.control
save xdut.vg vrefh xdut.xp xdut.xn xdut.xcore.sdp xdut.xcore.sdn xdut.slave trf tab trel tabort tstop
save tibias
* KLU runs the whole circuit about 20 % faster than the default solver
option klu
* 450 ns covers the stimulus's t_stop, which is checked below
tran 4p 450n 0 8p
let t_rf = v(trf)[0]
let t_ab = v(tab)[0]
let t_release = v(trel)[0]
let t_abort = v(tabort)[0]
let t_stop = v(tstop)[0]
let t_ibias = v(tibias)[0]
if t_stop > 450e-9
  echo "powerup: the stimulus runs past the transient"
  quit 1
end
if time[length(time) - 1] < t_stop - 1e-12
  echo "powerup: transient stopped early"
  quit 1
end

* worse half of each stress, sample by sample
let vdg_p = v(xdut.xp) - v(xdut.vg)
let vdg_n = v(xdut.xn) - v(xdut.vg)
let vdg = vdg_p + (vdg_n - vdg_p) * (vdg_n gt vdg_p)
let vds_p = v(xdut.xcore.sdp)
let vds_n = v(xdut.xcore.sdn)
let vds = vds_p + (vds_n - vds_p) * (vds_n gt vds_p)

* supplies and bias only, before any pulse; VG is up once it lies within 10 mV of VREFH, and
* vg_up_ns counts from IBIAS reaching its full 10 uA
let vg_gap = v(xdut.vg) - v(vrefh)
meas tran t_vg_up when vg_gap=-0.01 rise=1
let vg_up_ns = (t_vg_up - t_ibias) * 1e9
let before = time lt t_rf
let vg_max_v = vecmax(v(xdut.vg) * before)
let vg_over_vrefh_v = vecmax(vg_gap * before)
let last_ns = (time ge t_rf - 1e-9) * (time lt t_rf)
let vg_rf_start_v = mean(v(xdut.vg) * last_ns) / mean(last_ns)

* the first 2 ns of RF from rest at A = 1, then the rest of that burst
let first = (time ge t_rf) * (time lt t_rf + 2e-9)
let settled = (time ge t_rf + 2e-9) * (time lt t_ab)
let vdg_cas_start_v = vecmax(vdg * first)
let vds_sw_start_v = vecmax(vds * first)
let vdg_cas_burst_v = vecmax(vdg * settled)
let vds_sw_burst_v = vecmax(vds * settled)

* calibration start (SLAVE rising with VG at VREFH) and the reset in the middle of the search
let calibration = time ge t_release
let vdg_cas_cal_v = vecmax(vdg * calibration)
let vds_sw_cal_v = vecmax(vds * calibration)
let vg_over_vrefh_cal_v = vecmax(vg_gap * calibration)

* whole run
let vdg_cas_max_v = vecmax(vdg)
let vds_sw_max_v = vecmax(vds)

* SLAVE must have risen for the search and fallen again with the reset
* 0.85 V lies below half of the lowest VDD
meas tran t_slave_rise when v(xdut.slave)=0.85 rise=1
meas tran t_slave_fall when v(xdut.slave)=0.85 fall=1
if t_slave_fall < t_abort
  echo "powerup: SLAVE fell before the reset"
  quit 1
end
let slave_rise_ns = (t_slave_rise - t_release) * 1e9
let slave_fall_ns = (t_slave_fall - t_abort) * 1e9

print vg_up_ns vg_max_v vg_over_vrefh_v vg_rf_start_v vdg_cas_start_v vds_sw_start_v vdg_cas_burst_v vds_sw_burst_v
print vdg_cas_cal_v vds_sw_cal_v vg_over_vrefh_cal_v vdg_cas_max_v vds_sw_max_v
print slave_rise_ns slave_fall_ns
.endc
.end
