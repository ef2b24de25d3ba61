umbra-gainlaw reference current sagging to 75, 50 and 35 % for 15 us each, at x = 6 (x = 9 by ictl)
.include $ROOT/spice/gainlaw.sp
.param ictl=60u code=32

vdd vdd 0 {vdd}

* iref at full scale from the operating point, then sagging with 1 us edges
ven ren 0 pwl(0 1 10u 1 11u 0.75 26u 0.75 27u 1
+ 50u 1 51u 0.5 66u 0.5 67u 1
+ 90u 1 91u 0.35 106u 0.35 107u 1)

* both currents have a compliance limit near the rail, as a receiver's mirror outputs have,
* so that a pin with no path is not driven to tens of volts
bref 0 nref i = 10u * v(ren) / (1 + exp((v(nref) - v(vdd) - 0.3) / 0.025))
rref nref 0 1g
cref nref 0 1p
vmref nref iref 0
bctl 0 nctl i = {ictl} / (1 + exp((v(nctl) - v(vdd) - 0.3) / 0.025))
rctl nctl 0 1g
cctl nctl 0 1p
vmctl nctl ictl 0

* pd low, trim at mid-code
vpd npd 0 dc 0
rpd npd pd 1k
vtrim0 nt0 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 nt1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 nt2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 nt3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 nt4 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
vtrim5 nt5 0 dc {vdd*(floor(code/32)-2*floor(code/64))}
rt0 nt0 trim0 1k
rt1 nt1 trim1 1k
rt2 nt2 trim2 1k
rt3 nt3 trim3 1k
rt4 nt4 trim4 1k
rt5 nt5 trim5 1k

* receiver's nmos diode and its copy
vmout out nout 0
xmload nout nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcopy ncopy nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
vmcopy vcopy ncopy 0
vcopy vcopy 0 {vdd}
cout nout 0 0.5p

xdut vdd 0 iref ictl out pd trim0 trim1 trim2 trim3 trim4 trim5 gainlaw

.control
set num_threads=1
set filetype=ascii
save i(vmout) v(ren) v(xdut.ok)
tran 10n 130u 0 20n
let iout = i(vmout)
let level = v(ren)
let ok = v(xdut.ok)
write bias_partial.raw iout level ok
.endc
.end
