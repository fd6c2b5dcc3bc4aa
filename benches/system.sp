huncasc system: calibration after reset, then the amplitude staircase
* Stimulus and schedule come from benches/stimulus.py (make stim); benches/rfmeas.py measures rf.txt.
* The two levels of the boundary step come first, straight after calibration.

.include $ROOT/benches/fixture.inc
.include $ROOT/build/stim/system.inc
.csparam t_run={t_stop+0.02n} t_run_mismatch={t_stop_mismatch+0.02n} mismatch_run={MC_MM_SWITCH}

.control
save vbsrc outp outn rst_n done cal_sat clk code5 code4 code3 code2 code1 code0 xdut.vdet xdut.vhold
* KLU runs the whole circuit about 20 % faster than the default solver
option klu
* Only the boundary step is judged on a mismatch sample, so the run stops once its master level
* is in. The mismatch column tells the measurement which run it reads.
if mismatch_run > 0.5
  tran 2p $&t_run_mismatch 0 4p
else
  tran 2p $&t_run 0 4p
end
meas tran vb_trim_v find v(vbsrc) at=1n
let vout = v(outp) - v(outn)
let vdet = v(xdut.vdet)
let vhold = v(xdut.vhold)
let mismatch = 0*time + mismatch_run
set wr_singlescale
set wr_vecnames
wrdata rf.txt vout rst_n done cal_sat clk vdet vhold code5 code4 code3 code2 code1 code0 mismatch
.endc
.end
