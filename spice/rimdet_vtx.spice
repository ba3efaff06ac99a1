* RIMDET squarer gate bias, comparator tail and precharge drivers

.subckt rimdet_vtx ibias vbn vbp vbnpre vbppre icmp pd pdb pre preb vdda vssa

* IBIAS reference, 0.5 uA per NMOS unit
xinsw   ibias pdb nref vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch, L=0.5 for low leakage hot
xinoff  nref pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down, small
xref1   nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, small gate area for fast wake-up
xref2   nref nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit

* PMOS mirror gate, 2 uA
xpgn1   pgn nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit; 2 uA pulls pgate down fast
xpgn2   pgn nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xpgn3   pgn nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xpgn4   pgn nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xpgsw   pgate pdb pgn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch
xpgd1   pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit, 0.5 uA
xpgd2   pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xpgd3   pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xpgd4   pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xpgoff  pgate pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-up, small

* VBN diode, 1 uA
xvnf1   vnf pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit, small long feed
xvnf2   vnf pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xvnsw   vbn pd vnf vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch
xvnd    vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; squarer NMOS size at its 1 uA
xvnoff  vbn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down, small

* VBP diode, 1 uA
xvpd1   vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size at its 0.25 uA
xvpd2   vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size
xvpd3   vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size
xvpd4   vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size
xvpf1   vpf nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, small long feed
xvpf2   vpf nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xvpsw   vbp pdb vpf vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series switch
xvpoff  vbp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-up, small

* comparator tail, 2 uA
xcm1    cmf nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xcm2    cmf nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xcm3    cmf nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xcm4    cmf nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xcmsw   icmp pdb cmf vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series switch

* Wake-up boost on vbn. The diode charging its own gate at 1 uA would miss the
* 1 us settling, so xbnb adds about 8 uA until the sense copy carries half of
* its final 0.5 uA, some 30 mV below vbn.
xbns    bns vbn bnss vssa sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; half the vbn diode, same density
xbnssw  bnss pdb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch
xbnm1   bns bns vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small 1:1 mirror
xbnm2   bnz bns vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small 1:1 mirror
xbnmoff bns pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-up, small
xbnr1   bnrs nref bnr vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units in series, about 0.25 uA
xbnr2   bnr nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xbnrsw  bnz pdb bnrs vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series switch
xbnzd   bnz bnz vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger of the boost mirror
xbnzoff bnz pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-up, small
xbnb    bnb bnz vdda vdda sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=30 ad=8.7 as=8.7 pd=77.4 ps=77.4 ; 30 fingers, gain 30
xbnbsw  vbn pd bnb vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series switch

* Wake-up boost on vbp, the same in mirror image
xbps    bps vbp bpss vdda sky130_fd_pr__pfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; two squarer PMOS widths, 0.5 uA at vbp
xbpssw  bpss pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch
xbpm1   bps bps vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small 1:1 mirror
xbpm2   bpz bps vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small 1:1 mirror
xbpmoff bps pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down, small
xbpr1   bprs pgate bpr vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two PMOS units in series, about 0.25 uA
xbpr2   bpr pgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xbprsw  bpz pd bprs vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series switch
xbpzd   bpz bpz vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger of the boost mirror
xbpzoff bpz pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down, small
xbpb    bpb bpz vssa vssa sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=30 ad=8.7 as=8.7 pd=77.4 ps=77.4 ; 30 fingers, gain 30
xbpbsw  vbp pdb bpb vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series switch

* Precharge references. They hang on their own PMOS mirror gate so that
* switching them at the pre edges does not kick pgate and with it vbn.
xqgn1   qgn nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xqgn2   qgn nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xqgn3   qgn nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xqgn4   qgn nref vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit
xqgsw   qgate pdb qgn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch
xqgd1   qgate qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit, as pgate
xqgd2   qgate qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xqgd3   qgate qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xqgd4   qgate qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xqgoff  qgate pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-up, small

* idle bias for the precharge output stages
xidf    idf qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xidsw   idg preb idf vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series switch
xidd    idg idg vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; narrow and long, so xnidl runs near 20 uA
xidoff  idg preb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down, small

* vbnpre driver: NMOS follower whose gate fg is set so that a copy of the vbn
* diode at vbnpre carries the same 1 uA as the vbn diode. fg starts at vdda so
* the follower overdrives the load for the first tens of ns. xnlim is kept weak
* so that the sense current cannot then pull fg far below its final level,
* from where 1 uA would take most of a microsecond to bring it back.
xnsen   nsd vbnpre vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; copy of xvnd
xnlim   fg pre nsd vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, weak on purpose
xnclp   nsd vdda vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off; its junction clamps the kick from xnsen channel charge at the pre edge
xnrf1   nrf qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit, as xvnf1
xnrf2   nrf qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xnrsw   fg preb nrf vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch
xnfgon  fg pre vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; presets fg high, small
xnfol   nfd fg vbnpre vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; lvt for headroom at ss_cold
xnfsw   nfd preb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series switch, keeps the start peak under 0.3 mA
xnidl   nid idg vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 20 uA idle in the follower
xnisw   vbnpre pre nid vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series switch
xnrz    fg fgz vssa sky130_fd_pr__res_high_po_0p35 l=10 ; about 9 kohm, zero for phase margin
xncc1   fgz vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF unit
xncc2   fgz vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF unit, dominant pole

* vbppre driver: NMOS sink beside a PMOS shunt diode. The sink gate sg is set
* so that copies of the vbp diode at vbppre carry 2 uA. sg starts at vdda and
* xplim is kept weak for the same reason as xnlim.
xpsen1  psd vbppre vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size at 0.25 uA
xpsen2  psd vbppre vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size
xpsen3  psd vbppre vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size
xpsen4  psd vbppre vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size
xpsen5  psd vbppre vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size
xpsen6  psd vbppre vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size
xpsen7  psd vbppre vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size
xpsen8  psd vbppre vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; squarer PMOS size
xpssw   psm preb psd vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch and cascode
xpsm1   psm psm vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 mirror
xpsm2   psl psm vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 mirror
xpsmoff psm preb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-down, small
xplim   sg pre psl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch, weak on purpose
xprf1   prf qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xprf2   prf qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xprf3   prf qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xprf4   prf qgate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS unit
xprsw   sg preb prf vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch
xpsgon  sg pre vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; presets sg high, small
xpsnk   psk sg vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; strong start, idles at the shunt current
xpsksw  vbppre pre psk vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series switch, keeps the start peak under 0.5 mA
xpshd   psh vbppre vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; shunt diode, 10 to 14 uA at vbp
xpshsw  vbppre preb psh vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; series switch
xprz    sg sgz vssa sky130_fd_pr__res_high_po_0p35 l=5 ; about 4.6 kohm: the zero for phase margin, low enough that the loop gain above it stays 8 dB under unity at ss_cold
xpcc1   sgz vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF unit
xpcc2   sgz vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF unit
xpcc3   sgz vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF unit
xpcc4   sgz vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF unit, dominant pole

.ends rimdet_vtx
