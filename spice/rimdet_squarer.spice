* RIMDET class-B squarer, four transistors, AC-coupled, with its gate bias resistors Rb in the core
.subckt rimdet_squarer in out gn gp biasn biasp pre preb pd pdb vdda vssa

* NMOS input
xcn1 gn in sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; Cc for beta >= 0.9 against 1.45 pF gate, bottom plate on the input
xcn2 gn in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn3 gn in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn4 gn in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn5 gn in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn6 gn in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn7 gn in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn8 gn in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmn dn gn sn vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; 320 um2 for matching, IC about 0.1 at 1 uA
xsn sn pdb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; power-down, drop under 1 mV

* PMOS input
xcp1 gp in sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; Cc against 0.26 pF gate
xcp2 gp in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmp out gp sp vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; small share of the current, 0.25 uA
xsp sp pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; power-down

* PMOS mirror of the NMOS half
xm2 dn dn vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; standard VT for matching, leaves dn near 0.27 V at ss_cold
xm3 out dn vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsm dn pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the mirror off in power-down

* precharge through Rb/10
xrqn biasn qn vssa sky130_fd_pr__res_high_po_0p35 l=13 ; 12k
xtqn qn pre gn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrqp biasp qp vssa sky130_fd_pr__res_high_po_0p35 l=52 ; 48k
xtqp1 qp pre gp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtqp2 qp preb gp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrqm vssa qm vssa sky130_fd_pr__res_high_po_0p35 l=52 ; 48k limits the mirror's current while its gate is pulled down
xtqm1 qm pre dn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror gate pulled toward vssa, below its final level, and the diode recovers fast from there. L=0.5: in power-down the full supply lies across these two
xtqm2 qm preb dn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rimdet_squarer
