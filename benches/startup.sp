umbra-gainlaw start-up on a vdd ramp with pd low at x = 6
.include $ROOT/spice/gainlaw.sp
.param ictl=60u code=32 tramp=10u flat=0

* supply ramp from 0 V
* flat=1 holds vdd from the start, for the reference current from the operating point
vdd vdd 0 pwl(0 {flat*vdd} {tramp} {vdd})

* reference and control currents with a compliance limit near the rail, as a
* receiver's mirror outputs have, so that an unpowered pin is not driven past vdd
bref 0 nref i = 10u / (1 + exp((v(nref) - v(vdd) - 0.3) / 0.025))
rref nref 0 1g
cref nref 0 1p
vmref nref iref 0
bctl 0 nctl i = {ictl} / (1 + exp((v(nctl) - v(vdd) - 0.3) / 0.025))
rctl nctl 0 1g
cctl nctl 0 1p
vmctl nctl ictl 0

* pd low, trim pins follow the supply
* the parentheses matter, because the braces are pasted into the expression as they stand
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

* receiver's nmos diode and its copy, the copy on the same ramp
vmout out nout 0
xmload nout nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcopy ncopy nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
vmcopy vdd ncopy 0
cout nout 0 0.5p

xdut vdd 0 iref ictl out pd trim0 trim1 trim2 trim3 trim4 trim5 gainlaw

* reference at a steady supply, then a ramp of 10 us from the operating point at 0 V, the same ramp
* from every node at 0 V, and a ramp of 100 us
.control
set num_threads=1
set filetype=ascii
alterparam flat = 1
reset
tran 10n 5u 0 20n
let iout = i(vmout)
write startup_ref.raw iout
alterparam flat = 0
reset
tran 10n 35u 0 20n
let iout = i(vmout)
let rampend = time * 0 + 10u
let viref = v(iref)
let victl = v(ictl)
write startup_ramp.raw iout rampend viref victl
reset
tran 10n 35u 0 20n uic
let iout = i(vmout)
let rampend = time * 0 + 10u
let viref = v(iref)
let victl = v(ictl)
write startup_zero.raw iout rampend viref victl
alterparam tramp = 100u
reset
tran 20n 125u 0 40n
let iout = i(vmout)
let rampend = time * 0 + 100u
let viref = v(iref)
let victl = v(ictl)
write startup_slow.raw iout rampend viref victl
.endc
.end
