margins bench: saturation margin of every opamp pair and tail device at the operating point
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include benches/nodeset.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* DETECTOR
Cdet in vss 50p
Idark in vss 10p

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.control
op

* MARGIN IN MV, VDS MINUS VDSAT
let pz_in1_mv = 1e3*(abs(@m.xch.xpz.xamp.xin1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpz.xamp.xin1.msky130_fd_pr__nfet_01v8[vdsat]))
let pz_in2_mv = 1e3*(abs(@m.xch.xpz.xamp.xin2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpz.xamp.xin2.msky130_fd_pr__nfet_01v8[vdsat]))
let pz_tail_mv = 1e3*(abs(@m.xch.xpz.xamp.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xpz.xamp.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
let int1_in1_mv = 1e3*(abs(@m.xch.xshaper.xamp1.xin1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xshaper.xamp1.xin1.msky130_fd_pr__nfet_01v8[vdsat]))
let int1_in2_mv = 1e3*(abs(@m.xch.xshaper.xamp1.xin2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xshaper.xamp1.xin2.msky130_fd_pr__nfet_01v8[vdsat]))
let int1_tail_mv = 1e3*(abs(@m.xch.xshaper.xamp1.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xshaper.xamp1.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
let int2_in1_mv = 1e3*(abs(@m.xch.xshaper.xamp2.xin1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xshaper.xamp2.xin1.msky130_fd_pr__nfet_01v8[vdsat]))
let int2_in2_mv = 1e3*(abs(@m.xch.xshaper.xamp2.xin2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xshaper.xamp2.xin2.msky130_fd_pr__nfet_01v8[vdsat]))
let int2_tail_mv = 1e3*(abs(@m.xch.xshaper.xamp2.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xshaper.xamp2.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
let buf_in1_mv = 1e3*(abs(@m.xch.xbuffer.xin1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xbuffer.xin1.msky130_fd_pr__pfet_01v8[vdsat]))
let buf_in2_mv = 1e3*(abs(@m.xch.xbuffer.xin2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xbuffer.xin2.msky130_fd_pr__pfet_01v8[vdsat]))
let buf_tail_mv = 1e3*(abs(@m.xch.xbuffer.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xbuffer.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
let csa_fold_mv = 1e3*(abs(@m.xch.xcsa.xcore.xfold.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcsa.xcore.xfold.msky130_fd_pr__nfet_01v8[vdsat]))
let csa_cascode_mv = 1e3*(abs(@m.xch.xcsa.xcore.xcas.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xcsa.xcore.xcas.msky130_fd_pr__nfet_01v8[vdsat]))
print pz_in1_mv pz_in2_mv pz_tail_mv int1_in1_mv int1_in2_mv int1_tail_mv int2_in1_mv int2_in2_mv int2_tail_mv
print buf_in1_mv buf_in2_mv buf_tail_mv csa_fold_mv csa_cascode_mv
let worst_margin_mv = pz_in1_mv
if pz_in2_mv < worst_margin_mv
  let worst_margin_mv = pz_in2_mv
end
if pz_tail_mv < worst_margin_mv
  let worst_margin_mv = pz_tail_mv
end
if int1_in1_mv < worst_margin_mv
  let worst_margin_mv = int1_in1_mv
end
if int1_in2_mv < worst_margin_mv
  let worst_margin_mv = int1_in2_mv
end
if int1_tail_mv < worst_margin_mv
  let worst_margin_mv = int1_tail_mv
end
if int2_in1_mv < worst_margin_mv
  let worst_margin_mv = int2_in1_mv
end
if int2_in2_mv < worst_margin_mv
  let worst_margin_mv = int2_in2_mv
end
if int2_tail_mv < worst_margin_mv
  let worst_margin_mv = int2_tail_mv
end
if buf_in1_mv < worst_margin_mv
  let worst_margin_mv = buf_in1_mv
end
if buf_in2_mv < worst_margin_mv
  let worst_margin_mv = buf_in2_mv
end
if buf_tail_mv < worst_margin_mv
  let worst_margin_mv = buf_tail_mv
end
if csa_fold_mv < worst_margin_mv
  let worst_margin_mv = csa_fold_mv
end
if csa_cascode_mv < worst_margin_mv
  let worst_margin_mv = csa_cascode_mv
end
print worst_margin_mv
.endc
.end
