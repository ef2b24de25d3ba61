umbra-gainlaw drawn core, square law of each squarer over its inputs from x = 4.4 to 9
vdd vdd 0 {vdd}

* digital pins
vpd npd 0 dc 0
rpd npd pd 1k
vpdb npdb 0 dc {vdd}
rpdb npdb pdb 1k
vpre pre 0 dc 0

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

* inputs as the scaler and summer make them, x = v(x)
* the first ramp drives the core from its inputs. the second holds ja at zero and drives SQb's input
* node with the ideal x8 copy of SQa's square, so that SQb's law is seen alone and SQa's follows from the
* ratio of the two runs.
* ka and k2 are the scaler's ratios; SQb's input is ja^2 / jb2 (four copies of SQa's ja^2 / (8 IB), IB = 10.2 uA)
.param ka=0.31592 k2=0.15381 iu=0.2u jb2=20.4u
vx x 0 pwl(0 4.4 0.2m 4.4 20.2m 9.0 20.21m 4.4 20.4m 4.4 40.4m 9.0)
vsel sel 0 pwl(0 0 20.2m 0 20.21m 1)
bja 0 ja i={ka}*10u*v(x)*(1-v(sel))
rja ja 0 1g
bjb 0 xdut.jb i=v(sel)*pwr({ka}*10u*v(x),2)/{jb2}
bj2 0 j2 i={k2}*10u*v(x)
rj2 j2 0 1g
bjo 0 jo i=2*{iu}*(pwr(0.348*v(x),4) - pwr(0.602*v(x),2) + 2.306*v(x) + 0.1118)
rjo jo 0 1g

* outputs into pmos diodes like the summer's and the output stage's inputs
vmb db ob 0
xlb db db vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
vm2 d2 o2 0
xl2 d2 d2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
vmo do oo 0
xlo do do vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

xdut vdd 0 ja j2 jo ob o2 oo pd pdb pre pb pc nb core

.control
set num_threads=1
save v(x) i(vmb) i(vm2) i(vmo)
tran 4u 40.4m 0 20u
linearize
let x = v(x)
let ib = i(vmb)
let i2 = i(vm2)
let io = i(vmo)

* first ramp from index 50 (0.2 ms), second from 5100 (20.4 ms), 5001 points each
let xa = x[50,5050]
let ratio = xa / xa[5000]
let quad = ratio * ratio
let oba = ib[50,5050]
let obb = ib[5100,10100]
let o2a = i2[50,5050]
let ooa = io[50,5050]

* each law drawn through its output at x = 9
let sqb_err_pct = vecmax(abs(obb - obb[5000] * quad * quad)) / obb[5000] * 100
let ua = quad * sqrt(oba / obb)
let sqa_err_pct = vecmax(abs(ua - ua[5000] * quad)) / ua[5000] * 100
let sq2_err_pct = vecmax(abs(o2a - o2a[5000] * quad)) / o2a[5000] * 100
let quartic = 0.348 * xa * 0.348 * xa
let jo = quartic * quartic - 0.602 * xa * 0.602 * xa + 2.306 * xa + 0.1118
let jorel = jo / jo[5000]
let sqo_err_pct = vecmax(abs(ooa - ooa[5000] * jorel * jorel)) / ooa[5000] * 100
let law_err_pct = vecmax(vector(0) + sqa_err_pct)
if sqb_err_pct > law_err_pct
  let law_err_pct = sqb_err_pct
end
if sq2_err_pct > law_err_pct
  let law_err_pct = sq2_err_pct
end
if sqo_err_pct > law_err_pct
  let law_err_pct = sqo_err_pct
end
print sqa_err_pct sqb_err_pct sq2_err_pct sqo_err_pct
print law_err_pct
.endc
.end
