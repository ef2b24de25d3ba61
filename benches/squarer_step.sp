squarer small-step response at low and high input
vdd vdd 0 {vdd}

* digital pins
vpd pdi 0 pwl(0 0)
rpd pdi pd 1k
vpdb pdbi 0 pwl(0 {vdd})
rpdb pdbi pdb 1k

* bias stand-in
ipb pb 0 2.55u
xpb pbm pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbc pb pc pbm vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
ipc pc 0 2.55u
xpc pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=18 ad=1.015 as=1.015 pd=7.58 ps=7.58
inb vdd nb 2.55u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
inc vdd nc 2.55u
xnc nc nc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 5 % steps at j = 0.5 ib and 2.6 ib
ijl 0 inl pwl(0 1.275u 20u 1.275u 20.01u 1.33875u)
rjl inl 0 1g
cjl inl 0 1p
xsql vdd 0 inl outl pd pdb pb pc nb nc squarer n=1
vixl dll outl 0
xldl dll dll vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

ijh 0 inh pwl(0 6.63u 20u 6.63u 20.01u 6.9615u)
rjh inh 0 1g
cjh inh 0 1p
xsqh vdd 0 inh outh pd pdb pb pc nb nc squarer n=1
vixh dlh outh 0
xldh dlh dlh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
tran 10n 80u
let ixl = i(vixl)
let ixh = i(vixh)
meas tran l0 avg ixl from=18u to=20u
meas tran l1 avg ixl from=76u to=80u
meas tran lpk max ixl from=20u to=80u
meas tran h0 avg ixh from=18u to=20u
meas tran h1 avg ixh from=76u to=80u
meas tran hpk max ixh from=20u to=80u
let ovl = (lpk - l1)/(l1 - l0)*100
let ovh = (hpk - h1)/(h1 - h0)*100
let errl = abs(ixl - l1) - 0.02*abs(l1 - l0)
let errh = abs(ixh - h1) - 0.02*abs(h1 - h0)
meas tran tl when errl=0 fall=last
meas tran th when errh=0 fall=last
let settle_low_us = (tl - 20u)*1e6
let settle_high_us = (th - 20u)*1e6
let step_overshoot_pct = max(ovl, ovh)
let settle_us = max(settle_low_us, settle_high_us)
let overshoot_low_pct = ovl
let overshoot_high_pct = ovh
print overshoot_low_pct overshoot_high_pct settle_low_us settle_high_us
print step_overshoot_pct settle_us
.endc
.end
