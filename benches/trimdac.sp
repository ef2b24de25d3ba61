trimdac testbench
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

* power-down pins held low
vpd npd 0 pwl(0 0)
rpd npd pd 1k
vpdb npdb 0 pwl(0 {vdd})
rpdb npdb pdb 1k

* static trim pins through 1 k ohm
vt0 nt0 0 dc 0
vt1 nt1 0 dc 0
vt2 nt2 0 dc 0
vt3 nt3 0 dc 0
vt4 nt4 0 dc 0
vt5 nt5 0 dc 0
rt0 nt0 trim0 1k
rt1 nt1 trim1 1k
rt2 nt2 trim2 1k
rt3 nt3 trim3 1k
rt4 nt4 trim4 1k
rt5 nt5 trim5 1k

* output held where the output stage's diode holds it at x = 4.4
vout out 0 dc {vdd-1.0}

.csparam vsup={vdd}

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 out pd pdb pb pc nb nc trimdac

* release copies on the bias and wake blocks, codes 0 and 63, pd falling at 2 us with a 10 ns edge
iref_src 0 nref dc 10u
rref nref 0 1g
cref nref 0 1p
vmref nref iref 0
vrel nrel 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rrel nrel rpdin 1k
xwake vdd 0 rpdin rpd rpdb rpdr rpdrb rhold rholdb rpre rpb rpc rnsense rnc rictl wake
rictl rictl 0 1g
cictl rictl 0 1p
xbias vdd 0 iref rpdr rpdrb rpb rpc rnb rnc rkd rnsense bias
vkd rkd 0 dc 1.0
cw_rpb rpb 0 50f
cw_rpc rpc 0 50f
cw_rnb rnb 0 50f
cw_rnc rnc 0 50f
rlow nlow 0 1k
rhigh vdd nhigh 1k
xlow vdd 0 nlow nlow nlow nlow nlow nlow rout0 rpd rpdb rpb rpc rnb rnc trimdac
xhigh vdd 0 nhigh nhigh nhigh nhigh nhigh nhigh rout63 rpd rpdb rpb rpc rnb rnc trimdac
vout0 rout0 0 dc {vdd-1.0}
vout63 rout63 0 dc {vdd-1.0}

.control
set num_threads=1

* made before the first analysis so that they outlive each operating-point plot
let inet = vector(64)
let ends = vector(6)
let code = 0
let step = 0
let lsb = 0
let step_max = 0
let step_min = 1
let pass = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let half = vsup/2

* every code at the corner's own temperature
while code < 64
  let b0 = vsup*(floor(code/1) - 2*floor(code/2))
  let b1 = vsup*(floor(code/2) - 2*floor(code/4))
  let b2 = vsup*(floor(code/4) - 2*floor(code/8))
  let b3 = vsup*(floor(code/8) - 2*floor(code/16))
  let b4 = vsup*(floor(code/16) - 2*floor(code/32))
  let b5 = vsup*(floor(code/32) - 2*floor(code/64))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  op
  let inet[code] = i(vout)
  let code = code + 1
end
let lsb = (inet[63] - inet[0])/63
let code = 1
while code < 64
  let step = (inet[code] - inet[code-1])/lsb
  let step_max = max(step_max, step)
  let step_min = min(step_min, step)
  let code = code + 1
end

* release from power-down at the corner's temperature. each copy must be within half an
* lsb of its final current before hold falls, because the output follows from then on.
* final is taken late, after the bump on pb when the wake block cuts its boost columns
tran 10n 24u 0 20n
meas tran final_low avg i(vout0) from=20u to=24u
meas tran final_high avg i(vout63) from=20u to=24u
meas tran hold_fall when v(rhold)=$&half fall=1
let band = lsb/2
let late_low = time * (abs(i(vout0) - final_low) gt band) * (time lt hold_fall)
let late_high = time * (abs(i(vout63) - final_high) gt band) * (time lt hold_fall)
let settle_low_us = 1e6*(vecmax(late_low) - 2u)
let settle_high_us = 1e6*(vecmax(late_high) - 2u)
let hold_us = 1e6*(hold_fall - 2u)
let release_low_na = 1e9*final_low
let release_high_na = 1e9*final_high
print settle_low_us settle_high_us hold_us release_low_na release_high_na

* codes 0 and 63 at 27, -40 and 125 C for the lsb's temperature ratios
foreach temp_now 27 -40 125
  option temp=$temp_now
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = 0
  alter vt5 dc = 0
  op
  let ends[pass] = i(vout)
  alter vt0 dc = $&vsup
  alter vt1 dc = $&vsup
  alter vt2 dc = $&vsup
  alter vt3 dc = $&vsup
  alter vt4 dc = $&vsup
  alter vt5 dc = $&vsup
  op
  let ends[pass+1] = i(vout)
  let pass = pass + 2
end

let lsb_na = 1e9*lsb
let step_max_lsb = step_max
let step_min_lsb = step_min
let range_lo_na = 1e9*inet[0]
let range_hi_na = 1e9*inet[63]
let mid_na = 1e9*inet[32]
let lsb_cold_ratio = (ends[3] - ends[2])/(ends[1] - ends[0])
let lsb_hot_ratio = (ends[5] - ends[4])/(ends[1] - ends[0])
print lsb_na step_max_lsb step_min_lsb range_lo_na range_hi_na mid_na lsb_cold_ratio lsb_hot_ratio
.endc
.end
