supervisor trip points: supply falling and rising, bias window, supply current, resistor noise
.param supply=1 off=0

* the supply run takes vdd from the corner's level down to 1.6 V and up to 3.6 V, the window run
* takes the reference down to 60 % and back at the corner's supply. the bias block feeds pc.
vdd vdd 0 pwl(0 {vdd} 5u {vdd} 85u {supply ? 1.6 : vdd} 165u {supply ? 3.6 : vdd})
iiref 0 nref pwl(0 10u 5u 10u 85u {supply ? 10u : 6u} 165u 10u)
riref nref 0 1g
cref nref 0 1p
vmref nref iref 0

* the supervisor on its own ammeter
vpd pd 0 {off * vdd}
vpdb pdb 0 {(1 - off) * vdd}
xbias vdd 0 iref pd pdb pb pc nb nc kd nsense bias
vms vdd vdds 0
xsup vdds 0 pc pdb ok supervisor
vkd kd 0 1.75

* the window's resistor alone, for its resistance and its noise against 4kTR at the corner's
* temperature
ires 0 nres dc 1u ac 1
xres nres 0 0 sky130_fd_pr__res_high_po w=0.35 l=1733
btemp ntemp 0 v = temper

* loads of the other blocks
cpb pb 0 12p
cpc pc 0 2p
cnb nb 0 2p
cnc nc 0 2p

.control
set num_threads=1
set filetype=ascii

* kT from the corner's temperature, and the sparse solver, since klu breaks .noise
op
let res_mohm = v(nres) / 1u / 1e6
let kelvin = v(ntemp) + 273.15
print res_mohm
set resistance = $&res_mohm
set kelvin = $&kelvin
option sparse
noise v(nres) ires dec 1 1k 10k
setplot noise1
let res_noise_ratio = onoise_spectrum[0] / sqrt(4 * 1.380649e-23 * $kelvin * $resistance * 1e6)
print res_noise_ratio

save v(vdd) v(xsup.vx) v(xsup.wx) v(ok) v(pc) i(vms)
tran 100n 165u 0 200n
write supervisor_supply.raw v(vdd) v(xsup.vx) v(xsup.wx) v(ok) v(pc)
let half = v(vdd) / 2
meas tran fall find v(vdd) when v(ok)=half fall=1
meas tran rise find v(vdd) when v(ok)=half rise=last
meas tran idd avg i(vms) from=3u to=5u
let vdd_fall_v = fall
let vdd_rise_v = rise
let idd_ua = idd * 1e6
print vdd_fall_v vdd_rise_v idd_ua

alterparam supply = 0
reset
save v(vdd) v(xsup.wx) v(ok) i(vmref)
tran 100n 165u 0 200n
let half = v(vdd) / 2
let iref_pct = i(vmref) * 1e7
meas tran window find iref_pct when v(ok)=half fall=1
meas tran back find iref_pct when v(ok)=half rise=last
let window_pct = window
let window_back_pct = back
print window_pct window_back_pct

* power-down current from a transient, the bias clamped
alterparam off = 1
reset
save i(vms) v(ok)
tran 100n 20u 0 200n
meas tran idd_off avg i(vms) from=15u to=20u
let idd_pd_na = idd_off * 1e9
print idd_pd_na
.endc
.end
