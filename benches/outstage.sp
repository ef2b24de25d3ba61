outstage testbench
vdd vdd 0 {vdd}

* bias stand-in, cascoded unit diodes fed 2.55 uA
ipb pb 0 dc 2.55u
xpb1 pb1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb2 pb pc pb1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
ipc pc 0 dc 2.55u
xpc pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
inb vdd nb dc 2.55u
xnb1 nb1 nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2 nb nc nb1 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
inc vdd nc dc 2.55u
xnc nc nc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=8 ad=0.232 as=0.232 pd=2.18 ps=2.18

* power-down pins held low, hold released at 5 us
vpd npd 0 pwl(0 0)
rpd npd pd 1k
vpdb npdb 0 pwl(0 {vdd})
rpdb npdb pdb 1k
vhold nhold 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rhold nhold hold 1k
vholdb nholdb 0 dc {vdd} pwl(0 0 5u 0 5.01u {vdd})
rholdb nholdb holdb 1k

* squarer output as an ideal sink, small steps at 1 uA and 12 uA
vmin in nin 0
iin nin 0 dc 1u pwl(0 1u 30u 1u 30.01u 1.05u 60u 1.05u 60.01u 12u 90u 12u 90.01u 12.6u 120u 12.6u)
cw_in in 0 30f

* receiver, nmos diode and its copy
vmout out nout 0
xload nout nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy ncopy nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
vmcopy vdd ncopy 0
cout nout 0 0.5p

* supply value for the control block
.csparam vsup={vdd}

xdut vdd 0 in out pd pdb hold holdb pb pc nb nc outstage

.control
set num_threads=1
tran 10n 120u
meas tran ihold avg i(vmout) from=3u to=4.9u
meas tran ilo0 find i(vmout) at=29.9u
meas tran trel when i(vmout)=0.99*ilo0 rise=1 td=5u
meas tran ilo1 find i(vmout) at=59.9u
meas tran ilopk max i(vmout) from=30u to=59.9u
meas tran ihi0 find i(vmout) at=89.9u
meas tran ihi1 find i(vmout) at=119.9u
meas tran ihipk max i(vmout) from=90u to=119.9u
meas tran vinlo find v(in) at=29.9u
meas tran vinhi find v(in) at=89.9u
let ovlo = 100*(ilopk - ilo1)/(ilo1 - ilo0)
let ovhi = 100*(ihipk - ihi1)/(ihi1 - ihi0)
let out_overshoot_pct = max(0, max(ovlo, ovhi))
let hold_leak_na = 1e9*ihold
let release_us = 1e6*trel - 5
let in_drop_lo_v = vsup - vinlo
let in_drop_hi_v = vsup - vinhi
print out_overshoot_pct hold_leak_na release_us in_drop_lo_v in_drop_hi_v
dc iin 0.1u 12.5u 0.05u
* the output diode is 38.26/40 of a unit, so the design gain is 8.3638
let gerr = abs(i(vmout)/i(vmin)/8.3638 - 1)
meas dc gmax max gerr
let gain_err_pct = 100*gmax
print gain_err_pct
.endc
.end
