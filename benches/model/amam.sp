huncasc model amam: calibration, then eight log-spaced amplitudes on the transistors
* Stimulus and schedule come from benches/stimulus.py (make stim). The slave amplitudes run
* first, from A_b down, then the two master ones.

.include $ROOT/benches/fixture.inc
.include $ROOT/build/stim/model_amam.inc
* a short tail, so the last window ends inside the run
.csparam t_stop={t_stop+0.1n}

.control
save outp outn rst_n done cal_sat clk code5 code4 code3 code2 code1 code0 xdut.vdet xdut.vhold
+ xdut.vg xdut.vdac vb venv
option klu
tran 2p $&t_stop 0 4p

let t_end = time[length(time)-1]
if t_end < t_stop - 1p
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

let vout = v(outp) - v(outn)
let vdet = v(xdut.vdet)
let vhold = v(xdut.vhold)
set wr_singlescale
set wr_vecnames
let vg = v(xdut.vg)
let vdac = v(xdut.vdac)
let vbpin = v(vb)
let venvpin = v(venv)
wrdata rf.txt vout rst_n done cal_sat clk vdet vhold code5 code4 code3 code2 code1 code0 vg vdac vbpin venvpin
.endc
.end
