summer testbench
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
