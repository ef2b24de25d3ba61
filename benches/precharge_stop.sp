summer precharge stops against the x = 4.4 levels of ob and o2
vdd vdd 0 {vdd}

* bias stand-in, cascoded unit diodes fed 2.55 uA
.include $ROOT/benches/bias_standin.inc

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
