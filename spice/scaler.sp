* control current scaler
.subckt scaler vdd vss ictl pd pdb pb pc nb nc ja j2 j1

* input diode, thirteen cascoded fingers
* fingers stay 20 um long and over 20 um wide, inside one model bin, so the ratios hold to 0.1 %
xmi1 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi2 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi3 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi4 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi5 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi6 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi7 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi8 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi9 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi10 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi11 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi12 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmi13 ci ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=20 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic1 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic2 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic3 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic4 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic5 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic6 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic7 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic8 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic9 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic10 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic11 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic12 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778
xmic13 ictl nc ci vss sky130_fd_pr__nfet_g5v0d10v5 w=24.3489 l=2 ad=7.0612 as=7.0612 pd=49.2778 ps=49.2778

* ja sink, four fingers
xmna na ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmna2 na ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmna3 na ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmna4 na ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmnac pa nc na vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmnac2 pa nc na vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmnac3 pa nc na vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmnac4 pa nc na vss sky130_fd_pr__nfet_g5v0d10v5 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58

* j2 sink, two fingers
xmn2_1 n2 ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.343 l=20 ad=7.0595 as=7.0595 pd=49.266 ps=49.266
xmn2_2 n2 ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24.343 l=20 ad=7.0595 as=7.0595 pd=49.266 ps=49.266
xmn2c1 p2 nc n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=24.343 l=2 ad=7.0595 as=7.0595 pd=49.266 ps=49.266
xmn2c2 p2 nc n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=24.343 l=2 ad=7.0595 as=7.0595 pd=49.266 ps=49.266

* j1 sink, one finger widened to 1.168 of a ja finger
xmn1 n1 ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=29.197 l=20 ad=8.4671 as=8.4671 pd=58.974 ps=58.974
xmn1c p1 nc n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=29.197 l=2 ad=8.4671 as=8.4671 pd=58.974 ps=58.974

* pmos cascodes are 4 um long because 2 um ones lose 0.5 % between 1.3 and 2.0 V at ss_cold
* ja pmos mirror, 1:1, 4800 um^2 of gate per side, wide for its feed's headroom at 3.0 v
xmpda1 qda pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=20 nf=10 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmpdca1 pa pc qda vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=4 nf=5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmpoa1 qoa pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=20 nf=10 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmpoca1 ja pc qoa vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=4 nf=5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* j2 pmos mirror, 1:1, 2400 um^2 of gate per side
xmpd21 qd2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmpdc21 p2 pc qd2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpd22 qd2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmpdc22 p2 pc qd2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpo21 qo2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmpoc21 j2 pc qo2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpo22 qo2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmpoc22 j2 pc qo2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* j1 pmos mirror, 1:1, 2000 um^2 of gate per side
xmpd11 qd1 p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xmpdc11 p1 pc qd1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpo11 qo1 p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xmpoc11 j1 pc qo1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* power-down clamps, the ictl clamp also takes the outside current
xmcic ictl pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcpa pa pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp2 p2 pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp1 p1 pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated from net length until the scaler is drawn
cw_ictl ictl vss 50f
cw_ci ci vss 30f
cw_pa pa vss 40f
cw_p2 p2 vss 30f
cw_p1 p1 vss 25f
cw_ja ja vss 40f
cw_j2 j2 vss 30f
cw_j1 j1 vss 30f
.ends
