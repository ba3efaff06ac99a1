* RIMDET averaging loads, signal and replica sides matched, with a clamp on V_a
.subckt rimdet_averager ia ir va vr vbp pd pre vdda vssa

* signal side
xra va vssa vssa sky130_fd_pr__res_high_po_2p85 l=1740 ; 200k, V_a near 0.5 V at 2.6 uA; 2.85 um wide for matching. The comparator's 2.5 pF input alone gives tau near 0.5 us
xda va pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts from zero at wake-up
xqa va pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; held at zero through precharge, when the squarer mirrors overshoot

* replica side
xrr vr vssa vssa sky130_fd_pr__res_high_po_2p85 l=1740
xdr vr pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr vr pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clamp
* The squarer outputs reach V_a and V_r through series NMOS with their gates on vk. Near the
* threshold they are closed switches with a few mV across them. Once V_a/R_a would pass the current
* that six units carry at vk less V_a, the pass devices saturate and starve the squarers, so V_a
* stops near I_K R_K, about 0.1 V above V_r. The replica side has the same devices so that both
* averaging nodes see the same loads.
xpa1 ia vk va vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; six units of the reference diode, so the clamp sits where V_a/R_a is six times I_K
xpa2 ia vk va vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpa3 ia vk va vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpa4 ia vk va vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpa5 ia vk va vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpa6 ia vk va vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpr1 ir vk vr vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as xpa1
xpr2 ir vk vr vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpr3 ir vk vr vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpr4 ir vk vr vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpr5 ir vk vr vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpr6 ir vk vr vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* reference: I_K from two squarer PMOS copies on vbp, 0.5 uA, into a diode unit on R_K
xki1 vk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size, 0.25 uA at every corner like the squarers' own share
xki2 vk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkd vk vk vks vssa sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one pass unit, weak inversion, so vk stays 0.3 V under VDDA at ss_cold
xrk1 vks vkt vssa sky130_fd_pr__res_high_po_0p35 l=480 ; with xrk2 about 1.2 Mohm, high-po like R_a so I_K R_K follows V_a's rest level; 0.6 V clamp
xrk2 vkt vssa vssa sky130_fd_pr__res_high_po_0p35 l=720 ; tap at 0.6 for the catches
* catches: while the pass devices starve the squarers, ia would rise to near VDDA and its charge
* would hold V_a at the clamp for about 1 us after the input stops. These hold ia near 1.3 to 1.5 V
* and are off by 0.3 V or more at rest.
xca vssa vkt ia ia sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; well on its source, no body effect; turns on near vkt plus VT
xcr vssa vkt ir ir sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as xca
.ends rimdet_averager
