squarer dc law at three bias currents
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

* swept cells, j = x*ib, each loaded by a pmos diode
vx x 0 0
bj1 0 in1 i=2.55e-6*v(x)
rj1 in1 0 1g
cj1 in1 0 1p
xsq1 vdd 0 in1 out1 pd pdb pb pc nb squarer n=1
vix1 dl1 out1 0
xld1 dl1 dl1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

bj2 0 in2 i=5.1e-6*v(x)
rj2 in2 0 1g
cj2 in2 0 1p
xsq2 vdd 0 in2 out2 pd pdb pb pc nb squarer n=2
vix2 dl2 out2 0
xld2 dl2 dl2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

bj5 0 in5 i=12.75e-6*v(x)
rj5 in5 0 1g
cj5 in5 0 1p
xsq5 vdd 0 in5 out5 pd pdb pb pc nb squarer n=5
vix5 dl5 out5 0
xld5 dl5 dl5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58

* quiescent cells, output held near a diode at low current
rq1 qn1 0 1g
xq1 vdd 0 qn1 qo1 pd pdb pb pc nb squarer n=1
vq1 qs qo1 0
rq2 qn2 0 1g
xq2 vdd 0 qn2 qo2 pd pdb pb pc nb squarer n=2
vq2 qs qo2 0
rq5 qn5 0 1g
xq5 vdd 0 qn5 qo5 pd pdb pb pc nb squarer n=5
vq5 qs qo5 0
vqs qs 0 {vdd-1.2}

* quiescent cells with their subtraction from the loop's own ib copies
rs1 sn1 0 1g
xs1 vdd 0 sn1 so1 pd pdb pb pc nb squarer_own n=1
vs1 qs so1 0
rs2 sn2 0 1g
xs2 vdd 0 sn2 so2 pd pdb pb pc nb squarer_own n=2
vs2 qs so2 0
rs3 sn3 0 1g
xs3 vdd 0 sn3 so3 pd pdb pb pc nb squarer_own n=3
vs3 qs so3 0

.control
set num_threads=1
save all @m.xsq1.xmain.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xsq2.xmain.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xsq5.xmain.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat]

op
let repl_err_pct_n1 = i(vq1)/(2*2.55u)*100
let repl_err_pct_n2 = i(vq2)/(2*5.1u)*100
let repl_err_pct_n5 = i(vq5)/(2*12.75u)*100
let own_err_pct_n1 = i(vs1)/(2*2.55u)*100
let own_err_pct_n2 = i(vs2)/(2*5.1u)*100
let own_err_pct_n3 = i(vs3)/(2*7.65u)*100
print repl_err_pct_n1 repl_err_pct_n2 repl_err_pct_n5
print own_err_pct_n1 own_err_pct_n2 own_err_pct_n3

dc vx 0 2.8 0.028
let x = v(x)
let dev1 = abs(i(vix1)/2.55u - x*x/8)*(x ge 0.299)
let dev2 = abs(i(vix2)/5.1u - x*x/8)*(x ge 0.299)
let dev5 = abs(i(vix5)/12.75u - x*x/8)*(x ge 0.299)
let sq_err_pct_n1 = vecmax(dev1)/0.98*100
let sq_err_pct_n2 = vecmax(dev2)/0.98*100
let sq_err_pct_n5 = vecmax(dev5)/0.98*100
let margin_mv_n1 = vecmin(v(xsq1.xmain.f) - @m.xsq1.xmain.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1000
let margin_mv_n2 = vecmin(v(xsq2.xmain.f) - @m.xsq2.xmain.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1000
let margin_mv_n5 = vecmin(v(xsq5.xmain.f) - @m.xsq5.xmain.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat])*1000
print sq_err_pct_n1 sq_err_pct_n2 sq_err_pct_n5
print margin_mv_n1 margin_mv_n2 margin_mv_n5
.endc
.end
