* RIMDET core: replica pair quiescent current against the signal pair
vdda vdda 0 {vdd}
vcm common 0 {vdd/2}

* gate bias from diodes sized like the squarer inputs
ibn vdda vbn 1u
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
ibp vbp 0 0.25u
xdp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* both pairs on the same levels, outputs held at the averager's resting level
xcore common common common vbn vbn vbp vbp vbn vbp ia ir pre preb pd pdb vdda 0 rimdet_core
vout_a ia 0 0.5
vout_r ir 0 0.5
vpd pd 0 0
vpdb pdb 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}

.control
set num_threads=1
op
let error = 100*abs(i(vout_r)/i(vout_a) - 1)
echo "replica_quiescent_error_pct = $&error"
.endc
.end
