huncasc buffer: loop gain at unity gain on the cascode gates, envelope delay, steps and power

* supplies, with a VDDH source of its own for the buffer's power
vdd vdd 0 {vdd}
vdrain vdrain 0 {vdrain}
vddh vddh 0 {vddh}
vddhb vddhb 0 {vddh}
vrefh vrefh_s 0 2.45
rrefh vrefh_s vrefh 20
ibias ibias 0 10u

* VB trim: replica of the cascode at 1 uA/um, copied to the VB source before the runs
.param vbset=0.9
irep vddh vrep 10u
xrep vrep vrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vvb vb_s 0 {vbset}
rvb vb_s vb 20

* VENV at VB + 1.0 V, then from 110 ns a 10 MHz tone between VB + 0.2 V and VB + 1.0 V
vspan span_s vb_s pwl(0 1.0 100n 1.0 110n 0.6)
vtone venv_s span_s sin(0 0.4 10meg 110n)
rvenv venv_s venv 20

* logic levels through 1 kohm, 50 ps edges
* SLAVE rises at 40 ns. CODE is 0, then 32 at 60 ns, 0 at 80 ns and 48 from 100 ns
vslave slave_s 0 pwl(0 0 40n 0 40.05n {vdd})
rslave slave_s slave 1k
vcode5 code5_s 0 pwl(0 0 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0 100n 0 100.05n {vdd})
rcode5 code5_s code5 1k
vcode4 code4_s 0 pwl(0 0 100n 0 100.05n {vdd})
rcode4 code4_s code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

xdac venv vb vrefh code5 code4 code3 code2 code1 code0 slave vdac vdd vddh 0 huncasc_dac

* buffer at unity gain on both cascode gates, switches held off, drains at VDRAIN
xbuf vdac ibias vg vddhb 0 huncasc_buf
xcore vdd vdd vg xp xn vdd 0 huncasc_core
vxp xp 0 {vdrain}
vxn xn 0 {vdrain}

* a copy wired as huncasc_buf, OUT to INM through the probe, on its own core and a VG level
* vprobe's + end faces INM and iprobe injects at OUT, the convention benches/loopprobe.py expects.
ibias3 ibias3 0 10u
vloopin loopin_s 0 2.45
rprobein loopin_s probein 20
xampp probein vgpi ibias3 vgp vddh 0 huncasc_buf_amp
vprobe vgpi vgp dc 0 ac 0
iprobe 0 vgp dc 0 ac 0
xcorep vdd vdd vgp xp xn vdd 0 huncasc_core

* a third copy with its loop opened for .ac by lbreak and cbreak, for a cross-check only
* rclose shuts that loop again for the transient, since an open copy left in it makes the steps crawl.
ibias2 ibias2 0 10u
rloopin loopin_s loopin 20
xamp loopin inm ibias2 vgl vddh 0 huncasc_buf_amp
lbreak vgl inm 1k
rclose vgl inm 1e12
cbreak inm inj 1
vinj inj 0 dc 0 ac 1
xcorel vdd vdd vgl xp xn vdd 0 huncasc_core

.control
save v(vrep)
op
let vbtrim = v(vrep)
alterparam vbset = $&vbtrim
set vbtrim = "$&vbtrim"
reset

* loop gain at VG = 1.3 V (slave) and at VREFH (master), from the probe's two runs at each level
* benches/loopprobe.py combines the runs and prints pm_deg, ugf_mhz and pm_break_deg.
set wr_singlescale
set wr_vecnames
foreach level 1.3 2.45
  alter vloopin dc = $level

  * probe copy at the level
  save v(vgp)
  op
  let offset = abs(v(vgp) - $level)
  if offset > 0.05
    echo "buffer: probe copy sits at $&v(vgp) V for a $level V level, no loop gain taken"
    quit 1
  end

  * voltage run, with the loop-broken copy beside it
  save v(vgp) v(vgpi) i(vprobe) v(vgl) v(inm)
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 10g
  let probe_out = v(vgp)
  let probe_in = v(vgpi)
  let probe_i = i(vprobe)
  let break_out = v(vgl)
  let break_in = v(inm)
  wrdata probe_v_{$level}.txt probe_out probe_in probe_i break_out break_in

  * current run
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 10g
  let probe_out = v(vgp)
  let probe_in = v(vgpi)
  let probe_i = i(vprobe)
  wrdata probe_i_{$level}.txt probe_out probe_in probe_i
  alter iprobe acmag = 0
end
alter rclose = 1
alter cbreak = 1e-12

save v(vg) v(venv) v(vddhb) i(vddhb)
tran 20p 270n 0 50p
let ok = 1

* quiescent power, master mode
let pwin = (time ge 30e-9) * (time le 39e-9)
let pbuf = mean(-i(vddhb)*v(vddhb)*pwin)/mean(pwin)

* half-scale steps, code 0 to 32 at 60 ns and back at 80 ns
let half = 1/128
let slew_worst = 1e12
let settle_worst = 0
foreach edge 60 80
  let t0 = $edge*1e-9 + 25e-12
  let vi = -1
  let vf = -1
  let ta = t0 - 100e-12
  let tb = t0 + 19.8e-9
  meas tran vi find v(vg) at=$&ta
  meas tran vf find v(vg) at=$&tb
  let v20 = vi + 0.2*(vf - vi)
  let v80 = vi + 0.8*(vf - vi)
  let t20 = -1
  let t80 = -1
  meas tran t20 when v(vg)=$&v20 cross=1 from=$&t0
  meas tran t80 when v(vg)=$&v80 cross=1 from=$&t0
  if (vi < 0) | (vf < 0) | (t20 < 0) | (t80 < 0) | (abs(vf - vi) < 0.3)
    let ok = 0
  else
    let window = (time gt t0) * (time lt t0 + 19.8e-9)
    let slew = vecmax(abs(deriv(v(vg)))*window)
    if slew < slew_worst
      let slew_worst = slew
    end
    let late = window * (abs(v(vg) - vf) gt half)
    let settle = vecmax(late*time) - t0
    if settle > settle_worst
      let settle_worst = settle
    end
  end
end

* VENV-to-VG delay, 10 MHz tone at code 48, second period of the tone
let twin = (time ge 160e-9) * (time le 260e-9)
let vgmid = (vecmax(v(vg)*twin) + (-vecmax(-v(vg)*twin - 10*(1 - twin))))/2
let envmid = (vecmax(v(venv)*twin) + (-vecmax(-v(venv)*twin - 10*(1 - twin))))/2
let tenv = -1
let tvg = -1
meas tran tenv when v(venv)=$&envmid rise=1 from=160e-9
meas tran tvg when v(vg)=$&vgmid rise=1 from=$&tenv
if (tenv < 0) | (tvg < 0)
  let ok = 0
end

* No row uses the transient figures, so a buffer that rings or never settles leaves them out
* rather than voiding the margin printed above.
if ok = 0
  echo "buffer: a transient measure failed; power, slew, settling and delay are not printed"
else
  let pbuf_mw = pbuf*1e3
  let slew_v_per_ns = slew_worst*1e-9
  let settle_ns = settle_worst*1e9
  let venv_vg_delay_ns = (tvg - tenv)*1e9
  print pbuf_mw slew_v_per_ns settle_ns venv_vg_delay_ns
end
echo "vb_v = $vbtrim"
.endc
.end
