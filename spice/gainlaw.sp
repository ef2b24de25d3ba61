* umbra-gainlaw top level
.subckt gainlaw vdd vss iref ictl out pd trim0 trim1 trim2 trim3 trim4 trim5

xbias vdd vss iref pdr_i pdrb_i pb pc nb nc jo nsense bias
xwake vdd vss pd pd_i pdb_i pdr_i pdrb_i hold holdb pre pb pc nsense nc ictl wake
xscaler vdd vss ictl pd_i pdb_i pb nb nc ja j2 jo scaler
xcore vdd vss ja j2 jo ob o2 oo pd_i pdb_i pre pb pc nb core
xsummer vdd vss ob o2 jo pd_i pdb_i hold pb pc nb nc summer
xtrim vdd vss trim0 trim1 trim2 trim3 trim4 trim5 oo pd_i pdb_i pb pc nb nc trimdac
xout vdd vss oo out pd_i pdb_i hold holdb pb pc nb nc outstage

* wire loads, nets that cross the macro
cw_pb pb vss 50f
cw_pc pc vss 50f
cw_nb nb vss 50f
cw_nc nc vss 50f
cw_pd pd_i vss 50f
cw_pdb pdb_i vss 50f
cw_hold hold vss 20f
cw_holdb holdb vss 20f
cw_pre pre vss 20f
cw_ja ja vss 20f
cw_j2 j2 vss 20f
cw_jo jo vss 30f
cw_ob ob vss 20f
cw_o2 o2 vss 20f
cw_oo oo vss 30f
cw_out out vss 20f
.ends
