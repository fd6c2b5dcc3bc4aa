huncasc model det: VDET against the differential output around A_b, and the .noise estimate
* Antiphase RF behind 25 ohm a side into the PA's load, as in the detector testbench. HOLD stays
* high, so VHOLD tracks. The comparator loads VDET with its clock held low; its kickback is a
* budget of its own.

.param frf=2.4g
.param aside=0.56
.param tlevel=6.5n

* supply
vvdd vdd 0 {vdd}

* amplitude a side, in dB about A_b's output: -9, -5, -2, 0, +2, +4
venv env 0 pwl(0 {aside*0.3548}
+ {tlevel} {aside*0.3548} {tlevel+200p} {aside*0.5623}
+ {2*tlevel} {aside*0.5623} {2*tlevel+200p} {aside*0.7943}
+ {3*tlevel} {aside*0.7943} {3*tlevel+200p} {aside}
+ {4*tlevel} {aside} {4*tlevel+200p} {aside*1.2589}
+ {5*tlevel} {aside*1.2589} {5*tlevel+200p} {aside*1.5849})
renv env 0 1meg

bsrcp srcp 0 v = 2*v(env)*sin(2*pi*{frf}*time)
bsrcn srcn 0 v = -2*v(env)*sin(2*pi*{frf}*time)
* noise input of the .noise run, zero in the transient
vnin srcp srcpn dc 0 ac 1
rsrcp srcpn outp 25
rsrcn srcn outn 25
rload outp outn 50
cpadp outp 0 20f
cpadn outn 0 20f

vclk clks 0 0
rclk clks clk 100
vholdsrc holds 0 {vdd}
rhold holds hold 100

vsleep sleeps 0 0
rsleep sleeps sleep 100
xdut outp outn hold sleep vdet vhold vdd 0 huncasc_det
xcmp vdet vhold clk sleep cmp vdd 0 huncasc_cmp
ccmp cmp 0 5f

.csparam t_stop={6*tlevel}

.control
* The detector is clocked and switched, and ngspice has no periodic noise analysis, so this is
* the small-signal noise at its operating point with no RF, an estimate only. It runs first,
* since a save list leaves .noise nothing to keep.
noise v(vdet) vnin dec 20 1k 10g
print onoise_total

save v(outp) v(outn) v(vdet)
option klu
tran 2p $&t_stop 0 4p

let t_end = time[length(time)-1]
if t_end < t_stop - 1p
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata det.txt vout vdet

.endc
.end
