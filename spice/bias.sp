* bias generator
.subckt bias vdd vss iref pd pdb pb pc nb nc kd nsense

* reference, cascoded diode on nm
* every cell's ib copies this diode, the pb master and the pb diode, so their mismatch is common to
* all cells. stacks of three 20 um units hold it near 0.13 % of ib (two gave 0.16 %). the stacks
* put about 15,700 um^2 of gate on nm, which the 10 uA could not slew from zero within the wake-up,
* so nm stays up in power-down on the reference current alone.
xmr1a nr nm r1a vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr1b r1a nm r1b vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr1c r1b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr2a nr nm r2a vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr2b r2a nm r2b vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr2c r2b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr3a nr nm r3a vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr3b r3a nm r3b vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr3c r3b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr4a nr nm r4a vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr4b r4a nm r4b vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmr4c r4b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
* cascodes of four times a unit's width, so that nr and the master's drains sit near 0.5 V and the
* stacks stay saturated
xmrc1 iref nc nr vss sky130_fd_pr__nfet_g5v0d10v5 w=15.72 l=2 ad=4.559 as=4.559 pd=32.02 ps=32.02
xmrc2 iref nc nr vss sky130_fd_pr__nfet_g5v0d10v5 w=15.72 l=2 ad=4.559 as=4.559 pd=32.02 ps=32.02
xmrc3 iref nc nr vss sky130_fd_pr__nfet_g5v0d10v5 w=15.72 l=2 ad=4.559 as=4.559 pd=32.02 ps=32.02
xmrc4 iref nc nr vss sky130_fd_pr__nfet_g5v0d10v5 w=15.72 l=2 ad=4.559 as=4.559 pd=32.02 ps=32.02

* nm follows the pin through about 60 k, so that a lost reference drops the pin by 0.6 V at once
* while nm sags slowly
xrp iref nm vss sky130_fd_pr__res_high_po w=0.35 l=57

* nc is clamped in power-down, so the pin feeds the diode past its cascodes until the timer has run
* 1.5 to 2 us after a release, when nc is up
xmrb iref bypass nr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbu bypass pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbw bypass pdb bypass_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbs bypass_tail nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb bypass vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* start-up, the pin spills into nc until the reference cascode conducts, off once settled
xmsu iref iref su vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsuw su pdb nc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pc from an uncascoded sink of three units on nm, switched because nm stays up in power-down
* four copies of the pc and nc branches, so that both settle within 2 us when the reference
* returns while the chain starts up. one copy let the cascodes' gate charge hold pc low for 4 us.
* w/l of 0.22 a unit sets about 0.5 to 0.7 V across every pmos unit
xmpcs1 pcs1 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.9 l=20 ad=4.031 as=4.031 pd=28.38 ps=28.38
xmpcw1 pc pdb pcs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcs2 pcs2 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.9 l=20 ad=4.031 as=4.031 pd=28.38 ps=28.38
xmpcw2 pc pdb pcs2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcs3 pcs3 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.9 l=20 ad=4.031 as=4.031 pd=28.38 ps=28.38
xmpcw3 pc pdb pcs3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcs4 pcs4 nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13.9 l=20 ad=4.031 as=4.031 pd=28.38 ps=28.38
xmpcw4 pc pdb pcs4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpcd1 pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcd2 pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcd3 pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=18 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcd4 pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=18 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nc from a copy of the pc branch, so nc needs no cascode to start
* quarter-width diodes, about 0.4 to 0.55 V across every nmos unit
xmncs1 nc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncs2 nc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncs3 nc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncs4 nc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncd1 nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncd2 nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncd3 nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncd4 nc nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pb master, twelve stacks like the reference's into wide-swing pb diodes of the cells' own ib unit
* and cascode, so that the copy ratio holds at every corner. twelve units of pb diode bring its share
* of the common error to about 0.09 %. the stacks are w=15.35, 0.3 % over 2.55 ua a unit, because the
* old master's copy ratio ran that high and the law was centred on it; without it the typical error
* rose by 0.1 to 0.24 dB (transfer bench, tt)
xmpn1a pn1 nm pn1a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn1b pn1a nm pn1b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn1c pn1b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc1 pb nc pn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc1 pb pc pp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp1 pp1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn2a pn2 nm pn2a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn2b pn2a nm pn2b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn2c pn2b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc2 pb nc pn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc2 pb pc pp2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp2 pp2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn3a pn3 nm pn3a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn3b pn3a nm pn3b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn3c pn3b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc3 pb nc pn3 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc3 pb pc pp3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp3 pp3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn4a pn4 nm pn4a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn4b pn4a nm pn4b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn4c pn4b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc4 pb nc pn4 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc4 pb pc pp4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp4 pp4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn5a pn5 nm pn5a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn5b pn5a nm pn5b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn5c pn5b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc5 pb nc pn5 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc5 pb pc pp5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp5 pp5 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn6a pn6 nm pn6a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn6b pn6a nm pn6b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn6c pn6b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc6 pb nc pn6 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc6 pb pc pp6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp6 pp6 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn7a pn7 nm pn7a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn7b pn7a nm pn7b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn7c pn7b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc7 pb nc pn7 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc7 pb pc pp7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp7 pp7 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn8a pn8 nm pn8a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn8b pn8a nm pn8b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn8c pn8b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc8 pb nc pn8 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc8 pb pc pp8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp8 pp8 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn9a pn9 nm pn9a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn9b pn9a nm pn9b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn9c pn9b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc9 pb nc pn9 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc9 pb pc pp9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp9 pp9 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn10a pn10 nm pn10a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn10b pn10a nm pn10b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn10c pn10b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc10 pb nc pn10 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc10 pb pc pp10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp10 pp10 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn11a pn11 nm pn11a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn11b pn11a nm pn11b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn11c pn11b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc11 pb nc pn11 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc11 pb pc pp11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp11 pp11 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmpn12a pn12 nm pn12a vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn12b pn12a nm pn12b vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpn12c pn12b nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.35 l=20 ad=4.4515 as=4.4515 pd=31.28 ps=31.28
xmpnc12 pb nc pn12 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmppc12 pb pc pp12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpp12 pp12 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38

* nb, a cascoded unit diode fed by four copies of the cells' ib unit
* nb follows nd through a pass switch so both can be clamped apart in power-down
xmnp1 np1 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmnpc1 nd pc np1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnp2 np2 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmnpc2 nd pc np2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnp3 np3 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmnpc3 nd pc np3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnp4 np4 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25.4 l=20 nf=2 ad=7.366 as=7.366 pd=51.38 ps=51.38
xmnpc4 nd pc np4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnd1 nn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndc1 nd nc nn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd2 nn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndc2 nd nc nn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd3 nn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndc3 nd nc nn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd4 nn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndc4 nd nc nn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpass nd pdb nb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nsense, two unit diodes fed from pc for the wake block's loss sense and pb boost
* nb comes up only after pb, and a boost fed from nb left pb 0.3 V high 2.5 us after a release
xmss1 nsense pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.06 l=18 ad=1.177 as=1.177 pd=8.7 ps=8.7
xmss2 nsense pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.06 l=18 ad=1.177 as=1.177 pd=8.7 ps=8.7
xmsd1 nsense nsense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd2 nsense nsense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference dropped, the pin below nm pulls nsense down so that the loss sense trips before ib sags.
* nb and the chain are left alone until the hold starts. a clamp on nb itself kicked OUT up by 13 dB.
xmdw dropped1 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdu1 dropped2 vss dropped1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdu2 dropped3 vss dropped2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdu3 dropped4 vss dropped3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdu4 dropped vss dropped4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdi dropped iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc nsense dropped vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kd, a seventh of a unit in a series stack, then an eighth in pmos
* stack w tuned to 44.7 nA at tt
xmks1 ks1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks2 ks2 nb ks1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks3 ks3 nb ks2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks4 ks4 nb ks3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks5 ks5 nb ks4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks6 ks6 nb ks5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmks7 ks7 nb ks6 vss sky130_fd_pr__nfet_g5v0d10v5 w=4.6 l=8 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmksc pk nc ks7 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkc1 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc2 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc3 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc4 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc5 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc6 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc7 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkc8 pk pc kp vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd1 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd2 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd3 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd4 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd5 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd6 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd7 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmkd8 kp pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmko1 ko pk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmko2 kd pc ko vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down clamps, minimum size
xmcnd nd pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcnb nb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcns nsense pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcnc nc pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcpb pb pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcpc pc pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcpk pk pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, local nets
cw_iref iref vss 20f
cw_nm nm vss 30f
cw_nr nr vss 10f
cw_nd nd vss 20f
cw_nb nb vss 30f
cw_nsense nsense vss 20f
cw_nc nc vss 20f
cw_pb pb vss 30f
cw_pc pc vss 20f
cw_pk pk vss 20f
cw_kp kp vss 15f
cw_ko ko vss 10f
cw_ks7 ks7 vss 10f
.ends
