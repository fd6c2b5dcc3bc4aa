huncasc model cmp: input offset from a slow differential ramp, up and then down
* Both inputs sit behind 1 kohm on 1.8 pF MIMs at 1.0 V common mode, as VDET and VHOLD do. The
* difference moves by 0.25 mV in each low phase, from -2 mV to +2 mV and back.

.param tclk=13.3333n thigh=3.3333n tedge=100p t0=1n
.param dstep=0.25m
.param cm=1.0

vvdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {t0} {tedge} {tedge} {thigh-tedge} {tclk})
rclk clks clk 100

* a triangle with its corners in the low phases, so every strobe sees a settled level
bdiff diff 0 v = {dstep}*(floor((time - {t0} - {thigh} - 2n)/{tclk}) < 16 ?
+ floor((time - {t0} - {thigh} - 2n)/{tclk}) - 8 : 24 - floor((time - {t0} - {thigh} - 2n)/{tclk}))
rdiff diff 0 1meg
bsp sp 0 v = {cm} + v(diff)/2
bsn sn 0 v = {cm} - v(diff)/2
rinp sp inp 1k
rinn sn inn 1k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xdut inp inn clk sleep cmp vdd 0 huncasc_cmp
vsleep sleep_s 0 0
rsleep sleep_s sleep 100
ccmp cmp 0 5f

.csparam t_stop={t0 + 34*tclk}

.control
save v(clk) v(cmp) v(inp) v(inn) v(diff)
option klu
tran 10p $&t_stop

let t_end = time[length(time)-1]
if t_end < t_stop - 1p
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

let vdiff = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata cmp.txt clk cmp vdiff
.endc
.end
