scaler ratios
vdd vdd 0 {vdd}

iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p
ictl 0 isrc 50u
vmeas isrc ictl 0
rctl ictl 0 1g
cctl ictl 0 1p
vpd pd 0 0
vpdb pdb 0 {vdd}

xbias vdd 0 iref pd pdb pb pc nb nc kd nsense bias
xdut vdd 0 ictl pd pdb pb nb nc ja j2 j1 scaler
vkd kd 0 1.75

* loads held near the squarer input level
vja ja 0 {vout}
vj2 j2 0 {vout}
vj1 j1 0 {vout}
.param vout=1.6

.control
set num_threads=1
let worst_a = 0
let worst_2 = 0
let worst_1 = 0
foreach vo 1.3 1.6 2.0
  alter vja dc = $vo
  alter vj2 dc = $vo
  alter vj1 dc = $vo
  dc ictl 20u 90u 1u
  let iin = i(vmeas)
  * drawn ratios: ja four 25 um fingers on thirteen of 24.35 um, j2 two of 24.34, j1 one of 29.2
  let ea = abs(i(vja)/(0.31592*iin) - 1)*100
  let e2 = abs(i(vj2)/(0.15381*iin) - 1)*100
  let e1 = abs(i(vj1)/(0.09408*iin) - 1)*100
  if vecmax(ea) > worst_a
    let worst_a = vecmax(ea)
  end
  if vecmax(e2) > worst_2
    let worst_2 = vecmax(e2)
  end
  if vecmax(e1) > worst_1
    let worst_1 = vecmax(e1)
  end
end
let ratio_err_ja_pct = worst_a
let ratio_err_j2_pct = worst_2
let ratio_err_j1_pct = worst_1
print ratio_err_ja_pct ratio_err_j2_pct ratio_err_j1_pct
dc ictl 90u 90u 1u
let vctl_90u_v = v(ictl)
print vctl_90u_v
.endc
.end
