summer precharge stops against the x = 4.4 levels of ob and o2
vdd vdd 0 {vdd}

* bias stand-in, cascoded unit diodes fed 2.55 uA, as in the summer bench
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

* power-down pins low; hold low first, at vdd once vhold is set to 0
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}
vhold vdd hold dc {vdd}

* squarer outputs as ideal sinks, jo held where squarer o sits
iob ob 0 dc 0.7u
io2 o2 0 dc 1.1u
vjo jo 0 dc 2.1

xdut vdd 0 ob o2 jo pd pdb hold pb pc nb nc summer

* the x = 4.4 levels with hold low: SQb's 0.7 uA on ob and SQ2's 1.1 uA on o2 (the plan's current table).
* with hold high and a small squarer current each sink and its stop settle where the replica draws the
* reference, which is the level the precharge stops at.
.control
set num_threads=1
op
let ob_level = v(ob)
let o2_level = v(o2)
set obl = "$&ob_level"
set o2l = "$&o2_level"
print ob_level o2_level
alter iob dc = 0.05u
alter io2 dc = 0.05u
alter vhold dc = 0
op
let ob_stop_mv = 1000*(v(ob) - $obl)
let o2_stop_mv = 1000*(v(o2) - $o2l)
print ob_stop_mv o2_stop_mv
.endc
.end
