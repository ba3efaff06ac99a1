* RIMDET core: the signal squarer pair and the replica squarer pair, each pair summed into its
* averaging load. The block whose matching sets the threshold, drawn in common centroid.
.include rimdet_squarer.spice

.subckt rimdet_core inp inn cm bnp bnm bpp bpm vbn vbp ia ir pre preb pd pdb vdda vssa

* signal pair
* The squarer outputs drive the averaging loads directly. A mirror between them cost more mismatch
* than the squarers themselves and added a pole. The mirror gates precharge toward vssa, below
* their final level at every corner, so the diodes recover with their own current.
xsqp inp ia vbn vbp pre preb pd pdb vdda vssa rimdet_squarer
xsqn inn ia vbn vbp pre preb pd pdb vdda vssa rimdet_squarer

* replica pair at +Vr/2 and -Vr/2, both gates on the input common mode
xqa cm ir bnp bpp pre preb pd pdb vdda vssa rimdet_squarer
xqb cm ir bnm bpm pre preb pd pdb vdda vssa rimdet_squarer

.ends rimdet_core
