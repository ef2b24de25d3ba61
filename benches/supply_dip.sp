umbra-gainlaw supply dip to 1.6 V for 20 us during operation, at x = 6
.include $ROOT/spice/gainlaw.sp
.param ictl=60u code=32 low=1.6

* supply source with 2 us edges into 2 ohm and a 100 pF decoupling capacitor
vsrc nsup 0 pwl(0 {vdd} 20u {vdd} 22u {low} 42u {low} 44u {vdd})
rsup nsup vdd 2
csup vdd 0 100p

* reference and control currents with a compliance limit near the rail, as a
* receiver's mirror outputs have, so that the pins follow the dip
bref 0 nref i = 10u / (1 + exp((v(nref) - v(vdd) - 0.3) / 0.025))
rref nref 0 1g
cref nref 0 1p
vmref nref iref 0
bctl 0 nctl i = {ictl} / (1 + exp((v(nctl) - v(vdd) - 0.3) / 0.025))
rctl nctl 0 1g
cctl nctl 0 1p
vmctl nctl ictl 0

* pd low, trim pins follow the supply
vpd npd 0 dc 0
rpd npd pd 1k
btrim0 nt0 0 v = v(vdd) * ({floor(code/1)-2*floor(code/2)})
btrim1 nt1 0 v = v(vdd) * ({floor(code/2)-2*floor(code/4)})
btrim2 nt2 0 v = v(vdd) * ({floor(code/4)-2*floor(code/8)})
btrim3 nt3 0 v = v(vdd) * ({floor(code/8)-2*floor(code/16)})
btrim4 nt4 0 v = v(vdd) * ({floor(code/16)-2*floor(code/32)})
btrim5 nt5 0 v = v(vdd) * ({floor(code/32)-2*floor(code/64)})
rt0 nt0 trim0 1k
rt1 nt1 trim1 1k
rt2 nt2 trim2 1k
rt3 nt3 trim3 1k
rt4 nt4 trim4 1k
rt5 nt5 trim5 1k

* receiver's nmos diode and its copy, the copy on the same supply
vmout out nout 0
xmload nout nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcopy ncopy nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
vmcopy vdd ncopy 0
cout nout 0 0.5p

xdut vdd 0 iref ictl out pd trim0 trim1 trim2 trim3 trim4 trim5 gainlaw

.control
set num_threads=1
set filetype=ascii
save i(vmout) v(vdd) v(xdut.ok) v(xdut.xwake.lost)
tran 10n 70u 0 20n
let iout = i(vmout)
let supply = v(vdd)
let ok = v(xdut.ok)
let lost = v(xdut.xwake.lost)
write supply_dip.raw iout supply ok lost
.endc
.end
