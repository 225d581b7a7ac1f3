margins bench: saturation margins, CSA branch currents and input transconductances at the operating point
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice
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
let pz_in1_mv = 1e3*(abs(@m.xch.xslice.xpz.xamp.xin1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xpz.xamp.xin1.msky130_fd_pr__nfet_01v8[vdsat]))
let pz_in2_mv = 1e3*(abs(@m.xch.xslice.xpz.xamp.xin2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xpz.xamp.xin2.msky130_fd_pr__nfet_01v8[vdsat]))
let pz_tail_mv = 1e3*(abs(@m.xch.xslice.xpz.xamp.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xpz.xamp.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
let int1_in1_mv = 1e3*(abs(@m.xch.xslice.xshaper.xamp1.xin1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xshaper.xamp1.xin1.msky130_fd_pr__nfet_01v8[vdsat]))
let int1_in2_mv = 1e3*(abs(@m.xch.xslice.xshaper.xamp1.xin2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xshaper.xamp1.xin2.msky130_fd_pr__nfet_01v8[vdsat]))
let int1_tail_mv = 1e3*(abs(@m.xch.xslice.xshaper.xamp1.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xshaper.xamp1.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
let int2_in1_mv = 1e3*(abs(@m.xch.xslice.xshaper.xamp2.xin1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xshaper.xamp2.xin1.msky130_fd_pr__nfet_01v8[vdsat]))
let int2_in2_mv = 1e3*(abs(@m.xch.xslice.xshaper.xamp2.xin2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xshaper.xamp2.xin2.msky130_fd_pr__nfet_01v8[vdsat]))
let int2_tail_mv = 1e3*(abs(@m.xch.xslice.xshaper.xamp2.xtail.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xshaper.xamp2.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
let buf_in1_mv = 1e3*(abs(@m.xch.xslice.xbuffer.xin1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xslice.xbuffer.xin1.msky130_fd_pr__pfet_01v8[vdsat]))
let buf_in2_mv = 1e3*(abs(@m.xch.xslice.xbuffer.xin2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xslice.xbuffer.xin2.msky130_fd_pr__pfet_01v8[vdsat]))
let buf_tail_margin_mv = 1e3*(abs(@m.xch.xslice.xbuffer.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xslice.xbuffer.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
print pz_in1_mv pz_in2_mv pz_tail_mv int1_in1_mv int1_in2_mv int1_tail_mv int2_in1_mv int2_in2_mv int2_tail_mv
print buf_in1_mv buf_in2_mv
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
if buf_tail_margin_mv < worst_margin_mv
  let worst_margin_mv = buf_tail_margin_mv
end
print worst_margin_mv buf_tail_margin_mv

* CSA BRANCH CURRENTS IN UA
* vddp feeds the 40 input units and the vref replica unit alone, and the replica sits
* at the input's level, so it is counted as one more unit.
let input_ua = -1e6*i(vddp)*40/41
let load_ua = 1e6*@m.xch.xslice.xcsa.xload.msky130_fd_pr__pfet_01v8[id]
let cascode_ua = load_ua
let fold_ua = input_ua + load_ua
print input_ua fold_ua load_ua cascode_ua

* CORE DRAIN VOLTAGES
* The drawn core is simulated from its extraction, whose devices carry no model names
* to probe, so its folding source and cascode show their drain-source voltages.
let fold_vds_mv = 1e3*(v(xch.xslice.xcsa.xcore.x) - v(xch.xslice.xcsa.xcore.sf))
let cascode_vds_mv = 1e3*(v(xch.xslice.v1) - v(xch.xslice.xcsa.xcore.x))
print fold_vds_mv cascode_vds_mv

* TRANSCONDUCTANCE IN US
let gm_pz_us = 1e6*@m.xch.xslice.xpz.xamp.xin1.msky130_fd_pr__nfet_01v8[gm]
print gm_pz_us
.endc
.end
