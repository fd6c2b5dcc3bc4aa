huncasc model buffer: VENV-to-VG delay, small-step response and slews on the cascode gates
* The DAC and buffer as in the top, VB from the whole-circuit replica, the cascode gates of the
* core as the load with the switches held off.

.include $ROOT/benches/vb_replica.inc

* supplies and references
vvdd vdd 0 {vdd}
vvdrain vdrain 0 {vdrain}
vvddh vddh 0 {vddh}
vvrefh vrefh_s 0 2.45
rvrefh vrefh_s vrefh 20
evb vbsrc 0 vbrep 0 1
rvb vbsrc vb 20
ibias ibias 0 10u

* VENV above VB at code 48: 1.0 V, a step to 0.8 V at 30 ns, then 0.45, 0.2 and 0.05 V for the DC
* transfer, and from 130 ns a 10 MHz tone between 0.2 V and 1.0 V, as the buffer testbench has it
vspan span_s vbsrc pwl(0 1.0 30n 1.0 30.05n 0.8 60n 0.8 60.05n 0.45 80n 0.45 80.05n 0.2
+ 100n 0.2 100.05n 0.05 120n 0.05 120.05n 0.6)
vtone venv_s span_s sin(0 0.4 10meg 130n)
rvenv venv_s venv 20

* SLAVE high until 335 ns, so VREFH takes VG and it slews up, then high again from 360 ns for
* the slew down to the tap; CODE 48
vslave slave_s 0 pwl(0 {vdd} 335n {vdd} 335.05n 0 360n 0 360.05n {vdd})
rslave slave_s slave 1k
vcode5 code5_s 0 {vdd}
rcode5 code5_s code5 1k
vcode4 code4_s 0 {vdd}
rcode4 code4_s code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

xdac venv vb vrefh code5 code4 code3 code2 code1 code0 slave vdac vdd vddh 0 huncasc_dac
xbuf vdac ibias vg vddh 0 huncasc_buf
xcore vdd vdd vg xp xn vdd 0 huncasc_core
vxp xp 0 {vdrain}
vxn xn 0 {vdrain}
cwvg vg 0 50f

.control
save v(vg) v(venv) v(vbsrc) v(span_s)
option klu
tran 20p 385n 0 50p

let t_end = time[length(time)-1]
if t_end < 384.9e-9
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

let span = v(span_s) - v(vbsrc)
set wr_singlescale
set wr_vecnames
wrdata buffer.txt vg venv vbsrc span
.endc
.end
