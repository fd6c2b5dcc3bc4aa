* VB trim replica for the full-circuit and code-sweep testbenches

* A diode-connected cascode device at 0.2 uA/um sits just below threshold (about 0.75 V at tt).
* With VB there, the cascode passes about 0.1 mA at VG = VB, so the slave output at the lowest
* amplitudes lies more than 30 dB under the peak, and it still grows with VG because the device
* is in weak inversion rather than cut off.
vvbrep vbrep_sup 0 {vddh}
ivbrep vbrep_sup vbrep 2u
xvbrep vbrep vbrep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
