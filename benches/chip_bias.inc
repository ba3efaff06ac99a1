* chip bias source for IBIAS: a PMOS mirror from its own supply, so a blocked pin simply stops the current
vchip vchip 0 {vdd}
ibref vbref 0 1u
xpb1 vbref vbref vchip vchip sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 ibias vbref vchip vchip sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
