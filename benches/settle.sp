huncasc settle: VDET at two strobes of every held trial code, the calibration loop without ctrl
* Stimulus and trial codes come from benches/stimulus.py (make stim); benches/rfmeas.py measures rf.txt.

.include $ROOT/benches/vb_replica.inc
.include $ROOT/build/stim/settle.inc
.csparam t_stop={t_stop}

* supplies and references
vvdd vdd 0 {vdd}
vvdrain vdrain 0 {vdrain}
vvddh vddh 0 {vddh}
vvrefh vrefh_s 0 2.45
rvrefh vrefh_s vrefh 20
evb vbsrc 0 vbrep 0 1
rvb vbsrc vb 20
ibias ibias 0 10u

* load: 50 ohm differential, 20 fF of pad and wire a side
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f

* pulse path
xdrv pwm_p pwm_n pws_p pws_n slave dp dn vdd 0 huncasc_drv
xcore dp dn vg xp xn vdd 0 huncasc_core
xmatch xp xn outp outn vdrain 0 huncasc_match

* cascode gate
xdac venv vb vrefh code5 code4 code3 code2 code1 code0 slave vdac vdd vddh 0 huncasc_dac
xbuf vdac ibias vg vddh 0 huncasc_buf

* detector and comparator, which loads VDET and kicks it at every strobe
vsleep sleeps 0 0
rsleep sleeps sleep 100
xdet outp outn hold sleep vdet vhold vdd 0 huncasc_det
xcmp vdet vhold clk sleep cmp vdd 0 huncasc_cmp

* wire, as in the top
cwslave slave 0 20f
cwhold hold 0 10f
cwcmp cmp 0 5f
cwvg vg 0 50f

.control
save outp outn clk vdet vdac vg
option klu
tran 2p $&t_stop 0 4p

* a short run must fail, not leave the post script a partial file
let t_end = time[length(time)-1]
if t_end < t_stop - 1p
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata rf.txt vout clk vdet vdac vg
.endc
.end
