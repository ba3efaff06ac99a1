* RIMDET bias: operating point of extractor, core, averager and comparator
.param vref=0.0286
vdda vdda 0 {vdd}
ibias vdda ibias 1u
vrefn refnp refnm {vref}
vrefp refpp refpm {vref}
vcm common 0 {vdd/2}
rsp common inp 50
rsn common inn 50

xvtx ibias vbn vbp vbnpre vbppre icmp pd pdb pre preb vdda 0 rimdet_vtx
xlad inp inn cm refnp refnm refpp refpm vbn vbp vbnpre vbppre clear bnp bnm bpp bpm vbn_core vbp_core pre preb vdda 0 rimdet_ladder
xcore inp inn cm bnp bnm bpp bpm vbn_core vbp_core va vr pre preb pd pdb vdda 0 rimdet_core
xavg va vr pd pre vdda 0 rimdet_averager
xcmp va vr signal icmp pd pdb vdda 0 rimdet_comparator

vpd pd 0 0
vpdb pdb 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}
vclear clear 0 {vdd}

.control
set num_threads=1
op

* squarer bias against the thresholds of the extractor's diodes, which have the squarer inputs' sizes.
* The core's own devices have no names to probe once it is extracted.
let vtn = @m.xvtx.xvnd.msky130_fd_pr__nfet_01v8[vth]
let vtp = @m.xvtx.xvpd1.msky130_fd_pr__pfet_01v8[vth]
let vbn_below_vtn = 1000*(vtn - v(vbn))
let vbp_above = 1000*(v(vbp) - (v(vdda) - abs(vtp)))
echo "vbn_below_vtn_mv = $&vbn_below_vtn"
echo "vbp_above_vdd_less_vtp_mv = $&vbp_above"

* averaged voltages and comparator input headroom
let va_mv = 1000*v(va)
let vr_mv = 1000*v(vr)
let headroom_p = 1000*(abs(@m.xcmp.xip1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xip1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let headroom_n = 1000*(abs(@m.xcmp.xin1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmp.xin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "va_mv = $&va_mv"
echo "vr_mv = $&vr_mv"
echo "comparator_plus_headroom_mv = $&headroom_p"
echo "comparator_minus_headroom_mv = $&headroom_n"

* replica gates against their ladder levels, clear tap
let half = 0.5*(v(refnp) - v(refnm))
let error_a = abs((v(xcore.xqa.gn) - v(vbn))/half - 1)
let error_b = abs((v(vbn) - v(xcore.xqb.gn))/half - 1)
let error_c = abs((v(xcore.xqa.gp) - v(vbp))/half - 1)
let error_d = abs((v(vbp) - v(xcore.xqb.gp))/half - 1)
compose errors values error_a error_b error_c error_d
let worst = 100*vecmax(errors)
echo "replica_gate_error_pct = $&worst"

* replica quiescent current against the core's, reference at zero
alterparam vref=0
reset
op
let mismatch = 100*abs(v(vr)/v(va) - 1)
echo "replica_quiescent_error_pct = $&mismatch"
.endc
.end
