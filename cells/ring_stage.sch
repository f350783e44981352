v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=band0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=band1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=band2}
C {ipin.sym} -300 280 0 0 {name=p8 lab=start}
C {iopin.sym} -300 320 0 1 {name=p9 lab=vreg}
C {iopin.sym} -300 360 0 1 {name=p10 lab=vss}
C {nfet.sym} 0 0 0 0 {name=MNA model=nmos_slvt nfin=32}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {32 fins: phase-spacing mismatch} 60 -45 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=MPA model=pmos_slvt nfin=32}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vreg}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vreg}
T {32 fins: phase-spacing mismatch} 420 -45 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=MNB model=nmos_slvt nfin=32}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=outp}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {32 fins: phase-spacing mismatch} 780 -45 0 0 0.2 0.2 {}
C {pfet.sym} 1080 0 0 0 {name=MPB model=pmos_slvt nfin=32}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vreg}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vreg}
T {32 fins: phase-spacing mismatch} 1140 -45 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=MKNA model=nmos_slvt nfin=12}
C {lab_pin.sym} -20 220 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=outn}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {12 fins: weaker than the drivers} 60 175 0 0 0.2 0.2 {}
C {pfet.sym} 360 220 0 0 {name=MKPA model=pmos_slvt nfin=12}
C {lab_pin.sym} 340 220 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 380 190 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=vreg}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=vreg}
T {12 fins: weaker than the drivers} 420 175 0 0 0.2 0.2 {}
C {nfet.sym} 720 220 0 0 {name=MKNB model=nmos_slvt nfin=12}
C {lab_pin.sym} 700 220 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 740 190 0 1 {name=l26 lab=outp}
C {lab_pin.sym} 740 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 740 220 0 1 {name=l28 lab=vss}
T {12 fins: weaker than the drivers} 780 175 0 0 0.2 0.2 {}
C {pfet.sym} 1080 220 0 0 {name=MKPB model=pmos_slvt nfin=12}
C {lab_pin.sym} 1060 220 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1100 190 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 1100 250 0 1 {name=l31 lab=vreg}
C {lab_pin.sym} 1100 220 0 1 {name=l32 lab=vreg}
T {12 fins: weaker than the drivers} 1140 175 0 0 0.2 0.2 {}
C {cap.sym} 0 440 0 0 {name=C0P value="\{20f*cap_scale\}"}
C {lab_pin.sym} 0 410 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 0 470 0 1 {name=l34 lab=vss}
T {20 fF: sets the band 0 speed} 60 395 0 0 0.2 0.2 {}
C {cap.sym} 360 440 0 0 {name=C0N value="\{20f*cap_scale\}"}
C {lab_pin.sym} 360 410 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 360 470 0 1 {name=l36 lab=vss}
T {20 fF: sets the band 0 speed} 420 395 0 0 0.2 0.2 {}
C {cap.sym} 720 440 0 0 {name=CB0P value="\{4.6f*cap_scale\}"}
C {lab_pin.sym} 720 410 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 720 470 0 1 {name=l38 lab=bp0}
T {4.6 fF: an eighth of the node} 780 395 0 0 0.2 0.2 {}
C {nfet.sym} 1080 440 0 0 {name=MS0P model=nmos_lvt nfin=6}
C {lab_pin.sym} 1060 440 0 0 {name=l39 lab=band0}
C {lab_pin.sym} 1100 410 0 1 {name=l40 lab=bp0}
C {lab_pin.sym} 1100 470 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1100 440 0 1 {name=l42 lab=vss}
T {6 fins: RC of a few ps} 1140 395 0 0 0.2 0.2 {}
C {cap.sym} 0 660 0 0 {name=CB0N value="\{4.6f*cap_scale\}"}
C {lab_pin.sym} 0 630 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 0 690 0 1 {name=l44 lab=bn0}
T {4.6 fF: an eighth of the node} 60 615 0 0 0.2 0.2 {}
C {nfet.sym} 360 660 0 0 {name=MS0N model=nmos_lvt nfin=6}
C {lab_pin.sym} 340 660 0 0 {name=l45 lab=band0}
C {lab_pin.sym} 380 630 0 1 {name=l46 lab=bn0}
C {lab_pin.sym} 380 690 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 660 0 1 {name=l48 lab=vss}
T {6 fins: RC of a few ps} 420 615 0 0 0.2 0.2 {}
C {cap.sym} 720 660 0 0 {name=CB1P value="\{9.2f*cap_scale\}"}
C {lab_pin.sym} 720 630 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 720 690 0 1 {name=l50 lab=bp1}
T {9.2 fF: 2 units} 780 615 0 0 0.2 0.2 {}
C {nfet.sym} 1080 660 0 0 {name=MS1P model=nmos_lvt nfin=12}
C {lab_pin.sym} 1060 660 0 0 {name=l51 lab=band1}
C {lab_pin.sym} 1100 630 0 1 {name=l52 lab=bp1}
C {lab_pin.sym} 1100 690 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1100 660 0 1 {name=l54 lab=vss}
T {12 fins: RC of a few ps} 1140 615 0 0 0.2 0.2 {}
C {cap.sym} 0 880 0 0 {name=CB1N value="\{9.2f*cap_scale\}"}
C {lab_pin.sym} 0 850 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 0 910 0 1 {name=l56 lab=bn1}
T {9.2 fF: 2 units} 60 835 0 0 0.2 0.2 {}
C {nfet.sym} 360 880 0 0 {name=MS1N model=nmos_lvt nfin=12}
C {lab_pin.sym} 340 880 0 0 {name=l57 lab=band1}
C {lab_pin.sym} 380 850 0 1 {name=l58 lab=bn1}
C {lab_pin.sym} 380 910 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 380 880 0 1 {name=l60 lab=vss}
T {12 fins: RC of a few ps} 420 835 0 0 0.2 0.2 {}
C {cap.sym} 720 880 0 0 {name=CB2P value="\{18.4f*cap_scale\}"}
C {lab_pin.sym} 720 850 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 720 910 0 1 {name=l62 lab=bp2}
T {18.4 fF: 4 units} 780 835 0 0 0.2 0.2 {}
C {nfet.sym} 1080 880 0 0 {name=MS2P model=nmos_lvt nfin=24}
C {lab_pin.sym} 1060 880 0 0 {name=l63 lab=band2}
C {lab_pin.sym} 1100 850 0 1 {name=l64 lab=bp2}
C {lab_pin.sym} 1100 910 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1100 880 0 1 {name=l66 lab=vss}
T {24 fins: RC of a few ps} 1140 835 0 0 0.2 0.2 {}
C {cap.sym} 0 1100 0 0 {name=CB2N value="\{18.4f*cap_scale\}"}
C {lab_pin.sym} 0 1070 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 0 1130 0 1 {name=l68 lab=bn2}
T {18.4 fF: 4 units} 60 1055 0 0 0.2 0.2 {}
C {nfet.sym} 360 1100 0 0 {name=MS2N model=nmos_lvt nfin=24}
C {lab_pin.sym} 340 1100 0 0 {name=l69 lab=band2}
C {lab_pin.sym} 380 1070 0 1 {name=l70 lab=bn2}
C {lab_pin.sym} 380 1130 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 380 1100 0 1 {name=l72 lab=vss}
T {24 fins: RC of a few ps} 420 1055 0 0 0.2 0.2 {}
C {nfet.sym} 720 1100 0 0 {name=MH model=nmos_lvt nfin=8}
C {lab_pin.sym} 700 1100 0 0 {name=l73 lab=hold}
C {lab_pin.sym} 740 1070 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 740 1130 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 740 1100 0 1 {name=l76 lab=vss}
T {8 fins: overrides the driver} 780 1055 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1100 0 0 {name=MHD model=nmos_lvt nfin=8}
C {lab_pin.sym} 1060 1100 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1100 1070 0 1 {name=l78 lab=outn}
C {lab_pin.sym} 1100 1130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1100 1100 0 1 {name=l80 lab=vss}
T {dummy: equal load on outn} 1140 1055 0 0 0.2 0.2 {}
C {nfet.sym} 0 1320 0 0 {name=MDN model=nmos_slvt nfin=2}
C {lab_pin.sym} -20 1320 0 0 {name=l81 lab=vreg}
C {lab_pin.sym} 20 1290 0 1 {name=l82 lab=hold}
C {lab_pin.sym} 20 1350 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l84 lab=vss}
T {2 fins: trips near 0.2 V} 60 1275 0 0 0.2 0.2 {}
C {pfet.sym} 360 1320 0 0 {name=MDP1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 340 1320 0 0 {name=l85 lab=vreg}
C {lab_pin.sym} 380 1290 0 1 {name=l86 lab=hold}
C {lab_pin.sym} 380 1350 0 1 {name=l87 lab=dm}
C {lab_pin.sym} 380 1320 0 1 {name=l88 lab=start}
T {1 fin, stacked: weak pull-up} 420 1275 0 0 0.2 0.2 {}
C {pfet.sym} 720 1320 0 0 {name=MDP2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 700 1320 0 0 {name=l89 lab=vreg}
C {lab_pin.sym} 740 1290 0 1 {name=l90 lab=dm}
C {lab_pin.sym} 740 1350 0 1 {name=l91 lab=start}
C {lab_pin.sym} 740 1320 0 1 {name=l92 lab=start}
T {1 fin, stacked: weak pull-up} 780 1275 0 0 0.2 0.2 {}
