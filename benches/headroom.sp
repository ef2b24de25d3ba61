umbra-gainlaw headroom of the signal path at x = 9
.include $ROOT/spice/gainlaw.sp
.param ictl=90u code=32
.include $ROOT/benches/fixture.inc
vpd npd 0 dc 0

.control
set num_threads=1
op

let worst = 10
set worstdev = none

* squarer loops, xmv left out because it works in triode by design
let low = 10
foreach dev xcore.xsqa.xmain.xm1 xcore.xsqa.xmain.xm2 xcore.xsqa.xmain.xm3 xcore.xsqa.xmain.xm4 xcore.xsqa.xmain.xm2k xcore.xsqa.xmain.xm4k xcore.xsqa.xmain.xmf xcore.xsqa.xmain.xmfs xcore.xsqa.xmain.xms xcore.xsqa.xmain.xk2 xcore.xsqa.xmain.xk3 xcore.xsqa.xmain.xm4c xcore.xsqa.xmain.xm4ck xcore.xsqa.xmain.xm2c xcore.xsqa.xmain.xm2ck xcore.xsqb.xmain.xm1 xcore.xsqb.xmain.xm2 xcore.xsqb.xmain.xm3 xcore.xsqb.xmain.xm4 xcore.xsqb.xmain.xm2k xcore.xsqb.xmain.xm4k xcore.xsqb.xmain.xmf xcore.xsqb.xmain.xmfs xcore.xsqb.xmain.xms xcore.xsqb.xmain.xk2 xcore.xsqb.xmain.xk3 xcore.xsqb.xmain.xm4c xcore.xsqb.xmain.xm4ck xcore.xsqb.xmain.xm2c xcore.xsqb.xmain.xm2ck xcore.xsq2.xmain.xm1 xcore.xsq2.xmain.xm2 xcore.xsq2.xmain.xm3 xcore.xsq2.xmain.xm4 xcore.xsq2.xmain.xm2k xcore.xsq2.xmain.xm4k xcore.xsq2.xmain.xmf xcore.xsq2.xmain.xmfs xcore.xsq2.xmain.xms xcore.xsq2.xmain.xk2 xcore.xsq2.xmain.xk3 xcore.xsq2.xmain.xm4c xcore.xsq2.xmain.xm4ck xcore.xsq2.xmain.xm2c xcore.xsq2.xmain.xm2ck xcore.xsqo.xmain.xm1 xcore.xsqo.xmain.xm2 xcore.xsqo.xmain.xm3 xcore.xsqo.xmain.xm4 xcore.xsqo.xmain.xm2k xcore.xsqo.xmain.xm4k xcore.xsqo.xmain.xmf xcore.xsqo.xmain.xmfs xcore.xsqo.xmain.xms xcore.xsqo.xmain.xk2 xcore.xsqo.xmain.xk3 xcore.xsqo.xmain.xm4c xcore.xsqo.xmain.xm4ck xcore.xsqo.xmain.xm2c xcore.xsqo.xmain.xm2ck xcore.xsqo.xrep.xm1 xcore.xsqo.xrep.xm2 xcore.xsqo.xrep.xm3 xcore.xsqo.xrep.xm4 xcore.xsqo.xrep.xm2k xcore.xsqo.xrep.xm4k xcore.xsqo.xrep.xmf xcore.xsqo.xrep.xmfs xcore.xsqo.xrep.xms xcore.xsqo.xrep.xk2 xcore.xsqo.xrep.xk3 xcore.xsqo.xrep.xm4c xcore.xsqo.xrep.xm4ck xcore.xsqo.xrep.xm2c xcore.xsqo.xrep.xm2ck
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
foreach dev xcore.xsqa.xmain.xp1 xcore.xsqa.xmain.xp1c xcore.xsqa.xmain.xp3 xcore.xsqa.xmain.xp3c xcore.xsqa.xmain.xp2 xcore.xsqa.xmain.xp2c xcore.xsqa.xmain.xp4 xcore.xsqb.xmain.xp1 xcore.xsqb.xmain.xp1c xcore.xsqb.xmain.xp3 xcore.xsqb.xmain.xp3c xcore.xsqb.xmain.xp2 xcore.xsqb.xmain.xp2c xcore.xsqb.xmain.xp4 xcore.xsq2.xmain.xp1 xcore.xsq2.xmain.xp1c xcore.xsq2.xmain.xp3 xcore.xsq2.xmain.xp3c xcore.xsq2.xmain.xp2 xcore.xsq2.xmain.xp2c xcore.xsq2.xmain.xp4 xcore.xsqo.xmain.xp1 xcore.xsqo.xmain.xp1c xcore.xsqo.xmain.xp3 xcore.xsqo.xmain.xp3c xcore.xsqo.xmain.xp2 xcore.xsqo.xmain.xp2c xcore.xsqo.xmain.xp4 xcore.xsqo.xrep.xp1 xcore.xsqo.xrep.xp1c xcore.xsqo.xrep.xp3 xcore.xsqo.xrep.xp3c xcore.xsqo.xrep.xp2 xcore.xsqo.xrep.xp2c xcore.xsqo.xrep.xp4
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let loop_mv = low * 1000
* input feeds inside the cells
let low = 10
foreach dev xcore.xsqa.xmain.xp4c xcore.xsqb.xmain.xp4c xcore.xsq2.xmain.xp4c xcore.xsqo.xmain.xp4c xcore.xsqo.xrep.xp4c
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let xp4c_mv = low * 1000
* cascode gate sources
let low = 10
foreach dev xcore.xsqa.xmain.xk1 xcore.xsqb.xmain.xk1 xcore.xsq2.xmain.xk1 xcore.xsqo.xmain.xk1 xcore.xsqo.xrep.xk1
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let xk1_mv = low * 1000
* subtraction sources
let low = 10
foreach dev xcore.xsqa.xs1 xcore.xsqa.xs1c xcore.xsqa.xs2 xcore.xsqa.xs2c xcore.xsqb.xs1 xcore.xsqb.xs1c xcore.xsqb.xs2 xcore.xsqb.xs2c xcore.xsq2.xs1 xcore.xsq2.xs1c xcore.xsq2.xs2 xcore.xsq2.xs2c xcore.xsqo.xr1 xcore.xsqo.xr1c xcore.xsqo.xr2 xcore.xsqo.xr2c
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let subtraction_mv = low * 1000
* u copy into sqb
let low = 10
foreach dev xcore.xud xcore.xudc xcore.xu1 xcore.xu1c xcore.xu2 xcore.xu2c xcore.xu3 xcore.xu3c xcore.xu4 xcore.xu4c
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let copy_mv = low * 1000
* scaler sinks
let low = 10
foreach dev xscaler.xmi1 xscaler.xmic1 xscaler.xmna xscaler.xmnac xscaler.xmn2_1 xscaler.xmn2c1 xscaler.xmn1 xscaler.xmn1c
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let sinks_mv = low * 1000
* ja feed
let low = 10
foreach dev xscaler.xmpda1 xscaler.xmpdca1 xscaler.xmpoa1 xscaler.xmpoca1
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let ja_feed_mv = low * 1000
* j2 feed
let low = 10
foreach dev xscaler.xmpd21 xscaler.xmpdc21 xscaler.xmpo21 xscaler.xmpoc21
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let j2_feed_mv = low * 1000
* jo feeds, j1 from the scaler and t4 from the summer
let low = 10
foreach dev xscaler.xmpd11 xscaler.xmpdc11 xscaler.xmpo11 xscaler.xmpoc11 xsummer.xmb0 xsummer.xcb0 xsummer.xmb1 xsummer.xcb1 xsummer.xmb2 xsummer.xcb2 xsummer.xmb3 xsummer.xcb3
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let jo_feed_mv = low * 1000
* t2 path of the summer
let low = 10
foreach dev xsummer.xmn0 xsummer.xcn0 xsummer.xmn1 xsummer.xcn1
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
foreach dev xsummer.xm2d0 xsummer.xc2d0 xsummer.xm2d1 xsummer.xc2d1 xsummer.xm2o0 xsummer.xc2o0 xsummer.xm2o1 xsummer.xc2o1 xsummer.xm2o2 xsummer.xc2o2 xsummer.xm2o3 xsummer.xc2o3 xsummer.xm2o4 xsummer.xc2o4
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let t2_mv = low * 1000
* output mirror and cascodes
let low = 10
foreach dev xout.xnsd xout.xnscd xout.xnso xout.xnsco
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
foreach dev xout.xpdd xout.xpdo xout.xm0 xout.xc0 xout.xm1 xout.xc1 xout.xm2 xout.xc2 xout.xm3 xout.xc3 xout.xm4 xout.xc4 xout.xm5 xout.xc5 xout.xm6 xout.xc6 xout.xm7 xout.xc7 xout.xm8 xout.xc8
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  if margin < 0
    echo "short of saturation: {$dev} $&margin V"
  end
  let low = min(low, margin)
  if margin < worst
    let worst = margin
    set worstdev = {$dev}
  end
end
let outstage_mv = low * 1000
let headroom_mv = worst * 1000
echo "lowest margin at $worstdev"
print loop_mv xp4c_mv xk1_mv subtraction_mv copy_mv
print sinks_mv ja_feed_mv j2_feed_mv jo_feed_mv t2_mv outstage_mv
print headroom_mv
.endc
.end
