* drv: pulse transfer to the switch gate, narrowest pulse passed and P/N skew

.param tper=416.667p tedge=25p

* supplies
vvdd vdd 0 {vdd}
vvdrain vdrain 0 {vdrain}

* master streams: groups of three pulses, one idle period between groups
* Each series source gives one group, so the widths can be read off the deck.
vpwmp80 pwmp_80 0 pulse(0 {vdd} 487.500p {tedge} {tedge} 55p {tper} 3)
vpwmp104 pwmp_104 pwmp_80 pulse(0 {vdd} 2154.168p {tedge} {tedge} 79p {tper} 3)
vpwmp120 pwmp_120 pwmp_104 pulse(0 {vdd} 3820.836p {tedge} {tedge} 95p {tper} 3)
vpwmp135 pwmp_135 pwmp_120 pulse(0 {vdd} 5487.504p {tedge} {tedge} 110p {tper} 3)
vpwmp150 pwmp_150 pwmp_135 pulse(0 {vdd} 7154.172p {tedge} {tedge} 125p {tper} 3)
vpwmp170 pwmp_170 pwmp_150 pulse(0 {vdd} 8820.840p {tedge} {tedge} 145p {tper} 3)
vpwmp208 pwmp_src pwmp_170 pulse(0 {vdd} 10487.508p {tedge} {tedge} 183p {tper} 3)
rpwmp pwmp_src pwm_p 100
vpwmn80 pwmn_80 0 pulse(0 {vdd} 695.833p {tedge} {tedge} 55p {tper} 3)
vpwmn104 pwmn_104 pwmn_80 pulse(0 {vdd} 2362.501p {tedge} {tedge} 79p {tper} 3)
vpwmn120 pwmn_120 pwmn_104 pulse(0 {vdd} 4029.169p {tedge} {tedge} 95p {tper} 3)
vpwmn135 pwmn_135 pwmn_120 pulse(0 {vdd} 5695.837p {tedge} {tedge} 110p {tper} 3)
vpwmn150 pwmn_150 pwmn_135 pulse(0 {vdd} 7362.505p {tedge} {tedge} 125p {tper} 3)
vpwmn170 pwmn_170 pwmn_150 pulse(0 {vdd} 9029.174p {tedge} {tedge} 145p {tper} 3)
vpwmn208 pwmn_src pwmn_170 pulse(0 {vdd} 10695.842p {tedge} {tedge} 183p {tper} 3)
rpwmn pwmn_src pwm_n 100

* slave stream at PW_s, SLAVE rising one period ahead
vslave slave_src 0 pulse(0 {vdd} 11750.009p 100p 100p 10n 20n)
rslave slave_src slave 100
vpwsp pwsp_src 0 pulse(0 {vdd} 12154.176p {tedge} {tedge} 160p {tper} 3)
vpwsn pwsn_src 0 pulse(0 {vdd} 12362.510p {tedge} {tedge} 160p {tper} 3)
rpwsp pwsp_src pws_p 100
rpwsn pwsn_src pws_n 100

* cascode gate at VREFH, with the estimated load of the buffer's VG bypass
vvg vg_src 0 2.45
rvg vg_src vg 20
cvg_est vg 0 10p

xdrv pwm_p pwm_n pws_p pws_n slave dp dn vdd 0 huncasc_drv
xcore dp dn vg xp xn vdd 0 huncasc_core
xmatch xp xn outp outn vdrain 0 huncasc_match
rload outp outn 50

.control
save v(vdd) v(xcore.xp.gate) v(xcore.xn.gate) i(vpwmp80)
tran 1p 13.833n 0 2p

let fails = 0
let vmid = v(vdd)[0]/2
let vhigh = 0.9*v(vdd)[0]
let passed_min_ps = 1e99

* latency from the first pulse of the widest group, which always passes
let lat = 1e99
meas tran lat when v(xcore.xp.gate)=$&vmid rise=1 td=10487.5p
let lat = lat - 1.050001e-08
if lat > 1e98 or lat < 0 or lat > 625.0e-12
  let fails = fails + 1
end

* third pulse of each group, P half; a pulse passes when the gate reaches 90 % of VDD
let win = 1.125000e-09 + lat
let winend = win + 4.166670e-10
let rp = 1e99
let fp = 1e99
let pk = 1e99
meas tran pk max v(xcore.xp.gate) from=$&win to=$&winend
meas tran rp when v(xcore.xp.gate)=$&vmid rise=1 td=$&win
if rp < 1e98
  meas tran fp when v(xcore.xp.gate)=$&vmid fall=1 td=$&rp
end
let width_80 = 0
if pk > 1e98
  let fails = fails + 1
end
if rp < winend and fp > rp and fp < rp + 4.166670e-10
  let width_80 = (fp-rp)*1e12
end
if pk > vhigh and width_80 > 0 and passed_min_ps > 1e98
  let passed_min_ps = 80
end

let win = 2.791668e-09 + lat
let winend = win + 4.166670e-10
let rp = 1e99
let fp = 1e99
let pk = 1e99
meas tran pk max v(xcore.xp.gate) from=$&win to=$&winend
meas tran rp when v(xcore.xp.gate)=$&vmid rise=1 td=$&win
if rp < 1e98
  meas tran fp when v(xcore.xp.gate)=$&vmid fall=1 td=$&rp
end
let width_104 = 0
if pk > 1e98
  let fails = fails + 1
end
if rp < winend and fp > rp and fp < rp + 4.166670e-10
  let width_104 = (fp-rp)*1e12
end
if pk > vhigh and width_104 > 0 and passed_min_ps > 1e98
  let passed_min_ps = 104
end

let win = 4.458336e-09 + lat
let winend = win + 4.166670e-10
let rp = 1e99
let fp = 1e99
let pk = 1e99
meas tran pk max v(xcore.xp.gate) from=$&win to=$&winend
meas tran rp when v(xcore.xp.gate)=$&vmid rise=1 td=$&win
if rp < 1e98
  meas tran fp when v(xcore.xp.gate)=$&vmid fall=1 td=$&rp
end
let width_120 = 0
if pk > 1e98
  let fails = fails + 1
end
if rp < winend and fp > rp and fp < rp + 4.166670e-10
  let width_120 = (fp-rp)*1e12
end
if pk > vhigh and width_120 > 0 and passed_min_ps > 1e98
  let passed_min_ps = 120
end

let win = 6.125005e-09 + lat
let winend = win + 4.166670e-10
let rp = 1e99
let fp = 1e99
let pk = 1e99
meas tran pk max v(xcore.xp.gate) from=$&win to=$&winend
meas tran rp when v(xcore.xp.gate)=$&vmid rise=1 td=$&win
if rp < 1e98
  meas tran fp when v(xcore.xp.gate)=$&vmid fall=1 td=$&rp
end
let width_135 = 0
if pk > 1e98
  let fails = fails + 1
end
if rp < winend and fp > rp and fp < rp + 4.166670e-10
  let width_135 = (fp-rp)*1e12
end
if pk > vhigh and width_135 > 0 and passed_min_ps > 1e98
  let passed_min_ps = 135
end

let win = 7.791672e-09 + lat
let winend = win + 4.166670e-10
let rp = 1e99
let fp = 1e99
let pk = 1e99
meas tran pk max v(xcore.xp.gate) from=$&win to=$&winend
meas tran rp when v(xcore.xp.gate)=$&vmid rise=1 td=$&win
if rp < 1e98
  meas tran fp when v(xcore.xp.gate)=$&vmid fall=1 td=$&rp
end
let width_150 = 0
if pk > 1e98
  let fails = fails + 1
end
if rp < winend and fp > rp and fp < rp + 4.166670e-10
  let width_150 = (fp-rp)*1e12
end
if pk > vhigh and width_150 > 0 and passed_min_ps > 1e98
  let passed_min_ps = 150
end

let win = 9.458340e-09 + lat
let winend = win + 4.166670e-10
let rp = 1e99
let fp = 1e99
let pk = 1e99
meas tran pk max v(xcore.xp.gate) from=$&win to=$&winend
meas tran rp when v(xcore.xp.gate)=$&vmid rise=1 td=$&win
if rp < 1e98
  meas tran fp when v(xcore.xp.gate)=$&vmid fall=1 td=$&rp
end
let width_170 = 0
if pk > 1e98
  let fails = fails + 1
end
if rp < winend and fp > rp and fp < rp + 4.166670e-10
  let width_170 = (fp-rp)*1e12
end
if pk > vhigh and width_170 > 0 and passed_min_ps > 1e98
  let passed_min_ps = 170
end

let win = 1.112501e-08 + lat
let winend = win + 4.166670e-10
let rp = 1e99
let fp = 1e99
let pk = 1e99
meas tran pk max v(xcore.xp.gate) from=$&win to=$&winend
meas tran rp when v(xcore.xp.gate)=$&vmid rise=1 td=$&win
if rp < 1e98
  meas tran fp when v(xcore.xp.gate)=$&vmid fall=1 td=$&rp
end
let width_208 = 0
if pk > 1e98
  let fails = fails + 1
end
if rp < winend and fp > rp and fp < rp + 4.166670e-10
  let width_208 = (fp-rp)*1e12
end
if pk > vhigh and width_208 > 0 and passed_min_ps > 1e98
  let passed_min_ps = 208
end

* skew of the halves on the widest group, both edges of the third pulse
let win = 1.112501e-08 + lat
let sp = 1e99
let sn = 1e99
meas tran sp when v(xcore.xp.gate)=$&vmid rise=1 td=$&win
let wn = sp + 1.041667e-10
meas tran sn when v(xcore.xn.gate)=$&vmid rise=1 td=$&wn
if sp > 1e98 or sn > 1e98
  let fails = fails + 1
end
let skew_rise = abs((sn-sp)*1e12 - 208.333)
let sp = 1e99
let sn = 1e99
meas tran sp when v(xcore.xp.gate)=$&vmid fall=1 td=$&win
let wn = sp + 1.041667e-10
meas tran sn when v(xcore.xn.gate)=$&vmid fall=1 td=$&wn
if sp > 1e98 or sn > 1e98
  let fails = fails + 1
end
let skew_fall = abs((sn-sp)*1e12 - 208.333)
let skew_ps = skew_rise
if skew_fall > skew_rise
  let skew_ps = skew_fall
end

* slave stream, third pulse
let win = 1.279168e-08 + lat
let rs = 1e99
let fs = 1e99
meas tran rs when v(xcore.xp.gate)=$&vmid rise=1 td=$&win
if rs < 1e98
  meas tran fs when v(xcore.xp.gate)=$&vmid fall=1 td=$&rs
end
if rs > 1e98 or fs > 1e98 or fs < rs
  let fails = fails + 1
end
let width_slave_ps = (fs-rs)*1e12

* input capacitance from the charge of one rising edge on PWM_P
let qin = 1e99
let iin = -i(vpwmp80)
meas tran qin integ iin from=467.5p to=522.5p
if qin > 1e98
  let fails = fails + 1
end
let cin_ff = qin/v(vdd)[0]*1e15

if fails > 0 or passed_min_ps > 1e98
  echo "error: $&fails measures failed or no width passed"
  quit 1
end
echo "passed_min_ps = $&passed_min_ps"
echo "width_80_ps = $&width_80"
echo "width_104_ps = $&width_104"
echo "width_120_ps = $&width_120"
echo "width_135_ps = $&width_135"
echo "width_150_ps = $&width_150"
echo "width_170_ps = $&width_170"
echo "width_208_ps = $&width_208"
echo "width_slave_ps = $&width_slave_ps"
echo "skew_ps = $&skew_ps"
echo "cin_ff = $&cin_ff"
.endc
.end
