* RIMDET core: the signal squarer pair and the replica squarer pair, each pair summed into its
* averaging load. The block whose matching sets the threshold, drawn in common centroid.
.include rimdet_squarer.spice

.subckt rimdet_core inp inn cm bnp bnm bpp bpm vbn vbp ia ir pre preb pd pdb vdda vssa

* signal pair
* The squarer outputs drive the averaging loads directly. A mirror between them cost more mismatch
* than the squarers themselves and added a pole. The mirror gates precharge toward vssa, below
* their final level at every corner, so the diodes recover with their own current.
xsqp inp ia xsqp_gn xsqp_gp vbn vbp pre preb pd pdb vdda vssa rimdet_squarer
xsqn inn ia xsqn_gn xsqn_gp vbn vbp pre preb pd pdb vdda vssa rimdet_squarer

* signal pair Rb
xrbn_sqp vbn xsqp_gn vssa sky130_fd_pr__res_high_po_0p35 l=130 ; 120k, high-pass near 80 kHz
xrbp_sqp vbp xsqp_gp vssa sky130_fd_pr__res_high_po_0p35 l=520 ; 480k, same high-pass as the NMOS side
xrbn_sqn vbn xsqn_gn vssa sky130_fd_pr__res_high_po_0p35 l=130
xrbp_sqn vbp xsqn_gp vssa sky130_fd_pr__res_high_po_0p35 l=520

* replica pair at +Vr/2 and -Vr/2, both gates on the input common mode
xqa cm ir xqa_gn xqa_gp bnp bpp pre preb pd pdb vdda vssa rimdet_squarer
xqb cm ir xqb_gn xqb_gp bnm bpm pre preb pd pdb vdda vssa rimdet_squarer

* replica pair Rb/4
* The replica gates follow a tap change through a quarter of Rb, in about 0.5 us instead of 2 us.
* With the full Rb they still lagged the tap for several microseconds after LOS cleared, which held
* V_r high and narrowed the loop after a wake-up. The ladder adds the rest of the signal pair's
* common-mode resistance, so both pairs still follow VBN and the input common mode alike.
xrbn_qa bnp xqa_gn vssa sky130_fd_pr__res_high_po_0p35 l=32.5 ; 30k
xrbp_qa bpp xqa_gp vssa sky130_fd_pr__res_high_po_0p35 l=130 ; 120k
xrbn_qb bnm xqb_gn vssa sky130_fd_pr__res_high_po_0p35 l=32.5
xrbp_qb bpm xqb_gp vssa sky130_fd_pr__res_high_po_0p35 l=130

.ends rimdet_core
