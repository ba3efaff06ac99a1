* RIMDET averaging loads, signal and replica sides matched
.subckt rimdet_averager va vr pd pre vdda vssa

* signal side
xra va vssa vssa sky130_fd_pr__res_high_po_2p85 l=1740 ; 200k, V_a near 0.5 V at 2.6 uA; 2.85 um wide for matching. The comparator's 1.8 pF input (2.0 pF hot) alone gives tau near 0.4 us
xda va pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts from zero at wake-up
xqa va pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; held at zero through precharge, when the squarer mirrors overshoot

* replica side
xrr vr vssa vssa sky130_fd_pr__res_high_po_2p85 l=1740
xdr vr pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr vr pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rimdet_averager
