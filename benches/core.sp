* core: on-resistance of each half's switch and cascode in series, driven at 2.4 GHz

.param tper=416.667p tedge=25p rdrain=20

* supplies
vvdd vdd 0 {vdd}
vvdrain vdrain 0 {vdrain}

* drive through 50 ohm, the N half half a period later
vdp dp_src 0 pulse(0 {vdd} 100p {tedge} {tedge} {tper/2-tedge} {tper})
vdn dn_src 0 pulse(0 {vdd} {100p+tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
rdp dp_src dp 50
rdn dn_src dn 50

* cascode gate at VREFH with the buffer's bypass capacitor
vvg vg_src 0 2.45
rvg vg_src vg 20
cvg vg 0 10p

* resistive drain loads
vsensep vdrain loadp 0
vsensen vdrain loadn 0
rloadp loadp xp {rdrain}
rloadn loadn xn {rdrain}

xcore dp dn vg xp xn vdd 0 huncasc_core

.control
save v(xp) v(xn) i(vsensep) i(vsensen)
* The fifth cycle reads within 0.1 mohm of the ninth on the resistance extraction at ss_hot, so
* the run stops there.
tran 1p 2.25n 0 2p

let fails = 0
if time[length(time)-1] < 0.999*2.25e-9
  let fails = fails + 1
end

* the inverters invert: a half conducts while its input is low, so the P half at the end of
* its input's low phase and the N half half a period earlier
let vxp = 1e99
let ixp = 1e99
let vxn = 1e99
let ixn = 1e99
meas tran vxp find v(xp) at=2.1833n
meas tran ixp find i(vsensep) at=2.1833n
meas tran vxn find v(xn) at=1.975n
meas tran ixn find i(vsensen) at=1.975n
foreach m vxp ixp vxn ixn
  if $m > 1e98
    let fails = fails + 1
  end
end
if ixp <= 1e-3 or ixn <= 1e-3
  let fails = fails + 1
end
if fails > 0
  echo "error: $&fails measures failed"
  quit 1
end

let ronp = vxp/ixp
let ronn = vxn/ixn
let ron_ohm = ronp
if ronn > ronp
  let ron_ohm = ronn
end
echo "ron_p_ohm = $&ronp"
echo "ron_n_ohm = $&ronn"
echo "ron_ohm = $&ron_ohm"
.endc
.end
