umbra-gainlaw matching decomposition, one mismatch sample
.include $ROOT/spice/gainlaw.sp
.param ictl=0 code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0

* the library's mismatch switch, read back to tell a sample from the nominal design
vflag flag 0 {mc_mm_switch}
rflag flag 0 1meg

* ramp on top of ictl_src, x from 4.3 to 9.05 over 4 ms
iramp_src 0 nctl pwl(0 0 0.1m 0 4.1m 47.5u)

* sinks on inner nets that keep every output mirror conducting at zero input
izua xdut.xcore.ua 0 dc 0
izjb xdut.xcore.jb 0 dc 0
izob xdut.ob 0 dc 0
izo2 xdut.o2 0 dc 0
izoo xdut.oo 0 dc 0

* known injections: 10 nA at a cell output or 1 % of a ratio, each enabled by its knob
* the ratio injections follow the nominal currents of ja (0.316 of ictl), sqa (ib 10.2 ua) and sqb (ib 15.3 ua)
vkqa kqa 0 0
vkqb kqb 0 0
vkq2 kq2 0 0
vkqo kqo 0 0
vkja kja 0 0
vkj2 kj2 0 0
vkj1 kj1 0 0
vkxu kxu 0 0
vkxt kxt 0 0
vkx25 kx25 0 0
bqa xdut.xcore.ua 0 i = 10n * v(kqa)
bqb xdut.ob 0 i = 10n * v(kqb)
bq2 xdut.o2 0 i = 10n * v(kq2)
bqo xdut.oo 0 i = 10n * v(kqo)
bja 0 xdut.ja i = 0.01 * v(kja) * 0.31592 * i(vmctl)
bj2 0 xdut.j2 i = 0.01 * v(kj2) * 0.15381 * i(vmctl)
bj1 0 xdut.jo i = 0.01 * v(kj1) * 0.09408 * i(vmctl)
bxu 0 xdut.xcore.jb i = 0.01 * v(kxu) * (0.31592 * i(vmctl))^2 / 20.4u
bxt 0 xdut.jo i = 0.01 * v(kxt) * 3 * ((0.31592 * i(vmctl))^2 / 20.4u)^2 / 122.4u
bx25 xdut.jo 0 i = 0.01 * v(kx25) * 2.5 * (0.15381 * i(vmctl))^2 / 40.8u

* output gain: 1 % more current into the output diode, which sinks about iout / 8.36 at oo
vkxg kxg 0 0
bxg xdut.oo 0 i = 0.01 * v(kxg) * i(vmout) / 8.364

* errors that grow with a cell's input: 10 nA at its output when its input is that of x = 8.8,
* in proportion to the input (ja, j2 and ictl; jb as ja^2; jo about as e^(x/2))
vkla kla 0 0
vklb klb 0 0
vkl2 kl2 0 0
vklo klo 0 0
bla xdut.xcore.ua 0 i = 10n * v(kla) * i(vmctl) / 88u
blb xdut.ob 0 i = 10n * v(klb) * (i(vmctl) / 88u)^2
bl2 xdut.o2 0 i = 10n * v(kl2) * i(vmctl) / 88u
blo xdut.oo 0 i = 10n * v(klo) * exp((i(vmctl) / 10u - 8.8) / 2)

* every ib together: 1 % more current in the pb diode. iref alone: 1 % more reference
ikpb xdut.pb 0 dc 0

.control
set num_threads=1
set filetype=ascii
save v(flag) i(vmctl) i(vmout)
save @m.xdut.xcore.xsqa.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xsqa.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xsqa.xs1c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqa.xs2c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqa.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xsqa.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqb.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xsqb.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xsqb.xs1c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqb.xs2c.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xcore.xsqb.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xsqb.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsq2.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xsq2.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xsq2.xs1c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsq2.xs2c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsq2.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xsq2.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqo.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xsqo.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xsqo.xr2c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqo.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xsqo.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xscaler.xmpoca1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xscaler.xmpoc21.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xscaler.xmpoc22.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xscaler.xmpoc11.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xcore.xu1c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xu2c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xu3c.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xu4c.msky130_fd_pr__pfet_g5v0d10v5[id]
save
save @m.xdut.xcore.xudc.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsummer.xcb1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsummer.xcb2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsummer.xcb3.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xsummer.xcb0.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xsummer.xc2o0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsummer.xc2o1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsummer.xc2o2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsummer.xc2o3.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xsummer.xc2o4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsummer.xc2d0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsummer.xc2d1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xsummer.xcn1.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xsummer.xcn0.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xsqa.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqa.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqa.xs1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqa.xs2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xcore.xsqb.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqb.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqb.xs1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqb.xs2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xcore.xsq2.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsq2.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsq2.xs1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsq2.xs2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xcore.xsqo.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqo.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqo.xrep.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xsqo.xrep.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xout.xc0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xout.xc1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xout.xc2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xout.xc3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xout.xc4.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xout.xc5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xout.xc6.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xout.xc7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xout.xc8.msky130_fd_pr__pfet_g5v0d10v5[id]

* offsets at zero input, from device currents, less the small input's own square
alter izua dc = 0.6u
alter izjb dc = 2.4u
alter izob dc = 0.5u
alter izo2 dc = 0.6u
alter izoo dc = 0.5u
op
let sample = v(flag)
let j_sqa = @m.xdut.xcore.xsqa.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqa.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id]
let off_sqa_na = (@m.xdut.xcore.xsqa.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xsqa.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqa.xs1c.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xdut.xcore.xsqa.xs2c.msky130_fd_pr__pfet_g5v0d10v5[id] - j_sqa^2 / (8 * 1.02e-05)) * 1e9
let j_sqb = @m.xdut.xcore.xsqb.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqb.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id]
let off_sqb_na = (@m.xdut.xcore.xsqb.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xsqb.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqb.xs1c.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xdut.xcore.xsqb.xs2c.msky130_fd_pr__pfet_g5v0d10v5[id] - j_sqb^2 / (8 * 1.53e-05)) * 1e9
let j_sq2 = @m.xdut.xcore.xsq2.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsq2.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id]
let off_sq2_na = (@m.xdut.xcore.xsq2.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xsq2.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsq2.xs1c.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xdut.xcore.xsq2.xs2c.msky130_fd_pr__pfet_g5v0d10v5[id] - j_sq2^2 / (8 * 5.1e-06)) * 1e9
let j_sqo = @m.xdut.xcore.xsqo.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqo.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id]
let off_sqo_na = (@m.xdut.xcore.xsqo.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xsqo.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqo.xr2c.msky130_fd_pr__pfet_g5v0d10v5[id] - j_sqo^2 / (8 * 1.275e-05)) * 1e9
print sample off_sqa_na off_sqb_na off_sq2_na off_sqo_na
set off_a = "$&off_sqa_na"
set off_b = "$&off_sqb_na"
set off_2 = "$&off_sq2_na"
set off_o = "$&off_sqo_na"
let cancel = -off_sqo_na / 10
set cancel = "$&cancel"
print j_sqa j_sqb j_sq2 j_sqo

* the top of the span
alter izua dc = 0
alter izjb dc = 0
alter izob dc = 0
alter izo2 dc = 0
alter izoo dc = 0
alter ictl_src dc = 88u
op

* copy and mirror ratios, the output gain and the common ib at x = 8.8, the top of the span where
* the residual sigma peaks. a vt error weighs less there in every mirror than at mid-span
let ratio_ja = (@m.xdut.xscaler.xmpoca1.msky130_fd_pr__pfet_g5v0d10v5[id]) / i(vmctl)
let ratio_j2 = (@m.xdut.xscaler.xmpoc21.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xscaler.xmpoc22.msky130_fd_pr__pfet_g5v0d10v5[id]) / i(vmctl)
let ratio_j1 = (@m.xdut.xscaler.xmpoc11.msky130_fd_pr__pfet_g5v0d10v5[id]) / i(vmctl)
let ratio_xu = (@m.xdut.xcore.xu1c.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xu2c.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xu3c.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xu4c.msky130_fd_pr__pfet_g5v0d10v5[id]) / @m.xdut.xcore.xudc.msky130_fd_pr__pfet_g5v0d10v5[id]
let ratio_xt = (@m.xdut.xsummer.xcb1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsummer.xcb2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsummer.xcb3.msky130_fd_pr__pfet_g5v0d10v5[id]) / @m.xdut.xsummer.xcb0.msky130_fd_pr__pfet_g5v0d10v5[id]
let ratio_x2p5 = (@m.xdut.xsummer.xc2o0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsummer.xc2o1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsummer.xc2o2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsummer.xc2o3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsummer.xc2o4.msky130_fd_pr__pfet_g5v0d10v5[id]) / (@m.xdut.xsummer.xc2d0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xsummer.xc2d1.msky130_fd_pr__pfet_g5v0d10v5[id]) * @m.xdut.xsummer.xcn1.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xdut.xsummer.xcn0.msky130_fd_pr__nfet_g5v0d10v5[id]
print ratio_ja ratio_j2 ratio_j1 ratio_xu ratio_xt ratio_x2p5

* each cell's ib from its two loop sources against the design value. their mean is the common error
* that the bias master gives every ib, and each cell's departure from it is its own
let ib_sqa_pct = ((@m.xdut.xcore.xsqa.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xsqa.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]) / 20.4u - 1) * 100
let ib_sqb_pct = ((@m.xdut.xcore.xsqb.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xsqb.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]) / 30.6u - 1) * 100
let ib_sq2_pct = ((@m.xdut.xcore.xsq2.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xsq2.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]) / 10.2u - 1) * 100
let ib_sqo_pct = ((@m.xdut.xcore.xsqo.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xsqo.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]) / 25.5u - 1) * 100
let ib_common_pct = (ib_sqa_pct + ib_sqb_pct + ib_sq2_pct + ib_sqo_pct) / 4
let ib_own_sqa_pct = ib_sqa_pct - ib_common_pct
let ib_own_sqb_pct = ib_sqb_pct - ib_common_pct
let ib_own_sq2_pct = ib_sq2_pct - ib_common_pct
let ib_own_sqo_pct = ib_sqo_pct - ib_common_pct
let ratio_gain = (@m.xdut.xout.xc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xout.xc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xout.xc3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xout.xc4.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xout.xc5.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xout.xc6.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xout.xc7.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xout.xc8.msky130_fd_pr__pfet_g5v0d10v5[id]) / @m.xdut.xout.xc0.msky130_fd_pr__pfet_g5v0d10v5[id]
print ib_common_pct ib_own_sqa_pct ib_own_sqb_pct ib_own_sq2_pct ib_own_sqo_pct ratio_gain

* each cell's error at this input against j^2 / (8 ib) with the sample's own ib, less its error at
* zero input, so that what grows with the input is read apart from the offset
let j_top = @m.xdut.xcore.xsqa.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqa.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id]
let ib_top = (@m.xdut.xcore.xsqa.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xsqa.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]) / 2
let top_sqa_na = (@m.xdut.xcore.xsqa.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xsqa.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqa.xs1c.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xdut.xcore.xsqa.xs2c.msky130_fd_pr__pfet_g5v0d10v5[id] - j_top^2 / (8 * ib_top)) * 1e9 - $off_a
let j_top = @m.xdut.xcore.xsqb.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqb.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id]
let ib_top = (@m.xdut.xcore.xsqb.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xsqb.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]) / 2
let top_sqb_na = (@m.xdut.xcore.xsqb.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xsqb.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqb.xs1c.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xdut.xcore.xsqb.xs2c.msky130_fd_pr__pfet_g5v0d10v5[id] - j_top^2 / (8 * ib_top)) * 1e9 - $off_b
let j_top = @m.xdut.xcore.xsq2.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsq2.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id]
let ib_top = (@m.xdut.xcore.xsq2.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xsq2.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]) / 2
let top_sq2_na = (@m.xdut.xcore.xsq2.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xsq2.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsq2.xs1c.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xdut.xcore.xsq2.xs2c.msky130_fd_pr__pfet_g5v0d10v5[id] - j_top^2 / (8 * ib_top)) * 1e9 - $off_2
let j_top = @m.xdut.xcore.xsqo.xmain.xm4k.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqo.xmain.xp4c.msky130_fd_pr__pfet_g5v0d10v5[id]
let ib_top = (@m.xdut.xcore.xsqo.xmain.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xcore.xsqo.xmain.xp3.msky130_fd_pr__pfet_g5v0d10v5[id]) / 2
let top_sqo_na = (@m.xdut.xcore.xsqo.xmain.xm4ck.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xsqo.xmain.xm2ck.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xcore.xsqo.xr2c.msky130_fd_pr__pfet_g5v0d10v5[id] - j_top^2 / (8 * ib_top)) * 1e9 - $off_o
print top_sqa_na top_sqb_na top_sq2_na top_sqo_na

* this sample's sweep, trimmed later in the post script
* sqo's offset is cancelled at oo first, so that a negative one cannot clip the output near x = 4.4
alter vkqo dc = $cancel
alter ictl_src dc = 43u
tran 20u 4.1m 0 20u
let ictl = i(vmctl)
let iout = i(vmout)
write matching_sample.raw ictl iout

* the nominal design and its injections, once per set of samples
if $seed = 1
  alter vkqo dc = 0
  alterparam mc_mm_switch = 0
  reset
  alter ictl_src dc = 43u
  tran 20u 4.1m 0 20u
  let ictl = i(vmctl)
  let iout = i(vmout)
  write matching_nominal.raw ictl iout
  foreach knob qa qb q2 qo ja j2 j1 xu xt x25 xg la lb l2 lo
    alter vk$knob dc = 1
    tran 20u 4.1m 0 20u
    let ictl = i(vmctl)
    let iout = i(vmout)
    write matching_{$knob}.raw ictl iout
    alter vk$knob dc = 0
  end
  * 1 % of the pb diode's 10.2 ua
  alter ikpb dc = 102n
  tran 20u 4.1m 0 20u
  let ictl = i(vmctl)
  let iout = i(vmout)
  write matching_pb.raw ictl iout
  alter ikpb dc = 0
  alter iref_src dc = 10.1u
  tran 20u 4.1m 0 20u
  let ictl = i(vmctl)
  let iout = i(vmout)
  write matching_iref.raw ictl iout
end
.endc
.end
