huncasc system: calibration after reset, then the amplitude staircase
* Stimulus and schedule come from benches/stimulus.py (make stim); benches/rfmeas.py measures rf.txt.
* The slave levels run first, straight after calibration, so VG moves to VREFH only once.

.include $ROOT/benches/fixture.inc
.include $ROOT/build/stim/system.inc

.control
save vbsrc outp outn rst_n done cal_sat clk code5 code4 code3 code2 code1 code0 xdut.vdet xdut.vhold
* KLU runs the whole circuit about 20 % faster than the default solver
option klu
tran 2p 195.8n 0 4p
meas tran vb_trim_v find v(vbsrc) at=1n
let vout = v(outp) - v(outn)
let vdet = v(xdut.vdet)
let vhold = v(xdut.vhold)
set wr_singlescale
set wr_vecnames
wrdata rf.txt vout rst_n done cal_sat clk vdet vhold code5 code4 code3 code2 code1 code0
.endc
.end
