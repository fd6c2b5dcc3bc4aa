* codesweep: slave output at A_b against the cascode-gate code, and the master output at A_b

.param tper=416.667p tedge=25p
.param vbset=0.9

* supplies
vvdd vdd 0 {vdd}
vvdrain vdrain 0 {vdrain}

* VB trim
.include $ROOT/benches/vb_replica.inc
vvb vbsrc 0 {vbset}
rvb vbsrc vb 20

* streams at A_b: PWM at PW_b, PWS at PW_s, the N half half a period later
vpwmp pwmp_src 0 pulse(0 {vdd} 100p {tedge} {tedge} 79p {tper})
vpwmn pwmn_src 0 pulse(0 {vdd} {100p+tper/2} {tedge} {tedge} 79p {tper})
vpwsp pwsp_src 0 pulse(0 {vdd} 100p {tedge} {tedge} 160p {tper})
vpwsn pwsn_src 0 pulse(0 {vdd} {100p+tper/2} {tedge} {tedge} 160p {tper})
rpwmp pwmp_src pwm_p 100
rpwmn pwmn_src pwm_n 100
rpwsp pwsp_src pws_p 100
rpwsn pwsn_src pws_n 100

* master for the first step, slave after it
vslave slave_src 0 pulse(0 {vdd} 9.8n 100p 100p 1u 2u)
rslave slave_src slave 100

* cascode gate: VREFH for the master step, then VB + code/64 V, one code a step
vstair vgstair vb pwl(
+ 0 {2.45-vbset} 9.8n {2.45-vbset} 9.85n 0.000000 19.80n 0.000000
+ 19.85n 0.062500 29.80n 0.062500 29.85n 0.250000 39.80n 0.250000
+ 39.85n 0.312500 49.80n 0.312500 49.85n 0.375000 59.80n 0.375000
+ 59.85n 0.437500 69.80n 0.437500 69.85n 0.500000 79.80n 0.500000
+ 79.85n 0.562500 89.80n 0.562500 89.85n 0.625000 99.80n 0.625000
+ 99.85n 0.687500 109.80n 0.687500 109.85n 0.750000 119.80n 0.750000
+ 119.85n 0.812500 129.80n 0.812500 129.85n 0.875000 139.80n 0.875000
+ 139.85n 0.937500 149.80n 0.937500 149.85n 0.984375 159.80n 0.984375
+ )
rvg vgstair vg 20
* estimated load of the buffer's own VG bypass capacitor
cvg_est vg 0 10p

xdrv pwm_p pwm_n pws_p pws_n slave dp dn vdd 0 huncasc_drv
xcore dp dn vg xp xn vdd 0 huncasc_core
xmatch xp xn outp outn vdrain 0 huncasc_match
rload outp outn 50


.control
save v(outp) v(outn) v(vbrep)
op
let vbt = v(vbrep)
alterparam vbset = $&vbt
reset

tran 1p 160.0n 0 2p

let fails = 0
if time[length(time)-1] < 159.840e-9
  let fails = fails + 1
end
let vdiff = v(outp)-v(outn)
let vcos = vdiff*cos(2*pi*2.4e9*time)
let vsin = vdiff*sin(2*pi*2.4e9*time)

* fundamental over the last 16 RF cycles of each step
let dbm = vector(16)
let step = 0
while step < 16
  let tfrom = (step+1)*10.0e-9 - 0.2e-9 - 16*416.667e-12
  let tto = (step+1)*10.0e-9 - 0.2e-9
  let icos = 1e99
  let isin = 1e99
  meas tran icos integ vcos from=$&tfrom to=$&tto
  meas tran isin integ vsin from=$&tfrom to=$&tto
  if icos > 1e98 or isin > 1e98
    let fails = fails + 1
  end
  let amp2 = (2*icos/(tto-tfrom))^2 + (2*isin/(tto-tfrom))^2
  let dbm[step] = 10*log10(amp2/2/50/1e-3)
  let step = step + 1
end
if fails > 0
  echo "error: $&fails measures failed"
  quit 1
end

compose codes values 0 4 16 20 24 28 32 36 40 44 48 52 56 60 63
let master_ab_dbm = dbm[0]
let slave_dbm = dbm[1,15]

* first code at or above the master output, from code 16 up; crossing interpolated in dB
let found = 0
let crossing_code = 0
let db_per_lsb = 0
let j = 3
while j < 15
  if found = 0 and slave_dbm[j] >= master_ab_dbm
    let found = 1
    let db_per_lsb = (slave_dbm[j]-slave_dbm[j-1])/(codes[j]-codes[j-1])
    let crossing_code = codes[j-1] + (master_ab_dbm-slave_dbm[j-1])/db_per_lsb
  end
  let j = j + 1
end

let vb_v = v(vbrep)[0]
echo "vb_v = $&vb_v"
echo "master_ab_dbm = $&master_ab_dbm"
let s = slave_dbm[0]
echo "slave_code00_dbm = $&s"
let s = slave_dbm[1]
echo "slave_code04_dbm = $&s"
let s = slave_dbm[2]
echo "slave_code16_dbm = $&s"
let s = slave_dbm[3]
echo "slave_code20_dbm = $&s"
let s = slave_dbm[4]
echo "slave_code24_dbm = $&s"
let s = slave_dbm[5]
echo "slave_code28_dbm = $&s"
let s = slave_dbm[6]
echo "slave_code32_dbm = $&s"
let s = slave_dbm[7]
echo "slave_code36_dbm = $&s"
let s = slave_dbm[8]
echo "slave_code40_dbm = $&s"
let s = slave_dbm[9]
echo "slave_code44_dbm = $&s"
let s = slave_dbm[10]
echo "slave_code48_dbm = $&s"
let s = slave_dbm[11]
echo "slave_code52_dbm = $&s"
let s = slave_dbm[12]
echo "slave_code56_dbm = $&s"
let s = slave_dbm[13]
echo "slave_code60_dbm = $&s"
let s = slave_dbm[14]
echo "slave_code63_dbm = $&s"
let floor_below_ab_db = master_ab_dbm - slave_dbm[0]
echo "floor_below_ab_db = $&floor_below_ab_db"
echo "crossing_found = $&found"
if found = 1
  echo "crossing_code = $&crossing_code"
  echo "db_per_lsb = $&db_per_lsb"
end
.endc
.end
