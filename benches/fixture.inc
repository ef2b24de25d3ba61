* receiver-side pins around the macro

vdd vdd 0 {vdd}

* reference current, 1 G ohm and 1 pF at the pin
iref_src 0 nref dc 10u
rref nref 0 1g
cref nref 0 1p
vmref nref iref 0

* control current source and its ammeter, x = i(vmctl)/10u
ictl_src 0 nctl dc {ictl}
rctl nctl 0 1g
cctl nctl 0 1p
vmctl nctl ictl 0

* power-down through 1 k ohm
rpd npd pd 1k

* trim pins, static, through 1 k ohm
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

* gain-stage bias mirror as the load: nmos diode and its copy
* the copy has a supply of its own, so that i(vdd) is the macro's current alone
vmout out nout 0
xmload nout nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcopy ncopy nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
vmcopy vcopy ncopy 0
vcopy vcopy 0 {vdd}
cout nout 0 0.5p

xdut vdd 0 iref ictl out pd trim0 trim1 trim2 trim3 trim4 trim5 gainlaw
