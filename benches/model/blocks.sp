model blocks: the chain opened at SQo's input, every block on its own ammeters
vdd vdd 0 {vdd}

* reference and control as the fixture drives them
iref_src 0 nref dc 10u
rref nref 0 1g
cref nref 0 1p
vmref nref iref 0
ictl_src 0 nctl pwl(0 42u 0.1m 42u 33.7m 91u)
rctl nctl 0 1g
cctl nctl 0 1p
vmctl nctl ictl 0
vpd npd 0 dc 0
rpd npd pdpin 1k

* trim at mid-code
vtrimlo tlo 0 dc 0
vtrimhi thi 0 dc {vdd}

xbias vdd 0 iref pdr pdrb pb pc nb nc kd nsense bias
xwake vdd 0 pdpin pd pdb pdr pdrb hold holdb pre pb pc nsense nc ictl wake
xscaler vdd 0 ictl pd pdb pb nb nc jas j2s j1 scaler
xcore vdd 0 ja j2 jo obc o2c ooc pd pdb pre pb pc nb core
xsummer vdd 0 ob o2 sum pd pdb 0 pb pc nb nc summer
xtrim vdd 0 tlo tlo tlo tlo tlo thi trimc pd pdb pb pc nb nc trimdac
xout vdd 0 ino out pd pdb hold holdb pb pc nb nc outstage

* interfaces
vmja jas ja 0
vmj2 j2s j2 0
vmob ob obc 0
vmo2 o2 o2c 0
vmoo oo ooc 0
vmtrim oo trimc 0
vmin ino oo 0

* SQo's input from the bench: 2 Iu f(x) at the measured x. the summer, ICTL's j1 and the constant kd
* run into a copy of the jo node's voltage, so that each is measured at the level it meets in the macro.
bjo 0 job i=0.4u*(pwr(0.348*i(vmctl)/10u,4) - pwr(0.602*i(vmctl)/10u,2) + 2.306*i(vmctl)/10u + 0.1118)
vmjo job jo 0
ejo jocopy 0 jo 0 1
vmsum sum jocopy 0
vmj1 j1 jocopy 0
vmkd kd jocopy 0

* gain-stage bias mirror as the load
vmout out nout 0
xmload nout nout 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
cout nout 0 0.5p

.control
set num_threads=1
set filetype=ascii
save v(oo) i(vmctl) i(vmja) i(vmj2) i(vmj1) i(vmkd) i(vmob) i(vmo2) i(vmsum) i(vmjo) i(vmoo) i(vmtrim) i(vmin) i(vmout)
tran 20u 33.7m 0 40u
let voo = v(oo)
let ictl = i(vmctl)
let ja = i(vmja)
let j2 = i(vmj2)
let j1 = i(vmj1)
let kd = i(vmkd)
let ob = i(vmob)
let o2 = i(vmo2)
let sum = i(vmsum)
let jo = i(vmjo)
let oo = i(vmoo)
let trim = i(vmtrim)
let ino = i(vmin)
let iout = i(vmout)
write blocks.raw ictl ja j2 j1 kd ob o2 sum jo oo trim ino iout voo
.endc
.end
