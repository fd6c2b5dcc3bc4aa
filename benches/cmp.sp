* cmp: decision time, sign and kickback of huncasc_cmp at 1 mV

.param tclk=13.3333n thigh=3.3333n tedge=100p t0=1n
.param hold=4n

* supply and clock
vvdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {t0} {tedge} {tedge} {thigh-tedge} {tclk})
rclk clks clk 100

* Inputs step during the low phase, so each strobe sees settled levels. The first strobe sets
* the latch low; then +1 mV and -1 mV at 0.8 V and at 1.2 V, so every decision flips CMP.
vinp sp 0 pwl(0 0.795
+ {t0+hold} 0.795 {t0+hold+tedge} 0.8005
+ {t0+tclk+hold} 0.8005 {t0+tclk+hold+tedge} 0.7995
+ {t0+2*tclk+hold} 0.7995 {t0+2*tclk+hold+tedge} 1.2005
+ {t0+3*tclk+hold} 1.2005 {t0+3*tclk+hold+tedge} 1.1995)
vinn sn 0 pwl(0 0.805
+ {t0+hold} 0.805 {t0+hold+tedge} 0.7995
+ {t0+tclk+hold} 0.7995 {t0+tclk+hold+tedge} 0.8005
+ {t0+2*tclk+hold} 0.8005 {t0+2*tclk+hold+tedge} 1.1995
+ {t0+3*tclk+hold} 1.1995 {t0+3*tclk+hold+tedge} 1.2005)

* Both inputs sit behind 1 kohm on a 1.8 pF MIM, the size of the hold capacitor.
rinp sp inp 1k
rinn sn inn 1k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xdut inp inn clk sleep cmp vdd 0 huncasc_cmp
vsleep sleep_s 0 0
rsleep sleep_s sleep 100

* a copy asleep on a supply of its own, for the supply power in both states
vvdds vdds 0 {vdd}
rinps sp inps 1k
rinns sn inns 1k
xcinps inps 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinns inns 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsleep inps inns clk vdds cmps vdds 0 huncasc_cmp
ccmps cmps 0 5f

* estimated load: logic input bridge and wire
ccmp cmp 0 5f

.csparam vsupply={vdd} tfirst={t0} tperiod={tclk} thighc={thigh}

.control
save v(clk) v(cmp) v(inn) v(inp) i(vvdd) i(vvdds)
tran 2p 59n

let vh = vsupply/2
let bad = -1e30
let tc = tfirst
let period = tperiod
let high = thighc

* decision time of each strobe, from CLK to CMP at half supply
let tdec = vector(4)
let level = vector(4)
let k = 1
while k < 5
  let tstart = tc + k*period
  let tclkr = bad
  meas tran tclkr when v(clk)=$&vh rise=1 from=$&tstart
  if tclkr < 0
    echo "error: no clock edge in strobe $&k"
    quit 1
  end
  let tflip = bad
  if k % 2 = 1
    meas tran tflip when v(cmp)=$&vh rise=1 from=$&tclkr
  else
    meas tran tflip when v(cmp)=$&vh fall=1 from=$&tclkr
  end
  if tflip < 0
    echo "correct = 0"
    echo "error: CMP did not flip in strobe $&k"
    quit 1
  end
  let tdec[k-1] = tflip - tclkr
  let tsample = tclkr + high + 1n
  let lvl = bad
  meas tran lvl find v(cmp) at=$&tsample
  if lvl < -1
    echo "error: no CMP sample in strobe $&k"
    quit 1
  end
  let level[k-1] = lvl
  let k = k + 1
end

* CMP must be 1, 0, 1, 0 and settle before CLK falls
let correct = 1
if level[0] < vh
  let correct = 0
end
if level[1] > vh
  let correct = 0
end
if level[2] < vh
  let correct = 0
end
if level[3] > vh
  let correct = 0
end
let t_dec_08_ns = 1e9*max(tdec[0], tdec[1])
let t_dec_12_ns = 1e9*max(tdec[0+2], tdec[1+2])
if t_dec_08_ns > 1e9*high
  let correct = 0
end
if t_dec_12_ns > 1e9*high
  let correct = 0
end

* kickback on INN over the first +1 mV strobe
let tk0 = tc + period - 200p
let tk1 = tc + period + high + 200p
let vbefore = bad
let vmax = bad
let vmin = bad
meas tran vbefore find v(inn) at=$&tk0
meas tran vmax max v(inn) from=$&tk0 to=$&tk1
meas tran vmin min v(inn) from=$&tk0 to=$&tk1
if vbefore < -1
  echo "error: kickback measures failed"
  quit 1
end
if vmin < -1
  echo "error: kickback measures failed"
  quit 1
end
let kick_mv = 1e3*max(vmax - vbefore, vbefore - vmin)

* supply power over the four strobes, clocked and asleep
let tp0 = tc
let tp1 = tc + 4*period
let iawake = bad
let iasleep = bad
meas tran iawake avg i(vvdd) from=$&tp0 to=$&tp1
meas tran iasleep avg i(vvdds) from=$&tp0 to=$&tp1
if iawake < -1 or iasleep < -1
  echo "error: supply measures failed"
  quit 1
end
let p_awake_uw = -1e6*vsupply*iawake
let p_sleep_uw = -1e6*vsupply*iasleep

print t_dec_08_ns t_dec_12_ns correct kick_mv p_awake_uw p_sleep_uw
.endc
.end
