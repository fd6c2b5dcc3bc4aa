huncasc dac: every code at VDDH = 3.0 V, settling into the buffer

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vrefh vrefh_s 0 2.45
rrefh vrefh_s vrefh 20

* string ends, 20 ohm sources
vvb vb_s 0 0.9
rvb vb_s vb 20
vvenv venv_s 0 1.9
rvenv venv_s venv 20

* codes 0 to 63 in turn from 32, three ns a code
vcode0 code0_s 0 dc 0 pwl(0.000n 0 8.000n 0 8.050n {vdd} 11.000n {vdd} 11.050n 0 14.000n 0 14.050n {vdd} 17.000n {vdd} 17.050n 0 20.000n 0 20.050n {vdd} 23.000n {vdd} 23.050n 0 26.000n 0 26.050n {vdd} 29.000n {vdd} 29.050n 0 32.000n 0 32.050n {vdd} 35.000n {vdd} 35.050n 0 38.000n 0 38.050n {vdd} 41.000n {vdd} 41.050n 0 44.000n 0 44.050n {vdd} 47.000n {vdd} 47.050n 0 50.000n 0 50.050n {vdd} 53.000n {vdd} 53.050n 0 56.000n 0 56.050n {vdd} 59.000n {vdd} 59.050n 0 62.000n 0 62.050n {vdd} 65.000n {vdd} 65.050n 0 68.000n 0 68.050n {vdd} 71.000n {vdd} 71.050n 0 74.000n 0 74.050n {vdd} 77.000n {vdd} 77.050n 0 80.000n 0 80.050n {vdd} 83.000n {vdd} 83.050n 0 86.000n 0 86.050n {vdd} 89.000n {vdd} 89.050n 0 92.000n 0 92.050n {vdd} 95.000n {vdd} 95.050n 0 98.000n 0 98.050n {vdd} 101.000n {vdd} 101.050n 0 104.000n 0 104.050n {vdd} 107.000n {vdd} 107.050n 0 110.000n 0 110.050n {vdd} 113.000n {vdd} 113.050n 0 116.000n 0 116.050n {vdd} 119.000n {vdd} 119.050n 0 122.000n 0 122.050n {vdd} 125.000n {vdd} 125.050n 0 128.000n 0 128.050n {vdd} 131.000n {vdd} 131.050n 0 134.000n 0 134.050n {vdd} 137.000n {vdd} 137.050n 0 140.000n 0 140.050n {vdd} 143.000n {vdd} 143.050n 0 146.000n 0 146.050n {vdd} 149.000n {vdd} 149.050n 0 152.000n 0 152.050n {vdd} 155.000n {vdd} 155.050n 0 158.000n 0 158.050n {vdd} 161.000n {vdd} 161.050n 0 164.000n 0 164.050n {vdd} 167.000n {vdd} 167.050n 0 170.000n 0 170.050n {vdd} 173.000n {vdd} 173.050n 0 176.000n 0 176.050n {vdd} 179.000n {vdd} 179.050n 0 182.000n 0 182.050n {vdd} 185.000n {vdd} 185.050n 0 188.000n 0 188.050n {vdd} 191.000n {vdd} 191.050n 0 194.000n 0 194.050n {vdd})
rcode0 code0_s code0 1k
vcode1 code1_s 0 dc 0 pwl(0.000n 0 11.000n 0 11.050n {vdd} 17.000n {vdd} 17.050n 0 23.000n 0 23.050n {vdd} 29.000n {vdd} 29.050n 0 35.000n 0 35.050n {vdd} 41.000n {vdd} 41.050n 0 47.000n 0 47.050n {vdd} 53.000n {vdd} 53.050n 0 59.000n 0 59.050n {vdd} 65.000n {vdd} 65.050n 0 71.000n 0 71.050n {vdd} 77.000n {vdd} 77.050n 0 83.000n 0 83.050n {vdd} 89.000n {vdd} 89.050n 0 95.000n 0 95.050n {vdd} 101.000n {vdd} 101.050n 0 107.000n 0 107.050n {vdd} 113.000n {vdd} 113.050n 0 119.000n 0 119.050n {vdd} 125.000n {vdd} 125.050n 0 131.000n 0 131.050n {vdd} 137.000n {vdd} 137.050n 0 143.000n 0 143.050n {vdd} 149.000n {vdd} 149.050n 0 155.000n 0 155.050n {vdd} 161.000n {vdd} 161.050n 0 167.000n 0 167.050n {vdd} 173.000n {vdd} 173.050n 0 179.000n 0 179.050n {vdd} 185.000n {vdd} 185.050n 0 191.000n 0 191.050n {vdd})
rcode1 code1_s code1 1k
vcode2 code2_s 0 dc 0 pwl(0.000n 0 17.000n 0 17.050n {vdd} 29.000n {vdd} 29.050n 0 41.000n 0 41.050n {vdd} 53.000n {vdd} 53.050n 0 65.000n 0 65.050n {vdd} 77.000n {vdd} 77.050n 0 89.000n 0 89.050n {vdd} 101.000n {vdd} 101.050n 0 113.000n 0 113.050n {vdd} 125.000n {vdd} 125.050n 0 137.000n 0 137.050n {vdd} 149.000n {vdd} 149.050n 0 161.000n 0 161.050n {vdd} 173.000n {vdd} 173.050n 0 185.000n 0 185.050n {vdd})
rcode2 code2_s code2 1k
vcode3 code3_s 0 dc 0 pwl(0.000n 0 29.000n 0 29.050n {vdd} 53.000n {vdd} 53.050n 0 77.000n 0 77.050n {vdd} 101.000n {vdd} 101.050n 0 125.000n 0 125.050n {vdd} 149.000n {vdd} 149.050n 0 173.000n 0 173.050n {vdd})
rcode3 code3_s code3 1k
vcode4 code4_s 0 dc 0 pwl(0.000n 0 53.000n 0 53.050n {vdd} 101.000n {vdd} 101.050n 0 149.000n 0 149.050n {vdd})
rcode4 code4_s code4 1k
vcode5 code5_s 0 dc 0 pwl(0.000n {vdd} 5.000n {vdd} 5.050n 0 101.000n 0 101.050n {vdd})
rcode5 code5_s code5 1k
vslave slave_s 0 {vdd}
rslave slave_s slave 1k

xdac venv vb vrefh code5 code4 code3 code2 code1 code0 slave vdac vdd vddh 0 huncasc_dac

* load: the buffer at unity gain on both cascode gates, switches held off
ibias ibias 0 10u
xbuf vdac ibias vg vddh 0 huncasc_buf
xcore vdd vdd vg xp xn vdd 0 huncasc_core
vxp xp 0 {vdrain}
vxn xn 0 {vdrain}

.control
save v(vdac) v(vdd) i(vvenv)
tran 10p 197.0n

if time[length(time) - 1] < 196.9e-9
  echo "dac: transient stopped early"
  quit 1
end

* settling to 1/2 LSB of each code's end value, from the middle of its edge
let lsb = (1.9 - 0.9)/64
let settle_worst = 0
let taps = vector(64)
let k = 0
repeat 64
  let ts = 5.0e-9 + k*3.0e-9
  let te = ts + 3.0e-9 - 20e-12
  let code = k
  let tail = (time ge te - 200e-12) * (time le te)
  let vfin = mean(v(vdac)*tail)/mean(tail)
  let taps[code] = vfin
  let window = (time gt ts) * (time le te)
  let late = window * (abs(v(vdac) - vfin) gt lsb/2)
  let settle = vecmax(late*time) - ts - 25e-12
  if settle > settle_worst
    let settle_worst = settle
  end
  let k = k + 1
end

let settle_worst_ns = settle_worst*1e9
let istring_ma = mean(abs(i(vvenv)))*1e3
set settle_worst_ns = "$&settle_worst_ns"
set istring_ma = "$&istring_ma"
let vddv = vecmax(v(vdd))
set vddv = "$&vddv"

* monotonic over the 64 taps, each code settled in an operating point
set monotonic = 1
set previous = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let code = $code
  let level = floor(code/1) - 2*floor(code/2)
  let level = level*$vddv
  alter vcode0 dc = $&level
  let level = floor(code/2) - 2*floor(code/4)
  let level = level*$vddv
  alter vcode1 dc = $&level
  let level = floor(code/4) - 2*floor(code/8)
  let level = level*$vddv
  alter vcode2 dc = $&level
  let level = floor(code/8) - 2*floor(code/16)
  let level = level*$vddv
  alter vcode3 dc = $&level
  let level = floor(code/16) - 2*floor(code/32)
  let level = level*$vddv
  alter vcode4 dc = $&level
  let level = floor(code/32) - 2*floor(code/64)
  let level = level*$vddv
  alter vcode5 dc = $&level
  op
  let tap = v(vdac)
  let previous = $previous
  if tap le previous
    set monotonic = 0
  end
  set previous = "$&tap"
end

echo "settle_worst_ns = $settle_worst_ns"
echo "monotonic = $monotonic"
echo "istring_ma = $istring_ma"
.endc
.end
