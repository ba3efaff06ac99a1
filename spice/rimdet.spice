* RIMDET signal-detect macro, top level
.include ../build/seq/rimdet_seq.spice

.subckt rimdet INP INN REFNP REFNM REFPP REFPM IBIAS EN CLK LOS VDDA VSSA VDDD VSSD

* bias
xvtx IBIAS vbn vbp vbnpre vbppre icmp pd pdb pre preb VDDA VSSA rimdet_vtx

* replica levels, then the squarers and replica (the drawn core)
xlad INP INN cm REFNP REFNM REFPP REFPM vbn vbp vbnpre vbppre clear bnp bnm bpp bpm vbn_core vbp_core pre preb VDDA VSSA rimdet_ladder
xcore INP INN cm bnp bnm bpp bpm vbn_core vbp_core va vr pre preb pd pdb VDDA VSSA rimdet_core

* averaging loads
xavg va vr pd pre VDDA VSSA rimdet_averager

* decision
xcmp va vr signal icmp pd pdb VDDA VSSA rimdet_comparator

* wake-up sequencer
* The power-up control read back from VDDA (pdb) tells the sequencer that VDDA is up.
xseq EN CLK signal pdb LOS pd_seq pre_seq VDDD VSSD rimdet_seq

* controls from VDDD to VDDA
xshpd pd_seq pd pdb VDDD VSSD VDDA VSSA rimdet_shift
xshpre pre_seq pre preb VDDD VSSD VDDA VSSA rimdet_shift
xshlos LOS clear clearb VDDD VSSD VDDA VSSA rimdet_shift

* estimated wire loads
cw_vbn vbn VSSA 40f
cw_vbp vbp VSSA 40f
cw_vbnpre vbnpre VSSA 30f
cw_vbppre vbppre VSSA 30f
cw_icmp icmp VSSA 20f
cw_va va VSSA 25f
cw_vr vr VSSA 25f
cw_signal signal VSSA 15f
cw_los LOS VSSA 30f
cw_clear clear VSSA 30f
cw_pd_seq pd_seq VSSD 10f
cw_pre_seq pre_seq VSSD 10f
cw_pd pd VSSA 40f
cw_pdb pdb VSSA 40f
cw_pre pre VSSA 40f
cw_preb preb VSSA 40f
.ends rimdet
