core margins bench: Vds - Vdsat of the CSA's own devices, schematic core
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
let fold_margin_mv = 1e3*(abs(@m.xch.xslice.xcsa.xcore.xfold.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xcsa.xcore.xfold.msky130_fd_pr__nfet_01v8[vdsat]))
let cascode_margin_mv = 1e3*(abs(@m.xch.xslice.xcsa.xcore.xcas.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xch.xslice.xcsa.xcore.xcas.msky130_fd_pr__nfet_01v8[vdsat]))
let input_margin_mv = 1e3*(abs(@m.xch.xslice.xcsa.xcore.xin00.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xslice.xcsa.xcore.xin00.msky130_fd_pr__pfet_01v8[vdsat]))
let load_margin_mv = 1e3*(abs(@m.xch.xslice.xcsa.xload.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xslice.xcsa.xload.msky130_fd_pr__pfet_01v8[vdsat]))
let load_cascode_margin_mv = 1e3*(abs(@m.xch.xslice.xcsa.xlcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xch.xslice.xcsa.xlcas.msky130_fd_pr__pfet_01v8[vdsat]))
let fold_vdsat_mv = 1e3*abs(@m.xch.xslice.xcsa.xcore.xfold.msky130_fd_pr__nfet_01v8[vdsat])
let degeneration_mv = 1e3*v(xch.xslice.xcsa.xcore.sf)
let x_mv = 1e3*v(xch.xslice.xcsa.xcore.x)
let v1_mv = 1e3*v(xch.xslice.v1)
let input_ua = -1e6*i(vddp)*40/41
let vref_offset_mv = 1e3*(v(xch.xslice.vref) - v(in))
print fold_margin_mv cascode_margin_mv input_margin_mv load_margin_mv load_cascode_margin_mv
print fold_vdsat_mv degeneration_mv x_mv v1_mv input_ua vref_offset_mv
.endc
.end
