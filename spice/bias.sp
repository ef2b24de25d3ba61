* bias generator
.subckt bias vdd vss iref pd pdb pb pc nb nc kd

* reference, wide-swing cascoded diode
* four unit-density halves of 3.92 units each so the unit sinks 10 uA * 0.255, w trimmed 0.2 % for the systematic offset
xmr1 nr nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.9296 l=8 ad=1.1396 as=1.1396 pd=8.4392 ps=8.4392
xmr2 nr nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.9296 l=8 ad=1.1396 as=1.1396 pd=8.4392 ps=8.4392
xmr3 nr nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.9296 l=8 ad=1.1396 as=1.1396 pd=8.4392 ps=8.4392
xmr4 nr nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.9296 l=8 ad=1.1396 as=1.1396 pd=8.4392 ps=8.4392
xmrc1 iref nc nr vss sky130_fd_pr__nfet_g5v0d10v5 w=3.9296 l=2 ad=1.1396 as=1.1396 pd=8.4392 ps=8.4392
xmrc2 iref nc nr vss sky130_fd_pr__nfet_g5v0d10v5 w=3.9296 l=2 ad=1.1396 as=1.1396 pd=8.4392 ps=8.4392
xmrc3 iref nc nr vss sky130_fd_pr__nfet_g5v0d10v5 w=3.9296 l=2 ad=1.1396 as=1.1396 pd=8.4392 ps=8.4392
xmrc4 iref nc nr vss sky130_fd_pr__nfet_g5v0d10v5 w=3.9296 l=2 ad=1.1396 as=1.1396 pd=8.4392 ps=8.4392

* nb follows iref through a pass switch so both can be clamped apart in power-down
xmpass iref pdb nb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pc from an uncascoded sink of three units, for the same reason as pb
* four copies of the pc and nc branches, so that both settle within 2 us when the reference
* returns while the chain starts up. one copy let the cascodes' gate charge hold pc low for 4 us.
* w/l of 0.22 a unit sets about 0.5 to 0.7 V across every pmos unit
xmpcs1 pc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcs2 pc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcs3 pc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcs4 pc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcd1 pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcd2 pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcd3 pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcd4 pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=18 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nc from a copy of the pc branch, so nc needs no cascode to start
* quarter-width diodes, about 0.4 to 0.55 V across every nmos unit
xmncs1 nc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncs2 nc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncs3 nc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncs4 nc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncd1 nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncd2 nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncd3 nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncd4 nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up, iref spills into nc until the reference cascode conducts, off once settled
xmsu iref iref nc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pb master, cascoded nmos unit into a wide-swing pmos diode
* four unit branches in parallel, because pb carries about 5 pf of gates across the macro and
* one unit slewed it for 6 us after power-down
xmpn1 pn1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpnc1 pb nc pn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmppc1 pb pc pp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp1 pp1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpn2 pn2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpnc2 pb nc pn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmppc2 pb pc pp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp2 pp2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpn3 pn3 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpnc3 pb nc pn3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmppc3 pb pc pp3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp3 pp3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpn4 pn4 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpnc4 pb nc pn4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmppc4 pb pc pp4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp4 pp4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* kd, a seventh of a unit in a series stack, then an eighth in pmos
* stack w tuned to 44.7 nA at tt
xmks1 ks1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks2 ks2 nb ks1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks3 ks3 nb ks2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks4 ks4 nb ks3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks5 ks5 nb ks4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks6 ks6 nb ks5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks7 ks7 nb ks6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmksc pk nc ks7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkc1 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc2 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc3 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc4 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc5 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc6 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc7 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc8 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd1 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd2 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd3 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd4 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd5 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd6 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd7 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd8 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmko1 ko pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmko2 kd pc ko vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down clamps, minimum size
xmcir iref pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcnb nb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcnc nc pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcpb pb pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcpc pc pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcpk pk pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, local nets
cw_iref iref vss 20f
cw_nr nr vss 10f
cw_nb nb vss 30f
cw_nc nc vss 20f
cw_pb pb vss 30f
cw_pc pc vss 20f
cw_pk pk vss 20f
cw_kp kp vss 15f
cw_ko ko vss 10f
cw_ks7 ks7 vss 10f
.ends
