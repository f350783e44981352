v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CONSTANT-GM CORE: K = 4, N1 and N2 in strong inversion, two in series} -100 -560 0 0 0.3 0.3 {}
T {16 fins: headroom above vbn} -30 -420 0 0 0.15 0.15 {}
T {series with MP1A: length} 230 -420 0 0 0.15 0.15 {}
T {1 fin: strong inversion} 490 -420 0 0 0.15 0.15 {}
T {series with MN1A: length} 750 -420 0 0 0.15 0.15 {}
T {16 fins: matches MP1} 1010 -420 0 0 0.15 0.15 {}
T {series with MP2A: length} 1270 -420 0 0 0.15 0.15 {}
T {4 fins: K = 4} 1530 -420 0 0 0.15 0.15 {}
T {series with MN2A: length} 1790 -420 0 0 0.15 0.15 {}
T {RB: same kind as filter R} -30 -180 0 0 0.15 0.15 {}
T {1 fin: off clamp only} 230 -180 0 0 0.15 0.15 {}
T {1 fin: off clamp only} 490 -180 0 0 0.15 0.15 {}
T {quiets vbn, slows the kick} 750 -180 0 0 0.15 0.15 {}
T {holds Vsg against vdd steps} 1010 -180 0 0 0.15 0.15 {}
T {1 fin: light load on en} 1270 -180 0 0 0.15 0.15 {}
T {1 fin: light load on en} 1530 -180 0 0 0.15 0.15 {}
T {2 fins: drives the footer} 1790 -180 0 0 0.15 0.15 {}
T {2 fins: drives the footer} -30 60 0 0 0.15 0.15 {}
T {weak pull-up: trips at low vbn} -30 300 0 0 0.15 0.15 {}
T {series with MSUPA: length} 230 300 0 0 0.15 0.15 {}
T {1 fin: pulls start low} 490 300 0 0 0.15 0.15 {}
T {rvt: no leak when idle} 750 300 0 0 0.15 0.15 {}
T {1 fin: no fight when off} 1010 300 0 0 0.15 0.15 {}
T {slows the release of the kick} 1270 300 0 0 0.15 0.15 {}
T {4 fins: core copy, ratio sets I0} -30 540 0 0 0.15 0.15 {}
T {series with MP3A: length} 230 540 0 0 0.15 0.15 {}
T {5 fins: I0 per fin} 490 540 0 0 0.15 0.15 {}
T {series with MNDA: length} 750 540 0 0 0.15 0.15 {}
T {1 fin: off clamp only} 1010 540 0 0 0.15 0.15 {}
T {quiets the unit gate line} 1270 540 0 0 0.15 0.15 {}
T {ICODE: binary units of I0 into the wide-swing reference} -100 580 0 0 0.3 0.3 {}
T {1 fin: weight 1} -30 720 0 0 0.15 0.15 {}
T {series with MU0A: length} 230 720 0 0 0.15 0.15 {}
T {1 fin: scales with unit} 490 720 0 0 0.15 0.15 {}
T {2 fins: weight 2} 750 720 0 0 0.15 0.15 {}
T {series with MU1A: length} 1010 720 0 0 0.15 0.15 {}
T {2 fins: scales with unit} 1270 720 0 0 0.15 0.15 {}
T {4 fins: weight 4} 1530 720 0 0 0.15 0.15 {}
T {series with MU2A: length} 1790 720 0 0 0.15 0.15 {}
T {4 fins: scales with unit} 2050 720 0 0 0.15 0.15 {}
T {8 fins: weight 8} -30 960 0 0 0.15 0.15 {}
T {series with MU3A: length} 230 960 0 0 0.15 0.15 {}
T {8 fins: scales with unit} 490 960 0 0 0.15 0.15 {}
T {16 fins: weight 16} 750 960 0 0 0.15 0.15 {}
T {series with MU4A: length} 1010 960 0 0 0.15 0.15 {}
T {16 fins: scales with unit} 1270 960 0 0 0.15 0.15 {}
T {16 fins: reference of the output} -30 1200 0 0 0.15 0.15 {}
T {series with MPDA: length} 230 1200 0 0 0.15 0.15 {}
T {16 fins: replica of output cascodes} 490 1200 0 0 0.15 0.15 {}
T {series with MPCA: length} 750 1200 0 0 0.15 0.15 {}
T {1 fin: off clamp only} 1010 1200 0 0 0.15 0.15 {}
T {holds Vsg of the outputs} 1270 1200 0 0 0.15 0.15 {}
T {1 fin, 4 long: low vcas} -30 1440 0 0 0.15 0.15 {}
T {series with MPVA: length} 230 1440 0 0 0.15 0.15 {}
T {series with MPVA: length} 490 1440 0 0 0.15 0.15 {}
T {series with MPVA: length} 750 1440 0 0 0.15 0.15 {}
T {4 fins: 4 I0 for vcas} 1010 1440 0 0 0.15 0.15 {}
T {series with MNVA: length} 1270 1440 0 0 0.15 0.15 {}
T {absorbs switch gate charge} 1530 1440 0 0 0.15 0.15 {}
T {OUTPUT: the switch is the cascode, on at vcas} -100 1640 0 0 0.3 0.3 {}
T {1 fin: gate driver} -30 1780 0 0 0.15 0.15 {}
T {1 fin: gate driver} 230 1780 0 0 0.15 0.15 {}
T {19 fins: Iu = 19/16 I0 a unit} -30 2260 0 0 0.15 0.15 {}
T {series with MOBA: length} 230 2260 0 0 0.15 0.15 {}
T {19 fins: cascode and switch} 490 2260 0 0 0.15 0.15 {}
T {series with MSBA: length} 750 2260 0 0 0.15 0.15 {}
T {TAPS: ratio of vdd, off with en} -100 2640 0 0 0.3 0.3 {}
T {vhigh 0.55 V at 0.7 V} -30 2780 0 0 0.15 0.15 {}
T {vmid 0.42 V at 0.7 V} 230 2780 0 0 0.15 0.15 {}
T {vlow 0.30 V at 0.7 V} 490 2780 0 0 0.15 0.15 {}
T {vlow less the footer} 750 2780 0 0 0.15 0.15 {}
T {64 fins: 2% of the ladder} 1010 2780 0 0 0.15 0.15 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=icode0}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=icode1}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=icode2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=icode3}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=icode4}
C {opin.sym} -400 -40 0 0 {name=p10 lab=iref}
C {opin.sym} -400 0 0 0 {name=p11 lab=vlow}
C {opin.sym} -400 40 0 0 {name=p12 lab=vmid}
C {opin.sym} -400 80 0 0 {name=p13 lab=vhigh}
C {iopin.sym} -400 120 0 1 {name=p14 lab=vdd}
C {iopin.sym} -400 160 0 1 {name=p15 lab=vss}
C {pfet.sym} 0 -460 0 0 {name=MP1A model=pmos_slvt nfin=16}
C {lab_pin.sym} -20 -460 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -490 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=mp1_1}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vdd}
C {pfet.sym} 260 -460 0 0 {name=MP1B model=pmos_slvt nfin=16}
C {lab_pin.sym} 240 -460 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 280 -490 0 1 {name=l6 lab=mp1_1}
C {lab_pin.sym} 280 -430 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 -460 0 1 {name=l8 lab=vdd}
C {nfet.sym} 520 -460 0 0 {name=MN1A model=nmos_slvt nfin=1}
C {lab_pin.sym} 500 -460 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 540 -490 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 540 -430 0 1 {name=l11 lab=mn1_1}
C {lab_pin.sym} 540 -460 0 1 {name=l12 lab=vss}
C {nfet.sym} 780 -460 0 0 {name=MN1B model=nmos_slvt nfin=1}
C {lab_pin.sym} 760 -460 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 800 -490 0 1 {name=l14 lab=mn1_1}
C {lab_pin.sym} 800 -430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 -460 0 1 {name=l16 lab=vss}
C {pfet.sym} 1040 -460 0 0 {name=MP2A model=pmos_slvt nfin=16}
C {lab_pin.sym} 1020 -460 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1060 -490 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 1060 -430 0 1 {name=l19 lab=mp2_1}
C {lab_pin.sym} 1060 -460 0 1 {name=l20 lab=vdd}
C {pfet.sym} 1300 -460 0 0 {name=MP2B model=pmos_slvt nfin=16}
C {lab_pin.sym} 1280 -460 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1320 -490 0 1 {name=l22 lab=mp2_1}
C {lab_pin.sym} 1320 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 -460 0 1 {name=l24 lab=vdd}
C {nfet.sym} 1560 -460 0 0 {name=MN2A model=nmos_slvt nfin=4}
C {lab_pin.sym} 1540 -460 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 1580 -490 0 1 {name=l26 lab=vbp}
C {lab_pin.sym} 1580 -430 0 1 {name=l27 lab=mn2_1}
C {lab_pin.sym} 1580 -460 0 1 {name=l28 lab=vss}
C {nfet.sym} 1820 -460 0 0 {name=MN2B model=nmos_slvt nfin=4}
C {lab_pin.sym} 1800 -460 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 1840 -490 0 1 {name=l30 lab=mn2_1}
C {lab_pin.sym} 1840 -430 0 1 {name=l31 lab=nrb}
C {lab_pin.sym} 1840 -460 0 1 {name=l32 lab=vss}
C {res.sym} 0 -220 0 0 {name=RB value="\{17.5k*res_scale\}"}
C {lab_pin.sym} 0 -250 0 1 {name=l33 lab=nrb}
C {lab_pin.sym} 0 -190 0 1 {name=l34 lab=vss}
C {pfet.sym} 260 -220 0 0 {name=MOFFP model=pmos_rvt nfin=1}
C {lab_pin.sym} 240 -220 0 0 {name=l35 lab=on}
C {lab_pin.sym} 280 -250 0 1 {name=l36 lab=vbp}
C {lab_pin.sym} 280 -190 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 280 -220 0 1 {name=l38 lab=vdd}
C {nfet.sym} 520 -220 0 0 {name=MOFFN model=nmos_rvt nfin=1}
C {lab_pin.sym} 500 -220 0 0 {name=l39 lab=en_b}
C {lab_pin.sym} 540 -250 0 1 {name=l40 lab=vbn}
C {lab_pin.sym} 540 -190 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 540 -220 0 1 {name=l42 lab=vss}
C {cap.sym} 780 -220 0 0 {name=CBN value="\{100f*cap_scale\}"}
C {lab_pin.sym} 780 -250 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 780 -190 0 1 {name=l44 lab=vss}
C {cap.sym} 1040 -220 0 0 {name=CBP value="\{100f*cap_scale\}"}
C {lab_pin.sym} 1040 -250 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1040 -190 0 1 {name=l46 lab=vbp}
C {pfet.sym} 1300 -220 0 0 {name=MENP model=pmos_rvt nfin=1}
C {lab_pin.sym} 1280 -220 0 0 {name=l47 lab=en}
C {lab_pin.sym} 1320 -250 0 1 {name=l48 lab=en_b}
C {lab_pin.sym} 1320 -190 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1320 -220 0 1 {name=l50 lab=vdd}
C {nfet.sym} 1560 -220 0 0 {name=MENN model=nmos_rvt nfin=1}
C {lab_pin.sym} 1540 -220 0 0 {name=l51 lab=en}
C {lab_pin.sym} 1580 -250 0 1 {name=l52 lab=en_b}
C {lab_pin.sym} 1580 -190 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1580 -220 0 1 {name=l54 lab=vss}
C {pfet.sym} 1820 -220 0 0 {name=MONP model=pmos_rvt nfin=2}
C {lab_pin.sym} 1800 -220 0 0 {name=l55 lab=en_b}
C {lab_pin.sym} 1840 -250 0 1 {name=l56 lab=on}
C {lab_pin.sym} 1840 -190 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1840 -220 0 1 {name=l58 lab=vdd}
C {nfet.sym} 0 20 0 0 {name=MONN model=nmos_rvt nfin=2}
C {lab_pin.sym} -20 20 0 0 {name=l59 lab=en_b}
C {lab_pin.sym} 20 -10 0 1 {name=l60 lab=on}
C {lab_pin.sym} 20 50 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l62 lab=vss}
C {pfet.sym} 0 260 0 0 {name=MSUPA model=pmos_sram nfin=1}
C {lab_pin.sym} -20 260 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l64 lab=start}
C {lab_pin.sym} 20 290 0 1 {name=l65 lab=msup_1}
C {lab_pin.sym} 20 260 0 1 {name=l66 lab=vdd}
C {pfet.sym} 260 260 0 0 {name=MSUPB model=pmos_sram nfin=1}
C {lab_pin.sym} 240 260 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 280 230 0 1 {name=l68 lab=msup_1}
C {lab_pin.sym} 280 290 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 280 260 0 1 {name=l70 lab=vdd}
C {nfet.sym} 520 260 0 0 {name=MSUN model=nmos_lvt nfin=1}
C {lab_pin.sym} 500 260 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} 540 230 0 1 {name=l72 lab=start}
C {lab_pin.sym} 540 290 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l74 lab=vss}
C {nfet.sym} 780 260 0 0 {name=MST model=nmos_rvt nfin=1}
C {lab_pin.sym} 760 260 0 0 {name=l75 lab=start}
C {lab_pin.sym} 800 230 0 1 {name=l76 lab=vbp}
C {lab_pin.sym} 800 290 0 1 {name=l77 lab=kick}
C {lab_pin.sym} 800 260 0 1 {name=l78 lab=vss}
C {nfet.sym} 1040 260 0 0 {name=MSTE model=nmos_rvt nfin=1}
C {lab_pin.sym} 1020 260 0 0 {name=l79 lab=on}
C {lab_pin.sym} 1060 230 0 1 {name=l80 lab=kick}
C {lab_pin.sym} 1060 290 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l82 lab=vss}
C {cap.sym} 1300 260 0 0 {name=CST value="\{20f*cap_scale\}"}
C {lab_pin.sym} 1300 230 0 1 {name=l83 lab=start}
C {lab_pin.sym} 1300 290 0 1 {name=l84 lab=vss}
C {pfet.sym} 0 500 0 0 {name=MP3A model=pmos_slvt nfin=4}
C {lab_pin.sym} -20 500 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 20 470 0 1 {name=l86 lab=vbd}
C {lab_pin.sym} 20 530 0 1 {name=l87 lab=mp3_1}
C {lab_pin.sym} 20 500 0 1 {name=l88 lab=vdd}
C {pfet.sym} 260 500 0 0 {name=MP3B model=pmos_slvt nfin=4}
C {lab_pin.sym} 240 500 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 280 470 0 1 {name=l90 lab=mp3_1}
C {lab_pin.sym} 280 530 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 280 500 0 1 {name=l92 lab=vdd}
C {nfet.sym} 520 500 0 0 {name=MNDA model=nmos_lvt nfin=5}
C {lab_pin.sym} 500 500 0 0 {name=l93 lab=vbd}
C {lab_pin.sym} 540 470 0 1 {name=l94 lab=vbd}
C {lab_pin.sym} 540 530 0 1 {name=l95 lab=mnd_1}
C {lab_pin.sym} 540 500 0 1 {name=l96 lab=vss}
C {nfet.sym} 780 500 0 0 {name=MNDB model=nmos_lvt nfin=5}
C {lab_pin.sym} 760 500 0 0 {name=l97 lab=vbd}
C {lab_pin.sym} 800 470 0 1 {name=l98 lab=mnd_1}
C {lab_pin.sym} 800 530 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 800 500 0 1 {name=l100 lab=vss}
C {nfet.sym} 1040 500 0 0 {name=MOFFD model=nmos_rvt nfin=1}
C {lab_pin.sym} 1020 500 0 0 {name=l101 lab=en_b}
C {lab_pin.sym} 1060 470 0 1 {name=l102 lab=vbd}
C {lab_pin.sym} 1060 530 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1060 500 0 1 {name=l104 lab=vss}
C {cap.sym} 1300 500 0 0 {name=CBD value="\{100f*cap_scale\}"}
C {lab_pin.sym} 1300 470 0 1 {name=l105 lab=vbd}
C {lab_pin.sym} 1300 530 0 1 {name=l106 lab=vss}
C {nfet.sym} 0 680 0 0 {name=MU0A model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 680 0 0 {name=l107 lab=vbd}
C {lab_pin.sym} 20 650 0 1 {name=l108 lab=u0}
C {lab_pin.sym} 20 710 0 1 {name=l109 lab=mu0_1}
C {lab_pin.sym} 20 680 0 1 {name=l110 lab=vss}
C {nfet.sym} 260 680 0 0 {name=MU0B model=nmos_lvt nfin=1}
C {lab_pin.sym} 240 680 0 0 {name=l111 lab=vbd}
C {lab_pin.sym} 280 650 0 1 {name=l112 lab=mu0_1}
C {lab_pin.sym} 280 710 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 280 680 0 1 {name=l114 lab=vss}
C {nfet.sym} 520 680 0 0 {name=MSW0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 500 680 0 0 {name=l115 lab=icode0}
C {lab_pin.sym} 540 650 0 1 {name=l116 lab=vbc}
C {lab_pin.sym} 540 710 0 1 {name=l117 lab=u0}
C {lab_pin.sym} 540 680 0 1 {name=l118 lab=vss}
C {nfet.sym} 780 680 0 0 {name=MU1A model=nmos_lvt nfin=2}
C {lab_pin.sym} 760 680 0 0 {name=l119 lab=vbd}
C {lab_pin.sym} 800 650 0 1 {name=l120 lab=u1}
C {lab_pin.sym} 800 710 0 1 {name=l121 lab=mu1_1}
C {lab_pin.sym} 800 680 0 1 {name=l122 lab=vss}
C {nfet.sym} 1040 680 0 0 {name=MU1B model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 680 0 0 {name=l123 lab=vbd}
C {lab_pin.sym} 1060 650 0 1 {name=l124 lab=mu1_1}
C {lab_pin.sym} 1060 710 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1060 680 0 1 {name=l126 lab=vss}
C {nfet.sym} 1300 680 0 0 {name=MSW1 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1280 680 0 0 {name=l127 lab=icode1}
C {lab_pin.sym} 1320 650 0 1 {name=l128 lab=vbc}
C {lab_pin.sym} 1320 710 0 1 {name=l129 lab=u1}
C {lab_pin.sym} 1320 680 0 1 {name=l130 lab=vss}
C {nfet.sym} 1560 680 0 0 {name=MU2A model=nmos_lvt nfin=4}
C {lab_pin.sym} 1540 680 0 0 {name=l131 lab=vbd}
C {lab_pin.sym} 1580 650 0 1 {name=l132 lab=u2}
C {lab_pin.sym} 1580 710 0 1 {name=l133 lab=mu2_1}
C {lab_pin.sym} 1580 680 0 1 {name=l134 lab=vss}
C {nfet.sym} 1820 680 0 0 {name=MU2B model=nmos_lvt nfin=4}
C {lab_pin.sym} 1800 680 0 0 {name=l135 lab=vbd}
C {lab_pin.sym} 1840 650 0 1 {name=l136 lab=mu2_1}
C {lab_pin.sym} 1840 710 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1840 680 0 1 {name=l138 lab=vss}
C {nfet.sym} 2080 680 0 0 {name=MSW2 model=nmos_rvt nfin=4}
C {lab_pin.sym} 2060 680 0 0 {name=l139 lab=icode2}
C {lab_pin.sym} 2100 650 0 1 {name=l140 lab=vbc}
C {lab_pin.sym} 2100 710 0 1 {name=l141 lab=u2}
C {lab_pin.sym} 2100 680 0 1 {name=l142 lab=vss}
C {nfet.sym} 0 920 0 0 {name=MU3A model=nmos_lvt nfin=8}
C {lab_pin.sym} -20 920 0 0 {name=l143 lab=vbd}
C {lab_pin.sym} 20 890 0 1 {name=l144 lab=u3}
C {lab_pin.sym} 20 950 0 1 {name=l145 lab=mu3_1}
C {lab_pin.sym} 20 920 0 1 {name=l146 lab=vss}
C {nfet.sym} 260 920 0 0 {name=MU3B model=nmos_lvt nfin=8}
C {lab_pin.sym} 240 920 0 0 {name=l147 lab=vbd}
C {lab_pin.sym} 280 890 0 1 {name=l148 lab=mu3_1}
C {lab_pin.sym} 280 950 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 280 920 0 1 {name=l150 lab=vss}
C {nfet.sym} 520 920 0 0 {name=MSW3 model=nmos_rvt nfin=8}
C {lab_pin.sym} 500 920 0 0 {name=l151 lab=icode3}
C {lab_pin.sym} 540 890 0 1 {name=l152 lab=vbc}
C {lab_pin.sym} 540 950 0 1 {name=l153 lab=u3}
C {lab_pin.sym} 540 920 0 1 {name=l154 lab=vss}
C {nfet.sym} 780 920 0 0 {name=MU4A model=nmos_lvt nfin=16}
C {lab_pin.sym} 760 920 0 0 {name=l155 lab=vbd}
C {lab_pin.sym} 800 890 0 1 {name=l156 lab=u4}
C {lab_pin.sym} 800 950 0 1 {name=l157 lab=mu4_1}
C {lab_pin.sym} 800 920 0 1 {name=l158 lab=vss}
C {nfet.sym} 1040 920 0 0 {name=MU4B model=nmos_lvt nfin=16}
C {lab_pin.sym} 1020 920 0 0 {name=l159 lab=vbd}
C {lab_pin.sym} 1060 890 0 1 {name=l160 lab=mu4_1}
C {lab_pin.sym} 1060 950 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1060 920 0 1 {name=l162 lab=vss}
C {nfet.sym} 1300 920 0 0 {name=MSW4 model=nmos_rvt nfin=16}
C {lab_pin.sym} 1280 920 0 0 {name=l163 lab=icode4}
C {lab_pin.sym} 1320 890 0 1 {name=l164 lab=vbc}
C {lab_pin.sym} 1320 950 0 1 {name=l165 lab=u4}
C {lab_pin.sym} 1320 920 0 1 {name=l166 lab=vss}
C {pfet.sym} 0 1160 0 0 {name=MPDA model=pmos_rvt nfin=16}
C {lab_pin.sym} -20 1160 0 0 {name=l167 lab=vbc}
C {lab_pin.sym} 20 1130 0 1 {name=l168 lab=ref}
C {lab_pin.sym} 20 1190 0 1 {name=l169 lab=mpd_1}
C {lab_pin.sym} 20 1160 0 1 {name=l170 lab=vdd}
C {pfet.sym} 260 1160 0 0 {name=MPDB model=pmos_rvt nfin=16}
C {lab_pin.sym} 240 1160 0 0 {name=l171 lab=vbc}
C {lab_pin.sym} 280 1130 0 1 {name=l172 lab=mpd_1}
C {lab_pin.sym} 280 1190 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 280 1160 0 1 {name=l174 lab=vdd}
C {pfet.sym} 520 1160 0 0 {name=MPCA model=pmos_rvt nfin=16}
C {lab_pin.sym} 500 1160 0 0 {name=l175 lab=vcas}
C {lab_pin.sym} 540 1130 0 1 {name=l176 lab=vbc}
C {lab_pin.sym} 540 1190 0 1 {name=l177 lab=mpc_1}
C {lab_pin.sym} 540 1160 0 1 {name=l178 lab=vdd}
C {pfet.sym} 780 1160 0 0 {name=MPCB model=pmos_rvt nfin=16}
C {lab_pin.sym} 760 1160 0 0 {name=l179 lab=vcas}
C {lab_pin.sym} 800 1130 0 1 {name=l180 lab=mpc_1}
C {lab_pin.sym} 800 1190 0 1 {name=l181 lab=ref}
C {lab_pin.sym} 800 1160 0 1 {name=l182 lab=vdd}
C {pfet.sym} 1040 1160 0 0 {name=MOFFC model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 1160 0 0 {name=l183 lab=on}
C {lab_pin.sym} 1060 1130 0 1 {name=l184 lab=vbc}
C {lab_pin.sym} 1060 1190 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1060 1160 0 1 {name=l186 lab=vdd}
C {cap.sym} 1300 1160 0 0 {name=CBC value="\{100f*cap_scale\}"}
C {lab_pin.sym} 1300 1130 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1300 1190 0 1 {name=l188 lab=vbc}
C {pfet.sym} 0 1400 0 0 {name=MPVA model=pmos_sram nfin=1}
C {lab_pin.sym} -20 1400 0 0 {name=l189 lab=vcas}
C {lab_pin.sym} 20 1370 0 1 {name=l190 lab=vcas}
C {lab_pin.sym} 20 1430 0 1 {name=l191 lab=mpv_1}
C {lab_pin.sym} 20 1400 0 1 {name=l192 lab=vdd}
C {pfet.sym} 260 1400 0 0 {name=MPVB model=pmos_sram nfin=1}
C {lab_pin.sym} 240 1400 0 0 {name=l193 lab=vcas}
C {lab_pin.sym} 280 1370 0 1 {name=l194 lab=mpv_1}
C {lab_pin.sym} 280 1430 0 1 {name=l195 lab=mpv_2}
C {lab_pin.sym} 280 1400 0 1 {name=l196 lab=vdd}
C {pfet.sym} 520 1400 0 0 {name=MPVC model=pmos_sram nfin=1}
C {lab_pin.sym} 500 1400 0 0 {name=l197 lab=vcas}
C {lab_pin.sym} 540 1370 0 1 {name=l198 lab=mpv_2}
C {lab_pin.sym} 540 1430 0 1 {name=l199 lab=mpv_3}
C {lab_pin.sym} 540 1400 0 1 {name=l200 lab=vdd}
C {pfet.sym} 780 1400 0 0 {name=MPVD model=pmos_sram nfin=1}
C {lab_pin.sym} 760 1400 0 0 {name=l201 lab=vcas}
C {lab_pin.sym} 800 1370 0 1 {name=l202 lab=mpv_3}
C {lab_pin.sym} 800 1430 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 800 1400 0 1 {name=l204 lab=vdd}
C {nfet.sym} 1040 1400 0 0 {name=MNVA model=nmos_lvt nfin=4}
C {lab_pin.sym} 1020 1400 0 0 {name=l205 lab=vbd}
C {lab_pin.sym} 1060 1370 0 1 {name=l206 lab=vcas}
C {lab_pin.sym} 1060 1430 0 1 {name=l207 lab=mnv_1}
C {lab_pin.sym} 1060 1400 0 1 {name=l208 lab=vss}
C {nfet.sym} 1300 1400 0 0 {name=MNVB model=nmos_lvt nfin=4}
C {lab_pin.sym} 1280 1400 0 0 {name=l209 lab=vbd}
C {lab_pin.sym} 1320 1370 0 1 {name=l210 lab=mnv_1}
C {lab_pin.sym} 1320 1430 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1320 1400 0 1 {name=l212 lab=vss}
C {cap.sym} 1560 1400 0 0 {name=CCAS value="\{100f*cap_scale\}"}
C {lab_pin.sym} 1560 1370 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1560 1430 0 1 {name=l214 lab=vcas}
C {pfet.sym} 0 1740 0 0 {name=MGBP model=pmos_rvt nfin=1}
C {lab_pin.sym} -20 1740 0 0 {name=l215 lab=on}
C {lab_pin.sym} 20 1710 0 1 {name=l216 lab=gbase}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 20 1740 0 1 {name=l218 lab=vdd}
C {nfet.sym} 260 1740 0 0 {name=MGBN model=nmos_rvt nfin=1}
C {lab_pin.sym} 240 1740 0 0 {name=l219 lab=on}
C {lab_pin.sym} 280 1710 0 1 {name=l220 lab=gbase}
C {lab_pin.sym} 280 1770 0 1 {name=l221 lab=vcas}
C {lab_pin.sym} 280 1740 0 1 {name=l222 lab=vss}
C {pfet.sym} 0 2220 0 0 {name=MOBA model=pmos_rvt nfin=19}
C {lab_pin.sym} -20 2220 0 0 {name=l271 lab=vbc}
C {lab_pin.sym} 20 2190 0 1 {name=l272 lab=obase}
C {lab_pin.sym} 20 2250 0 1 {name=l273 lab=mob_1}
C {lab_pin.sym} 20 2220 0 1 {name=l274 lab=vdd}
C {pfet.sym} 260 2220 0 0 {name=MOBB model=pmos_rvt nfin=19}
C {lab_pin.sym} 240 2220 0 0 {name=l275 lab=vbc}
C {lab_pin.sym} 280 2190 0 1 {name=l276 lab=mob_1}
C {lab_pin.sym} 280 2250 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 280 2220 0 1 {name=l278 lab=vdd}
C {pfet.sym} 520 2220 0 0 {name=MSBA model=pmos_rvt nfin=19}
C {lab_pin.sym} 500 2220 0 0 {name=l279 lab=gbase}
C {lab_pin.sym} 540 2190 0 1 {name=l280 lab=iref}
C {lab_pin.sym} 540 2250 0 1 {name=l281 lab=msb_1}
C {lab_pin.sym} 540 2220 0 1 {name=l282 lab=vdd}
C {pfet.sym} 780 2220 0 0 {name=MSBB model=pmos_rvt nfin=19}
C {lab_pin.sym} 760 2220 0 0 {name=l283 lab=gbase}
C {lab_pin.sym} 800 2190 0 1 {name=l284 lab=msb_1}
C {lab_pin.sym} 800 2250 0 1 {name=l285 lab=obase}
C {lab_pin.sym} 800 2220 0 1 {name=l286 lab=vdd}
C {res.sym} 0 2740 0 0 {name=RL1 value="\{900*res_scale\}"}
C {lab_pin.sym} 0 2710 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 0 2770 0 1 {name=l336 lab=vhigh}
C {res.sym} 260 2740 0 0 {name=RL2 value="\{780*res_scale\}"}
C {lab_pin.sym} 260 2710 0 1 {name=l337 lab=vhigh}
C {lab_pin.sym} 260 2770 0 1 {name=l338 lab=vmid}
C {res.sym} 520 2740 0 0 {name=RL3 value="\{720*res_scale\}"}
C {lab_pin.sym} 520 2710 0 1 {name=l339 lab=vmid}
C {lab_pin.sym} 520 2770 0 1 {name=l340 lab=vlow}
C {res.sym} 780 2740 0 0 {name=RL4 value="\{1.72k*res_scale\}"}
C {lab_pin.sym} 780 2710 0 1 {name=l341 lab=vlow}
C {lab_pin.sym} 780 2770 0 1 {name=l342 lab=foot}
C {nfet.sym} 1040 2740 0 0 {name=MFOOT model=nmos_lvt nfin=64}
C {lab_pin.sym} 1020 2740 0 0 {name=l343 lab=on}
C {lab_pin.sym} 1060 2710 0 1 {name=l344 lab=foot}
C {lab_pin.sym} 1060 2770 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 1060 2740 0 1 {name=l346 lab=vss}
