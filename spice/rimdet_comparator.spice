* RIMDET comparator: PMOS pair into a cross-coupled load, then a current comparator and an inverter

.subckt rimdet_comparator inp inn out ib pd pdb vdda vssa

* header switch
xsw     vsw pd vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 8 mV drop at 15 uA, long gate for low leakage hot

* bias diode on ib
xbd1    ib pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit, 1 uA in weak inversion so the tail needs only 0.1 V
xbd2    ib pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit
* The diode link opens in power-down, so pb can go to vdda while ib is left to the extractor.
xlink   pb pd ib vdda sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; lvt, on with the 0.85 V of gate drive at ss_cold; no DC current
xpbup   pb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pull-up, small

* tail, 10 uA
xt1     tail pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit; ten units copy the 2 uA on ib into the 10 uA tail that sets the 200 ns delay
xt2     tail pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit
xt3     tail pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit
xt4     tail pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit
xt5     tail pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit
xt6     tail pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit
xt7     tail pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit
xt8     tail pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit
xt9     tail pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit
xt10    tail pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit

* input pair
* Wells sit on vdda: the body effect lifts the sources at low common mode, which keeps the
* pair out of triode at ff_hot with 0.30 V in.
* As V_a comes past V_r the tail falls and the channel charge of the side turning off flows out
* through its gate, which pulls V_r the wrong way for a few mV and holds up the decision. That
* charge grows with L squared at a given current, so the area is spent on width: 17/2.5 fingers
* instead of 17/7.5 cut the dip on V_r from 4.5 to 2 mV at 125 C.
xip1    da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; 24 x 17/2.5 = 1020 um2 a side for 0.48 mV sigma; short L for a small channel charge
xip2    da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip3    da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip4    da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip5    da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip6    da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip7    da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip8    da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip9    da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip10   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip11   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip12   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip13   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip14   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip15   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip16   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip17   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip18   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip19   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip20   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip21   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip22   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip23   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xip24   da inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin1    db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit, as xip1
xin2    db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin3    db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin4    db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin5    db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin6    db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin7    db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin8    db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin9    db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin10   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin11   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin12   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin13   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin14   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin15   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin16   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin17   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin18   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin19   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin20   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin21   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin22   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin23   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xin24   db inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit

* first-stage load
* The cross pair is 22 % stronger than the diodes, which gives about 0.5 mV of static hysteresis
* either side at tt and about 0.4 mV at ff_hot. The short input fingers' drain feedback takes back
* much of the cross pair's excess, hot most of all, so 9 % would leave almost none. Keep both widths
* inside the 1 to 3 um model bin: a bin edge between them moves the trips.
xda     da da vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.8 l=7 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; about 0.5 uA at balance, the cross pair taking the rest, and 2 uA once switched; Vov of 0.1 to 0.3 V keeps the node low for 0.30 V inputs
xdb     db db vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.8 l=7 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; as xda
xxa     da db vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.2 l=7 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; 2.2/1.8 sets the hysteresis
xxb     db da vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2.2 l=7 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; as xxa

* bleed sinks, 4 uA a side
* They take four fifths of each input current away from the load, so an input step moves the
* load current ratio five times as far. That cuts both the hysteresis per unit of cross-pair
* excess and the offset from load mismatch.
* The hysteresis then follows tail minus bleed, so the bleed reference copies the tail: same
* unit, and its drain sits behind replica input fingers so it sees the tail's drain voltage,
* including the squeeze at ss_cold with 0.8 V in.
xbn     rep pb vsw vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; unit
xrp1    bnp inp rep vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; three input fingers per input, at the pair's current density
xrp2    bnp inp rep vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xrp3    bnp inp rep vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xrn1    bnp inn rep vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xrn2    bnp inn rep vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xrn3    bnp inn rep vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=2.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; unit
xbnd    bnp bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, low gm/I for little offset and a small drain
xbla1   da bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xbla2   da bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xbla3   da bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xbla4   da bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xblb1   db bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xblb2   db bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xblb3   db bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit
xblb4   db bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit

* second stage
* The stage switches where da crosses db, whatever the corner. A fixed threshold on db alone
* would have to sit between levels that move with the corner.
xs2t    t2 bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bleed unit, 1 uA
xs2a    y da t2 vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; small gate on da; its offset is far below the node swing
xs2b    x db t2 vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; as xs2a
xs2m    y y vsw vdda sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; mirror, small
xs2o    x y vsw vdda sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; mirror, pulls x to the rail

* bias watch
* With no current into IBIAS every stage above is off and x would float wherever it was left, which
* can read as a signal. The bleed units hold wd low while the bias is there; without it the weak xwp
* pulls wd up, and xwu pulls x up so that the output reads no signal.
xwn1    wd bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bleed unit
xwn2    wd bnp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; bleed unit, 2 uA against xwp's 0.3 to 0.8 uA
xwp     wd vssa vsw vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up
xwip    wb wd vsw vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwin    wb wd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwu     x wb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, off while wb is high; from vdda, not vsw, so that in power-down it cannot feed x back into vsw

* output inverter
xon     out x vssa vssa sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; drives 30 fF in a few ns; holds out low in power-down
xop     out x vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L=0.5 for low leakage hot in power-down, still a 3 ns rise into 30 fF at ss_cold

* power-down clamps
xcda    da pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small
xcdb    db pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small
xcbn    bnp pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small
xcx     x pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; x high holds out low, no signal
xcy     y pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small

.ends rimdet_comparator
