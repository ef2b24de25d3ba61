wake timing
vdd vdd 0 {vdd}

iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p

vpdin pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpdin pdsrc pdin 1k

xwake vdd 0 pdin pd pdb pdr pdrb hold holdb pre pb pc nsense nc ictl wake
cpre pre 0 0.2p
xbias vdd 0 iref pdr pdrb pb pc nb nc kd nsense bias

* loads of the other blocks
cpd pd 0 0.5p
cpdb pdb 0 0.5p
chold hold 0 0.2p
choldb holdb 0 0.2p
cpb pb 0 12p
cpc pc 0 2p
cnb nb 0 2p
cnc nc 0 2p
vkd kd 0 1.75

* the scaler's control diode as a fixed pin voltage
victl ictl 0 1.8

.control
set num_threads=1
tran 5n 16u
meas tran tpd when v(pd)={vdd/2} fall=1
meas tran tpdr when v(pdr)={vdd/2} fall=1
meas tran thold when v(hold)={vdd/2} fall=1
meas tran tpre when v(pre)={vdd/2} fall=1
meas tran iref_peak_v max v(iref) from=1u to=16u
let hold_delay_us = (thold - 1.005u)*1e6
let pre_delay_us = (tpre - 1.005u)*1e6
let pre_share = (tpre - 1.005u)/(thold - 1.005u)
let pd_delay_ns = (tpd - 1.005u)*1e9
let bias_pd_delay_ns = (tpdr - 1.005u)*1e9
print hold_delay_us pre_delay_us pre_share pd_delay_ns bias_pd_delay_ns
.endc
.end
