* whole-circuit fixture: supplies, references, load and the IP

.include $ROOT/spice/huncasc.spice
.include $ROOT/benches/vb_replica.inc

* supplies and references
vvdd vdd 0 {vdd}
vvdrain vdrain 0 {vdrain}
vvddh vddh 0 {vddh}
vvrefh vrefh_s 0 2.45
rvrefh vrefh_s vrefh 20
* VB trim: a unity copy of the replica's voltage through 20 ohm. An operating-point run and
* alterparam can't be used, since d_cosim fails in any analysis after the first one of a run.
evb vbsrc 0 vbrep 0 1
rvb vbsrc vb 20
ibias ibias 0 10u

* load: 50 ohm differential, 20 fF of pad and wire a side
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f

xdut pwm_p pwm_n pws_p pws_n venv vb vrefh ibias clk rst_n mode outp outn done cal_sat
+ code5 code4 code3 code2 code1 code0 vdd vdrain vddh 0 huncasc
