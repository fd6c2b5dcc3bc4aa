* det: level, slope, settling and hold of huncasc_det at the boundary amplitude

.param frf=2.4g trf={1/frf}
.param aside=0.5
.param alo={aside/1.41254} ahi={aside*1.41254}
.param tclk=13.3333n thigh=3.3333n tclk0=4n
.param thold={tclk0+3*tclk+30p}
.func tfall(n) {tclk0+thigh+n*tclk}

* supply
vvdd vdd 0 {vdd}

* Envelope per side. A_b while HOLD is high, then with the held value standing: A_b - 3 dB,
* A_b, A_b + 3 dB, A_b, A_b - 3 dB, A_b. Steps fall on CLK's falling edges, where the logic
* applies a new trial, so each has 10 ns until the next strobe.
venv env 0 pwl(0 {aside} {tfall(4)} {aside} {tfall(4)+50p} {alo}
+ {tfall(5)} {alo} {tfall(5)+50p} {aside} {tfall(6)} {aside} {tfall(6)+50p} {ahi}
+ {tfall(7)} {ahi} {tfall(7)+50p} {aside} {tfall(8)} {aside} {tfall(8)+50p} {alo}
+ {tfall(9)} {alo} {tfall(9)+50p} {aside})
renv env 0 1meg

* Antiphase RF behind 25 ohm each side, into the 25 ohm half of the load. The reference
* pair is the same network without the detector, for the loss figure.
bsrcp srcp 0 v = 2*v(env)*sin(2*pi*{frf}*time)
bsrcn srcn 0 v = -2*v(env)*sin(2*pi*{frf}*time)
rsrcp srcp outp 25
rsrcn srcn outn 25
rloadp outp 0 25
rloadn outn 0 25
rsrcpref srcp outpref 25
rloadpref outpref 0 25

* comparator clock and HOLD as in operation
vclk clks 0 pulse(0 {vdd} {tclk0} 100p 100p {thigh-100p} {tclk})
rclk clks clk 100
vhold holds 0 pwl(0 {vdd} {thold} {vdd} {thold+20p} 0)
rhold holds hold 100

xdut outp outn hold vdet vhold vdd 0 huncasc_det
xcmp vdet vhold clk cmp vdd 0 huncasc_cmp

* estimated load: logic input bridge and wire
ccmp cmp 0 5f

.csparam tperiod={trf} tholdc={thold} tfirst={tclk0} tperiodclk={tclk} thighc={thigh}

.control
save v(vdet) v(vhold) v(outp) v(outpref)
tran 2p 134n

let bad = -1e30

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

* secant slope over A_b +- 3 dB
let slope_mv_db = 1e3*(vdet_hi_v - vdet_lo_v)/6

* ripple at A_b
let vpp = bad
meas tran vpp pp v(vdet) from=$&ta1 to=$&tb1
if vpp < -1
  echo "error: ripple measure failed"
  quit 1
end
let ripple_mv = 1e3*vpp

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
meas tran vhmax max v(vhold) from=$&tholdc to=134n
meas tran vhmin min v(vhold) from=$&tholdc to=134n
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

* loss: RMS at OUTP with and without the detector, at A_b
let rms = bad
let rmsref = bad
let tl0 = 40n - twin
meas tran rms rms v(outp) from=$&tl0 to=40n
meas tran rmsref rms v(outpref) from=$&tl0 to=40n
if rms < 0 or rmsref < 0
  echo "error: loss measures failed"
  quit 1
end
let loss_db = 20*log10(rmsref/rms)

print vdet_lo_v vdet_ab_v vdet_hi_v slope_mv_db ripple_mv settle_ns vhold_v hold_offset_mv droop_mv vhold_peak_mv loss_db
.endc
.end
