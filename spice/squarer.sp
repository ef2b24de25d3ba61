* translinear squarer with replica subtraction

.subckt squarer_loop vdd vss in sink pd pdb pb pc nb params: n=1

* ib into m1 and m3
xp1 p1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={10*n} l=8 nf={n} ad={2.9*n} as={2.9*n} pd={2*(10*n+0.29)} ps={2*(10*n+0.29)}
xp1c g1 pc p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={10*n} l=2 nf={n} ad={2.9*n} as={2.9*n} pd={2*(10*n+0.29)} ps={2*(10*n+0.29)}
xp3 p3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={10*n} l=8 nf={n} ad={2.9*n} as={2.9*n} pd={2*(10*n+0.29)} ps={2*(10*n+0.29)}
xp3c d3 pc p3 vdd sky130_fd_pr__pfet_g5v0d10v5 w={10*n} l=2 nf={n} ad={2.9*n} as={2.9*n} pd={2*(10*n+0.29)} ps={2*(10*n+0.29)}

* translinear loop, l=12 balances the mobility and weak-inversion errors of the law
xm1 g1 g1 vs vss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=12 nf={n} ad={1.16*n} as={1.16*n} pd={2*(4*n+0.29)} ps={2*(4*n+0.29)}
xm2 y2 g1 f vss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=12 nf={n} ad={1.16*n} as={1.16*n} pd={2*(4*n+0.29)} ps={2*(4*n+0.29)}
xm3 d3 in f vss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=12 nf={n} ad={1.16*n} as={1.16*n} pd={2*(4*n+0.29)} ps={2*(4*n+0.29)}
xm4 y4 in vs vss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=12 nf={n} ad={1.16*n} as={1.16*n} pd={2*(4*n+0.29)} ps={2*(4*n+0.29)}

* m2 and m4 cascoded like their output copies, so each pair sees one drain voltage
xm2k d2 vk y2 vss sky130_fd_pr__nfet_g5v0d10v5 w={8*n} l=1 nf={n} ad={2.32*n} as={2.32*n} pd={2*(8*n+0.29)} ps={2*(8*n+0.29)}
xm4k in vk y4 vss sky130_fd_pr__nfet_g5v0d10v5 w={8*n} l=1 nf={n} ad={2.32*n} as={2.32*n} pd={2*(8*n+0.29)} ps={2*(8*n+0.29)}

* m2 load, its copy returns ib into the input node
xp2 p2 d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={10*n} l=4 nf={n} ad={2.9*n} as={2.9*n} pd={2*(10*n+0.29)} ps={2*(10*n+0.29)}
xp2c d2 pc p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w={10*n} l=2 nf={n} ad={2.9*n} as={2.9*n} pd={2*(10*n+0.29)} ps={2*(10*n+0.29)}
xp4 p4 d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={10*n} l=4 nf={n} ad={2.9*n} as={2.9*n} pd={2*(10*n+0.29)} ps={2*(10*n+0.29)}
xp4c in pc p4 vdd sky130_fd_pr__pfet_g5v0d10v5 w={10*n} l=2 nf={n} ad={2.9*n} as={2.9*n} pd={2*(10*n+0.29)} ps={2*(10*n+0.29)}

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
xm4c x4 in vs vss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=12 nf={n} ad={1.16*n} as={1.16*n} pd={2*(4*n+0.29)} ps={2*(4*n+0.29)}
xm4ck sink vk x4 vss sky130_fd_pr__nfet_g5v0d10v5 w={8*n} l=1 nf={n} ad={2.32*n} as={2.32*n} pd={2*(8*n+0.29)} ps={2*(8*n+0.29)}
xm2c x2 g1 f vss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=12 nf={n} ad={1.16*n} as={1.16*n} pd={2*(4*n+0.29)} ps={2*(4*n+0.29)}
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

.subckt squarer vdd vss in out pd pdb pb pc nb nc params: n=1

xmain vdd vss in out pd pdb pb pc nb squarer_loop n={n}
xrep vdd vss rin rsink pd pdb pb pc nb squarer_loop n={n}

* replica sum returned into out
xr1 r1 rsink vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={20*n} l=8 nf={n} ad={5.8*n} as={5.8*n} pd={2*(20*n+0.29)} ps={2*(20*n+0.29)}
xr1c rsink pc r1 vdd sky130_fd_pr__pfet_g5v0d10v5 w={20*n} l=2 nf={n} ad={5.8*n} as={5.8*n} pd={2*(20*n+0.29)} ps={2*(20*n+0.29)}
xr2 r2 rsink vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={20*n} l=8 nf={n} ad={5.8*n} as={5.8*n} pd={2*(20*n+0.29)} ps={2*(20*n+0.29)}
xr2c out pc r2 vdd sky130_fd_pr__pfet_g5v0d10v5 w={20*n} l=2 nf={n} ad={5.8*n} as={5.8*n} pd={2*(20*n+0.29)} ps={2*(20*n+0.29)}

* power-down clamps
xcrs rsink pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
