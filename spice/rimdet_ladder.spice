* RIMDET replica levels: the two floating ladders, their tap select, the input common-mode divider,
* the core's bias feeds and the precharge switches of the bias nets. Kept as a schematic leaf beside
* the drawn core.
.subckt rimdet_ladder inp inn cm refnp refnm refpp refpm vbn vbp vbnpre vbppre clear bnp bnm bpp bpm vbn_core vbp_core pre preb vdda vssa

* input common mode for the replica
xcm1 inp cm vssa sky130_fd_pr__res_high_po_1p41 l=6.5 ; about 1.8k with its contacts, low enough that the replica gates precharge as fast as the core's
xcm2 cm inn vssa sky130_fd_pr__res_high_po_1p41 l=6.5

* NMOS ladder, mid tap at midn; taps at 0.72 for the set level
xln1 refnp tnp vssa sky130_fd_pr__res_high_po_1p41 l=2.3 ; about 0.81k outer with its contacts, set tap at 0.72 (2.85 dB) to keep the set level clear of mismatch
xln2 tnp midn vssa sky130_fd_pr__res_high_po_1p41 l=7.8 ; about 2.07k inner, low so precharge reaches the taps
xln3 midn tnm vssa sky130_fd_pr__res_high_po_1p41 l=7.8
xln4 tnm refnm vssa sky130_fd_pr__res_high_po_1p41 l=2.3

* PMOS ladder, mid tap at midp
xlp1 refpp tpp vssa sky130_fd_pr__res_high_po_1p41 l=2.3
xlp2 tpp midp vssa sky130_fd_pr__res_high_po_1p41 l=7.8
xlp3 midp tpm vssa sky130_fd_pr__res_high_po_1p41 l=7.8
xlp4 tpm refpm vssa sky130_fd_pr__res_high_po_1p41 l=2.3

* replica common mode
* The ladders float, so only the replica gates' Rb currents pass here. The replica gates take Rb/4
* in the core, and these resistors make up the rest of the signal pair's common-mode resistance
* (about 64k and 245k for a pair, Rb/2 and the feed), so a gap that the precharge leaves closes at
* the same rate on both pairs. They are shorted while precharging.
xcn vbn midn vssa sky130_fd_pr__res_high_po_0p35 l=50 ; about 47k
xcp vbp midp vssa sky130_fd_pr__res_high_po_0p35 l=196 ; about 183k
xcnq vbn pre midn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few hundred ohms on, small against the 47k it shorts
xcpq1 vbp pre midp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; CMOS pair, since VBP sits near VDDA
xcpq2 vbp preb midp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core bias feeds
* The core pair takes its bias through about 3.0k, a little more than one ladder half (2.9k with the
* 2.3 um outer resistors). The replica gates precharge through the ladder, the tap select and the
* common-mode divider, and would otherwise end precharge behind the core gates, so V_a would lead V_r
* until Rb Cc let them catch up. Both core gates share this feed, which makes the core the slower side
* at every corner. Only precharge current flows here.
xfn1 vbn vbn_feed vssa sky130_fd_pr__res_high_po_1p41 l=7.8
xfn2 vbn_feed vbn_core vssa sky130_fd_pr__res_high_po_1p41 l=3
xfp1 vbp vbp_feed vssa sky130_fd_pr__res_high_po_1p41 l=7.8
xfp2 vbp_feed vbp_core vssa sky130_fd_pr__res_high_po_1p41 l=3

* tap select, clear level while clear is high
xinv_p clearb clear vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L=0.5 for low leakage hot in power-down, still about 1 ns into the four tap gates at ss_cold
xinv_n clearb clear vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xinv_p
xsa1 refnp clear bnp vdda vssa rimdet_gate
xsa2 tnp clearb bnp vdda vssa rimdet_gate
xsa3 refpp clear bpp vdda vssa rimdet_gate
xsa4 tpp clearb bpp vdda vssa rimdet_gate
xsb1 refnm clear bnm vdda vssa rimdet_gate
xsb2 tnm clearb bnm vdda vssa rimdet_gate
xsb3 refpm clear bpm vdda vssa rimdet_gate
xsb4 tpm clearb bpm vdda vssa rimdet_gate

* bias nets driven hard while precharging
xpn1 vbnpre pre vbn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp1 vbppre pre vbp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp2 vbppre preb vbp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_cm cm vssa 40f
cw_b1 bnp vssa 20f
cw_b2 bnm vssa 20f
cw_b3 bpp vssa 20f
cw_b4 bpm vssa 20f
cw_fn vbn_core vssa 20f
cw_fp vbp_core vssa 20f
.ends rimdet_ladder

* transmission gate, on while en is high
.subckt rimdet_gate a en b vdda vssa
xn a en b vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.2 to 1.1k with xp over the corners, so the precharge current barely moves the tap
xi enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L=0.5 for low leakage hot in power-down, still under 0.5 ns into xp at ss_cold
xj enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xi
xp a enb b vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rimdet_gate
