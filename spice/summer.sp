* summing mirrors for the polynomial
.subckt summer vdd vss ob o2 jo pd pdb hold pb pc nb nc

* pmos cascode gate from a w=5 l=8 diode on a unit sink. it tracks the pmos threshold, so the
* diode cascodes stay saturated at 0.3 ua and the mains at the top current.
xpdb pcas pcas vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnsb nsb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnscb pcas nc nsb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cascode gate, a w=1 l=8 diode on a unit source, about 1.5 to 1.6 v at every corner
xpsn psn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpsnc ncas pc psn vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xndn ncas ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* t4 branch, cascoded diode on ob and three output units into jo
* mains w=160 l=20 for matching at 0.3 v of overdrive, cascodes w=80 l=1 for a low vsg
xmb0 db0 ob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 nf=8 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb0 ob pcas db0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb1 db1 ob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 nf=8 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb1 jo pcas db1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb2 db2 ob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 nf=8 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb2 jo pcas db2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmb3 db3 ob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 nf=8 ad=46.4 as=46.4 pd=320.58 ps=320.58
xcb3 jo pcas db3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* t2 branch, diode of two units on o2 and five output units into the nmos diode
xm2d0 d2d0 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc2d0 o2 pcas d2d0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2d1 d2d1 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc2d1 o2 pcas d2d1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2o0 d2o0 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc2o0 nd pcas d2o0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2o1 d2o1 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc2o1 nd pcas d2o1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2o2 d2o2 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc2o2 nd pcas d2o2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2o3 d2o3 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc2o3 nd pcas d2o3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2o4 d2o4 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xc2o4 nd pcas d2o4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* 1:1 nmos mirror sinks 2*t2 from jo
* mains w=40 l=20 for matching at 0.35 v of overdrive and 11.8 ua
xmn0 dn0 nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcn0 nd ncas dn0 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn1 dn1 nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcn1 jo ncas dn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down clamps, l=1 for low leakage into ob and o2
xkob ob pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xko2 o2 pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkpcas pcas pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xknd nd pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkncas ncas pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge of ob and o2 after a release, while hold is high. each mirror gate comes down from its
* power-down clamp on its own squarer's output (0.7 uA on ob at x = 4.4, about 13,000 um^2 of gate),
* which outlasted the hold by 3 us at ff. a sink pulls the gate down until a replica of the mirror's
* unit, its gate on the same node, draws more than a small reference, so it stops above the x = 4.4
* level at every corner and leaves the rest to the squarer. a sink that ran to a fixed time overshot
* that level, and the t4 copies overcharged jo (design notes, precharge of ob and o2 with a stop).
* ob: replica w=16 l=4, the t4 unit's w/l at a 25th of its gate, against a w=0.42 l=20 unit of 80 to
* 120 nA; the stop lies 65 to 103 mV above the x = 4.4 level (block bench precharge_stop). a w=80 l=20
* replica tracked as well, but its gate coupled ob's fall into q and the sink ran past the level.
xrob qob ob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xiob qob hold iob vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisob iob nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqob qob pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter with l=2 so its crowbar stays small while q crosses
xvnob qbob qob vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvpob qbob qob vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink of about two units, which brings ob to its level within the hold at ff; l=2 keeps its gate off nb,
* where w=8 l=8 slowed nb's fall on a bias drop enough to delay the loss sense at ss_hot. the switches
* are l=2: at l=0.5 their leakage at ff_hot moved the x3 ratio at 0.3 uA from 0.05 to 0.19%
xs1ob ob hold s1ob vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2ob s1ob qbob s2ob vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3ob s2ob nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* o2: replica w=8 l=4, the t2 unit's w/l, against a w=1 l=20 unit of about 210 nA, a stop 68 to 89 mV
* above the x = 4.4 level; a one-unit sink, since o2 carries about 5,600 um^2 of gate
xro2 qo2 o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xio2 qo2 hold io2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiso2 io2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkqo2 qo2 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvno2 qbo2 qo2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvpo2 qbo2 qo2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1o2 o2 hold s1o2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2o2 s1o2 qbo2 s2o2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3o2 s2o2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, local nets
cw_pcas pcas vss 20f
cw_ncas ncas vss 10f
cw_nd nd vss 10f
cw_qob qob vss 5f
cw_qo2 qo2 vss 5f
.ends
