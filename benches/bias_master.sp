bias master common error on the cells' ib unit
vdd vdd 0 {vdd}

iiref 0 iref 10u
riref iref 0 1g
ciref iref 0 1p
ictl 0 ictl 90u
rctl ictl 0 1g
cctl ictl 0 1p
vpdin pdin 0 0

xbias vdd 0 iref pdr pdrb pb pc nb nc kd nsense bias
xwake vdd 0 pdin pd pdb pdr pdrb hold holdb pre pb pc nsense nc ictl wake
xscaler vdd 0 ictl pd pdb pb nb nc ja j2 j1 scaler
vja ja 0 1.6
vj2 j2 0 1.6
vj1 j1 0 1.6
vkd kd 0 1.75

* loads of the other blocks
cpb pb 0 2p
cpc pc 0 2p
cnb nb 0 2p
cnc nc 0 2p

* probe, 128 separate ib units of the cells with their cascodes, so that their own spread
* averages down to a eleventh of a unit's. unit 1 alone, units 2 to 64 and 65 to 128 on their own sources
xprobe1 probe1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec1 pone pc probe1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe2 probe2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec2 pfirst pc probe2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe3 probe3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec3 pfirst pc probe3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe4 probe4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec4 pfirst pc probe4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe5 probe5 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec5 pfirst pc probe5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe6 probe6 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec6 pfirst pc probe6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe7 probe7 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec7 pfirst pc probe7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe8 probe8 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec8 pfirst pc probe8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe9 probe9 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec9 pfirst pc probe9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe10 probe10 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec10 pfirst pc probe10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe11 probe11 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec11 pfirst pc probe11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe12 probe12 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec12 pfirst pc probe12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe13 probe13 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec13 pfirst pc probe13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe14 probe14 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec14 pfirst pc probe14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe15 probe15 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec15 pfirst pc probe15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe16 probe16 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec16 pfirst pc probe16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe17 probe17 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec17 pfirst pc probe17 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe18 probe18 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec18 pfirst pc probe18 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe19 probe19 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec19 pfirst pc probe19 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe20 probe20 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec20 pfirst pc probe20 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe21 probe21 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec21 pfirst pc probe21 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe22 probe22 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec22 pfirst pc probe22 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe23 probe23 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec23 pfirst pc probe23 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe24 probe24 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec24 pfirst pc probe24 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe25 probe25 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec25 pfirst pc probe25 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe26 probe26 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec26 pfirst pc probe26 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe27 probe27 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec27 pfirst pc probe27 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe28 probe28 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec28 pfirst pc probe28 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe29 probe29 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec29 pfirst pc probe29 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe30 probe30 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec30 pfirst pc probe30 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe31 probe31 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec31 pfirst pc probe31 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe32 probe32 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec32 pfirst pc probe32 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe33 probe33 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec33 pfirst pc probe33 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe34 probe34 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec34 pfirst pc probe34 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe35 probe35 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec35 pfirst pc probe35 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe36 probe36 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec36 pfirst pc probe36 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe37 probe37 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec37 pfirst pc probe37 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe38 probe38 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec38 pfirst pc probe38 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe39 probe39 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec39 pfirst pc probe39 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe40 probe40 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec40 pfirst pc probe40 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe41 probe41 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec41 pfirst pc probe41 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe42 probe42 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec42 pfirst pc probe42 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe43 probe43 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec43 pfirst pc probe43 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe44 probe44 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec44 pfirst pc probe44 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe45 probe45 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec45 pfirst pc probe45 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe46 probe46 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec46 pfirst pc probe46 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe47 probe47 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec47 pfirst pc probe47 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe48 probe48 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec48 pfirst pc probe48 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe49 probe49 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec49 pfirst pc probe49 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe50 probe50 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec50 pfirst pc probe50 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe51 probe51 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec51 pfirst pc probe51 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe52 probe52 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec52 pfirst pc probe52 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe53 probe53 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec53 pfirst pc probe53 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe54 probe54 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec54 pfirst pc probe54 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe55 probe55 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec55 pfirst pc probe55 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe56 probe56 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec56 pfirst pc probe56 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe57 probe57 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec57 pfirst pc probe57 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe58 probe58 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec58 pfirst pc probe58 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe59 probe59 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec59 pfirst pc probe59 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe60 probe60 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec60 pfirst pc probe60 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe61 probe61 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec61 pfirst pc probe61 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe62 probe62 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec62 pfirst pc probe62 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe63 probe63 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec63 pfirst pc probe63 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe64 probe64 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec64 pfirst pc probe64 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe65 probe65 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec65 psecond pc probe65 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe66 probe66 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec66 psecond pc probe66 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe67 probe67 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec67 psecond pc probe67 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe68 probe68 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec68 psecond pc probe68 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe69 probe69 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec69 psecond pc probe69 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe70 probe70 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec70 psecond pc probe70 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe71 probe71 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec71 psecond pc probe71 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe72 probe72 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec72 psecond pc probe72 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe73 probe73 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec73 psecond pc probe73 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe74 probe74 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec74 psecond pc probe74 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe75 probe75 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec75 psecond pc probe75 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe76 probe76 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec76 psecond pc probe76 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe77 probe77 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec77 psecond pc probe77 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe78 probe78 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec78 psecond pc probe78 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe79 probe79 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec79 psecond pc probe79 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe80 probe80 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec80 psecond pc probe80 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe81 probe81 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec81 psecond pc probe81 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe82 probe82 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec82 psecond pc probe82 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe83 probe83 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec83 psecond pc probe83 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe84 probe84 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec84 psecond pc probe84 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe85 probe85 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec85 psecond pc probe85 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe86 probe86 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec86 psecond pc probe86 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe87 probe87 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec87 psecond pc probe87 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe88 probe88 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec88 psecond pc probe88 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe89 probe89 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec89 psecond pc probe89 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe90 probe90 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec90 psecond pc probe90 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe91 probe91 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec91 psecond pc probe91 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe92 probe92 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec92 psecond pc probe92 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe93 probe93 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec93 psecond pc probe93 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe94 probe94 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec94 psecond pc probe94 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe95 probe95 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec95 psecond pc probe95 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe96 probe96 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec96 psecond pc probe96 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe97 probe97 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec97 psecond pc probe97 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe98 probe98 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec98 psecond pc probe98 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe99 probe99 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec99 psecond pc probe99 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe100 probe100 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec100 psecond pc probe100 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe101 probe101 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec101 psecond pc probe101 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe102 probe102 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec102 psecond pc probe102 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe103 probe103 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec103 psecond pc probe103 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe104 probe104 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec104 psecond pc probe104 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe105 probe105 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec105 psecond pc probe105 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe106 probe106 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec106 psecond pc probe106 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe107 probe107 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec107 psecond pc probe107 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe108 probe108 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec108 psecond pc probe108 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe109 probe109 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec109 psecond pc probe109 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe110 probe110 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec110 psecond pc probe110 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe111 probe111 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec111 psecond pc probe111 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe112 probe112 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec112 psecond pc probe112 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe113 probe113 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec113 psecond pc probe113 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe114 probe114 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec114 psecond pc probe114 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe115 probe115 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec115 psecond pc probe115 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe116 probe116 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec116 psecond pc probe116 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe117 probe117 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec117 psecond pc probe117 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe118 probe118 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec118 psecond pc probe118 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe119 probe119 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec119 psecond pc probe119 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe120 probe120 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec120 psecond pc probe120 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe121 probe121 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec121 psecond pc probe121 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe122 probe122 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec122 psecond pc probe122 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe123 probe123 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec123 psecond pc probe123 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe124 probe124 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec124 psecond pc probe124 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe125 probe125 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec125 psecond pc probe125 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe126 probe126 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec126 psecond pc probe126 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe127 probe127 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec127 psecond pc probe127 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprobe128 probe128 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xprobec128 psecond pc probe128 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vone pone 0 1.6
vfirst pfirst 0 1.6
vsecond psecond 0 1.6

.control
set num_threads=1
op
let unit = 0.255 * 10u
let ib_common_pct = ((i(vone) + i(vfirst) + i(vsecond)) / 128 / unit - 1) * 100
let ib_unit_pct = (i(vone) / unit - 1) * 100
let ib_halves_pct = ((i(vone) + i(vfirst) - i(vsecond)) / 128 / unit) * 100
print ib_common_pct ib_unit_pct ib_halves_pct
.endc
.end
