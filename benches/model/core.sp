huncasc model core: output amplitude and phase against pulse width (master) and VG (slave)
* drv, core, match and buf with the detector as the outputs' load. The bench drives SLAVE and the
* buffer input in place of the DAC, behind 2 kohm, about the tap resistance of the string.
* Stimulus and windows come from benches/stimulus.py (make stim).

.include $ROOT/benches/vb_replica.inc
.include $ROOT/build/stim/model_core.inc
.csparam t_stop={t_stop}

* supplies and references
vvdd vdd 0 {vdd}
vvdrain vdrain 0 {vdrain}
vvddh vddh 0 {vddh}
vvrefh vrefh_s 0 2.45
evb vbsrc 0 vbrep 0 1
ibias ibias 0 10u
vhold hold_s 0 {vdd}
rhold hold_s hold 500

* buffer input: the tap in slave mode, VREFH in master mode, as the DAC's own mux selects
bdac vdac_s 0 v = v(slave_s) > {vdd/2} ? v(tap_s) : v(vrefh_s)
rdac vdac_s vdac 2k
cwdac vdac 0 20f

* load: 50 ohm differential, 20 fF of pad and wire a side
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f

xdrv pwm_p pwm_n pws_p pws_n slave dp dn vdd 0 huncasc_drv
xcore dp dn vg xp xn vdd 0 huncasc_core
xmatch xp xn outp outn vdrain 0 huncasc_match
xbuf vdac ibias vg vddh 0 huncasc_buf
xdet outp outn hold vdet vhold vdd 0 huncasc_det

* wire, as in the top
cwslave slave 0 20f
cwhold hold 0 10f
cwvg vg 0 50f

.control
save outp outn vg dp vbsrc
option klu
tran 2p $&t_stop 0 4p

* a short run must fail, not leave the model a partial file
let t_end = time[length(time)-1]
if t_end < t_stop - 1p
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

let vout = v(outp) - v(outn)
let vb = v(vbsrc)
set wr_singlescale
set wr_vecnames
wrdata core.txt vout vg dp vb
.endc
.end
