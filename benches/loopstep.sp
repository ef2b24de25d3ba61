squarer loops released from power-down
vdd vdd 0 {vdd}

* power-down released at 2 us with the bias already on, so every loop starts from its clamped rails
vpd pdi 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
rpd pdi pd 1k
vpdb pdbi 0 pwl(0 0 2u 0 2.01u {vdd})
rpdb pdbi pdb 1k

* bias stand-in, ten units at the unit's current density so that the pb net (about 36,000 um^2 of gate in
* the cells) recovers from the release kick in well under a microsecond, as the bias block's drivers do
ipb pb 0 25.5u
xpb pbm pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=8 nf=10 ad=29 as=29 pd=200.58 ps=200.58
xpbc pb pc pbm vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=10 ad=29 as=29 pd=200.58 ps=200.58
ipc pc 0 25.5u
xpc pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=35 l=18 nf=10 ad=10.15 as=10.15 pd=70.58 ps=70.58
inb vdd nb 25.5u
xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
inc vdd nc 25.5u
xnc nc nc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* the core's four cells at j = 2 ib, each output into a pmos diode
ija 0 ina 20.4u
rja ina 0 1g
cja ina 0 0.3p
xsqa vdd 0 ina outa pd pdb pb pc nb squarer_own n=4 ws=25.357
vixa dla outa 0
xlda dla dla vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

ijb 0 inb 30.6u
rjb inb 0 1g
cjb inb 0 0.3p
xsqb vdd 0 inb outb pd pdb pb pc nb squarer_own n=6 ws=25.357
vixb dlb outb 0
xldb dlb dlb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=8 ad=17.4 as=17.4 pd=120.58 ps=120.58

ij2 0 in2 10.2u
rj2 in2 0 1g
cj2 in2 0 0.3p
xsq2 vdd 0 in2 out2 pd pdb pb pc nb squarer_own n=2 ws=25.357
vix2 dl2 out2 0
xld2 dl2 dl2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

ijo 0 ino 25.5u
rjo ino 0 1g
cjo ino 0 0.3p
xsqo vdd 0 ino outo pd pdb pb pc nb squarer n=5
vixo dlo outo 0
xldo dlo dlo vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.58 ps=100.58

* settling into 1 % of the final output, the overshoot, and the peak-to-peak ripple left
* after 10 us, which stays large if a loop oscillates
.control
set num_threads=1
save i(vixa) i(vix2) i(vixb) i(vixo)
tran 5n 30u 0 10n
let worst_overshoot = 0
let worst_settle = 0
let worst_ripple = 0
foreach cell a b 2 o
  let ix = i(vix{$cell})
  meas tran final avg ix from=26u to=30u
  meas tran peak max ix from=2u to=30u
  meas tran high max ix from=12u to=30u
  meas tran low min ix from=12u to=30u
  let band = abs(ix - final) - 0.01 * abs(final)
  meas tran last when band=0 fall=last
  let overshoot = 100 * (peak - final) / final
  let settle = (last - 2u) * 1e6
  let ripple = 100 * (high - low) / final
  let worst_overshoot = max(worst_overshoot, overshoot)
  let worst_settle = max(worst_settle, settle)
  let worst_ripple = max(worst_ripple, ripple)
  echo "sq{$cell}: overshoot $&overshoot % settle $&settle us ripple $&ripple %"
end
let overshoot_pct = worst_overshoot
let settle_us = worst_settle
let ripple_pct = worst_ripple
print overshoot_pct settle_us ripple_pct
.endc
.end
