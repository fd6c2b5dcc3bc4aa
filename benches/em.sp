* em: port currents of the core in master mode at A = 1, for its current-density check

* junction_area and junction_perimeter, which benches/em_bench.py writes into the run's folder
* from the cascode's ad and pd in spice/huncasc_core.spice
.include junction.inc

.param tper=416.667p tedge=25p

* supplies
vvdd vdd 0 {vdd}
vvdrain vdrain 0 {vdrain}

* master mode: SLAVE low, slave streams idle
vslave slave_src 0 0
rslave slave_src slave 100
vpws pws_src 0 0
rpwsp pws_src pws_p 100
rpwsn pws_src pws_n 100

* PWM at A = 1 as in the peak bench, the N half half a period later
vpwmp pwmp_src 0 pulse(0 {vdd} 100p {tedge} {tedge} 183p {tper})
vpwmn pwmn_src 0 pulse(0 {vdd} {100p+tper/2} {tedge} {tedge} 183p {tper})
rpwmp pwmp_src pwm_p 100
rpwmn pwmn_src pwm_n 100

* cascode gate at VREFH
* The 10 pF is the estimated load of the buffer's own VG bypass capacitor.
vvg vg_src 0 2.45
rvg vg_src vg 20
cvg_est vg 0 10p

* load: 50 ohm differential, 20 fF of pad and wire a side
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f

* ammeters on every port of the core, each reading the current into the core
* (the VSS one reads the current out of it, into ground)
vidp dp core_dp 0
vidn dn core_dn 0
vivg vg core_vg 0
vixp xp core_xp 0
vixn xn core_xn 0
vivdd vdd core_vdd 0
vivss core_vss 0 0

xdrv pwm_p pwm_n pws_p pws_n slave dp dn vdd 0 huncasc_drv
xcore core_dp core_dn core_vg core_xp core_xn core_vdd core_vss huncasc_core
xmatch xp xn outp outn vdrain 0 huncasc_match

* cascode drain junction estimate: one half's drain diode on a copy of each drain's voltage
ejxp jxp_src 0 xp 0 1
ejxn jxn_src 0 xn 0 1
vijxp jxp_src jxp 0
vijxn jxn_src jxn 0
xjxp 0 jxp sky130_fd_pr__diode_pw2nd_05v5 area={junction_area} perim={junction_perimeter}
xjxn 0 jxn sky130_fd_pr__diode_pw2nd_05v5 area={junction_area} perim={junction_perimeter}

.control
save i(vidp) i(vidn) i(vivg) i(vixp) i(vixn) i(vivdd) i(vivss) i(vijxp) i(vijxn)
tran 1p 24n 0 2p
if time[length(time) - 1] < 23.999e-9
  echo "error: the transient stopped early"
  quit 1
end

let i_dp = i(vidp)
let i_dn = i(vidn)
let i_vg = i(vivg)
let i_xp = i(vixp)
let i_xn = i(vixn)
let i_vdd = i(vivdd)
let i_vss = i(vivss)
let i_body_p = i(vijxp)
let i_body_n = i(vijxn)
set wr_singlescale
set wr_vecnames
wrdata em.txt i_dp i_dn i_vg i_xp i_xn i_vdd i_vss i_body_p i_body_n
.endc
.end
