* det: level, slope, settling, hold, common-mode rejection, strobe ripple, power and wake-up of huncasc_det

.param frf=2.4g trf={1/frf}
.param aside=0.5
.param alo={aside/1.41254} ahi={aside*1.41254}
.param tclk=13.3333n thigh=3.3333n tclk0=4n
.param thold={tclk0+3*tclk+30p}
.param tstop=134n
.func tfall(n) {tclk0+thigh+n*tclk}

* second-harmonic common mode a side: master and slave at A_b
.param cmmaster=0.50 cmslave=0.37
.param tramp=3n

* supplies; the detector under test has its own, for its current
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvdds vdds 0 {vdd}

* corner sense, for the dB per LSB of each corner
btemp tsense 0 v=temper
rtemp tsense 0 1meg

* Envelope per side. A_b while HOLD is high, then with the held value standing: A_b - 3 dB,
* A_b, A_b + 3 dB, A_b, A_b - 3 dB, A_b. Steps fall on CLK's falling edges, where the logic
* applies a new trial, so each has 10 ns until the next strobe.
venv env 0 pwl(0 {aside} {tfall(4)} {aside} {tfall(4)+50p} {alo}
+ {tfall(5)} {alo} {tfall(5)+50p} {aside} {tfall(6)} {aside} {tfall(6)+50p} {ahi}
+ {tfall(7)} {ahi} {tfall(7)+50p} {aside} {tfall(8)} {aside} {tfall(8)+50p} {alo}
+ {tfall(9)} {alo} {tfall(9)+50p} {aside})
renv env 0 1meg

* Antiphase RF behind 25 ohm a side into the PA's load, 50 ohm differential and 20 fF of pad
* and wire a side. The reference pair is the same network without the detector.
bsrcp srcp 0 v = 2*v(env)*sin(2*pi*{frf}*time)
bsrcn srcn 0 v = -2*v(env)*sin(2*pi*{frf}*time)
rsrcp srcp outp 25
rsrcn srcn outn 25
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f
rsrcpref srcp outpref 25
rsrcnref srcn outnref 25
rloadref outpref outnref 50
cpadpref outpref 0 20f
cpadnref outnref 0 20f

* comparator clock and HOLD as in operation
vclk clks 0 pulse(0 {vdd} {tclk0} 100p 100p {thigh-100p} {tclk})
rclk clks clk 100
vhold holds 0 pwl(0 {vdd} {thold} {vdd} {thold+20p} 0)
rhold holds hold 100
vsleep sleeps 0 0
rsleep sleeps sleep 100

xdut outp outn hold sleep vdet vhold vddd 0 huncasc_det
xcmp vdet vhold clk sleep cmp vdd 0 huncasc_cmp

* estimated load: logic input bridge and wire
ccmp cmp 0 5f

* Common-mode cases. Each detector sees the A_b signal (or AMP a side) with a 4.8 GHz
* common-mode tone of CM volts a side at phase PH against the fundamental. The tone rises over
* 3 ns from a zero start, since a tone switched on at full amplitude leaves a slowly decaying
* charge on the couplers. HOLD stays low.
.subckt cmcase clk vdd cm=0 ph=0 amp={aside}
bsp sp 0 v = 2*{amp}*sin(2*pi*{frf}*time)
+ + {cm}*sin(4*pi*{frf}*time + {ph}*pi/180)*(time < {tramp} ? 0.5 - 0.5*cos(pi*time/{tramp}) : 1)
bsn sn 0 v = -2*{amp}*sin(2*pi*{frf}*time)
+ + {cm}*sin(4*pi*{frf}*time + {ph}*pi/180)*(time < {tramp} ? 0.5 - 0.5*cos(pi*time/{tramp}) : 1)
rsp sp outp 25
rsn sn outn 25
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f
vholdc holdc 0 0
rholdc holdc hold 100
vsleepc sleepc 0 0
rsleepc sleepc sleep 100
xd outp outn hold sleep vdet vhold vdd 0 huncasc_det
xc vdet vhold clk sleep cmp vdd 0 huncasc_cmp
ccmp cmp 0 5f
.ends cmcase

* Power-down cases at A_b: one wakes when SLEEP falls at TWAKE, the other stays asleep with
* its detector on a supply of its own.
.param twake=4n
.subckt sleepcase clk vdd vddx sleepwave=0
bsp sp 0 v = 2*{aside}*sin(2*pi*{frf}*time)
bsn sn 0 v = -2*{aside}*sin(2*pi*{frf}*time)
rsp sp outp 25
rsn sn outn 25
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f
vholdc holdc 0 0
rholdc holdc hold 100
bsleepc sleepc 0 v = {sleepwave} > 0.5 ? {vdd} : (time < {twake} ? {vdd} : (time < {twake} + 50p ? {vdd}*(1 - (time - {twake})/50p) : 0))
rsleepc sleepc sleep 100
xd outp outn hold sleep vdet vhold vddx 0 huncasc_det
xc vdet vhold clk sleep cmp vdd 0 huncasc_cmp
ccmp cmp 0 5f
.ends sleepcase

xwake clk vdd vdd sleepcase sleepwave=0
xasleep clk vdd vdds sleepcase sleepwave=1

xcmref clk vdd cmcase cm=0
xcmm0 clk vdd cmcase cm={cmmaster} ph=0
xcmm90 clk vdd cmcase cm={cmmaster} ph=90
xcmm180 clk vdd cmcase cm={cmmaster} ph=180
xcmm270 clk vdd cmcase cm={cmmaster} ph=270
xcms0 clk vdd cmcase cm={cmslave} ph=0
xcms90 clk vdd cmcase cm={cmslave} ph=90
xcms180 clk vdd cmcase cm={cmslave} ph=180
xcms270 clk vdd cmcase cm={cmslave} ph=270
xcmonly clk vdd cmcase cm={cmmaster} ph=0 amp=0

.csparam tperiod={trf} tholdc={thold} tfirst={tclk0} tperiodclk={tclk} thighc={thigh}
.csparam tstopc={tstop} vddc={vdd} twakec={twake}

.control
save v(vdet) v(vhold) v(outp) v(outn) v(outpref) v(outnref) v(tsense) xdut.vu xdut.vlr
save xcmref.vdet xcmm0.vdet xcmm90.vdet xcmm180.vdet xcmm270.vdet
save xcms0.vdet xcms90.vdet xcms180.vdet xcms270.vdet
save xcmref.xd.op xcmref.xd.on xcmref.xd.gp xcmref.xd.gn
save xcmonly.xd.op xcmonly.xd.on xcmonly.xd.gp xcmonly.xd.gn
save xwake.vdet i(vvddd) i(vvdds)
tran 2p $&tstopc

let bad = -1e30
if time[length(time)-1] < tstopc - 10p
  echo "error: transient ended early"
  quit 1
end

* Codesweep's dB per LSB at the crossing for each corner, picked by temperature and supply. The
* LSB of the moves below is this times the slope measured here.
let tc = v(tsense)[0]
let db_per_lsb = 0
if abs(tc - 27) < 1 and abs(vddc - 1.8) < 0.01
  let db_per_lsb = 0.2111
end
if abs(tc + 20) < 1 and abs(vddc - 1.71) < 0.01
  let db_per_lsb = 0.2147
end
if abs(tc - 85) < 1 and abs(vddc - 1.71) < 0.01
  let db_per_lsb = 0.1727
end
if abs(tc - 85) < 1 and abs(vddc - 1.89) < 0.01
  let db_per_lsb = 0.1872
end
* fast devices against high passives, cold, a crossing of the operating range
if abs(tc + 20) < 1 and abs(vddc - 1.89) < 0.01
  let db_per_lsb = 0.2112
end
if db_per_lsb = 0
  echo "error: no dB per LSB for this corner"
  quit 1
end

* level at each amplitude, averaged over five RF periods before the next strobe
let twin = 5*tperiod
let tedge = tfirst + thighc + 4*tperiodclk
let ta0 = tedge + tperiodclk - thighc - 0.1n - twin
let tb0 = tedge + tperiodclk - thighc - 0.1n
let ta1 = ta0 + tperiodclk
let tb1 = tb0 + tperiodclk
let ta2 = ta1 + tperiodclk
let tb2 = tb1 + tperiodclk
let ta3 = ta2 + tperiodclk
let tb3 = tb2 + tperiodclk
let vdet_lo_v = bad
let vdet_ab_v = bad
let vdet_hi_v = bad
let vfinal = bad
meas tran vdet_lo_v avg v(vdet) from=$&ta0 to=$&tb0
meas tran vdet_ab_v avg v(vdet) from=$&ta1 to=$&tb1
meas tran vdet_hi_v avg v(vdet) from=$&ta2 to=$&tb2
meas tran vfinal avg v(vdet) from=$&ta3 to=$&tb3
if vdet_lo_v < -1 or vdet_ab_v < -1 or vdet_hi_v < -1 or vfinal < -1
  echo "error: level measures failed"
  quit 1
end

* secant slope over A_b +- 3 dB, and the LSB in mV
let slope_mv_db = 1e3*(vdet_hi_v - vdet_lo_v)/6
if slope_mv_db <= 0
  echo "error: detector slope is not positive"
  quit 1
end
let lsb_mv = slope_mv_db*db_per_lsb

* slope across the envelope nodes (VU - VLR), and the DC gain from there to VDET
let envlo = bad
let envhi = bad
let envdiff = xdut.vu - xdut.vlr
meas tran envlo avg envdiff from=$&ta0 to=$&tb0
meas tran envhi avg envdiff from=$&ta2 to=$&tb2
if envlo < -1 or envhi < -1
  echo "error: envelope measures failed"
  quit 1
end
let env_slope_mv_db = 1e3*(envhi - envlo)/6
if env_slope_mv_db <= 0
  echo "error: envelope slope is not positive"
  quit 1
end
let dc_gain = slope_mv_db/env_slope_mv_db

* ripple at A_b over five RF periods
let vpp = bad
meas tran vpp pp v(vdet) from=$&ta1 to=$&tb1
if vpp < -1
  echo "error: ripple measure failed"
  quit 1
end
let ripple_mv = 1e3*vpp

* Ripple at the strobe: peak to peak over the RF period that ends where CLK rises and the
* comparator's sampling switches open.
let tstrobe = tfirst + 6*tperiodclk
let tsa = tstrobe - tperiod
let vspp = bad
meas tran vspp pp v(vdet) from=$&tsa to=$&tstrobe
if vspp < -1
  echo "error: strobe ripple measure failed"
  quit 1
end
let strobe_ripple_mv = 1e3*vspp

* Settling after each step, on averages over one RF period so that the ripple is left out.
* The band is 1 % of the 3 dB step.
let settle_ns = 0
let finals = vector(3)
let finals[0] = vdet_ab_v
let finals[1] = vdet_hi_v
let finals[2] = vfinal
let band = 0.01*abs(vdet_hi_v - vdet_ab_v)
let k = 0
while k < 3
  let tstep = tedge + (k + 1)*tperiodclk
  let vend = finals[k]
  let last = 0
  let j = 0
  while j < 92
    let ta = tstep + j*tperiod/4
    let tb = ta + tperiod
    let vwin = bad
    meas tran vwin avg v(vdet) from=$&ta to=$&tb
    if vwin < -1
      echo "error: settling measure failed"
      quit 1
    end
    if abs(vwin - vend) > band
      let last = tb - tstep
    end
    let j = j + 1
  end
  if 1e9*last > settle_ns
    let settle_ns = 1e9*last
  end
  let k = k + 1
end

* Held value: the reference is its average before HOLD falls. droop_mv is the largest change
* seen just before a strobe, which is what the comparator samples; vhold_peak_mv also counts
* the transient while the comparator evaluates.
let th0 = tholdc - 1n - 2*tperiod
let th1 = tholdc - 1n
let vref = bad
let vhmax = bad
let vhmin = bad
meas tran vref avg v(vhold) from=$&th0 to=$&th1
meas tran vhmax max v(vhold) from=$&tholdc to=$&tstopc
meas tran vhmin min v(vhold) from=$&tholdc to=$&tstopc
if vref < -1 or vhmax < -1 or vhmin < -1
  echo "error: hold measures failed"
  quit 1
end
let vhold_v = vref
let vhold_peak_mv = 1e3*max(vhmax - vref, vref - vhmin)
let droop_mv = 0
let k = 1
while k < 7
  let ts = tfirst + (3 + k)*tperiodclk - 200p
  let vs = bad
  meas tran vs find v(vhold) at=$&ts
  if vs < -1
    echo "error: held value measure failed"
    quit 1
  end
  if 1e3*abs(vs - vref) > droop_mv
    let droop_mv = 1e3*abs(vs - vref)
  end
  let k = k + 1
end

* what the comparator sees when the live amplitude is back at the held one
let vheld = bad
meas tran vheld avg v(vhold) from=$&ta3 to=$&tb3
if vheld < -1
  echo "error: held level measure failed"
  quit 1
end
let hold_offset_mv = 1e3*(vheld - vfinal)

* loss: differential RMS with and without the detector, at A_b
let vout = v(outp) - v(outn)
let voutref = v(outpref) - v(outnref)
let rms = bad
let rmsref = bad
let tl0 = 40n - twin
meas tran rms rms vout from=$&tl0 to=40n
meas tran rmsref rms voutref from=$&tl0 to=40n
if rms < 0 or rmsref < 0
  echo "error: loss measures failed"
  quit 1
end
let loss_db = 20*log10(rmsref/rms)

* Common-mode moves, from the level before the fifth strobe, 70 ns after the tones start. Each
* move is against the case without the tone; the master-slave move is between the two tones at
* one phase.
let tc1 = tfirst + 5*tperiodclk - 0.1n
let tc0 = tc1 - twin
let vcmref = bad
meas tran vcmref avg xcmref.vdet from=$&tc0 to=$&tc1
if vcmref < -1
  echo "error: common-mode reference measure failed"
  quit 1
end
let cm_worst_lsb = 0
let ms_worst_lsb = 0
foreach ph 0 90 180 270
  let vm = bad
  let vs = bad
  meas tran vm avg xcmm{$ph}.vdet from=$&tc0 to=$&tc1
  meas tran vs avg xcms{$ph}.vdet from=$&tc0 to=$&tc1
  if vm < -1 or vs < -1
    echo "error: common-mode measures failed at $ph degrees"
    quit 1
  end
  let cm_mv = 1e3*(vm - vcmref)
  let cm_lsb = cm_mv/lsb_mv
  let ms_mv = 1e3*(vm - vs)
  let ms_lsb = ms_mv/lsb_mv
  echo "cm{$ph}_mv = $&cm_mv"
  echo "cm{$ph}_lsb = $&cm_lsb"
  echo "ms{$ph}_mv = $&ms_mv"
  echo "ms{$ph}_lsb = $&ms_lsb"
  if abs(cm_lsb) > cm_worst_lsb
    let cm_worst_lsb = abs(cm_lsb)
  end
  if abs(ms_lsb) > ms_worst_lsb
    let ms_worst_lsb = abs(ms_lsb)
  end
end

* Ripple at the strobe with each mode's tone, the largest over the four phases, over the RF
* period that ends where CLK rises
let strobe_ripple_master_mv = 0
let strobe_ripple_slave_mv = 0
foreach ph 0 90 180 270
  let vm = bad
  let vs = bad
  meas tran vm pp xcmm{$ph}.vdet from=$&tsa to=$&tstrobe
  meas tran vs pp xcms{$ph}.vdet from=$&tsa to=$&tstrobe
  if vm < -1 or vs < -1
    echo "error: strobe ripple measures failed at $ph degrees"
    quit 1
  end
  if 1e3*vm > strobe_ripple_master_mv
    let strobe_ripple_master_mv = 1e3*vm
  end
  if 1e3*vs > strobe_ripple_slave_mv
    let strobe_ripple_slave_mv = 1e3*vs
  end
end

* Pre-stage common-mode ratio: the 4.8 GHz common mode at the pre-stage outputs over that at
* its gates (master tone alone), against the differential gain at A_b (no tone). Peak-to-peak
* over five RF periods, late enough for the couplers to have settled.
let tr1 = tc1
let tr0 = tc1 - twin
let cmout = (xcmonly.xd.op + xcmonly.xd.on)/2
let cmin = (xcmonly.xd.gp + xcmonly.xd.gn)/2
let dout = xcmref.xd.op - xcmref.xd.on
let din = xcmref.xd.gp - xcmref.xd.gn
let cmoutpp = bad
let cminpp = bad
let doutpp = bad
let dinpp = bad
meas tran cmoutpp pp cmout from=$&tr0 to=$&tr1
meas tran cminpp pp cmin from=$&tr0 to=$&tr1
meas tran doutpp pp dout from=$&tr0 to=$&tr1
meas tran dinpp pp din from=$&tr0 to=$&tr1
if cmoutpp < 0 or cminpp <= 0 or doutpp <= 0 or dinpp <= 0
  echo "error: pre-stage ratio measures failed"
  quit 1
end
let prestage_gain = doutpp/dinpp
let prestage_cm_ratio = (cmoutpp/cminpp)/prestage_gain

* supply current of the detector under test at A_b, HOLD low, before the fifth strobe
let idet = bad
meas tran idet avg i(vvddd) from=$&tc0 to=$&tc1
if idet < -1
  echo "error: supply current measure failed"
  quit 1
end
let bias_ua = -1e6*idet
let supply_mw = 1e3*vddc*(-idet)

* current asleep, over the same window
let islp = bad
meas tran islp avg i(vvdds) from=$&tc0 to=$&tc1
if islp < -1
  echo "error: sleep current measure failed"
  quit 1
end
let sleep_ua = -1e6*islp

* Wake-up: from SLEEP falling to the last one-period average of VDET more than 1 mV (and more
* than 1 %) from the average at the same point of the last clock period before the end. The
* comparator kicks VDET by several mV at every clock edge, so the settled level is taken at the
* same phase of CLK, which leaves the kicks out.
let tw1 = tstopc - 0.2n
let wlast = twakec
let wlast1pct = twakec
let ta = twakec
while ta < tw1 - tperiodclk - tperiod
  let tb = ta + tperiod
  let nref = floor((tw1 - tb)/tperiodclk)
  let tra = ta + nref*tperiodclk
  let trb = tb + nref*tperiodclk
  let vwin = bad
  let vwref = bad
  meas tran vwin avg xwake.vdet from=$&ta to=$&tb
  meas tran vwref avg xwake.vdet from=$&tra to=$&trb
  if vwin < -1 or vwref < -1
    echo "error: wake-up measure failed"
    quit 1
  end
  if abs(vwin - vwref) > 1e-3
    let wlast = tb
  end
  if abs(vwin - vwref) > 0.01*vwref
    let wlast1pct = tb
  end
  let ta = ta + tperiod
end
let wake_ns = 1e9*(wlast - twakec)
let wake_1pct_ns = 1e9*(wlast1pct - twakec)
if wlast > tw1 - tperiodclk - 5n
  echo "error: VDET did not settle after SLEEP fell"
  quit 1
end

print vdet_lo_v vdet_ab_v vdet_hi_v slope_mv_db db_per_lsb lsb_mv ripple_mv strobe_ripple_mv settle_ns
print vhold_v hold_offset_mv droop_mv vhold_peak_mv loss_db cm_worst_lsb ms_worst_lsb
print strobe_ripple_master_mv strobe_ripple_slave_mv prestage_gain prestage_cm_ratio
print env_slope_mv_db dc_gain
print bias_ua supply_mw sleep_ua wake_ns wake_1pct_ns
.endc
.end
