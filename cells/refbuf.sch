v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two inverters from vdd: the pad-side edge is squared up before the PFD} -160 -240 0 0 0.3 0.3 {}
T {first stage small, 2 fins, so the reference net sees little load} -160 170 0 0 0.2 0.2 {}
T {second stage 4 fins drives the PFD flop clock and its wire} 140 170 0 0 0.2 0.2 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=ref_in}
C {opin.sym} 400 -160 0 0 {name=p2 lab=ref}
C {iopin.sym} -200 -120 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 -80 0 1 {name=p4 lab=vss}
C {pfet.sym} 0 40 0 0 {name=M1 model=pmos_rvt nfin=2}
C {lab_pin.sym} -20 40 0 0 {name=l1 lab=ref_in}
C {lab_pin.sym} 20 10 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 40 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 70 0 1 {name=l4 lab=refb}
C {nfet.sym} 0 120 0 0 {name=M2 model=nmos_rvt nfin=2}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=ref_in}
C {lab_pin.sym} 20 90 0 1 {name=l6 lab=refb}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {pfet.sym} 300 40 0 0 {name=M3 model=pmos_rvt nfin=4}
C {lab_pin.sym} 280 40 0 0 {name=l9 lab=refb}
C {lab_pin.sym} 320 10 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 40 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 70 0 1 {name=l12 lab=ref}
C {nfet.sym} 300 120 0 0 {name=M4 model=nmos_rvt nfin=4}
C {lab_pin.sym} 280 120 0 0 {name=l13 lab=refb}
C {lab_pin.sym} 320 90 0 1 {name=l14 lab=ref}
C {lab_pin.sym} 320 120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
