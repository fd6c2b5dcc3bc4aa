loopprobe known answer: a two-pole loop of kit resistors and capacitors around a behavioural gain stage

* The reference copy is opened at an ideal control input, so its loop gain is exact, and its
* margin comes from ngspice's meas rather than from loopprobe.py.

* probed loop, gain 100 then poles near 100 kHz and 11 MHz, loaded by r3 across the probe
e1 x1 0 0 fb 100
xr1 x1 n1 0 sky130_fd_pr__res_high_po w=0.35 l=110
xc1 n1 0 sky130_fd_pr__cap_mim_m3_1 w=89 l=89
e2 x2 0 n1 0 1
xr2 x2 n2 0 sky130_fd_pr__res_high_po w=0.35 l=11
xc2 n2 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xr3 fb 0 0 sky130_fd_pr__res_high_po w=0.35 l=22

* probe, with a current source on either side of the series source
vprobe fb n2 dc 0 ac 0
iprobeout 0 n2 dc 0 ac 0
iprobein 0 fb dc 0 ac 0

* reference copy, opened at the first stage's control input
vdrive drive 0 dc 0 ac 1
e1r x1r 0 0 drive 100
xr1r x1r n1r 0 sky130_fd_pr__res_high_po w=0.35 l=110
xc1r n1r 0 sky130_fd_pr__cap_mim_m3_1 w=89 l=89
e2r x2r 0 n1r 0 1
xr2r x2r n2r 0 sky130_fd_pr__res_high_po w=0.35 l=11
xc2r n2r 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
vprober fbr n2r dc 0
xr3r fbr 0 0 sky130_fd_pr__res_high_po w=0.35 l=22

.control
set wr_singlescale
set wr_vecnames
save v(fb) v(n2) i(vprobe) v(fbr)

* reference
ac dec 40 100 10g
let ref = -v(fbr)
let ref_db = db(ref)
let ref_ph = 180/pi*cph(ref)
meas ac ref_ugf when ref_db=0 fall=1
meas ac ref_phase find ref_ph at=ref_ugf
let ref_pm = 180 + ref_phase
print ref_ugf ref_pm

* Each variant writes probe_v_NAME.txt (1 V on vprobe) and probe_i_NAME.txt (1 A on a current
* source): 1 "out" and 2 "in" inject on either side of vprobe, 3 "swap" runs the current first.
foreach variant 1 2 3
  set name = out
  if $variant = 2
    set name = in
  end
  if $variant = 3
    set name = swap
  end
  foreach run 1 2
    if ($run = 2) & ($variant < 3) | ($run = 1) & ($variant = 3)
      alter vprobe acmag = 0
      if $variant = 2
        alter iprobein acmag = 1
      else
        alter iprobeout acmag = 1
      end
      set file = probe_i_{$name}.txt
    else
      alter vprobe acmag = 1
      set file = probe_v_{$name}.txt
    end
    ac dec 40 100 10g
    let probe_out = v(n2)
    let probe_in = v(fb)
    let probe_i = i(vprobe)
    wrdata $file probe_out probe_in probe_i
    alter vprobe acmag = 0
    alter iprobein acmag = 0
    alter iprobeout acmag = 0
  end
end
.endc
.end
