v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOOP FILTER: R and C1 from vctrl, C2 shunt. Values change here only; keep the names R1 and C1, which the bias bench reads} -100 -560 0 0 0.3 0.3 {}
T {2.40k: resistor noise 2.3 ps; least and greatest bandwidth over the crossings equally within 4 to 12 MHz} -30 -420 0 0 0.15 0.15 {}
T {zero at fc/8, same R C1 as 4.05k and 69.8p} 230 -420 0 0 0.15 0.15 {}
T {pole at 5 fc} 490 -420 0 0 0.15 0.15 {}
T {HOLD: opens C1. Off, both gates lie beyond the 0.30 to 0.55 V window, so the switch leaks little} -100 -200 0 0 0.3 0.3 {}
T {314 fins: under 3% of R low} -30 -60 0 0 0.15 0.15 {}
T {498 fins: under 3% of R high} 230 -60 0 0 0.15 0.15 {}
T {2 fins: drives switch gates} 490 -60 0 0 0.15 0.15 {}
T {2 fins: drives switch gates} 750 -60 0 0 0.15 0.15 {}
T {2 fins: drives switch gates} 1010 -60 0 0 0.15 0.15 {}
T {2 fins: drives switch gates} 1270 -60 0 0 0.15 0.15 {}
T {PRESET: 01 vlow, 10 vmid, 11 vhigh, onto the R to C1 node} -100 160 0 0 0.3 0.3 {}
T {1 fin: decode} -30 300 0 0 0.15 0.15 {}
T {1 fin: decode} 230 300 0 0 0.15 0.15 {}
T {1 fin: decode} 490 300 0 0 0.15 0.15 {}
T {1 fin: decode} 750 300 0 0 0.15 0.15 {}
T {1 fin: decode} 1010 300 0 0 0.15 0.15 {}
T {1 fin: decode} 1270 300 0 0 0.15 0.15 {}
T {1 fin: decode} 1530 300 0 0 0.15 0.15 {}
T {1 fin: decode} 1790 300 0 0 0.15 0.15 {}
T {1 fin: decode} -30 540 0 0 0.15 0.15 {}
T {1 fin: decode} 230 540 0 0 0.15 0.15 {}
T {1 fin: decode} 490 540 0 0 0.15 0.15 {}
T {1 fin: decode} 750 540 0 0 0.15 0.15 {}
T {1 fin: decode} 1010 540 0 0 0.15 0.15 {}
T {1 fin: decode} 1270 540 0 0 0.15 0.15 {}
T {1 fin: decode} 1530 540 0 0 0.15 0.15 {}
T {1 fin: decode} 1790 540 0 0 0.15 0.15 {}
T {2 fins: drives switch gates} -30 780 0 0 0.15 0.15 {}
T {2 fins: drives switch gates} 230 780 0 0 0.15 0.15 {}
T {2 fins: drives switch gates} 490 780 0 0 0.15 0.15 {}
T {2 fins: drives switch gates} 750 780 0 0 0.15 0.15 {}
T {2 fins: drives switch gates} 1010 780 0 0 0.15 0.15 {}
T {2 fins: drives switch gates} 1270 780 0 0 0.15 0.15 {}
T {71 fins: carries vlow to C1} -30 1020 0 0 0.15 0.15 {}
T {14 fins: helps above vlow} 230 1020 0 0 0.15 0.15 {}
T {85 fins: half of the vmid path} 490 1020 0 0 0.15 0.15 {}
T {85 fins: half of the vmid path} 750 1020 0 0 0.15 0.15 {}
T {28 fins: helps below vhigh} 1010 1020 0 0 0.15 0.15 {}
T {114 fins: carries vhigh to C1} 1270 1020 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=vctrl}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=hold}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=preset0}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=preset1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vlow}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=vmid}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vhigh}
C {iopin.sym} -400 -120 0 1 {name=p8 lab=vdd}
C {iopin.sym} -400 -80 0 1 {name=p9 lab=vss}
C {res.sym} 0 -460 0 0 {name=R1 value="\{2.40k*res_scale\}"}
C {lab_pin.sym} 0 -490 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -430 0 1 {name=l2 lab=vr}
C {cap.sym} 260 -460 0 0 {name=C1 value="\{117.8p*cap_scale\}"}
C {lab_pin.sym} 260 -490 0 1 {name=l3 lab=vc1}
C {lab_pin.sym} 260 -430 0 1 {name=l4 lab=vss}
C {cap.sym} 520 -460 0 0 {name=C2 value="\{3.03p*cap_scale\}"}
C {lab_pin.sym} 520 -490 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 520 -430 0 1 {name=l6 lab=vss}
C {nfet.sym} 0 -100 0 0 {name=MHN model=nmos_slvt nfin=314}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=hold_b}
C {lab_pin.sym} 20 -130 0 1 {name=l8 lab=vr}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=vc1}
C {lab_pin.sym} 20 -100 0 1 {name=l10 lab=vss}
C {pfet.sym} 260 -100 0 0 {name=MHP model=pmos_sram nfin=498}
C {lab_pin.sym} 240 -100 0 0 {name=l11 lab=hold_d}
C {lab_pin.sym} 280 -130 0 1 {name=l12 lab=vr}
C {lab_pin.sym} 280 -70 0 1 {name=l13 lab=vc1}
C {lab_pin.sym} 280 -100 0 1 {name=l14 lab=vdd}
C {pfet.sym} 520 -100 0 0 {name=MIHP model=pmos_rvt nfin=2}
C {lab_pin.sym} 500 -100 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 540 -130 0 1 {name=l16 lab=hold_b}
C {lab_pin.sym} 540 -70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 540 -100 0 1 {name=l18 lab=vdd}
C {nfet.sym} 780 -100 0 0 {name=MIHN model=nmos_rvt nfin=2}
C {lab_pin.sym} 760 -100 0 0 {name=l19 lab=hold}
C {lab_pin.sym} 800 -130 0 1 {name=l20 lab=hold_b}
C {lab_pin.sym} 800 -70 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 800 -100 0 1 {name=l22 lab=vss}
C {pfet.sym} 1040 -100 0 0 {name=MIHDP model=pmos_rvt nfin=2}
C {lab_pin.sym} 1020 -100 0 0 {name=l23 lab=hold_b}
C {lab_pin.sym} 1060 -130 0 1 {name=l24 lab=hold_d}
C {lab_pin.sym} 1060 -70 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1060 -100 0 1 {name=l26 lab=vdd}
C {nfet.sym} 1300 -100 0 0 {name=MIHDN model=nmos_rvt nfin=2}
C {lab_pin.sym} 1280 -100 0 0 {name=l27 lab=hold_b}
C {lab_pin.sym} 1320 -130 0 1 {name=l28 lab=hold_d}
C {lab_pin.sym} 1320 -70 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l30 lab=vss}
C {pfet.sym} 0 260 0 0 {name=MIP0P model=pmos_rvt nfin=1}
C {lab_pin.sym} -20 260 0 0 {name=l31 lab=preset0}
C {lab_pin.sym} 20 230 0 1 {name=l32 lab=preset0_b}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l34 lab=vdd}
C {nfet.sym} 260 260 0 0 {name=MIP0N model=nmos_rvt nfin=1}
C {lab_pin.sym} 240 260 0 0 {name=l35 lab=preset0}
C {lab_pin.sym} 280 230 0 1 {name=l36 lab=preset0_b}
C {lab_pin.sym} 280 290 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 280 260 0 1 {name=l38 lab=vss}
C {pfet.sym} 520 260 0 0 {name=MIP1P model=pmos_rvt nfin=1}
C {lab_pin.sym} 500 260 0 0 {name=l39 lab=preset1}
C {lab_pin.sym} 540 230 0 1 {name=l40 lab=preset1_b}
C {lab_pin.sym} 540 290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 540 260 0 1 {name=l42 lab=vdd}
C {nfet.sym} 780 260 0 0 {name=MIP1N model=nmos_rvt nfin=1}
C {lab_pin.sym} 760 260 0 0 {name=l43 lab=preset1}
C {lab_pin.sym} 800 230 0 1 {name=l44 lab=preset1_b}
C {lab_pin.sym} 800 290 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 800 260 0 1 {name=l46 lab=vss}
C {pfet.sym} 1040 260 0 0 {name=MDLP model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 260 0 0 {name=l47 lab=preset0}
C {lab_pin.sym} 1060 230 0 1 {name=l48 lab=low_b}
C {lab_pin.sym} 1060 290 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1060 260 0 1 {name=l50 lab=vdd}
C {pfet.sym} 1300 260 0 0 {name=MDLQ model=pmos_rvt nfin=1}
C {lab_pin.sym} 1280 260 0 0 {name=l51 lab=preset1_b}
C {lab_pin.sym} 1320 230 0 1 {name=l52 lab=low_b}
C {lab_pin.sym} 1320 290 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1320 260 0 1 {name=l54 lab=vdd}
C {nfet.sym} 1560 260 0 0 {name=MDLN model=nmos_rvt nfin=1}
C {lab_pin.sym} 1540 260 0 0 {name=l55 lab=preset0}
C {lab_pin.sym} 1580 230 0 1 {name=l56 lab=low_b}
C {lab_pin.sym} 1580 290 0 1 {name=l57 lab=mdl_s}
C {lab_pin.sym} 1580 260 0 1 {name=l58 lab=vss}
C {nfet.sym} 1820 260 0 0 {name=MDLM model=nmos_rvt nfin=1}
C {lab_pin.sym} 1800 260 0 0 {name=l59 lab=preset1_b}
C {lab_pin.sym} 1840 230 0 1 {name=l60 lab=mdl_s}
C {lab_pin.sym} 1840 290 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1840 260 0 1 {name=l62 lab=vss}
C {pfet.sym} 0 500 0 0 {name=MDMP model=pmos_rvt nfin=1}
C {lab_pin.sym} -20 500 0 0 {name=l63 lab=preset0_b}
C {lab_pin.sym} 20 470 0 1 {name=l64 lab=mid_b}
C {lab_pin.sym} 20 530 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l66 lab=vdd}
C {pfet.sym} 260 500 0 0 {name=MDMQ model=pmos_rvt nfin=1}
C {lab_pin.sym} 240 500 0 0 {name=l67 lab=preset1}
C {lab_pin.sym} 280 470 0 1 {name=l68 lab=mid_b}
C {lab_pin.sym} 280 530 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 280 500 0 1 {name=l70 lab=vdd}
C {nfet.sym} 520 500 0 0 {name=MDMN model=nmos_rvt nfin=1}
C {lab_pin.sym} 500 500 0 0 {name=l71 lab=preset0_b}
C {lab_pin.sym} 540 470 0 1 {name=l72 lab=mid_b}
C {lab_pin.sym} 540 530 0 1 {name=l73 lab=mdm_s}
C {lab_pin.sym} 540 500 0 1 {name=l74 lab=vss}
C {nfet.sym} 780 500 0 0 {name=MDMM model=nmos_rvt nfin=1}
C {lab_pin.sym} 760 500 0 0 {name=l75 lab=preset1}
C {lab_pin.sym} 800 470 0 1 {name=l76 lab=mdm_s}
C {lab_pin.sym} 800 530 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 800 500 0 1 {name=l78 lab=vss}
C {pfet.sym} 1040 500 0 0 {name=MDHP model=pmos_rvt nfin=1}
C {lab_pin.sym} 1020 500 0 0 {name=l79 lab=preset0}
C {lab_pin.sym} 1060 470 0 1 {name=l80 lab=high_b}
C {lab_pin.sym} 1060 530 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1060 500 0 1 {name=l82 lab=vdd}
C {pfet.sym} 1300 500 0 0 {name=MDHQ model=pmos_rvt nfin=1}
C {lab_pin.sym} 1280 500 0 0 {name=l83 lab=preset1}
C {lab_pin.sym} 1320 470 0 1 {name=l84 lab=high_b}
C {lab_pin.sym} 1320 530 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1320 500 0 1 {name=l86 lab=vdd}
C {nfet.sym} 1560 500 0 0 {name=MDHN model=nmos_rvt nfin=1}
C {lab_pin.sym} 1540 500 0 0 {name=l87 lab=preset0}
C {lab_pin.sym} 1580 470 0 1 {name=l88 lab=high_b}
C {lab_pin.sym} 1580 530 0 1 {name=l89 lab=mdh_s}
C {lab_pin.sym} 1580 500 0 1 {name=l90 lab=vss}
C {nfet.sym} 1820 500 0 0 {name=MDHM model=nmos_rvt nfin=1}
C {lab_pin.sym} 1800 500 0 0 {name=l91 lab=preset1}
C {lab_pin.sym} 1840 470 0 1 {name=l92 lab=mdh_s}
C {lab_pin.sym} 1840 530 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1840 500 0 1 {name=l94 lab=vss}
C {pfet.sym} 0 740 0 0 {name=MILP model=pmos_rvt nfin=2}
C {lab_pin.sym} -20 740 0 0 {name=l95 lab=low_b}
C {lab_pin.sym} 20 710 0 1 {name=l96 lab=low}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 740 0 1 {name=l98 lab=vdd}
C {nfet.sym} 260 740 0 0 {name=MILN model=nmos_rvt nfin=2}
C {lab_pin.sym} 240 740 0 0 {name=l99 lab=low_b}
C {lab_pin.sym} 280 710 0 1 {name=l100 lab=low}
C {lab_pin.sym} 280 770 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 280 740 0 1 {name=l102 lab=vss}
C {pfet.sym} 520 740 0 0 {name=MIMP model=pmos_rvt nfin=2}
C {lab_pin.sym} 500 740 0 0 {name=l103 lab=mid_b}
C {lab_pin.sym} 540 710 0 1 {name=l104 lab=mid}
C {lab_pin.sym} 540 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 540 740 0 1 {name=l106 lab=vdd}
C {nfet.sym} 780 740 0 0 {name=MIMN model=nmos_rvt nfin=2}
C {lab_pin.sym} 760 740 0 0 {name=l107 lab=mid_b}
C {lab_pin.sym} 800 710 0 1 {name=l108 lab=mid}
C {lab_pin.sym} 800 770 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 800 740 0 1 {name=l110 lab=vss}
C {pfet.sym} 1040 740 0 0 {name=MIHIP model=pmos_rvt nfin=2}
C {lab_pin.sym} 1020 740 0 0 {name=l111 lab=high_b}
C {lab_pin.sym} 1060 710 0 1 {name=l112 lab=high}
C {lab_pin.sym} 1060 770 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1060 740 0 1 {name=l114 lab=vdd}
C {nfet.sym} 1300 740 0 0 {name=MIHIN model=nmos_rvt nfin=2}
C {lab_pin.sym} 1280 740 0 0 {name=l115 lab=high_b}
C {lab_pin.sym} 1320 710 0 1 {name=l116 lab=high}
C {lab_pin.sym} 1320 770 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1320 740 0 1 {name=l118 lab=vss}
C {nfet.sym} 0 980 0 0 {name=MPLOWN model=nmos_slvt nfin=71}
C {lab_pin.sym} -20 980 0 0 {name=l119 lab=low}
C {lab_pin.sym} 20 950 0 1 {name=l120 lab=vr}
C {lab_pin.sym} 20 1010 0 1 {name=l121 lab=vlow}
C {lab_pin.sym} 20 980 0 1 {name=l122 lab=vss}
C {pfet.sym} 260 980 0 0 {name=MPLOWP model=pmos_sram nfin=14}
C {lab_pin.sym} 240 980 0 0 {name=l123 lab=low_b}
C {lab_pin.sym} 280 950 0 1 {name=l124 lab=vr}
C {lab_pin.sym} 280 1010 0 1 {name=l125 lab=vlow}
C {lab_pin.sym} 280 980 0 1 {name=l126 lab=vdd}
C {nfet.sym} 520 980 0 0 {name=MPMIDN model=nmos_slvt nfin=85}
C {lab_pin.sym} 500 980 0 0 {name=l127 lab=mid}
C {lab_pin.sym} 540 950 0 1 {name=l128 lab=vr}
C {lab_pin.sym} 540 1010 0 1 {name=l129 lab=vmid}
C {lab_pin.sym} 540 980 0 1 {name=l130 lab=vss}
C {pfet.sym} 780 980 0 0 {name=MPMIDP model=pmos_sram nfin=85}
C {lab_pin.sym} 760 980 0 0 {name=l131 lab=mid_b}
C {lab_pin.sym} 800 950 0 1 {name=l132 lab=vr}
C {lab_pin.sym} 800 1010 0 1 {name=l133 lab=vmid}
C {lab_pin.sym} 800 980 0 1 {name=l134 lab=vdd}
C {nfet.sym} 1040 980 0 0 {name=MPHIGHN model=nmos_slvt nfin=28}
C {lab_pin.sym} 1020 980 0 0 {name=l135 lab=high}
C {lab_pin.sym} 1060 950 0 1 {name=l136 lab=vr}
C {lab_pin.sym} 1060 1010 0 1 {name=l137 lab=vhigh}
C {lab_pin.sym} 1060 980 0 1 {name=l138 lab=vss}
C {pfet.sym} 1300 980 0 0 {name=MPHIGHP model=pmos_sram nfin=114}
C {lab_pin.sym} 1280 980 0 0 {name=l139 lab=high_b}
C {lab_pin.sym} 1320 950 0 1 {name=l140 lab=vr}
C {lab_pin.sym} 1320 1010 0 1 {name=l141 lab=vhigh}
C {lab_pin.sym} 1320 980 0 1 {name=l142 lab=vdd}
