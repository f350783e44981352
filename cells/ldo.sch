v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -300 40 0 0 {name=p2 lab=en}
C {opin.sym} -300 80 0 0 {name=p3 lab=vreg}
C {iopin.sym} -300 120 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 1 {name=p5 lab=vss}
C {nfet.sym} 0 0 0 0 {name=MEN model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2 fins: logic inverter} 60 -45 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=MEP model=pmos_lvt nfin=2}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {2 fins: logic inverter} 420 -45 0 0 0.2 0.2 {}
C {pfet.sym} 720 0 0 0 {name=MBS model=pmos_lvt nfin=8}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=rt}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {8 fins: small drop when on} 780 -45 0 0 0.2 0.2 {}
C {res.sym} 1080 0 0 0 {name=RB value="\{7k*res_scale\}"}
C {lab_pin.sym} 1080 -30 0 1 {name=l13 lab=rt}
C {lab_pin.sym} 1080 30 0 1 {name=l14 lab=nb}
T {7k: about 50 uA of bias} 1140 -45 0 0 0.2 0.2 {}
C {nfet.sym} 0 220 0 0 {name=MB model=nmos_lvt nfin=8}
C {lab_pin.sym} -20 220 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 20 190 0 1 {name=l16 lab=nb}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=vss}
T {8 fins: mirror reference} 60 175 0 0 0.2 0.2 {}
C {nfet.sym} 360 220 0 0 {name=MBO model=nmos_lvt nfin=1}
C {lab_pin.sym} 340 220 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 380 190 0 1 {name=l20 lab=nb}
C {lab_pin.sym} 380 250 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 380 220 0 1 {name=l22 lab=vss}
T {1 fin: bias off} 420 175 0 0 0.2 0.2 {}
C {nfet.sym} 720 220 0 0 {name=MT model=nmos_lvt nfin=128}
C {lab_pin.sym} 700 220 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 740 190 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 740 250 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 740 220 0 1 {name=l26 lab=vss}
T {128 fins: sixteen times the bias, for the pair's gm} 780 175 0 0 0.2 0.2 {}
C {nfet.sym} 1080 220 0 0 {name=M1 model=nmos_slvt nfin=256}
C {lab_pin.sym} 1060 220 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 1100 190 0 1 {name=l28 lab=g}
C {lab_pin.sym} 1100 250 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1100 220 0 1 {name=l30 lab=vss}
T {256 fins: 1.4 mV offset sigma, low flicker} 1140 175 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=M2 model=nmos_slvt nfin=256}
C {lab_pin.sym} -20 440 0 0 {name=l31 lab=vreg}
C {lab_pin.sym} 20 410 0 1 {name=l32 lab=d2}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 20 440 0 1 {name=l34 lab=vss}
T {256 fins: matches M1} 60 395 0 0 0.2 0.2 {}
C {pfet.sym} 360 440 0 0 {name=M3 model=pmos_lvt nfin=256}
C {lab_pin.sym} 340 440 0 0 {name=l35 lab=d2}
C {lab_pin.sym} 380 410 0 1 {name=l36 lab=d2}
C {lab_pin.sym} 380 470 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 380 440 0 1 {name=l38 lab=vdd}
T {256 fins: offset under the pair's; lvt puts d2 near g at full load} 420 395 0 0 0.2 0.2 {}
C {pfet.sym} 720 440 0 0 {name=M4 model=pmos_lvt nfin=256}
C {lab_pin.sym} 700 440 0 0 {name=l39 lab=d2}
C {lab_pin.sym} 740 410 0 1 {name=l40 lab=g}
C {lab_pin.sym} 740 470 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 740 440 0 1 {name=l42 lab=vdd}
T {256 fins: matches M3} 780 395 0 0 0.2 0.2 {}
C {pfet.sym} 1080 440 0 0 {name=MP model=pmos_slvt nfin=512}
C {lab_pin.sym} 1060 440 0 0 {name=l43 lab=g}
C {lab_pin.sym} 1100 410 0 1 {name=l44 lab=vreg}
C {lab_pin.sym} 1100 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1100 440 0 1 {name=l46 lab=vdd}
T {512 fins: 115 mV dropout at ss} 1140 395 0 0 0.2 0.2 {}
C {pfet.sym} 0 660 0 0 {name=MGO model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 660 0 0 {name=l47 lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l48 lab=g}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l50 lab=vdd}
T {2 fins: pass device off} 60 615 0 0 0.2 0.2 {}
C {nfet.sym} 360 660 0 0 {name=MPD model=nmos_lvt nfin=8}
C {lab_pin.sym} 340 660 0 0 {name=l51 lab=enb}
C {lab_pin.sym} 380 630 0 1 {name=l52 lab=vreg}
C {lab_pin.sym} 380 690 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 380 660 0 1 {name=l54 lab=vss}
T {8 fins: grounds vreg} 420 615 0 0 0.2 0.2 {}
C {pfet.sym} 720 660 0 0 {name=MCO model=pmos_slvt nfin=640000}
C {lab_pin.sym} 700 660 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 740 630 0 1 {name=l56 lab=vreg}
C {lab_pin.sym} 740 690 0 1 {name=l59 lab=vreg}
C {lab_pin.sym} 740 660 0 1 {name=l60 lab=vreg}
T {640000 fins: 40 pF at 0.40 V, tt, inverted from 0.30 V up} 780 615 0 0 0.2 0.2 {}
C {res.sym} 1080 660 0 0 {name=RBL value="\{2k*res_scale\}"}
C {lab_pin.sym} 1080 630 0 1 {name=l57 lab=vreg}
C {lab_pin.sym} 1080 690 0 1 {name=l58 lab=vss}
T {2k: light-load gain, sinks overshoot} 1140 615 0 0 0.2 0.2 {}
