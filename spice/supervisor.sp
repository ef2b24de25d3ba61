* supply and bias supervisor
.subckt supervisor vdd vss pc pdb ok

* bias window, a unit's 0.4 into the poly resistor across the gate of xmwx, against 0.2 of a unit
* into its drain. both follow the bias, so wx rises once the resistor's drop falls below the
* threshold at that current, near 85 % of the nominal bias. the strong-inversion threshold and the
* resistor both run high at ss and rise with temperature, so the trip holds over the corners.
xmwr wr pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.58 l=18 ad=0.4582 as=0.4582 pd=3.74 ps=3.74
xrw wr vss vss sky130_fd_pr__res_high_po w=0.35 l=1733
xmwp wx pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=18 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmwx wx wr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply detector, a diode fed from vdd through the poly resistor, whose copy on vx beats the
* pull-up of a fifth of a unit once vdd clears the diode and the resistor's drop at that current.
* the second pull-up is on while the supply is low and sets the rising trip above the falling one.
* xmvp only switches the branch off with the bias, in power-down.
xmvp vp pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrv vp vq vss sky130_fd_pr__res_high_po w=0.35 l=2550
xmvq vq vq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvo vx vq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvu vx pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=18 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmvh1 vh1 pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvh2 vh2 pc vh1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvh3 vh3 pc vh2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvh4 vh4 pc vh3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvs vx vxb vh4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvin vxb vx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvip vxb vx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vx follows vdd up a ramp until the bias can pull it down, so that a low supply reads low. in
* power-down it is held high, because with pc at vdd nothing else defines it.
xcv vx vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmvc vx pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ok, high with the supply and the bias both in range
xmon1 ok vx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon2 ok wx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop1 on1 vx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop2 ok wx on1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, local nets
cw_wx wx vss 5f
cw_vx vx vss 5f
cw_vxb vxb vss 5f
cw_ok ok vss 20f
.ends
