* trim dac, 12 na steps around mid-code
.subckt trimdac vdd vss trim0 trim1 trim2 trim3 trim4 trim5 out pd pdb pb pc nb nc

* the lsb is gm * 5.4 mv. the pair copies sqo's loop device at its current density, and the
* high-resistance poly string rises about 0.45e-3/k, so the step moves x1.22 at -40 c and x0.82
* at 125 c, close to sqo's offset at x = 4.4

* string current, a cascoded copy of 0.32 of the pb unit, 0.86 ua at tt. it sets the lsb at
* 12 na, so that four sigma of sqo's 87 na offset (348 na) fits in the 32-code half range. the
* current rather than the unit's length sets the step, because longer units would slow the
* string's release on the same current
xps ps pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=8 ad=0.928 as=0.928 pd=6.98 ps=6.98
xpsc t63 pc ps vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38

* foot current, three fifths of the pb unit straight into tap 0
xpf pf pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpfc t0 pc pf vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* 63 unit resistors, tap 0 at the bottom
xr0 t1 t0 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr1 t2 t1 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr2 t3 t2 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr3 t4 t3 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr4 t5 t4 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr5 t6 t5 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr6 t7 t6 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr7 t8 t7 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr8 t9 t8 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr9 t10 t9 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr10 t11 t10 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr11 t12 t11 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr12 t13 t12 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr13 t14 t13 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr14 t15 t14 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr15 t16 t15 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr16 t17 t16 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr17 t18 t17 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr18 t19 t18 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr19 t20 t19 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr20 t21 t20 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr21 t22 t21 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr22 t23 t22 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr23 t24 t23 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr24 t25 t24 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr25 t26 t25 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr26 t27 t26 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr27 t28 t27 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr28 t29 t28 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr29 t30 t29 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr30 t31 t30 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr31 t32 t31 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr32 t33 t32 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr33 t34 t33 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr34 t35 t34 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr35 t36 t35 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr36 t37 t36 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr37 t38 t37 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr38 t39 t38 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr39 t40 t39 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr40 t41 t40 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr41 t42 t41 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr42 t43 t42 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr43 t44 t43 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr44 t45 t44 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr45 t46 t45 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr46 t47 t46 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr47 t48 t47 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr48 t49 t48 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr49 t50 t49 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr50 t51 t50 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr51 t52 t51 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr52 t53 t52 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr53 t54 t53 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr54 t55 t54 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr55 t56 t55 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr56 t57 t56 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr57 t58 t57 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr58 t59 t58 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr59 t60 t59 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr60 t61 t60 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr61 t62 t61 vss sky130_fd_pr__res_high_po w=0.35 l=5.33
xr62 t63 t62 vss sky130_fd_pr__res_high_po w=0.35 l=5.33

* string foot, a long diode on 2.4 ua that lifts the pair's common source clear of the tail's
* saturation voltage, which otherwise moves the step with temperature
xnd t0 t0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* gm pair, a in the tree's output and b at tap 32, tail 1.02 ua from nb
xma da ga cs vss sky130_fd_pr__nfet_g5v0d10v5 w=1.34 l=20 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xmb out t32 cs vss sky130_fd_pr__nfet_g5v0d10v5 w=1.34 l=20 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xtail cs nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78

* cascoded pmos mirror returns a's current into out, so out carries gm * (v(ga) - v(t32))
xpl pl da vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplc da pc pl vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo po da vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpoc out pc po vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit inverters
xip0 tb0 trim0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 tb0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1 tb1 trim1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 tb1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2 tb2 trim2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 tb2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip3 tb3 trim3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 tb3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip4 tb4 trim4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 tb4 trim4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip5 tb5 trim5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin5 tb5 trim5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap tree, one level a bit. the pass devices carry no dc current, so their resistance
* does not enter the step
* bit 0
xs0_0 m0_0 trim0 t0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_1 m0_0 tb0 t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_2 m0_1 trim0 t2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_3 m0_1 tb0 t3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_4 m0_2 trim0 t4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_5 m0_2 tb0 t5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_6 m0_3 trim0 t6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_7 m0_3 tb0 t7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_8 m0_4 trim0 t8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_9 m0_4 tb0 t9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_10 m0_5 trim0 t10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_11 m0_5 tb0 t11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_12 m0_6 trim0 t12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_13 m0_6 tb0 t13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_14 m0_7 trim0 t14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_15 m0_7 tb0 t15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_16 m0_8 trim0 t16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_17 m0_8 tb0 t17 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_18 m0_9 trim0 t18 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_19 m0_9 tb0 t19 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_20 m0_10 trim0 t20 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_21 m0_10 tb0 t21 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_22 m0_11 trim0 t22 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_23 m0_11 tb0 t23 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_24 m0_12 trim0 t24 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_25 m0_12 tb0 t25 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_26 m0_13 trim0 t26 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_27 m0_13 tb0 t27 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_28 m0_14 trim0 t28 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_29 m0_14 tb0 t29 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_30 m0_15 trim0 t30 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_31 m0_15 tb0 t31 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_32 m0_16 trim0 t32 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_33 m0_16 tb0 t33 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_34 m0_17 trim0 t34 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_35 m0_17 tb0 t35 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_36 m0_18 trim0 t36 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_37 m0_18 tb0 t37 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_38 m0_19 trim0 t38 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_39 m0_19 tb0 t39 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_40 m0_20 trim0 t40 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_41 m0_20 tb0 t41 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_42 m0_21 trim0 t42 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_43 m0_21 tb0 t43 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_44 m0_22 trim0 t44 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_45 m0_22 tb0 t45 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_46 m0_23 trim0 t46 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_47 m0_23 tb0 t47 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_48 m0_24 trim0 t48 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_49 m0_24 tb0 t49 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_50 m0_25 trim0 t50 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_51 m0_25 tb0 t51 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_52 m0_26 trim0 t52 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_53 m0_26 tb0 t53 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_54 m0_27 trim0 t54 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_55 m0_27 tb0 t55 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_56 m0_28 trim0 t56 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_57 m0_28 tb0 t57 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_58 m0_29 trim0 t58 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_59 m0_29 tb0 t59 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_60 m0_30 trim0 t60 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_61 m0_30 tb0 t61 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_62 m0_31 trim0 t62 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0_63 m0_31 tb0 t63 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1
xs1_0 m1_0 trim1 m0_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_1 m1_0 tb1 m0_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_2 m1_1 trim1 m0_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_3 m1_1 tb1 m0_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_4 m1_2 trim1 m0_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_5 m1_2 tb1 m0_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_6 m1_3 trim1 m0_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_7 m1_3 tb1 m0_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_8 m1_4 trim1 m0_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_9 m1_4 tb1 m0_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_10 m1_5 trim1 m0_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_11 m1_5 tb1 m0_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_12 m1_6 trim1 m0_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_13 m1_6 tb1 m0_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_14 m1_7 trim1 m0_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_15 m1_7 tb1 m0_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_16 m1_8 trim1 m0_16 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_17 m1_8 tb1 m0_17 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_18 m1_9 trim1 m0_18 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_19 m1_9 tb1 m0_19 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_20 m1_10 trim1 m0_20 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_21 m1_10 tb1 m0_21 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_22 m1_11 trim1 m0_22 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_23 m1_11 tb1 m0_23 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_24 m1_12 trim1 m0_24 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_25 m1_12 tb1 m0_25 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_26 m1_13 trim1 m0_26 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_27 m1_13 tb1 m0_27 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_28 m1_14 trim1 m0_28 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_29 m1_14 tb1 m0_29 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_30 m1_15 trim1 m0_30 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_31 m1_15 tb1 m0_31 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2
xs2_0 m2_0 trim2 m1_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_1 m2_0 tb2 m1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_2 m2_1 trim2 m1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_3 m2_1 tb2 m1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_4 m2_2 trim2 m1_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_5 m2_2 tb2 m1_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_6 m2_3 trim2 m1_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_7 m2_3 tb2 m1_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_8 m2_4 trim2 m1_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_9 m2_4 tb2 m1_9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_10 m2_5 trim2 m1_10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_11 m2_5 tb2 m1_11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_12 m2_6 trim2 m1_12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_13 m2_6 tb2 m1_13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_14 m2_7 trim2 m1_14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_15 m2_7 tb2 m1_15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3
xs3_0 m3_0 trim3 m2_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_1 m3_0 tb3 m2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_2 m3_1 trim3 m2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_3 m3_1 tb3 m2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_4 m3_2 trim3 m2_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_5 m3_2 tb3 m2_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_6 m3_3 trim3 m2_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_7 m3_3 tb3 m2_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4
xs4_0 m4_0 trim4 m3_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_1 m4_0 tb4 m3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_2 m4_1 trim4 m3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4_3 m4_1 tb4 m3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 5
xs5_0 ga trim5 m4_0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5_1 ga tb5 m4_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamp
xkda da pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, local nets
cw_da da vss 10f
cw_cs cs vss 10f
cw_ga ga vss 10f
cw_t63 t63 vss 10f
.ends
