* RIMDET core: squarer pair and replica pair, each summed into its averaging load
.include rimdet_squarer.spice
.include rimdet_replica.spice

.subckt rimdet_core inp inn refnp refnm refpp refpm vbn vbp vbnpre vbppre clear ia ir pre preb pd pdb vdda vssa

* squarer pair
* The squarer outputs drive the averaging loads directly. A mirror between them cost more mismatch
* than the squarers themselves and added a pole. The mirror gates precharge toward vssa, below
* their final level at every corner, so the diodes recover with their own current.
xsqp inp ia vbn vbp vssa pre preb pd pdb vdda vssa rimdet_squarer
xsqn inn ia vbn vbp vssa pre preb pd pdb vdda vssa rimdet_squarer

* input common mode for the replica
xcm1 inp cm vssa sky130_fd_pr__res_high_po_1p41 l=6.5 ; about 1.8k with its contacts, low enough that the replica gates precharge as fast as the core's
xcm2 cm inn vssa sky130_fd_pr__res_high_po_1p41 l=6.5

* replica pair
xrep cm ir refnp refnm refpp refpm vbn vbp clear pre preb pd pdb vdda vssa rimdet_replica

* bias nets driven hard while precharging
xpn1 vbnpre pre vbn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp1 vbppre pre vbp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp2 vbppre preb vbp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_ia ia vssa 30f
cw_ir ir vssa 30f
cw_cm cm vssa 40f
.ends rimdet_core
