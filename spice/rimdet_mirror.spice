* RIMDET averager mirror, ratio 2, sourcing into a grounded load
.subckt rimdet_mirror in out pd pdb vdda vssa

* NMOS input side
xn1 in in sn vssa sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; Vov near 0.25 V at 2.5 uA for matching
xn2 dp in sn vssa sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn sn pdb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; power-down
xpn in pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate to vssa in power-down

* PMOS output side, two units
xp1 dp dp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt keeps the NMOS out of triode at ss_cold
xp2 out dp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; ratio 2 as two units
xp3 out dp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpp dp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate to vdda in power-down
.ends rimdet_mirror
