v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 4/5 prescaler. rst parks q1 q2 at 01, the state just after a counter edge, so out is high: through two clk edges while clk runs, and at once through the hold below.} -160 -300 0 0 0.3 0.3 {}
T {Divides by 5 when the retimed mc is high at the edge that leaves q1 q2 = 01. mc acts one prescaler cycle after the counters set it.} -160 -270 0 0 0.3 0.3 {}
T {Every clocked pull-up sits next to its dynamic node, so a late input change cannot share charge onto it while clk is high.} -160 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=mc}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=rst}
C {opin.sym} 400 -40 0 0 {name=p4 lab=out}
C {iopin.sym} -200 0 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 40 0 1 {name=p6 lab=vss}
T {FLOP 1, NOR OF Q2 AND Q3 MERGED} -160 470 0 0 0.3 0.3 {}
C {pfet.sym} 0 560 0 0 {name=M11 model=pmos_lvt nfin=4}
C {lab_pin.sym} -20 560 0 0 {name=l9 lab=q2}
C {lab_pin.sym} 20 530 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 590 0 1 {name=l11 lab=x1}
C {lab_pin.sym} 20 560 0 1 {name=l12 lab=vdd}
T {4 fins: three in series} -60 605 0 0 0.2 0.2 {}
C {pfet.sym} 300 560 0 0 {name=M12 model=pmos_lvt nfin=4}
C {lab_pin.sym} 280 560 0 0 {name=l13 lab=q3}
C {lab_pin.sym} 320 530 0 1 {name=l14 lab=x1}
C {lab_pin.sym} 320 590 0 1 {name=l15 lab=y1}
C {lab_pin.sym} 320 560 0 1 {name=l16 lab=vdd}
T {4 fins: three in series} 240 605 0 0 0.2 0.2 {}
C {pfet.sym} 600 560 0 0 {name=M13 model=pmos_lvt nfin=4}
C {lab_pin.sym} 580 560 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 620 530 0 1 {name=l18 lab=y1}
C {lab_pin.sym} 620 590 0 1 {name=l19 lab=a1}
C {lab_pin.sym} 620 560 0 1 {name=l20 lab=vdd}
T {4 fins: three in series} 540 605 0 0 0.2 0.2 {}
C {nfet.sym} 900 560 0 0 {name=M14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 560 0 0 {name=l21 lab=q2}
C {lab_pin.sym} 920 530 0 1 {name=l22 lab=a1}
C {lab_pin.sym} 920 590 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 560 0 1 {name=l24 lab=vss}
T {2 fins: parallel pull-down} 840 605 0 0 0.2 0.2 {}
C {nfet.sym} 1200 560 0 0 {name=M15 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 560 0 0 {name=l25 lab=q3}
C {lab_pin.sym} 1220 530 0 1 {name=l26 lab=a1}
C {lab_pin.sym} 1220 590 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 560 0 1 {name=l28 lab=vss}
T {2 fins: parallel pull-down} 1140 605 0 0 0.2 0.2 {}
C {pfet.sym} 1500 560 0 0 {name=M1B1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1480 560 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 1520 530 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1520 590 0 1 {name=l31 lab=b1}
C {lab_pin.sym} 1520 560 0 1 {name=l32 lab=vdd}
T {2 fins: half a cycle} 1440 605 0 0 0.2 0.2 {}
C {nfet.sym} 0 760 0 0 {name=M1B2 model=nmos_lvt nfin=3}
C {lab_pin.sym} -20 760 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 20 730 0 1 {name=l34 lab=b1}
C {lab_pin.sym} 20 790 0 1 {name=l35 lab=m1}
C {lab_pin.sym} 20 760 0 1 {name=l36 lab=vss}
T {3 fins: b falls early} -60 805 0 0 0.2 0.2 {}
C {nfet.sym} 300 760 0 0 {name=M1B3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 280 760 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 320 730 0 1 {name=l38 lab=m1}
C {lab_pin.sym} 320 790 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 760 0 1 {name=l40 lab=vss}
T {3 fins: in series with b} 240 805 0 0 0.2 0.2 {}
C {pfet.sym} 600 760 0 0 {name=M1C1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 580 760 0 0 {name=l41 lab=b1}
C {lab_pin.sym} 620 730 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 620 790 0 1 {name=l43 lab=q1}
C {lab_pin.sym} 620 760 0 1 {name=l44 lab=vdd}
T {3 fins: drives the next flop} 540 805 0 0 0.2 0.2 {}
C {nfet.sym} 900 760 0 0 {name=M1C2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 760 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 920 730 0 1 {name=l46 lab=q1}
C {lab_pin.sym} 920 790 0 1 {name=l47 lab=k1}
C {lab_pin.sym} 920 760 0 1 {name=l48 lab=vss}
T {2 fins: two in series} 840 805 0 0 0.2 0.2 {}
C {nfet.sym} 1200 760 0 0 {name=M1C3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 760 0 0 {name=l49 lab=b1}
C {lab_pin.sym} 1220 730 0 1 {name=l50 lab=k1}
C {lab_pin.sym} 1220 790 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 760 0 1 {name=l52 lab=vss}
T {2 fins: two in series} 1140 805 0 0 0.2 0.2 {}
T {FLOP 2, RESET THROUGH ITS NOR} -160 1030 0 0 0.3 0.3 {}
C {pfet.sym} 0 1120 0 0 {name=M21 model=pmos_lvt nfin=4}
C {lab_pin.sym} -20 1120 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 20 1090 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l55 lab=x2}
C {lab_pin.sym} 20 1120 0 1 {name=l56 lab=vdd}
T {4 fins: three in series} -60 1165 0 0 0.2 0.2 {}
C {pfet.sym} 300 1120 0 0 {name=M22 model=pmos_lvt nfin=4}
C {lab_pin.sym} 280 1120 0 0 {name=l57 lab=rst}
C {lab_pin.sym} 320 1090 0 1 {name=l58 lab=x2}
C {lab_pin.sym} 320 1150 0 1 {name=l59 lab=y2}
C {lab_pin.sym} 320 1120 0 1 {name=l60 lab=vdd}
T {4 fins: three in series} 240 1165 0 0 0.2 0.2 {}
C {pfet.sym} 600 1120 0 0 {name=M23 model=pmos_lvt nfin=4}
C {lab_pin.sym} 580 1120 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 620 1090 0 1 {name=l62 lab=y2}
C {lab_pin.sym} 620 1150 0 1 {name=l63 lab=a2}
C {lab_pin.sym} 620 1120 0 1 {name=l64 lab=vdd}
T {4 fins: three in series} 540 1165 0 0 0.2 0.2 {}
C {nfet.sym} 900 1120 0 0 {name=M24 model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 1120 0 0 {name=l65 lab=q1}
C {lab_pin.sym} 920 1090 0 1 {name=l66 lab=a2}
C {lab_pin.sym} 920 1150 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 920 1120 0 1 {name=l68 lab=vss}
T {2 fins: parallel pull-down} 840 1165 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1120 0 0 {name=M25 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 1120 0 0 {name=l69 lab=rst}
C {lab_pin.sym} 1220 1090 0 1 {name=l70 lab=a2}
C {lab_pin.sym} 1220 1150 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 1120 0 1 {name=l72 lab=vss}
T {2 fins: parallel pull-down} 1140 1165 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1120 0 0 {name=M2B1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1480 1120 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 1520 1090 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1520 1150 0 1 {name=l75 lab=b2}
C {lab_pin.sym} 1520 1120 0 1 {name=l76 lab=vdd}
T {2 fins: half a cycle} 1440 1165 0 0 0.2 0.2 {}
C {nfet.sym} 0 1320 0 0 {name=M2B2 model=nmos_lvt nfin=3}
C {lab_pin.sym} -20 1320 0 0 {name=l77 lab=a2}
C {lab_pin.sym} 20 1290 0 1 {name=l78 lab=b2}
C {lab_pin.sym} 20 1350 0 1 {name=l79 lab=m2}
C {lab_pin.sym} 20 1320 0 1 {name=l80 lab=vss}
T {3 fins: b falls early} -60 1365 0 0 0.2 0.2 {}
C {nfet.sym} 300 1320 0 0 {name=M2B3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 280 1320 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 320 1290 0 1 {name=l82 lab=m2}
C {lab_pin.sym} 320 1350 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 320 1320 0 1 {name=l84 lab=vss}
T {3 fins: in series with b} 240 1365 0 0 0.2 0.2 {}
C {pfet.sym} 600 1320 0 0 {name=M2C1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 580 1320 0 0 {name=l85 lab=b2}
C {lab_pin.sym} 620 1290 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 620 1350 0 1 {name=l87 lab=q2b}
C {lab_pin.sym} 620 1320 0 1 {name=l88 lab=vdd}
T {3 fins: drives the next flop} 540 1365 0 0 0.2 0.2 {}
C {nfet.sym} 900 1320 0 0 {name=M2C2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 1320 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 920 1290 0 1 {name=l90 lab=q2b}
C {lab_pin.sym} 920 1350 0 1 {name=l91 lab=k2}
C {lab_pin.sym} 920 1320 0 1 {name=l92 lab=vss}
T {2 fins: two in series} 840 1365 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1320 0 0 {name=M2C3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 1320 0 0 {name=l93 lab=b2}
C {lab_pin.sym} 1220 1290 0 1 {name=l94 lab=k2}
C {lab_pin.sym} 1220 1350 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 1320 0 1 {name=l96 lab=vss}
T {2 fins: two in series} 1140 1365 0 0 0.2 0.2 {}
T {Q2 FOR FLOP 1} -160 1590 0 0 0.3 0.3 {}
C {pfet.sym} 0 1680 0 0 {name=MI1 model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 1680 0 0 {name=l97 lab=q2b}
C {lab_pin.sym} 20 1650 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1710 0 1 {name=l99 lab=q2}
C {lab_pin.sym} 20 1680 0 1 {name=l100 lab=vdd}
T {2 fins: flop 1 stack} -60 1725 0 0 0.2 0.2 {}
C {nfet.sym} 300 1680 0 0 {name=MI2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 1680 0 0 {name=l101 lab=q2b}
C {lab_pin.sym} 320 1650 0 1 {name=l102 lab=q2}
C {lab_pin.sym} 320 1710 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 320 1680 0 1 {name=l104 lab=vss}
T {2 fins: flop 1 stack} 240 1725 0 0 0.2 0.2 {}
T {FLOP 3, SWALLOW WHEN Q2 AND THE RETIMED MC} -160 1950 0 0 0.3 0.3 {}
C {pfet.sym} 0 2040 0 0 {name=M31 model=pmos_lvt nfin=4}
C {lab_pin.sym} -20 2040 0 0 {name=l105 lab=q2b}
C {lab_pin.sym} 20 2010 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 20 2070 0 1 {name=l107 lab=x3}
C {lab_pin.sym} 20 2040 0 1 {name=l108 lab=vdd}
T {4 fins: three in series} -60 2085 0 0 0.2 0.2 {}
C {pfet.sym} 300 2040 0 0 {name=M32 model=pmos_lvt nfin=4}
C {lab_pin.sym} 280 2040 0 0 {name=l109 lab=mcrb}
C {lab_pin.sym} 320 2010 0 1 {name=l110 lab=x3}
C {lab_pin.sym} 320 2070 0 1 {name=l111 lab=y3}
C {lab_pin.sym} 320 2040 0 1 {name=l112 lab=vdd}
T {4 fins: three in series} 240 2085 0 0 0.2 0.2 {}
C {pfet.sym} 600 2040 0 0 {name=M33 model=pmos_lvt nfin=4}
C {lab_pin.sym} 580 2040 0 0 {name=l113 lab=clk}
C {lab_pin.sym} 620 2010 0 1 {name=l114 lab=y3}
C {lab_pin.sym} 620 2070 0 1 {name=l115 lab=a3}
C {lab_pin.sym} 620 2040 0 1 {name=l116 lab=vdd}
T {4 fins: three in series} 540 2085 0 0 0.2 0.2 {}
C {nfet.sym} 900 2040 0 0 {name=M34 model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 2040 0 0 {name=l117 lab=q2b}
C {lab_pin.sym} 920 2010 0 1 {name=l118 lab=a3}
C {lab_pin.sym} 920 2070 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 2040 0 1 {name=l120 lab=vss}
T {2 fins: parallel pull-down} 840 2085 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2040 0 0 {name=M35 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 2040 0 0 {name=l121 lab=mcrb}
C {lab_pin.sym} 1220 2010 0 1 {name=l122 lab=a3}
C {lab_pin.sym} 1220 2070 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 2040 0 1 {name=l124 lab=vss}
T {2 fins: parallel pull-down} 1140 2085 0 0 0.2 0.2 {}
C {pfet.sym} 1500 2040 0 0 {name=M3B1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1480 2040 0 0 {name=l125 lab=clk}
C {lab_pin.sym} 1520 2010 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1520 2070 0 1 {name=l127 lab=b3}
C {lab_pin.sym} 1520 2040 0 1 {name=l128 lab=vdd}
T {2 fins: half a cycle} 1440 2085 0 0 0.2 0.2 {}
C {nfet.sym} 0 2240 0 0 {name=M3B2 model=nmos_lvt nfin=3}
C {lab_pin.sym} -20 2240 0 0 {name=l129 lab=a3}
C {lab_pin.sym} 20 2210 0 1 {name=l130 lab=b3}
C {lab_pin.sym} 20 2270 0 1 {name=l131 lab=m3}
C {lab_pin.sym} 20 2240 0 1 {name=l132 lab=vss}
T {3 fins: b falls early} -60 2285 0 0 0.2 0.2 {}
C {nfet.sym} 300 2240 0 0 {name=M3B3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 280 2240 0 0 {name=l133 lab=clk}
C {lab_pin.sym} 320 2210 0 1 {name=l134 lab=m3}
C {lab_pin.sym} 320 2270 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 320 2240 0 1 {name=l136 lab=vss}
T {3 fins: in series with b} 240 2285 0 0 0.2 0.2 {}
C {pfet.sym} 600 2240 0 0 {name=M3C1 model=pmos_lvt nfin=3}
C {lab_pin.sym} 580 2240 0 0 {name=l137 lab=b3}
C {lab_pin.sym} 620 2210 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 620 2270 0 1 {name=l139 lab=q3}
C {lab_pin.sym} 620 2240 0 1 {name=l140 lab=vdd}
T {3 fins: drives the next flop} 540 2285 0 0 0.2 0.2 {}
C {nfet.sym} 900 2240 0 0 {name=M3C2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 2240 0 0 {name=l141 lab=clk}
C {lab_pin.sym} 920 2210 0 1 {name=l142 lab=q3}
C {lab_pin.sym} 920 2270 0 1 {name=l143 lab=k3}
C {lab_pin.sym} 920 2240 0 1 {name=l144 lab=vss}
T {2 fins: two in series} 840 2285 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2240 0 0 {name=M3C3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 2240 0 0 {name=l145 lab=b3}
C {lab_pin.sym} 1220 2210 0 1 {name=l146 lab=k3}
C {lab_pin.sym} 1220 2270 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1220 2240 0 1 {name=l148 lab=vss}
T {2 fins: two in series} 1140 2285 0 0 0.2 0.2 {}
T {MC RETIMING FLOP} -160 2510 0 0 0.3 0.3 {}
C {pfet.sym} 0 2600 0 0 {name=M41 model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 2600 0 0 {name=l149 lab=mc}
C {lab_pin.sym} 20 2570 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 20 2630 0 1 {name=l151 lab=x4}
C {lab_pin.sym} 20 2600 0 1 {name=l152 lab=vdd}
T {2 fins: mc is slow} -60 2645 0 0 0.2 0.2 {}
C {pfet.sym} 300 2600 0 0 {name=M42 model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 2600 0 0 {name=l153 lab=clk}
C {lab_pin.sym} 320 2570 0 1 {name=l154 lab=x4}
C {lab_pin.sym} 320 2630 0 1 {name=l155 lab=a4}
C {lab_pin.sym} 320 2600 0 1 {name=l156 lab=vdd}
T {2 fins: two in series} 240 2645 0 0 0.2 0.2 {}
C {nfet.sym} 600 2600 0 0 {name=M43 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 2600 0 0 {name=l157 lab=mc}
C {lab_pin.sym} 620 2570 0 1 {name=l158 lab=a4}
C {lab_pin.sym} 620 2630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 620 2600 0 1 {name=l160 lab=vss}
T {2 fins: mc is slow} 540 2645 0 0 0.2 0.2 {}
C {pfet.sym} 900 2600 0 0 {name=M4B1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 880 2600 0 0 {name=l161 lab=clk}
C {lab_pin.sym} 920 2570 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 920 2630 0 1 {name=l163 lab=b4}
C {lab_pin.sym} 920 2600 0 1 {name=l164 lab=vdd}
T {2 fins: half a cycle} 840 2645 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2600 0 0 {name=M4B2 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1180 2600 0 0 {name=l165 lab=a4}
C {lab_pin.sym} 1220 2570 0 1 {name=l166 lab=b4}
C {lab_pin.sym} 1220 2630 0 1 {name=l167 lab=m4}
C {lab_pin.sym} 1220 2600 0 1 {name=l168 lab=vss}
T {3 fins: b falls early} 1140 2645 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2600 0 0 {name=M4B3 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1480 2600 0 0 {name=l169 lab=clk}
C {lab_pin.sym} 1520 2570 0 1 {name=l170 lab=m4}
C {lab_pin.sym} 1520 2630 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1520 2600 0 1 {name=l172 lab=vss}
T {3 fins: in series with b} 1440 2645 0 0 0.2 0.2 {}
C {pfet.sym} 0 2800 0 0 {name=M4C1 model=pmos_lvt nfin=3}
C {lab_pin.sym} -20 2800 0 0 {name=l173 lab=b4}
C {lab_pin.sym} 20 2770 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 20 2830 0 1 {name=l175 lab=mcrb}
C {lab_pin.sym} 20 2800 0 1 {name=l176 lab=vdd}
T {3 fins: drives the next flop} -60 2845 0 0 0.2 0.2 {}
C {nfet.sym} 300 2800 0 0 {name=M4C2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 2800 0 0 {name=l177 lab=clk}
C {lab_pin.sym} 320 2770 0 1 {name=l178 lab=mcrb}
C {lab_pin.sym} 320 2830 0 1 {name=l179 lab=k4}
C {lab_pin.sym} 320 2800 0 1 {name=l180 lab=vss}
T {2 fins: two in series} 240 2845 0 0 0.2 0.2 {}
C {nfet.sym} 600 2800 0 0 {name=M4C3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 2800 0 0 {name=l181 lab=b4}
C {lab_pin.sym} 620 2770 0 1 {name=l182 lab=k4}
C {lab_pin.sym} 620 2830 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 620 2800 0 1 {name=l184 lab=vss}
T {2 fins: two in series} 540 2845 0 0 0.2 0.2 {}
T {COUNTER CLOCK FROM FLOP 1} -160 3070 0 0 0.3 0.3 {}
C {pfet.sym} 0 3160 0 0 {name=MB1 model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 3160 0 0 {name=l185 lab=q1}
C {lab_pin.sym} 20 3130 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 20 3190 0 1 {name=l187 lab=q1b}
C {lab_pin.sym} 20 3160 0 1 {name=l188 lab=vdd}
T {2 fins: light load on q1} -60 3205 0 0 0.2 0.2 {}
C {nfet.sym} 300 3160 0 0 {name=MB2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 3160 0 0 {name=l189 lab=q1}
C {lab_pin.sym} 320 3130 0 1 {name=l190 lab=q1b}
C {lab_pin.sym} 320 3190 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 320 3160 0 1 {name=l192 lab=vss}
T {1 fin: light load on q1} 240 3205 0 0 0.2 0.2 {}
C {pfet.sym} 600 3160 0 0 {name=MB3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 580 3160 0 0 {name=l193 lab=q1b}
C {lab_pin.sym} 620 3130 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 620 3190 0 1 {name=l195 lab=q1c}
C {lab_pin.sym} 620 3160 0 1 {name=l196 lab=vdd}
T {4 fins: taper of 2.5} 540 3205 0 0 0.2 0.2 {}
C {nfet.sym} 900 3160 0 0 {name=MB4 model=nmos_lvt nfin=3}
C {lab_pin.sym} 880 3160 0 0 {name=l197 lab=q1b}
C {lab_pin.sym} 920 3130 0 1 {name=l198 lab=q1c}
C {lab_pin.sym} 920 3190 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 920 3160 0 1 {name=l200 lab=vss}
T {3 fins: taper of 2.5} 840 3205 0 0 0.2 0.2 {}
C {pfet.sym} 1200 3160 0 0 {name=MB5 model=pmos_lvt nfin=10}
C {lab_pin.sym} 1180 3160 0 0 {name=l201 lab=q1c}
C {lab_pin.sym} 1220 3130 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 1220 3190 0 1 {name=l203 lab=out}
C {lab_pin.sym} 1220 3160 0 1 {name=l204 lab=vdd}
T {10 fins: eight counter clocks} 1140 3205 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3160 0 0 {name=MB6 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1480 3160 0 0 {name=l205 lab=q1c}
C {lab_pin.sym} 1520 3130 0 1 {name=l206 lab=out}
C {lab_pin.sym} 1520 3190 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1520 3160 0 1 {name=l208 lab=vss}
T {8 fins: eight counter clocks} 1440 3205 0 0 0.2 0.2 {}
T {HOLD IN RESET} -160 3430 0 0 0.3 0.3 {}
T {While the ring is stopped clk parks low and each flop's last stage floats, so its node decays and the gates it drives draw crowbar current.} -160 3460 0 0 0.3 0.3 {}
T {rst pulls q1 and q2b low, the state that the synchronous reset reaches. It also drives mcrb with not mc, the value that the retiming} -160 3490 0 0 0.3 0.3 {}
T {flop holds in reset and that the first prescaler cycle after the release reads. q3 still floats, but it only meets q2 in flop 1, and q2 is high.} -160 3520 0 0 0.3 0.3 {}
C {nfet.sym} 0 3620 0 0 {name=MR1 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 3620 0 0 {name=l209 lab=rst}
C {lab_pin.sym} 20 3590 0 1 {name=l210 lab=q1}
C {lab_pin.sym} 20 3650 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 20 3620 0 1 {name=l212 lab=vss}
T {1 fin: against leakage only} -60 3665 0 0 0.2 0.2 {}
C {nfet.sym} 300 3620 0 0 {name=MR2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 3620 0 0 {name=l213 lab=rst}
C {lab_pin.sym} 320 3590 0 1 {name=l214 lab=q2b}
C {lab_pin.sym} 320 3650 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 320 3620 0 1 {name=l216 lab=vss}
T {1 fin: against leakage only} 240 3665 0 0 0.2 0.2 {}
C {pfet.sym} 600 3620 0 0 {name=MR3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 3620 0 0 {name=l217 lab=rst}
C {lab_pin.sym} 620 3590 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 620 3650 0 1 {name=l219 lab=rstb}
C {lab_pin.sym} 620 3620 0 1 {name=l220 lab=vdd}
T {1 fin: rst is slow} 540 3665 0 0 0.2 0.2 {}
C {nfet.sym} 900 3620 0 0 {name=MR4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 880 3620 0 0 {name=l221 lab=rst}
C {lab_pin.sym} 920 3590 0 1 {name=l222 lab=rstb}
C {lab_pin.sym} 920 3650 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 920 3620 0 1 {name=l224 lab=vss}
T {1 fin: rst is slow} 840 3665 0 0 0.2 0.2 {}
C {pfet.sym} 1200 3620 0 0 {name=MR5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 3620 0 0 {name=l225 lab=mc}
C {lab_pin.sym} 1220 3590 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 1220 3650 0 1 {name=l227 lab=copy_x}
C {lab_pin.sym} 1220 3620 0 1 {name=l228 lab=vdd}
T {1 fin: light load on mc} 1140 3665 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3620 0 0 {name=MR6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1480 3620 0 0 {name=l229 lab=rstb}
C {lab_pin.sym} 1520 3590 0 1 {name=l230 lab=copy_x}
C {lab_pin.sym} 1520 3650 0 1 {name=l231 lab=mcrb}
C {lab_pin.sym} 1520 3620 0 1 {name=l232 lab=vdd}
T {1 fin: light load on mcrb} 1440 3665 0 0 0.2 0.2 {}
C {nfet.sym} 0 3820 0 0 {name=MR7 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 3820 0 0 {name=l233 lab=rst}
C {lab_pin.sym} 20 3790 0 1 {name=l234 lab=mcrb}
C {lab_pin.sym} 20 3850 0 1 {name=l235 lab=copy_u}
C {lab_pin.sym} 20 3820 0 1 {name=l236 lab=vss}
T {1 fin: light load on mcrb} -60 3865 0 0 0.2 0.2 {}
C {nfet.sym} 300 3820 0 0 {name=MR8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 3820 0 0 {name=l237 lab=mc}
C {lab_pin.sym} 320 3790 0 1 {name=l238 lab=copy_u}
C {lab_pin.sym} 320 3850 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 320 3820 0 1 {name=l240 lab=vss}
T {1 fin: light load on mc} 240 3865 0 0 0.2 0.2 {}
