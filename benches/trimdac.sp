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

* output diode node held 0.9 v below vdd
vout out 0 dc {vdd-0.9}

* supply value for the control block
.csparam vsup={vdd}

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 out pd pdb pb pc nb nc trimdac

.control
set num_threads=1
let inet = vector(64)
let code = 0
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
let worst = 0
let code = 1
while code < 64
  let step = (inet[code] - inet[code-1])/lsb - 1
  let worst = max(worst, abs(step))
  let code = code + 1
end
let lsb_na = 1e9*lsb
let dnl_lsb = worst
let range_lo_na = 1e9*inet[0]
let range_hi_na = 1e9*inet[63]
let mid_na = 1e9*inet[32]
print lsb_na dnl_lsb range_lo_na range_hi_na mid_na
.endc
.end
