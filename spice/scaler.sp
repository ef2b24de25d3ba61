* control current scaler
.subckt scaler vdd vss ictl pd pdb pb nb nc ja j2 j1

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

* j1 sink, one finger widened to 1.191 of a ja finger. the fit alone gives 1.168; 2 % more lifts
* the error near x = 5 by about 0.3 dB against 0.1 dB near x = 8, which centres the hot corners'
* dip and the typical curve (design notes, centring over the corners)
xmn1 n1 ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=29.781 l=20 ad=8.6365 as=8.6365 pd=60.142 ps=60.142
xmn1c p1 nc n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=29.781 l=2 ad=8.6365 as=8.6365 pd=60.142 ps=60.142

* the feeds' cascodes have a gate of their own, pf. on the shared pc their outputs stopped near
* pc plus a threshold, about 2.1 V at ss_hot and 3.0 V, while the squarers' inputs reach 2.44 V
* at x = 9, and ja ran 0.74 % short there. pf is a w=4 l=4 diode on about two units, which sets
* 1.44 to 1.64 V across mirror and cascode over the corners and keeps ja within 0.13 % of its
* 3.6 V value at x = 9 and 3.0 V. the cascodes are w/l 160 to 480, near weak inversion, so they need
* about 0.1 V. the l=1 bin shows none of the impact-ionisation current of the l=2 one at ff_cold.
* the sink is short (w=2 l=2) to keep gate off nb, whose fall the bias-loss sense watches.
xpfs pf nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd pf pf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ja pmos mirror, 1:1, 4800 um^2 of gate per side, wide for its feed's headroom at 3.0 v.
* a wider one would lower its overdrive further but double the gate charge that pa slews
* after a release
xmpda1 qda pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=20 nf=10 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmpdca1 pa pf qda vdd sky130_fd_pr__pfet_g5v0d10v5 w=480 l=1 nf=20 ad=139.2 as=139.2 pd=961.16 ps=961.16
xmpoa1 qoa pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=20 nf=10 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmpoca1 ja pf qoa vdd sky130_fd_pr__pfet_g5v0d10v5 w=480 l=1 nf=20 ad=139.2 as=139.2 pd=961.16 ps=961.16

* j2 pmos mirror, 1:1, 2400 um^2 of gate per side
xmpd21 qd2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmpdc21 p2 pf qd2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=321.16 ps=321.16
xmpd22 qd2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmpdc22 p2 pf qd2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=321.16 ps=321.16
xmpo21 qo2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmpoc21 j2 pf qo2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=321.16 ps=321.16
xmpo22 qo2 p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmpoc22 j2 pf qo2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=321.16 ps=321.16

* j1 pmos mirror, 1:1, 2000 um^2 of gate per side
xmpd11 qd1 p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xmpdc11 p1 pf qd1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=321.16 ps=321.16
xmpo11 qo1 p1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
xmpoc11 j1 pf qo1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=8 ad=46.4 as=46.4 pd=321.16 ps=321.16

* power-down clamps, the ictl clamp also takes the outside current
xmcic ictl pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcpa pa pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp2 p2 pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp1 p1 pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated from net length until the scaler is drawn
cw_ictl ictl vss 50f
cw_ci ci vss 30f
cw_pa pa vss 40f
cw_pf pf vss 30f
cw_p2 p2 vss 30f
cw_p1 p1 vss 25f
cw_ja ja vss 40f
cw_j2 j2 vss 30f
cw_j1 j1 vss 30f
.ends
