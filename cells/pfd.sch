v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tri-state PFD: kit flops with D high, reset when both are set, en low holds reset} -400 -700 0 0 0.3 0.3 {}
T {reset delay is two NOR2 and the flop's reset arc, 105 ps at tt and 148 ps at ss} -400 -660 0 0 0.2 0.2 {}
T {an inverter pair added to the reset path gives 169 ps at ss, over the 160 ps limit} -400 -630 0 0 0.2 0.2 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=div}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=en}
C {opin.sym} -400 -440 0 0 {name=p4 lab=up}
C {opin.sym} -400 -400 0 0 {name=p5 lab=upb}
C {opin.sym} -400 -360 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -320 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -280 0 1 {name=p8 lab=vdd}
C {iopin.sym} -400 -240 0 1 {name=p9 lab=vss}
C {DFFASRHQNx1_ASAP7_75t_R.sym} 0 -400 0 0 {name=x1}
C {lab_pin.sym} -40 -400 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -40 -380 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -40 -360 0 0 {name=l3 lab=ref}
C {lab_pin.sym} -40 -340 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -40 -320 0 0 {name=l5 lab=rstn}
C {lab_pin.sym} -40 -300 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -40 -280 0 0 {name=l7 lab=qnu}
T {kit flop, reference side} -40 -250 0 0 0.15 0.15 {}
C {DFFASRHQNx1_ASAP7_75t_R.sym} 0 0 0 0 {name=x2}
C {lab_pin.sym} -40 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -40 20 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -40 40 0 0 {name=l10 lab=div}
C {lab_pin.sym} -40 60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -40 80 0 0 {name=l12 lab=rstn}
C {lab_pin.sym} -40 100 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -40 120 0 0 {name=l14 lab=qnd}
T {kit flop, divider side} -40 150 0 0 0.15 0.15 {}
C {NOR2x1_ASAP7_75t_R.sym} 300 -400 0 0 {name=x3}
C {lab_pin.sym} 260 -400 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 260 -380 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 260 -360 0 0 {name=l17 lab=qnu}
C {lab_pin.sym} 260 -340 0 0 {name=l18 lab=qnd}
C {lab_pin.sym} 260 -320 0 0 {name=l19 lab=both}
T {high once both flops set} 260 -290 0 0 0.15 0.15 {}
C {INVx1_ASAP7_75t_R.sym} 600 -400 0 0 {name=x4}
C {lab_pin.sym} 560 -400 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 560 -380 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 560 -360 0 0 {name=l22 lab=en}
C {lab_pin.sym} 560 -340 0 0 {name=l23 lab=enb}
T {enable inverted} 560 -310 0 0 0.15 0.15 {}
C {NOR2x1_ASAP7_75t_R.sym} 600 -200 0 0 {name=x5}
C {lab_pin.sym} 560 -200 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 560 -180 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 560 -160 0 0 {name=l26 lab=both}
C {lab_pin.sym} 560 -140 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 560 -120 0 0 {name=l28 lab=rstn}
T {clears both flops} 560 -90 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -400 0 0 {name=Mup1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 980 -400 0 0 {name=l29 lab=qnu}
C {lab_pin.sym} 1020 -430 0 1 {name=l30 lab=up_mid}
C {lab_pin.sym} 1020 -370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 -400 0 1 {name=l32 lab=vdd}
T {2 fins: light load on QN} 960 -355 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -300 0 0 {name=Mup2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 980 -300 0 0 {name=l33 lab=qnu}
C {lab_pin.sym} 1020 -330 0 1 {name=l34 lab=up_mid}
C {lab_pin.sym} 1020 -270 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=l36 lab=vss}
T {2 fins: light load on QN} 960 -255 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -400 0 0 {name=Mup3 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1180 -400 0 0 {name=l37 lab=up_mid}
C {lab_pin.sym} 1220 -430 0 1 {name=l38 lab=upb}
C {lab_pin.sym} 1220 -370 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l40 lab=vdd}
T {3 fins: drives pump switches} 1160 -355 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -300 0 0 {name=Mup4 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1180 -300 0 0 {name=l41 lab=up_mid}
C {lab_pin.sym} 1220 -330 0 1 {name=l42 lab=upb}
C {lab_pin.sym} 1220 -270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 -300 0 1 {name=l44 lab=vss}
T {3 fins: drives pump switches} 1160 -255 0 0 0.15 0.15 {}
C {nfet.sym} 1000 -150 0 0 {name=Mup5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 -150 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1020 -180 0 1 {name=l46 lab=up_pass}
C {lab_pin.sym} 1020 -120 0 1 {name=l47 lab=qnu}
C {lab_pin.sym} 1020 -150 0 1 {name=l48 lab=vss}
T {1 fin: aligns with inverter path} 960 -105 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -50 0 0 {name=Mup6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 -50 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1020 -80 0 1 {name=l50 lab=qnu}
C {lab_pin.sym} 1020 -20 0 1 {name=l51 lab=up_pass}
C {lab_pin.sym} 1020 -50 0 1 {name=l52 lab=vdd}
T {1 fin: aligns with inverter path} 960 -5 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -150 0 0 {name=Mup7 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1180 -150 0 0 {name=l53 lab=up_pass}
C {lab_pin.sym} 1220 -180 0 1 {name=l54 lab=up}
C {lab_pin.sym} 1220 -120 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l56 lab=vdd}
T {3 fins: drives pump switches} 1160 -105 0 0 0.15 0.15 {}
C {nfet.sym} 1200 -50 0 0 {name=Mup8 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1180 -50 0 0 {name=l57 lab=up_pass}
C {lab_pin.sym} 1220 -80 0 1 {name=l58 lab=up}
C {lab_pin.sym} 1220 -20 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1220 -50 0 1 {name=l60 lab=vss}
T {3 fins: drives pump switches} 1160 -5 0 0 0.15 0.15 {}
C {pfet.sym} 1000 200 0 0 {name=Mdn1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 980 200 0 0 {name=l61 lab=qnd}
C {lab_pin.sym} 1020 170 0 1 {name=l62 lab=dn_mid}
C {lab_pin.sym} 1020 230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l64 lab=vdd}
T {2 fins: light load on QN} 960 245 0 0 0.15 0.15 {}
C {nfet.sym} 1000 300 0 0 {name=Mdn2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 980 300 0 0 {name=l65 lab=qnd}
C {lab_pin.sym} 1020 270 0 1 {name=l66 lab=dn_mid}
C {lab_pin.sym} 1020 330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l68 lab=vss}
T {2 fins: light load on QN} 960 345 0 0 0.15 0.15 {}
C {pfet.sym} 1200 200 0 0 {name=Mdn3 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1180 200 0 0 {name=l69 lab=dn_mid}
C {lab_pin.sym} 1220 170 0 1 {name=l70 lab=dnb}
C {lab_pin.sym} 1220 230 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l72 lab=vdd}
T {3 fins: drives pump switches} 1160 245 0 0 0.15 0.15 {}
C {nfet.sym} 1200 300 0 0 {name=Mdn4 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1180 300 0 0 {name=l73 lab=dn_mid}
C {lab_pin.sym} 1220 270 0 1 {name=l74 lab=dnb}
C {lab_pin.sym} 1220 330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l76 lab=vss}
T {3 fins: drives pump switches} 1160 345 0 0 0.15 0.15 {}
C {nfet.sym} 1000 450 0 0 {name=Mdn5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 980 450 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1020 420 0 1 {name=l78 lab=dn_pass}
C {lab_pin.sym} 1020 480 0 1 {name=l79 lab=qnd}
C {lab_pin.sym} 1020 450 0 1 {name=l80 lab=vss}
T {1 fin: aligns with inverter path} 960 495 0 0 0.15 0.15 {}
C {pfet.sym} 1000 550 0 0 {name=Mdn6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 980 550 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1020 520 0 1 {name=l82 lab=qnd}
C {lab_pin.sym} 1020 580 0 1 {name=l83 lab=dn_pass}
C {lab_pin.sym} 1020 550 0 1 {name=l84 lab=vdd}
T {1 fin: aligns with inverter path} 960 595 0 0 0.15 0.15 {}
C {pfet.sym} 1200 450 0 0 {name=Mdn7 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1180 450 0 0 {name=l85 lab=dn_pass}
C {lab_pin.sym} 1220 420 0 1 {name=l86 lab=dn}
C {lab_pin.sym} 1220 480 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 450 0 1 {name=l88 lab=vdd}
T {3 fins: drives pump switches} 1160 495 0 0 0.15 0.15 {}
C {nfet.sym} 1200 550 0 0 {name=Mdn8 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1180 550 0 0 {name=l89 lab=dn_pass}
C {lab_pin.sym} 1220 520 0 1 {name=l90 lab=dn}
C {lab_pin.sym} 1220 580 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 550 0 1 {name=l92 lab=vss}
T {3 fins: drives pump switches} 1160 595 0 0 0.15 0.15 {}
