* RIMDET core: squarer pair, replica pair and their averager mirrors
.include rimdet_squarer.spice
.include rimdet_replica.spice
.include rimdet_mirror.spice

.subckt rimdet_core inp inn refnp refnm refpp refpm vbn vbp vbnpre vbppre clear ia ir pre preb pd pdb vdda vssa

* squarer pair
xsqp inp sq vbn vbp vbp pre preb pd pdb vdda vssa rimdet_squarer
xsqn inn sq vbn vbp vbp pre preb pd pdb vdda vssa rimdet_squarer

* input common mode for the replica
xcm1 inp cm vssa sky130_fd_pr__res_high_po_1p41 l=6.5 ; 1.5k, low enough that the replica gates precharge as fast as the core's
xcm2 cm inn vssa sky130_fd_pr__res_high_po_1p41 l=6.5

* replica pair
xrep cm rq refnp refnm refpp refpm vbn vbp clear pre preb pd pdb vdda vssa rimdet_replica

* averager mirrors
xma sq ia pd pdb vdda vssa rimdet_mirror
xmr rq ir pd pdb vdda vssa rimdet_mirror

* bias nets driven hard while precharging
xpn1 vbnpre pre vbn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp1 vbppre pre vbp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp2 vbppre preb vbp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_sq sq vssa 30f
cw_rq rq vssa 30f
cw_cm cm vssa 40f
.ends rimdet_core
