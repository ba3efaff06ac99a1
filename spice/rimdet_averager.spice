* RIMDET averaging loads, signal and replica sides matched
.subckt rimdet_averager va vr vbn pd pre vdda vssa

* signal side
xra va vssa vssa sky130_fd_pr__res_high_po_2p85 l=1740 ; 200k, V_a near 0.5 V at 2.6 uA; 2.85 um wide for matching. The comparator's 2.5 pF input alone gives tau near 0.5 us
xda va pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts from zero at wake-up
xqa va pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; held at zero through precharge, when the squarer mirrors overshoot

* replica side
xrr vr vssa vssa sky130_fd_pr__res_high_po_2p85 l=1740
xdr vr pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr vr pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp on V_a
* xcr takes the sink's few nA from V_r and xca, its twin, takes the same from V_a whenever V_a equals
* V_r, so the trips do not move. Above V_r xca's current grows e-fold every n kT/q, which holds V_a
* 0.3 to 0.4 V above V_r with a full-swing input instead of 1.1 V, and V_a comes back sooner after a loss.
xca vssa clamp va va sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; well on its source; wide to stay near weak inversion at 10 uA
xcr clamp clamp vr vr sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; as xca
xcs clamp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 7 to 10 nA over corners, about 1/120 of the squarer NMOS
* The clamp gate only falls at the sink's few nA, so without this capacitor the rise of V_a at a large
* input couples through xca and lifts it by a few hundred mV, and the clamp with it.
xcg clamp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF against 0.2 pF of gates
.ends rimdet_averager
