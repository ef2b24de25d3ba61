* power-down buffers and hold timer
.subckt wake vdd vss pdin pd pdb pdr pdrb hold holdb pre pb pc nsense nc ictl

* pd and pdb drivers
* pd reaches the blocks about 0.5 us after the pin, through a slow rising edge on pdx, so that the
* dump has taken OUT's current before any clamp moves. a clamp edge under load kicked OUT up.
* pdh trips early on the same edge and starts hold, pdy trips late and starts pd.
xmi1n pdn pdin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1p pdn pdin vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn pdx pdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp pdx pdn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd pdx vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xmi5n pdy pdx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi5p pdy pdx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi6n pdh pdx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi6p pdh pdx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the bias block's own pd and pdb follow the pin alone, because the loss sense watches the bias
xmi2n pdr pdy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2p pdr pdy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi3n pdp pdy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3p pdp pdy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi4n pdrb pdp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4p pdrb pdp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* every other block is also powered down while the bias is lost, so that the chain rests clamped
* and comes up from below when the reference returns, as after a release of the pin. left half on,
* it overshot by 15 dB as the returning bias swung pc and nc.
xmi7n pd pdy pdq vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi8n pdq senseb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi7p pd pdy vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi8p pd senseb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi9n pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi9p pdb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timer ramp, about a quarter of a unit into the capacitor
* 30 x 30 um holds OUT until the chain has settled after a release into a bias that is already up,
* as after a loss of the reference. 18 x 18 um let OUT overshoot by 38 dB, 24 x 24 um by 3.4 dB.
* a third more current shortened the hold enough for x = 4.4 at ss_cold but let OUT go early at
* ff_hot (9.9 dB).
xmtc1 tc1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.63 l=8 ad=0.7627 as=0.7627 pd=5.84 ps=5.84
xmtc2 ramp pc tc1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct ramp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmtd ramp pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* once hold falls the ramp is pulled to vdd, which latches the trip
xmtl1 tl1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtl3 tl3 lost tl1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtl2 ramp hold tl3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias loss, a cascoded sink of three units against a pull-up of about one and a half units at tt.
* the pull-up is a stack gated from vss, so its current runs from 2.0 uA (ss_hot, 3.0 V) to 5.35 uA
* (ff_cold, 3.6 V), and the sense trips when nsense's units fall to about 27 to 70 % of their value.
* a pull-up ten times weaker left the sense node below its threshold through a 1 us drop at ss_hot,
* and one of half the present width tripped only at the end of that drop, after OUT had risen to
* 10 to 13 uA from 4.3 uA.
* a lost bias discharges the ramp, so the hold starts again when the reference returns.
* the cascode keeps the sense off until nc is up too, because the scaler's control cascode needs it.
xmbs bsn nsense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmbsc sense nc bsn vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmbu1 sense vss bu1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbu2 bu1 vss bu2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbu3 bu2 vss bu3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbu4 bu3 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbi1n senseb sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbi1p senseb sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbi2n lost senseb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbi2p lost senseb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb ramp lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* with no bias the scaler's cascode is off, so ICTL is clamped to vss to keep the pin inside the rails
xmcl ictl lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge phase, high from the release until the ramp passes one nmos gate-source voltage, about
* half of the hold. the hold's sense below stacks two such voltages on the same ramp, so pre takes
* a fixed share of the hold at every corner and supply. the interstage gates are pulled down
* meanwhile, because the chain's own small currents slewed them from their power-down clamps past the
* hold, and each pull-down stops itself at its gate's level.
* the pull-up is a tenth of a unit from pb, and held high in power-down, while pb is off
xmp0p prx pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1p prx pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1n prx ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2n prb prx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2p prb prx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3n pre prb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3p pre prb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold sense, two nmos gate-source voltages on the ramp against the same tenth of a unit: a follower
* takes one off the ramp, and the sense device sits on vss so that sx falls to vss. with the sense
* device on a diode in place of the follower, sx stopped a threshold above vss and the next inverter
* drew 21 ua. an inverter whose threshold followed vdd made the hold 1.1 us longer at 3.6 v than at 3.0 v.
* the follower's source is clamped in power-down, while its sink is off
xmsf vdd ramp rs vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmss rs nsense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsk rs pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0p sx pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1p sx pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1n sx rs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2n ready sx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2p ready sx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* holdb falls first, about 0.2 us after the pin, and starts the dump smoothly. hold follows on
* a slow edge once pdh trips, and pd last. any faster start drew the output cascodes' channel
* charge into OUT and kicked it up.
xms3n hold ready hn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4n hn pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3p hold ready vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4p hold pdh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms5n hf ready hfn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6n hfn pdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms5p hf ready vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms6p hf pdn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms7n hfb hf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms7p hfb hf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms8n hfs hfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms8p hfs hfb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 9 x 9 um, so that a 0.1 us pulse on the pin never starts the dump. with 6 x 6 um it did at ff_cold,
* and OUT came back 24 % high.
xcs hfs vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* holdb's gate rises over about 0.2 us, so that the channel charge of its devices moves while they
* conduct. a fast gate gave holdb a first step, which reached OUT through pcasdump.
xms9n holdb hfs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms9p holdb hfs vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xch holdb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* boost enable, high from the pin's release until the precharge phase ends. it stays low on
* entry, because the boost's sink switches coupled the bias down by 0.1 V and kicked OUT before the
* dump had taken it.
* cut as the ramp tripped, the boost left pb 1 mV off the master's level at the end of the hold,
* since the master's units differ from the boost's, and x = 9 took 10.1 us at ss_hot, 3.6 V. cut
* with pre, pb has 2 us to settle.
xmen1 en1 pdin vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmen2 boost prb en1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmen3 boost pdin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen4 boost prb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pb slew boost, sixteen more unit branches on nsense, which is up before nb
* each column joins pb through its own switch and has its sink cut, so it draws nothing afterwards
xbn1 bs1 nsense bg1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xbnc1 bx1 nc bs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xbpc1 bx1 pc bp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xbp1 bp1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xbg1 bg1 boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbs1 bx1 boost pb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2 bs2 nsense bg2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xbnc2 bx2 nc bs2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xbpc2 bx2 pc bp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xbp2 bp2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xbg2 bg2 boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbs2 bx2 boost pb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn3 bs3 nsense bg3 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xbnc3 bx3 nc bs3 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xbpc3 bx3 pc bp3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xbp3 bp3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xbg3 bg3 boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbs3 bx3 boost pb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn4 bs4 nsense bg4 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xbnc4 bx4 nc bs4 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xbpc4 bx4 pc bp4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xbp4 bp4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xbg4 bg4 boost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbs4 bx4 boost pb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, local nets; lost runs to the clamp on the ictl pin
cw_pdn pdn vss 10f
cw_pdx pdx vss 10f
cw_pdy pdy vss 15f
cw_pdh pdh vss 10f
cw_ramp ramp vss 15f
cw_sx sx vss 10f
cw_prx prx vss 10f
cw_rs rs vss 5f
cw_ready ready vss 15f
cw_hf hf vss 10f
cw_hfs hfs vss 10f
cw_sense sense vss 10f
cw_lost lost vss 40f
cw_senseb senseb vss 10f
cw_pdr pdr vss 30f
cw_pdrb pdrb vss 30f
cw_boost boost vss 30f
cw_bx1 bx1 vss 10f
cw_bx2 bx2 vss 10f
cw_bx3 bx3 vss 10f
cw_bx4 bx4 vss 10f
.ends
