v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inb}
C {opin.sym} -300 80 0 0 {name=p3 lab=out}
C {iopin.sym} -300 120 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 1 {name=p5 lab=vss}
C {nfet.sym} 0 0 0 0 {name=MXN model=nmos_slvt nfin=32}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {32 fins: phase-spacing mismatch, pulls at vlow} 60 -45 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=MXS model=pmos_lvt nfin=12}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=x}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=mx}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {12 fins: starved while in is high} 420 -45 0 0 0.2 0.2 {}
C {pfet.sym} 720 0 0 0 {name=MXK model=pmos_lvt nfin=12}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=xb}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=mx}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {12 fins: loses to the input device} 780 -45 0 0 0.2 0.2 {}
C {nfet.sym} 1080 0 0 0 {name=MBN model=nmos_slvt nfin=32}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=inb}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=xb}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {32 fins: phase-spacing mismatch, pulls at vlow} 1140 -45 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=MBS model=pmos_lvt nfin=12}
C {lab_pin.sym} -20 220 0 0 {name=l17 lab=inb}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=xb}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=mb}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {12 fins: starved while inb is high} 60 175 0 0 0.2 0.2 {}
C {pfet.sym} 360 220 0 0 {name=MBK model=pmos_lvt nfin=12}
C {lab_pin.sym} 340 220 0 0 {name=l21 lab=x}
C {lab_pin.sym} 380 190 0 1 {name=l22 lab=mb}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=vdd}
T {12 fins: loses to the input device} 420 175 0 0 0.2 0.2 {}
C {nfet.sym} 720 220 0 0 {name=MYN model=nmos_lvt nfin=8}
C {lab_pin.sym} 700 220 0 0 {name=l25 lab=x}
C {lab_pin.sym} 740 190 0 1 {name=l26 lab=y}
C {lab_pin.sym} 740 250 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 740 220 0 1 {name=l28 lab=vss}
T {8 fins: restores the swing} 780 175 0 0 0.2 0.2 {}
C {pfet.sym} 1080 220 0 0 {name=MYP model=pmos_lvt nfin=8}
C {lab_pin.sym} 1060 220 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1100 190 0 1 {name=l30 lab=y}
C {lab_pin.sym} 1100 250 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1100 220 0 1 {name=l32 lab=vdd}
T {8 fins: restores the swing} 1140 175 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=MYBN model=nmos_lvt nfin=8}
C {lab_pin.sym} -20 440 0 0 {name=l33 lab=xb}
C {lab_pin.sym} 20 410 0 1 {name=l34 lab=yb}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {8 fins: restores the swing} 60 395 0 0 0.2 0.2 {}
C {pfet.sym} 360 440 0 0 {name=MYBP model=pmos_lvt nfin=8}
C {lab_pin.sym} 340 440 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 380 410 0 1 {name=l38 lab=yb}
C {lab_pin.sym} 380 470 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 380 440 0 1 {name=l40 lab=vdd}
T {8 fins: restores the swing} 420 395 0 0 0.2 0.2 {}
C {nfet.sym} 720 440 0 0 {name=MK1N model=nmos_lvt nfin=4}
C {lab_pin.sym} 700 440 0 0 {name=l41 lab=yb}
C {lab_pin.sym} 740 410 0 1 {name=l42 lab=y}
C {lab_pin.sym} 740 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 440 0 1 {name=l44 lab=vss}
T {4 fins: fast edge wins both} 780 395 0 0 0.2 0.2 {}
C {pfet.sym} 1080 440 0 0 {name=MK1P model=pmos_lvt nfin=4}
C {lab_pin.sym} 1060 440 0 0 {name=l45 lab=yb}
C {lab_pin.sym} 1100 410 0 1 {name=l46 lab=y}
C {lab_pin.sym} 1100 470 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1100 440 0 1 {name=l48 lab=vdd}
T {4 fins: fast edge wins both} 1140 395 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=MK2N model=nmos_lvt nfin=4}
C {lab_pin.sym} -20 660 0 0 {name=l49 lab=y}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=yb}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vss}
T {4 fins: fast edge wins both} 60 615 0 0 0.2 0.2 {}
C {pfet.sym} 360 660 0 0 {name=MK2P model=pmos_lvt nfin=4}
C {lab_pin.sym} 340 660 0 0 {name=l53 lab=y}
C {lab_pin.sym} 380 630 0 1 {name=l54 lab=yb}
C {lab_pin.sym} 380 690 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 380 660 0 1 {name=l56 lab=vdd}
T {4 fins: fast edge wins both} 420 615 0 0 0.2 0.2 {}
C {nfet.sym} 720 660 0 0 {name=MON model=nmos_lvt nfin=6}
C {lab_pin.sym} 700 660 0 0 {name=l57 lab=yb}
C {lab_pin.sym} 740 630 0 1 {name=l58 lab=out}
C {lab_pin.sym} 740 690 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 740 660 0 1 {name=l60 lab=vss}
T {6 fins: late fall for 50% duty} 780 615 0 0 0.2 0.2 {}
C {pfet.sym} 1080 660 0 0 {name=MOP model=pmos_lvt nfin=16}
C {lab_pin.sym} 1060 660 0 0 {name=l61 lab=yb}
C {lab_pin.sym} 1100 630 0 1 {name=l62 lab=out}
C {lab_pin.sym} 1100 690 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1100 660 0 1 {name=l64 lab=vdd}
T {16 fins: early rise for 50% duty} 1140 615 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=MDN model=nmos_lvt nfin=6}
C {lab_pin.sym} -20 880 0 0 {name=l65 lab=y}
C {lab_pin.sym} 20 850 0 1 {name=l66 lab=z}
C {lab_pin.sym} 20 910 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l68 lab=vss}
T {dummy: equal load on y} 60 835 0 0 0.2 0.2 {}
C {pfet.sym} 360 880 0 0 {name=MDP model=pmos_lvt nfin=16}
C {lab_pin.sym} 340 880 0 0 {name=l69 lab=y}
C {lab_pin.sym} 380 850 0 1 {name=l70 lab=z}
C {lab_pin.sym} 380 910 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 380 880 0 1 {name=l72 lab=vdd}
T {dummy: equal load on y} 420 835 0 0 0.2 0.2 {}
