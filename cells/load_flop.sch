v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flop with a synchronous load: with load high the rising clk edge stores value, else d. rst holds b low.} -160 -300 0 0 0.3 0.3 {}
T {The mux is a static gate ahead of the first stage. value and load may change while clk is high, and a mux} -160 -270 0 0 0.3 0.3 {}
T {merged into the first stage would then share charge from its inner nodes onto the floating node a.} -160 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=d}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=load}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=value}
C {ipin.sym} -200 0 0 0 {name=p9 lab=rst}
C {opin.sym} 400 0 0 0 {name=p5 lab=q}
C {opin.sym} 400 40 0 0 {name=p6 lab=qb}
C {iopin.sym} -200 80 0 1 {name=p7 lab=vdd}
C {iopin.sym} -200 120 0 1 {name=p8 lab=vss}
T {SELECT} -160 110 0 0 0.3 0.3 {}
C {pfet.sym} 0 200 0 0 {name=ML1 model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 200 0 0 {name=l1 lab=load}
C {lab_pin.sym} 20 170 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=loadb}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {1 fin: load is slow} -60 245 0 0 0.2 0.2 {}
C {nfet.sym} 300 200 0 0 {name=ML2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 200 0 0 {name=l5 lab=load}
C {lab_pin.sym} 320 170 0 1 {name=l6 lab=loadb}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vss}
T {1 fin: load is slow} 240 245 0 0 0.2 0.2 {}
T {STATIC MUX OF VALUE AND D} -160 470 0 0 0.3 0.3 {}
C {pfet.sym} 0 560 0 0 {name=MX1 model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 560 0 0 {name=l9 lab=load}
C {lab_pin.sym} 20 530 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 590 0 1 {name=l11 lab=mx}
C {lab_pin.sym} 20 560 0 1 {name=l12 lab=vdd}
T {2 fins: two in series} -60 605 0 0 0.2 0.2 {}
C {pfet.sym} 300 560 0 0 {name=MX2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 560 0 0 {name=l13 lab=value}
C {lab_pin.sym} 320 530 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 320 590 0 1 {name=l15 lab=mx}
C {lab_pin.sym} 320 560 0 1 {name=l16 lab=vdd}
T {2 fins: two in series} 240 605 0 0 0.2 0.2 {}
C {pfet.sym} 600 560 0 0 {name=MX3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 560 0 0 {name=l17 lab=loadb}
C {lab_pin.sym} 620 530 0 1 {name=l18 lab=mx}
C {lab_pin.sym} 620 590 0 1 {name=l19 lab=nx}
C {lab_pin.sym} 620 560 0 1 {name=l20 lab=vdd}
T {2 fins: two in series} 540 605 0 0 0.2 0.2 {}
C {pfet.sym} 900 560 0 0 {name=MX4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 880 560 0 0 {name=l21 lab=d}
C {lab_pin.sym} 920 530 0 1 {name=l22 lab=mx}
C {lab_pin.sym} 920 590 0 1 {name=l23 lab=nx}
C {lab_pin.sym} 920 560 0 1 {name=l24 lab=vdd}
T {2 fins: two in series} 840 605 0 0 0.2 0.2 {}
C {nfet.sym} 1200 560 0 0 {name=MX5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 560 0 0 {name=l25 lab=load}
C {lab_pin.sym} 1220 530 0 1 {name=l26 lab=nx}
C {lab_pin.sym} 1220 590 0 1 {name=l27 lab=mu}
C {lab_pin.sym} 1220 560 0 1 {name=l28 lab=vss}
T {1 fin: quarter-rate clock} 1140 605 0 0 0.2 0.2 {}
C {nfet.sym} 1500 560 0 0 {name=MX6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 560 0 0 {name=l29 lab=value}
C {lab_pin.sym} 1520 530 0 1 {name=l30 lab=mu}
C {lab_pin.sym} 1520 590 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 560 0 1 {name=l32 lab=vss}
T {1 fin: quarter-rate clock} 1440 605 0 0 0.2 0.2 {}
C {nfet.sym} 0 760 0 0 {name=MX7 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 760 0 0 {name=l33 lab=loadb}
C {lab_pin.sym} 20 730 0 1 {name=l34 lab=nx}
C {lab_pin.sym} 20 790 0 1 {name=l35 lab=mw}
C {lab_pin.sym} 20 760 0 1 {name=l36 lab=vss}
T {1 fin: quarter-rate clock} -60 805 0 0 0.2 0.2 {}
C {nfet.sym} 300 760 0 0 {name=MX8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 760 0 0 {name=l37 lab=d}
C {lab_pin.sym} 320 730 0 1 {name=l38 lab=mw}
C {lab_pin.sym} 320 790 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 760 0 1 {name=l40 lab=vss}
T {1 fin: quarter-rate clock} 240 805 0 0 0.2 0.2 {}
T {TSPC FIRST STAGE} -160 1030 0 0 0.3 0.3 {}
C {pfet.sym} 0 1120 0 0 {name=MA1 model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 1120 0 0 {name=l41 lab=nx}
C {lab_pin.sym} 20 1090 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l43 lab=y}
C {lab_pin.sym} 20 1120 0 1 {name=l44 lab=vdd}
T {2 fins: two in series} -60 1165 0 0 0.2 0.2 {}
C {pfet.sym} 300 1120 0 0 {name=MA2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 1120 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 320 1090 0 1 {name=l46 lab=y}
C {lab_pin.sym} 320 1150 0 1 {name=l47 lab=a}
C {lab_pin.sym} 320 1120 0 1 {name=l48 lab=vdd}
T {2 fins: two in series} 240 1165 0 0 0.2 0.2 {}
C {nfet.sym} 600 1120 0 0 {name=MA3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 580 1120 0 0 {name=l49 lab=nx}
C {lab_pin.sym} 620 1090 0 1 {name=l50 lab=a}
C {lab_pin.sym} 620 1150 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 1120 0 1 {name=l52 lab=vss}
T {1 fin: single pull-down} 540 1165 0 0 0.2 0.2 {}
T {SECOND AND THIRD STAGES} -160 1390 0 0 0.3 0.3 {}
C {pfet.sym} 0 1480 0 0 {name=MB1 model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 1480 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 20 1450 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 1510 0 1 {name=l55 lab=b}
C {lab_pin.sym} 20 1480 0 1 {name=l56 lab=vdd}
T {1 fin: quarter-rate clock} -60 1525 0 0 0.2 0.2 {}
C {nfet.sym} 300 1480 0 0 {name=MB2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 1480 0 0 {name=l57 lab=a}
C {lab_pin.sym} 320 1450 0 1 {name=l58 lab=b}
C {lab_pin.sym} 320 1510 0 1 {name=l59 lab=m}
C {lab_pin.sym} 320 1480 0 1 {name=l60 lab=vss}
T {2 fins: two in series} 240 1525 0 0 0.2 0.2 {}
C {nfet.sym} 600 1480 0 0 {name=MB3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 1480 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 620 1450 0 1 {name=l62 lab=m}
C {lab_pin.sym} 620 1510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 1480 0 1 {name=l64 lab=vss}
T {2 fins: two in series} 540 1525 0 0 0.2 0.2 {}
C {pfet.sym} 900 1480 0 0 {name=MC1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 880 1480 0 0 {name=l65 lab=b}
C {lab_pin.sym} 920 1450 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 920 1510 0 1 {name=l67 lab=n}
C {lab_pin.sym} 920 1480 0 1 {name=l68 lab=vdd}
T {2 fins: drives one inverter} 840 1525 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1480 0 0 {name=MC2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 1480 0 0 {name=l69 lab=clk}
C {lab_pin.sym} 1220 1450 0 1 {name=l70 lab=n}
C {lab_pin.sym} 1220 1510 0 1 {name=l71 lab=k}
C {lab_pin.sym} 1220 1480 0 1 {name=l72 lab=vss}
T {2 fins: two in series} 1140 1525 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1480 0 0 {name=MC3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1480 1480 0 0 {name=l73 lab=b}
C {lab_pin.sym} 1520 1450 0 1 {name=l74 lab=k}
C {lab_pin.sym} 1520 1510 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1520 1480 0 1 {name=l76 lab=vss}
T {2 fins: two in series} 1440 1525 0 0 0.2 0.2 {}
T {OUTPUTS} -160 1750 0 0 0.3 0.3 {}
C {pfet.sym} 0 1840 0 0 {name=MQ1 model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 1840 0 0 {name=l77 lab=n}
C {lab_pin.sym} 20 1810 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 20 1870 0 1 {name=l79 lab=qb}
C {lab_pin.sym} 20 1840 0 1 {name=l80 lab=vdd}
T {2 fins: fan-out of three} -60 1885 0 0 0.2 0.2 {}
C {nfet.sym} 300 1840 0 0 {name=MQ2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 1840 0 0 {name=l81 lab=n}
C {lab_pin.sym} 320 1810 0 1 {name=l82 lab=qb}
C {lab_pin.sym} 320 1870 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 320 1840 0 1 {name=l84 lab=vss}
T {2 fins: fan-out of three} 240 1885 0 0 0.2 0.2 {}
C {pfet.sym} 600 1840 0 0 {name=MQ3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 580 1840 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 620 1810 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 620 1870 0 1 {name=l87 lab=q}
C {lab_pin.sym} 620 1840 0 1 {name=l88 lab=vdd}
T {2 fins: fan-out of three} 540 1885 0 0 0.2 0.2 {}
C {nfet.sym} 900 1840 0 0 {name=MQ4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 880 1840 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 920 1810 0 1 {name=l90 lab=q}
C {lab_pin.sym} 920 1870 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 920 1840 0 1 {name=l92 lab=vss}
T {2 fins: fan-out of three} 840 1885 0 0 0.2 0.2 {}
T {HOLD IN RESET} -160 2110 0 0 0.3 0.3 {}
T {The divider's reset parks clk high, where b floats whenever a is low and decays into the third stage. rst pulls b low, so n, q and qb} -160 2140 0 0 0.3 0.3 {}
T {stay driven while the ring is stopped. What the flop holds in reset is never read, since every flop of the divider is written afresh at the first counter edge after the release.} -160 2170 0 0 0.3 0.3 {}
C {nfet.sym} 0 2260 0 0 {name=MR1 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 2260 0 0 {name=l93 lab=rst}
C {lab_pin.sym} 20 2230 0 1 {name=l94 lab=b}
C {lab_pin.sym} 20 2290 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 2260 0 1 {name=l96 lab=vss}
T {1 fin: against leakage only} -60 2305 0 0 0.2 0.2 {}
