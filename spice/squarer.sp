* translinear squarer, with its bias subtraction from a replica or from its own ib sources

.subckt squarer_loop vdd vss in sink pd pdb pb pc nb params: n=1

* ib into m1 and m3, w=25.4 l=20 matches the bias block's w=10 l=8 unit within 0.1 % at tt
* pmos cascodes are 4 um long because the kit's pfet bin near l=2 draws 1 to 9 % of
* impact-ionisation current at ff and -40 c, which the replica does not see alike
xp1 p1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={25.4*n} l=20 nf={2*n} ad={7.366*n} as={7.366*n} pd={2*(25.4*n+0.29)} ps={2*(25.4*n+0.29)}
xp1c g1 pc p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={20*n} l=4 nf={n} ad={5.8*n} as={5.8*n} pd={2*(20*n+0.29)} ps={2*(20*n+0.29)}
xp3 p3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={25.4*n} l=20 nf={2*n} ad={7.366*n} as={7.366*n} pd={2*(25.4*n+0.29)} ps={2*(25.4*n+0.29)}
xp3c d3 pc p3 vdd sky130_fd_pr__pfet_g5v0d10v5 w={20*n} l=4 nf={n} ad={5.8*n} as={5.8*n} pd={2*(20*n+0.29)} ps={2*(20*n+0.29)}

* translinear loop at l=20, the longest model bin, with w raised to keep the overdrive of l=12
xm1 g1 g1 vs vss sky130_fd_pr__nfet_g5v0d10v5 w={6.7*n} l=20 nf={n} ad={1.943*n} as={1.943*n} pd={2*(6.7*n+0.29)} ps={2*(6.7*n+0.29)}
xm2 y2 g1 f vss sky130_fd_pr__nfet_g5v0d10v5 w={6.7*n} l=20 nf={n} ad={1.943*n} as={1.943*n} pd={2*(6.7*n+0.29)} ps={2*(6.7*n+0.29)}
xm3 d3 in f vss sky130_fd_pr__nfet_g5v0d10v5 w={6.7*n} l=20 nf={n} ad={1.943*n} as={1.943*n} pd={2*(6.7*n+0.29)} ps={2*(6.7*n+0.29)}
xm4 y4 in vs vss sky130_fd_pr__nfet_g5v0d10v5 w={6.7*n} l=20 nf={n} ad={1.943*n} as={1.943*n} pd={2*(6.7*n+0.29)} ps={2*(6.7*n+0.29)}

* m2 and m4 cascoded like their output copies, so each pair sees one drain voltage
xm2k d2 vk y2 vss sky130_fd_pr__nfet_g5v0d10v5 w={8*n} l=1 nf={n} ad={2.32*n} as={2.32*n} pd={2*(8*n+0.29)} ps={2*(8*n+0.29)}
xm4k in vk y4 vss sky130_fd_pr__nfet_g5v0d10v5 w={8*n} l=1 nf={n} ad={2.32*n} as={2.32*n} pd={2*(8*n+0.29)} ps={2*(8*n+0.29)}

* m2 load, its copy returns ib into the input node. the gate on d2 sets a pole inside the input
* node's loop, so w stays at 25 (50 gave 13 % overshoot on a small control step at ff, 125 c)
xp2 p2 d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={25*n} l=20 nf={2*n} ad={7.25*n} as={7.25*n} pd={2*(25*n+0.29)} ps={2*(25*n+0.29)}
xp2c d2 pc p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w={20*n} l=4 nf={n} ad={5.8*n} as={5.8*n} pd={2*(20*n+0.29)} ps={2*(20*n+0.29)}
xp4 p4 d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={25*n} l=20 nf={2*n} ad={7.25*n} as={7.25*n} pd={2*(25*n+0.29)} ps={2*(25*n+0.29)}
xp4c in pc p4 vdd sky130_fd_pr__pfet_g5v0d10v5 w={20*n} l=4 nf={n} ad={5.8*n} as={5.8*n} pd={2*(20*n+0.29)} ps={2*(20*n+0.29)}

* lifted source, triode with its gate on the input so vs follows the overdrive
xmv vs in vss vss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=12 nf={n} ad={1.16*n} as={1.16*n} pd={2*(4*n+0.29)} ps={2*(4*n+0.29)}

* local loop, d3 through a follower to the f sink
xmf vdd d3 gs vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfs gs nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms f gs vss vss sky130_fd_pr__nfet_g5v0d10v5 w={10*n} l=1 nf={n} ad={2.9*n} as={2.9*n} pd={2*(10*n+0.29)} ps={2*(10*n+0.29)}

* loop compensation, about 2 pf of gate on d3
xcc1 vss d3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcc2 vss d3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gate, stacked on vs so the copies keep their margin as the overdrive grows
xk1 vk pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={10*n} l=8 nf={n} ad={2.9*n} as={2.9*n} pd={2*(10*n+0.29)} ps={2*(10*n+0.29)}
xk2 vk vk k vss sky130_fd_pr__nfet_g5v0d10v5 w={8*n} l=1 nf={n} ad={2.32*n} as={2.32*n} pd={2*(8*n+0.29)} ps={2*(8*n+0.29)}
xk3 k k vs vss sky130_fd_pr__nfet_g5v0d10v5 w={16*n} l=4 nf={n} ad={4.64*n} as={4.64*n} pd={2*(16*n+0.29)} ps={2*(16*n+0.29)}

* output copies of ia and ib
xm4c x4 in vs vss sky130_fd_pr__nfet_g5v0d10v5 w={6.7*n} l=20 nf={n} ad={1.943*n} as={1.943*n} pd={2*(6.7*n+0.29)} ps={2*(6.7*n+0.29)}
xm4ck sink vk x4 vss sky130_fd_pr__nfet_g5v0d10v5 w={8*n} l=1 nf={n} ad={2.32*n} as={2.32*n} pd={2*(8*n+0.29)} ps={2*(8*n+0.29)}
xm2c x2 g1 f vss sky130_fd_pr__nfet_g5v0d10v5 w={6.7*n} l=20 nf={n} ad={1.943*n} as={1.943*n} pd={2*(6.7*n+0.29)} ps={2*(6.7*n+0.29)}
xm2ck sink vk x2 vss sky130_fd_pr__nfet_g5v0d10v5 w={8*n} l=1 nf={n} ad={2.32*n} as={2.32*n} pd={2*(8*n+0.29)} ps={2*(8*n+0.29)}

* power-down clamps
xcd2 d2 pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg1 g1 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcin in pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd3 d3 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgs gs pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvk vk pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck k pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt squarer vdd vss in out pd pdb pb pc nb params: n=1

xmain vdd vss in out pd pdb pb pc nb squarer_loop n={n}
xrep vdd vss rin rsink pd pdb pb pc nb squarer_loop n={n}

* replica sum returned into out
xr1 r1 rsink vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={50*n} l=20 nf={4*n} ad={14.5*n} as={14.5*n} pd={2*(50*n+0.29)} ps={2*(50*n+0.29)}
xr1c rsink pc r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={40*n} l=4 nf={2*n} ad={11.6*n} as={11.6*n} pd={2*(40*n+0.29)} ps={2*(40*n+0.29)}
xr2 r2 rsink vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={50*n} l=20 nf={4*n} ad={14.5*n} as={14.5*n} pd={2*(50*n+0.29)} ps={2*(50*n+0.29)}
xr2c out pc r2 vdd sky130_fd_pr__pfet_g5v0d10v5 w={40*n} l=4 nf={2*n} ad={11.6*n} as={11.6*n} pd={2*(40*n+0.29)} ps={2*(40*n+0.29)}

* power-down clamps
xcrs rsink pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt squarer_own vdd vss in out pd pdb pb pc nb params: n=1 ws=25.4

xmain vdd vss in out pd pdb pb pc nb squarer_loop n={n}

* 2 ib returned into out from copies of the loop's own ib sources, in place of a replica
xs1 s1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ws*n} l=20 nf={2*n} ad={0.29*ws*n} as={0.29*ws*n} pd={2*(ws*n+0.29)} ps={2*(ws*n+0.29)}
xs1c out pc s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={20*n} l=4 nf={n} ad={5.8*n} as={5.8*n} pd={2*(20*n+0.29)} ps={2*(20*n+0.29)}
xs2 s2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ws*n} l=20 nf={2*n} ad={0.29*ws*n} as={0.29*ws*n} pd={2*(ws*n+0.29)} ps={2*(ws*n+0.29)}
xs2c out pc s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w={20*n} l=4 nf={n} ad={5.8*n} as={5.8*n} pd={2*(20*n+0.29)} ps={2*(20*n+0.29)}
.ends
