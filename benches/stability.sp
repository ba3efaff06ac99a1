* RIMDET stability: loop gain of both precharge drivers, loaded by the core as in precharge
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include chip_bias.inc

* supply and floating reference levels
vdda vdda 0 {vdd}
vrefn refnp refnm 0.0286
vrefp refpp refpm 0.0286

* input pins idle at the common mode through 50 ohm
vcm common 0 {vdd/2}
rsp common inp 50
rsn common inn 50

* blocks
xvtx ibias vbn vbp vbnpre vbppre icmp pd pdb pre preb vdda 0 rimdet_vtx
xlad inp inn cm refnp refnm refpp refpm vbn vbp vbnpre vbppre clear bnp bnm bpp bpm vbn_core vbp_core pre preb vdda 0 rimdet_ladder
xcore inp inn cm bnp bnm bpp bpm vbn_core vbp_core va vr pre preb pd pdb vdda 0 rimdet_core
xavg va vr pd pre vdda 0 rimdet_averager
xcmp va vr signal icmp pd pdb vdda 0 rimdet_comparator
cload signal 0 30f

* wire loads of the top level
cw_vbn vbn 0 40f
cw_vbp vbp 0 40f
cw_vbnpre vbnpre 0 30f
cw_vbppre vbppre 0 30f
cw_icmp icmp 0 20f
cw_va va 0 25f
cw_vr vr 0 25f

* precharge held, LOS high selects the full tap
vpd pd 0 0
vpdb pdb 0 {vdd}
vpre pre 0 {vdd}
vpreb preb 0 0
vclear clear 0 {vdd}

* benches/stability.py breaks each loop at its driver's gate with a probe pair that is zero at DC.
* Each loop takes one run with the probe's voltage source at 1 and one with its current source at 1.
.control
set num_threads=1
op

* vbnpre driver
alter @v.xvtx.vloop_vbnpre[acmag] = 1
ac dec 40 10 10g
let node = v(xvtx.fg)
set voltage_run = $curplot
alter @v.xvtx.vloop_vbnpre[acmag] = 0
alter @i.xvtx.iloop_vbnpre[acmag] = 1
ac dec 40 10 10g
let probe = i(v.xvtx.vloop_vbnpre)
alter @i.xvtx.iloop_vbnpre[acmag] = 0
wrdata loop_vbnpre.txt {$voltage_run}.node probe

* vbppre driver
alter @v.xvtx.vloop_vbppre[acmag] = 1
ac dec 40 10 10g
let node = v(xvtx.sg)
set voltage_run = $curplot
alter @v.xvtx.vloop_vbppre[acmag] = 0
alter @i.xvtx.iloop_vbppre[acmag] = 1
ac dec 40 10 10g
let probe = i(v.xvtx.vloop_vbppre)
alter @i.xvtx.iloop_vbppre[acmag] = 0
wrdata loop_vbppre.txt {$voltage_run}.node probe
.endc
.end
