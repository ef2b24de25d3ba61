* squarer core
.include squarer.sp

* sqa, sqb and sq2 subtract copies of their own ib sources, ws trims that subtraction

.subckt core vdd vss ja j2 jo ob o2 oo pd pdb pre pb pc nb

* sqa and sqb at four and six unit currents
xsqa vdd vss ja ua pd pdb pb pc nb squarer_own n=4 ws=25.357

* x4 copy of u into sqb, cascoded diode on ua
xud um ua vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=20 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
xudc ua pc um vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu1 un1 ua vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=20 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
xu1c jb pc un1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu2 un2 ua vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=20 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
xu2c jb pc un2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu3 un3 ua vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=20 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
xu3c jb pc un3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xu4 un4 ua vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=96 l=20 nf=4 ad=27.84 as=27.84 pd=192.58 ps=192.58
xu4c jb pc un4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

xsqb vdd vss jb ob pd pdb pb pc nb squarer_own n=6 ws=25.357
xsq2 vdd vss j2 o2 pd pdb pb pc nb squarer_own n=2 ws=25.357
* sqo alone keeps a replica, because the trim code from typical must hold at every corner
xsqo vdd vss jo oo pd pdb pb pc nb squarer n=5

* ua pulled down by one unit while pre is high after a release. sqa's output alone slewed the
* u mirror's gates from the power-down clamp for up to 10 us. the sink stops itself once a replica
* of the diode, its gate on ua, draws more than a small reference, so a gate still near its level
* after a short power-down is left alone. run for the whole of pre it took ua 100 mV under its level
* after a 1 us pulse, and three units took it past its level on every release.
* replica w=10 l=4, about half the diode's w/l, against a w=0.42 l=20 unit from nb
xrua qua ua vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xiua qua pre iua vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisua iua nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqua qua pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvnua qbua qua vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvpua qbua qua vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpua ua pre pua vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpub pua qbua pub vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpuas pub nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamp
xcua ua pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
