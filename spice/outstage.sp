* output mirror, x8 into the receiver
.subckt outstage vdd vss in out pd pdb hold holdb pb pc nb nc

* cascode gates from w=5 l=8 diodes on unit sinks. they track the pmos threshold, so the diode
* cascode stays saturated at 0.1 ua while the mains keep saturation at 12.5 ua.
* the output cascodes have their own diode, so their gate never moves with in.
xpdd pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnsd nsd nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnscd pcas nc nsd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdo pcasout pcasout vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnso nso nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsco pcasout nc nso vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 2.5 pf of gate to vdd, so that fast steps on the unit drains during hold do not reach OUT
* through pcasout
xcpo vdd pcasout vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascoded diode on in
* mains w=40 l=4 near weak inversion hold in 0.9 to 1.3 v below vdd, cascodes w=40 l=1
* diode w=38.26 sets the gain to 8.36, which centres the measured law error (design notes)
xm0 d0 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=38.26 l=4 ad=11.095 as=11.095 pd=77.1 ps=77.1
xc0 in pcas d0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=38.26 l=1 ad=11.095 as=11.095 pd=77.1 ps=77.1

* eight output units
xm1 d1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc1 out pcasout d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 d2 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc2 out pcasout d2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm3 d3 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc3 out pcasout d3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm4 d4 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc4 out pcasout d4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm5 d5 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc5 out pcasout d5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm6 d6 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc6 out pcasout d6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm7 d7 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc7 out pcasout d7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm8 d8 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc8 out pcasout d8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* while hold is high the dump gate sits at vss, so the units steer into vss and their drains stay
* about a threshold above it, below where the output cascodes conduct
xs1 vss pcasdump d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs2 vss pcasdump d2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs3 vss pcasdump d3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs4 vss pcasdump d4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs5 vss pcasdump d5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs6 vss pcasdump d6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs7 vss pcasdump d7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs8 vss pcasdump d8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pcasout is never clamped, because a clamp kicks OUT through the cascodes' gate-drain capacitance
* and their channel charge. hold takes the dump gate to vss over about 0.1 us and releases it through
* a weak switch over about 1 us, so the units' current moves over gradually as their drains move.
* the devices on pcasdump are small, so the pd and hold edges couple little into it.
xkpdn pcasdump hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holdb falls about 0.3 us ahead of hold and pd on entry, and its slow edge turns this pull-down on
* gradually, so that pcasdump moves down by under 10 V/us and OUT falls without a kick
xkpde pcasdump holdb vss vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkpdp pcasdump pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the small switch takes hold, so that hold's rising edge couples through its gate only while the
* pull-up still holds pcasdump; hold on the long device pushed pcasdump up and OUT with it by 10 %.
xkpdm pcasdump hold kpdm vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the long device sets the release, about 1 us at l = 8. at l = 16 OUT was still rising 2.4 us after
* the hold at ff_hot, which took the wake-up past 10 us.
xkpdm2 kpdm pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* in is clamped only once the dump is on, because the clamp's gate edge couples into in
xkin in pcasdump kin vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkin2 kin pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, local nets
cw_pcas pcas vss 10f
cw_pcasout pcasout vss 20f
cw_pcasdump pcasdump vss 20f
.ends
