margins bench: saturation margins, CSA branch currents and input transconductances at the operating point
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

* CSA BRANCH CURRENTS IN UA
* vddp feeds the 40 input units and the vref replica unit alone. The replica is counted
* as one more unit, although its lower gate gives it about 5 % more than an input unit.
let input_ua = -1e6*i(vddp)*40/41
let fold_ua = 1e6*@m.xch.xcsa.xcore.xfold.msky130_fd_pr__nfet_01v8[id]
let load_ua = 1e6*@m.xch.xcsa.xload.msky130_fd_pr__pfet_01v8[id]
let cascode_ua = 1e6*@m.xch.xcsa.xcore.xcas.msky130_fd_pr__nfet_01v8[id]
print input_ua fold_ua load_ua cascode_ua

* TRANSCONDUCTANCE IN US
let gm_input_us = 1e6*@m.xch.xcsa.xcore.xin00.msky130_fd_pr__pfet_01v8[gm]
let gm_pz_us = 1e6*@m.xch.xpz.xamp.xin1.msky130_fd_pr__nfet_01v8[gm]
print gm_input_us gm_pz_us
.endc
.end
