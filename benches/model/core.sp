huncasc model core: output amplitude and phase against pulse width (master) and VG (slave and master)
* drv, core and match with the detector as the outputs' load. The bench drives SLAVE and VG, the
* latter behind 50 ohm onto a copy of the buffer's 13 pF bypass, so that every level settles in
* a nanosecond and the ripple meets about the buffer's impedance at RF. The buffer's own transfer
* is the buffer deck's.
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
vhold hold_s 0 {vdd}
rhold hold_s hold 500

* VG: the tap in slave mode, VREFH in master mode, as the DAC's own mux selects. The last master
* widths take the tap too, for the output while VG slews up to VREFH.
bvg vg_s 0 v = v(tapsel) > {vdd/2} ? v(tap_s) : v(vrefh_s)
rvg vg_s vg 50
xcb0 vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb1 vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb3 vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb4 vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb5 vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb6 vg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* load: 50 ohm differential, 20 fF of pad and wire a side
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f

xdrv pwm_p pwm_n pws_p pws_n slave dp dn vdd 0 huncasc_drv
xcore dp dn vg xp xn vdd 0 huncasc_core
xmatch xp xn outp outn vdrain 0 huncasc_match
vsleep sleeps 0 0
rsleep sleeps sleep 100
xdet outp outn hold sleep vdet vhold vdd 0 huncasc_det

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
