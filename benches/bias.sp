bias units and power-down leakage
vdd vdd 0 {vdd}

iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p
ictl 0 ictl 90u
rctl ictl 0 1g
cctl ictl 0 1p

vpdin pdsrc 0 pwl(0 0 1u 0 1.01u {vdd})
rpdin pdsrc pdin 1k

* each block on its own supply ammeter
vsb vdd vddb 0
vsw vdd vddw 0
vss vdd vdds 0
xbias vddb 0 iref pdr pdrb pb pc nb nc kd nsense bias
xwake vddw 0 pdin pd pdb pdr pdrb hold holdb pre pb pc nsense nc ictl wake
xscaler vdds 0 ictl pd pdb pb nb nc ja j2 j1 scaler
vja ja 0 1.6
vj2 j2 0 1.6
vj1 j1 0 1.6
vkd kd 0 1.75

* loads of the other blocks
cpb pb 0 2p
cpc pc 0 2p
cnb nb 0 2p
cnc nc 0 2p

* unit sources, the cells' pmos unit into 1.5 V and vdd - 1.1 V, nmos into 1.5 V and 0.7 V
xup1 up1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xup2 up pc up1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vup up 0 1.5
xuq1 uq1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xuq2 uq pc uq1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vuq uq 0 {vdd-1.1}
xun1 un1 nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xun2 un nc un1 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vun un 0 1.5
xuo1 uo1 nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuo2 uo nc uo1 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vuo uo 0 0.7

.control
set num_threads=1
op
let unit_p_ua = i(vup)*1e6
let unit_p_hi_ua = i(vuq)*1e6
let unit_n_ua = -i(vun)*1e6
let unit_n_lo_ua = -i(vuo)*1e6
let kd_na = i(vkd)*1e9
let idd_bias_ua = i(vsb)*1e6
let idd_scaler_ua = i(vss)*1e6
print unit_p_ua unit_p_hi_ua unit_n_ua unit_n_lo_ua kd_na idd_bias_ua idd_scaler_ua

tran 10n 20u
meas tran leak_bias avg i(vsb) from=10u to=19u
meas tran leak_wake avg i(vsw) from=10u to=19u
meas tran leak_scaler avg i(vss) from=10u to=19u
let pd_leak_na = (leak_bias + leak_wake + leak_scaler)*1e9
let pd_leak_bias_na = leak_bias*1e9
print pd_leak_na pd_leak_bias_na
.endc
.end
