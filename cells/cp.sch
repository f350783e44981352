v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-steering charge pump, replica op-amp matches sink to source at vctrl} -400 -760 0 0 0.3 0.3 {}
T {bias sources 3 to 20 uA into iref, a stacked NMOS diode at 0.25 to 0.41 V} -400 -720 0 0 0.2 0.2 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -360 0 1 {name=p6 lab=iref}
C {iopin.sym} -400 -320 0 1 {name=p7 lab=vctrl}
C {iopin.sym} -400 -280 0 1 {name=p8 lab=vdd}
C {iopin.sym} -400 -240 0 1 {name=p9 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=M1 model=pmos_rvt nfin=1}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {1 fin: logic only} -40 -355 0 0 0.15 0.15 {}
C {nfet.sym} 0 -300 0 0 {name=M2 model=nmos_rvt nfin=1}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 -330 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
T {1 fin: logic only} -40 -255 0 0 0.15 0.15 {}
C {nfet.sym} 200 -400 0 0 {name=M3 model=nmos_lvt nfin=6}
C {lab_pin.sym} 180 -400 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 220 -430 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 220 -370 0 1 {name=l11 lab=ref_mid}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=vss}
T {two in series: 0.32 V at 8 uA} 160 -355 0 0 0.15 0.15 {}
C {nfet.sym} 200 -300 0 0 {name=M4 model=nmos_lvt nfin=6}
C {lab_pin.sym} 180 -300 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 220 -330 0 1 {name=l14 lab=ref_mid}
C {lab_pin.sym} 220 -270 0 1 {name=l15 lab=ref_foot}
C {lab_pin.sym} 220 -300 0 1 {name=l16 lab=vss}
T {lower half of the diode} 160 -255 0 0 0.15 0.15 {}
C {nfet.sym} 200 -200 0 0 {name=M5 model=nmos_lvt nfin=6}
C {lab_pin.sym} 180 -200 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 220 -230 0 1 {name=l18 lab=ref_foot}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=vss}
T {always on, copies enable feet} 160 -155 0 0 0.15 0.15 {}
C {pfet.sym} 700 -400 0 0 {name=M6 model=pmos_slvt nfin=59}
C {lab_pin.sym} 680 -400 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 720 -430 0 1 {name=l22 lab=source}
C {lab_pin.sym} 720 -370 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 -400 0 1 {name=l24 lab=vdd}
T {59 fins: saturated at 115 mV at 11/6 of iref} 660 -355 0 0 0.15 0.15 {}
C {pfet.sym} 700 -250 0 0 {name=M7 model=pmos_rvt nfin=22}
C {lab_pin.sym} 680 -250 0 0 {name=l25 lab=upb}
C {lab_pin.sym} 720 -280 0 1 {name=l26 lab=vctrl}
C {lab_pin.sym} 720 -220 0 1 {name=l27 lab=source}
C {lab_pin.sym} 720 -250 0 1 {name=l28 lab=vdd}
T {22 fins: fast edge at 0.30 V} 660 -205 0 0 0.15 0.15 {}
C {pfet.sym} 900 -250 0 0 {name=M8 model=pmos_rvt nfin=22}
C {lab_pin.sym} 880 -250 0 0 {name=l29 lab=up}
C {lab_pin.sym} 920 -280 0 1 {name=l30 lab=vdum}
C {lab_pin.sym} 920 -220 0 1 {name=l31 lab=source}
C {lab_pin.sym} 920 -250 0 1 {name=l32 lab=vdd}
T {M7 twin, idle path} 860 -205 0 0 0.15 0.15 {}
C {nfet.sym} 700 -100 0 0 {name=M9 model=nmos_rvt nfin=15}
C {lab_pin.sym} 680 -100 0 0 {name=l33 lab=dn}
C {lab_pin.sym} 720 -130 0 1 {name=l34 lab=vctrl}
C {lab_pin.sym} 720 -70 0 1 {name=l35 lab=sink}
C {lab_pin.sym} 720 -100 0 1 {name=l36 lab=vss}
T {15 fins rvt: edge against leakage} 660 -55 0 0 0.15 0.15 {}
C {nfet.sym} 900 -100 0 0 {name=M10 model=nmos_rvt nfin=15}
C {lab_pin.sym} 880 -100 0 0 {name=l37 lab=dnb}
C {lab_pin.sym} 920 -130 0 1 {name=l38 lab=vdum}
C {lab_pin.sym} 920 -70 0 1 {name=l39 lab=sink}
C {lab_pin.sym} 920 -100 0 1 {name=l40 lab=vss}
T {M9 twin, idle path} 860 -55 0 0 0.15 0.15 {}
C {nfet.sym} 700 50 0 0 {name=M11 model=nmos_lvt nfin=11}
C {lab_pin.sym} 680 50 0 0 {name=l41 lab=iref}
C {lab_pin.sym} 720 20 0 1 {name=l42 lab=sink}
C {lab_pin.sym} 720 80 0 1 {name=l43 lab=sink_mid}
C {lab_pin.sym} 720 50 0 1 {name=l44 lab=vss}
T {11:6 mirror of M3: Icp 1.83 iref} 660 95 0 0 0.15 0.15 {}
C {nfet.sym} 700 150 0 0 {name=M12 model=nmos_lvt nfin=11}
C {lab_pin.sym} 680 150 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 720 120 0 1 {name=l46 lab=sink_mid}
C {lab_pin.sym} 720 180 0 1 {name=l47 lab=sink_foot}
C {lab_pin.sym} 720 150 0 1 {name=l48 lab=vss}
T {11:6 mirror of M4} 660 195 0 0 0.15 0.15 {}
C {nfet.sym} 700 250 0 0 {name=M13 model=nmos_lvt nfin=11}
C {lab_pin.sym} 680 250 0 0 {name=l49 lab=en}
C {lab_pin.sym} 720 220 0 1 {name=l50 lab=sink_foot}
C {lab_pin.sym} 720 280 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 250 0 1 {name=l52 lab=vss}
T {enable foot, copy of M5} 660 295 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -400 0 0 {name=M14 model=pmos_slvt nfin=59}
C {lab_pin.sym} 1180 -400 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 1220 -430 0 1 {name=l54 lab=replica_source}
C {lab_pin.sym} 1220 -370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l56 lab=vdd}
T {copy of M6} 1160 -355 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -250 0 0 {name=M15 model=pmos_rvt nfin=22}
C {lab_pin.sym} 1180 -250 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1220 -280 0 1 {name=l58 lab=replica}
C {lab_pin.sym} 1220 -220 0 1 {name=l59 lab=replica_source}
C {lab_pin.sym} 1220 -250 0 1 {name=l60 lab=vdd}
T {copy of M7, held on} 1160 -205 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -100 0 0 {name=M16 model=nmos_rvt nfin=15}
C {lab_pin.sym} 1180 -100 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 -130 0 1 {name=l62 lab=replica}
C {lab_pin.sym} 1220 -70 0 1 {name=l63 lab=replica_sink}
C {lab_pin.sym} 1220 -100 0 1 {name=l64 lab=vss}
T {copy of M9, held on} 1160 -55 0 0 0.15 0.15 {}
C {nfet.sym} 1200 50 0 0 {name=M17 model=nmos_lvt nfin=11}
C {lab_pin.sym} 1180 50 0 0 {name=l65 lab=iref}
C {lab_pin.sym} 1220 20 0 1 {name=l66 lab=replica_sink}
C {lab_pin.sym} 1220 80 0 1 {name=l67 lab=replica_mid}
C {lab_pin.sym} 1220 50 0 1 {name=l68 lab=vss}
T {copy of M11} 1160 95 0 0 0.15 0.15 {}
C {nfet.sym} 1200 150 0 0 {name=M18 model=nmos_lvt nfin=11}
C {lab_pin.sym} 1180 150 0 0 {name=l69 lab=iref}
C {lab_pin.sym} 1220 120 0 1 {name=l70 lab=replica_mid}
C {lab_pin.sym} 1220 180 0 1 {name=l71 lab=replica_foot}
C {lab_pin.sym} 1220 150 0 1 {name=l72 lab=vss}
T {copy of M12} 1160 195 0 0 0.15 0.15 {}
C {nfet.sym} 1200 250 0 0 {name=M19 model=nmos_lvt nfin=11}
C {lab_pin.sym} 1180 250 0 0 {name=l73 lab=en}
C {lab_pin.sym} 1220 220 0 1 {name=l74 lab=replica_foot}
C {lab_pin.sym} 1220 280 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l76 lab=vss}
T {copy of M13} 1160 295 0 0 0.15 0.15 {}
C {nfet.sym} 1500 -100 0 0 {name=M20 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1480 -100 0 0 {name=l77 lab=replica}
C {lab_pin.sym} 1520 -130 0 1 {name=l78 lab=amp_mirror}
C {lab_pin.sym} 1520 -70 0 1 {name=l79 lab=amp_tail}
C {lab_pin.sym} 1520 -100 0 1 {name=l80 lab=vss}
T {slvt: input works at 0.30 V} 1460 -55 0 0 0.15 0.15 {}
C {nfet.sym} 1700 -100 0 0 {name=M21 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1680 -100 0 0 {name=l81 lab=vctrl}
C {lab_pin.sym} 1720 -130 0 1 {name=l82 lab=vbp}
C {lab_pin.sym} 1720 -70 0 1 {name=l83 lab=amp_tail}
C {lab_pin.sym} 1720 -100 0 1 {name=l84 lab=vss}
T {M20 twin} 1660 -55 0 0 0.15 0.15 {}
C {pfet.sym} 1500 -400 0 0 {name=M22 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1480 -400 0 0 {name=l85 lab=amp_mirror}
C {lab_pin.sym} 1520 -430 0 1 {name=l86 lab=amp_mirror}
C {lab_pin.sym} 1520 -370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 -400 0 1 {name=l88 lab=vdd}
T {density of M6: no offset} 1460 -355 0 0 0.15 0.15 {}
C {pfet.sym} 1700 -400 0 0 {name=M23 model=pmos_slvt nfin=8}
C {lab_pin.sym} 1680 -400 0 0 {name=l89 lab=amp_mirror}
C {lab_pin.sym} 1720 -430 0 1 {name=l90 lab=vbp}
C {lab_pin.sym} 1720 -370 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1720 -400 0 1 {name=l92 lab=vdd}
T {M22 twin} 1660 -355 0 0 0.15 0.15 {}
C {nfet.sym} 1600 50 0 0 {name=M24 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1580 50 0 0 {name=l93 lab=iref}
C {lab_pin.sym} 1620 20 0 1 {name=l94 lab=amp_tail}
C {lab_pin.sym} 1620 80 0 1 {name=l95 lab=amp_tail_mid}
C {lab_pin.sym} 1620 50 0 1 {name=l96 lab=vss}
T {3 fins: tail iref/2} 1560 95 0 0 0.15 0.15 {}
C {nfet.sym} 1600 150 0 0 {name=M25 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1580 150 0 0 {name=l97 lab=iref}
C {lab_pin.sym} 1620 120 0 1 {name=l98 lab=amp_tail_mid}
C {lab_pin.sym} 1620 180 0 1 {name=l99 lab=amp_tail_foot}
C {lab_pin.sym} 1620 150 0 1 {name=l100 lab=vss}
T {M24 twin} 1560 195 0 0 0.15 0.15 {}
C {nfet.sym} 1600 250 0 0 {name=M26 model=nmos_lvt nfin=3}
C {lab_pin.sym} 1580 250 0 0 {name=l101 lab=en}
C {lab_pin.sym} 1620 220 0 1 {name=l102 lab=amp_tail_foot}
C {lab_pin.sym} 1620 280 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1620 250 0 1 {name=l104 lab=vss}
T {enable foot} 1560 295 0 0 0.15 0.15 {}
C {pfet.sym} 1900 -200 0 0 {name=M27 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1880 -200 0 0 {name=l105 lab=en}
C {lab_pin.sym} 1920 -230 0 1 {name=l106 lab=vbp}
C {lab_pin.sym} 1920 -170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1920 -200 0 1 {name=l108 lab=vdd}
T {1 fin: holds sources off} 1860 -155 0 0 0.15 0.15 {}
C {nfet.sym} 2200 -100 0 0 {name=M28 model=nmos_slvt nfin=11}
C {lab_pin.sym} 2180 -100 0 0 {name=l109 lab=vctrl}
C {lab_pin.sym} 2220 -130 0 1 {name=l110 lab=buffer_mirror}
C {lab_pin.sym} 2220 -70 0 1 {name=l111 lab=buffer_tail}
C {lab_pin.sym} 2220 -100 0 1 {name=l112 lab=vss}
T {11 fins: gm for Icp load} 2160 -55 0 0 0.15 0.15 {}
C {nfet.sym} 2400 -100 0 0 {name=M29 model=nmos_slvt nfin=11}
C {lab_pin.sym} 2380 -100 0 0 {name=l113 lab=vdum}
C {lab_pin.sym} 2420 -130 0 1 {name=l114 lab=vdum}
C {lab_pin.sym} 2420 -70 0 1 {name=l115 lab=buffer_tail}
C {lab_pin.sym} 2420 -100 0 1 {name=l116 lab=vss}
T {M28 twin, unity gain} 2360 -55 0 0 0.15 0.15 {}
C {pfet.sym} 2200 -400 0 0 {name=M30 model=pmos_slvt nfin=15}
C {lab_pin.sym} 2180 -400 0 0 {name=l117 lab=buffer_mirror}
C {lab_pin.sym} 2220 -430 0 1 {name=l118 lab=buffer_mirror}
C {lab_pin.sym} 2220 -370 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2220 -400 0 1 {name=l120 lab=vdd}
T {slvt: input headroom at 0.55 V} 2160 -355 0 0 0.15 0.15 {}
C {pfet.sym} 2400 -400 0 0 {name=M31 model=pmos_slvt nfin=15}
C {lab_pin.sym} 2380 -400 0 0 {name=l121 lab=buffer_mirror}
C {lab_pin.sym} 2420 -430 0 1 {name=l122 lab=vdum}
C {lab_pin.sym} 2420 -370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2420 -400 0 1 {name=l124 lab=vdd}
T {M30 twin} 2360 -355 0 0 0.15 0.15 {}
C {nfet.sym} 2300 50 0 0 {name=M32 model=nmos_lvt nfin=33}
C {lab_pin.sym} 2280 50 0 0 {name=l125 lab=iref}
C {lab_pin.sym} 2320 20 0 1 {name=l126 lab=buffer_tail}
C {lab_pin.sym} 2320 80 0 1 {name=l127 lab=buffer_tail_mid}
C {lab_pin.sym} 2320 50 0 1 {name=l128 lab=vss}
T {33 fins: tail 3 Icp} 2260 95 0 0 0.15 0.15 {}
C {nfet.sym} 2300 150 0 0 {name=M33 model=nmos_lvt nfin=33}
C {lab_pin.sym} 2280 150 0 0 {name=l129 lab=iref}
C {lab_pin.sym} 2320 120 0 1 {name=l130 lab=buffer_tail_mid}
C {lab_pin.sym} 2320 180 0 1 {name=l131 lab=buffer_tail_foot}
C {lab_pin.sym} 2320 150 0 1 {name=l132 lab=vss}
T {M32 twin} 2260 195 0 0 0.15 0.15 {}
C {nfet.sym} 2300 250 0 0 {name=M34 model=nmos_lvt nfin=33}
C {lab_pin.sym} 2280 250 0 0 {name=l133 lab=en}
C {lab_pin.sym} 2320 220 0 1 {name=l134 lab=buffer_tail_foot}
C {lab_pin.sym} 2320 280 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2320 250 0 1 {name=l136 lab=vss}
T {enable foot} 2260 295 0 0 0.15 0.15 {}
C {nfet.sym} 2600 -250 0 0 {name=M35 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2580 -250 0 0 {name=l137 lab=enb}
C {lab_pin.sym} 2620 -280 0 1 {name=l138 lab=vdum}
C {lab_pin.sym} 2620 -220 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2620 -250 0 1 {name=l140 lab=vss}
T {1 fin: parks idle node low} 2560 -205 0 0 0.15 0.15 {}
C {cap.sym} 1900 -350 0 0 {name=C1 value="\{2p*cap_scale\}"}
C {lab_pin.sym} 1900 -380 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1900 -320 0 1 {name=l142 lab=vbp}
T {dominant pole, replica loop} 1930 -340 0 0 0.15 0.15 {}
C {cap.sym} 2600 -50 0 0 {name=C2 value="\{1.8p*cap_scale\}"}
C {lab_pin.sym} 2600 -80 0 1 {name=l143 lab=vdum}
C {lab_pin.sym} 2600 -20 0 1 {name=l144 lab=vss}
T {holds vdum through pulses} 2630 -40 0 0 0.15 0.15 {}
