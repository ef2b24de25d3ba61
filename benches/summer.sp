summer testbench
vdd vdd 0 {vdd}

* bias stand-in, cascoded unit diodes fed 2.55 uA
.include $ROOT/benches/bias_standin.inc

* power-down pins held low
vpd npd 0 pwl(0 0)
rpd npd pd 1k
vpdb npdb 0 pwl(0 {vdd})
rpdb npdb pdb 1k

* squarer outputs as ideal sinks, jo held where squarer o sits
vmob ob nob 0
iob nob 0 dc 0
vmo2 o2 no2 0
io2 no2 0 dc 0
vjo jo 0 dc 2.1

xdut vdd 0 ob o2 jo pd pdb 0 pb pc nb nc summer

.control
set num_threads=1
let err3 = 0
let err25 = 0
let obmin = 10
let o2min = 10
foreach vj 2.1 1.5
  alter vjo dc = $vj
  alter io2 dc = 0
  * t4: three output units on one diode unit, ob up to 12.9 ua at x = 9
  dc iob 0.3u 13u 0.1u
  let r3 = abs(i(vjo)/i(vmob)/3 - 1)
  meas dc e3 max r3
  meas dc vob min v(ob)
  let err3 = max(err3, e3)
  let obmin = min(obmin, vob)
  alter iob dc = 0
  dc io2 1u 4.7u 0.05u
  let r25 = abs(-i(vjo)/i(vmo2)/2.5 - 1)
  meas dc e25 max r25
  meas dc vo2 min v(o2)
  let err25 = max(err25, e25)
  let o2min = min(o2min, vo2)
end
let ratio_err_x3_pct = 100*err3
let ratio_err_x2p5_pct = 100*err25
let ob_min_v = obmin
let o2_min_v = o2min
print ratio_err_x3_pct ratio_err_x2p5_pct ob_min_v o2_min_v
.endc
.end
