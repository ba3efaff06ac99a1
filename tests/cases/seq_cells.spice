* Two made-up cells with the kit's supply pin names
.subckt demo_nand2 B A VGND VNB VPB VPWR Y
.ends
.subckt demo_tie VGND VNB VPB
+ VPWR HI LO
.ends
