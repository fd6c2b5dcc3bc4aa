* huncasc_match: finite DC-feed class-E load network, one per half, into 50 ohm differential

.subckt huncasc_match XP XN OUTP OUTN VDRAIN VSS
xp XP OUTP VDRAIN VSS huncasc_match_half
xn XN OUTN VDRAIN VSS huncasc_match_half
.ends huncasc_match

* Coils have no kit model: each is an ideal L with the series R of Q = 15 at 2.4 GHz.
.subckt huncasc_match_half X OUT VDRAIN VSS

* DC feed
rfeed VDRAIN feed 8.24
lfeed feed X 8.2n

* shunt top-up, 89 fF
xcsh X VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* series resonator
lres X res1 7.3n
rres res1 res2 7.34
xcres res2 mid sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6

* L-section, 152 ohm to 25 ohm
xcsec mid VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
lsec mid sec1 4.0n
rsec sec1 OUT 4.02

* output bleed
* The resonator capacitor blocks DC, so the pad is held at ground through about 12 kohm.
xrbl OUT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=11

* wire
cwres res2 VSS 10f
cwmid mid VSS 15f
.ends huncasc_match_half
