* RIMDET level shifter, one sequencer control from VDDD to VDDA
.subckt rimdet_shift in out outb vddd vssd vdda vssa

* complement on the input side
xip inb in vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin inb in vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cross-coupled latch on VDDA
* The pull-downs must win against the loads with VDDD at 1.62 V and VDDA at 1.98 V on fast
* PMOS, so they are about twenty times stronger. L=0.5 keeps the off branch's leakage low hot.
xnx x in vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny y inb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx x y vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak load
xpy y x vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak load

* drivers for the block switches, rail to rail on VDDA
* L=0.5 here too: at ff_hot the off device of a minimum-length inverter leaks about 0.4 uA.
xop out x vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tens of ns into 0.3 pF of switch gates and wire
xon out x vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xobp outb y vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xobn outb y vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rimdet_shift
