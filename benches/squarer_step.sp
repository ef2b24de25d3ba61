squarer small-step response at low and high input
vdd vdd 0 {vdd}

* digital pins
vpd pdi 0 pwl(0 0)
rpd pdi pd 1k
vpdb pdbi 0 pwl(0 {vdd})
rpdb pdbi pdb 1k

* bias stand-in, ten units at the unit's current density, so that the step does not move the shared bias
ipb pb 0 25.5u
xpb pbm pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=8 nf=10 ad=29 as=29 pd=200.58 ps=200.58
xpbc pb pc pbm vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=10 ad=29 as=29 pd=200.58 ps=200.58
ipc pc 0 25.5u
xpc pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=35 l=18 nf=10 ad=10.15 as=10.15 pd=70.58 ps=70.58
inb vdd nb 25.5u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
inc vdd nc 25.5u
xnc nc nc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 5 % steps at j = 0.5 ib and 2.6 ib with a 100 ns edge, as the control step of the macro
ijl 0 inl pwl(0 1.275u 20u 1.275u 20.1u 1.33875u)
rjl inl 0 1g
cjl inl 0 1p
xsql vdd 0 inl outl pd pdb pb pc nb squarer n=1
vixl dll outl 0
xldl dll dll vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

ijh 0 inh pwl(0 6.63u 20u 6.63u 20.1u 6.9615u)
rjh inh 0 1g
cjh inh 0 1p
xsqh vdd 0 inh outh pd pdb pb pc nb squarer n=1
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
