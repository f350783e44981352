v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lock window: a replica ring_stage on vreg with the ring's band and node load delays up and dn by a stage delay that tracks T} -400 -900 0 0 0.3 0.3 {}
T {each delayed input clocks a kit flop that samples the other input undelayed; both set means both rose within the delay} -400 -860 0 0 0.2 0.2 {}
T {the undelayed taps come one ring_stage earlier than the delayed ones, through the same stage, load and phase_buffer,} -400 -830 0 0 0.2 0.2 {}
T {so the two taps of one input differ by the replica stage and the taps' kit inverters alone} -400 -800 0 0 0.2 0.2 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=band0}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=band1}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=band2}
C {iopin.sym} -400 -500 0 1 {name=p6 lab=vreg}
C {opin.sym} -100 -460 0 0 {name=p7 lab=in_window}
C {iopin.sym} -400 -420 0 1 {name=p8 lab=vdd}
C {iopin.sym} -400 -380 0 1 {name=p9 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Mup1P model=pmos_slvt nfin=8}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=up}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=up_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vreg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vreg}
T {8 fins: a ring-like edge into the shaping stage at vlow} 40 -45 0 0 0.2 0.2 {}
C {nfet.sym} 360 0 0 0 {name=Mup1N model=nmos_slvt nfin=8}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=up}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=up_b}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {8 fins: a ring-like edge into the shaping stage at vlow} 400 -45 0 0 0.2 0.2 {}
C {pfet.sym} 720 0 0 0 {name=Mup2P model=pmos_slvt nfin=8}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=up_b}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=up_t}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vreg}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vreg}
T {8 fins: a ring-like edge into the shaping stage at vlow} 760 -45 0 0 0.2 0.2 {}
C {nfet.sym} 1080 0 0 0 {name=Mup2N model=nmos_slvt nfin=8}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=up_b}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=up_t}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {8 fins: a ring-like edge into the shaping stage at vlow} 1120 -45 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=Mdn1P model=pmos_slvt nfin=8}
C {lab_pin.sym} -20 220 0 0 {name=l17 lab=dn}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=dn_b}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=vreg}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vreg}
T {8 fins: a ring-like edge into the shaping stage at vlow} 40 175 0 0 0.2 0.2 {}
C {nfet.sym} 360 220 0 0 {name=Mdn1N model=nmos_slvt nfin=8}
C {lab_pin.sym} 340 220 0 0 {name=l21 lab=dn}
C {lab_pin.sym} 380 190 0 1 {name=l22 lab=dn_b}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=vss}
T {8 fins: a ring-like edge into the shaping stage at vlow} 400 175 0 0 0.2 0.2 {}
C {pfet.sym} 720 220 0 0 {name=Mdn2P model=pmos_slvt nfin=8}
C {lab_pin.sym} 700 220 0 0 {name=l25 lab=dn_b}
C {lab_pin.sym} 740 190 0 1 {name=l26 lab=dn_t}
C {lab_pin.sym} 740 250 0 1 {name=l27 lab=vreg}
C {lab_pin.sym} 740 220 0 1 {name=l28 lab=vreg}
T {8 fins: a ring-like edge into the shaping stage at vlow} 760 175 0 0 0.2 0.2 {}
C {nfet.sym} 1080 220 0 0 {name=Mdn2N model=nmos_slvt nfin=8}
C {lab_pin.sym} 1060 220 0 0 {name=l29 lab=dn_b}
C {lab_pin.sym} 1100 190 0 1 {name=l30 lab=dn_t}
C {lab_pin.sym} 1100 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1100 220 0 1 {name=l32 lab=vss}
T {8 fins: a ring-like edge into the shaping stage at vlow} 1120 175 0 0 0.2 0.2 {}
C {DFFASRHQNx1_ASAP7_75t_R.sym} 0 440 0 0 {name=xlate_up}
C {lab_pin.sym} -40 440 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -40 460 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} -40 480 0 0 {name=l35 lab=up_late}
C {lab_pin.sym} -40 500 0 0 {name=l36 lab=dn_early}
C {lab_pin.sym} -40 520 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -40 540 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -40 560 0 0 {name=l39 lab=dn_outside}
T {kit flop: dn rose before up plus the stage delay} -40 590 0 0 0.15 0.15 {}
C {DFFASRHQNx1_ASAP7_75t_R.sym} 400 440 0 0 {name=xlate_dn}
C {lab_pin.sym} 360 440 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 360 460 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 360 480 0 0 {name=l42 lab=dn_late}
C {lab_pin.sym} 360 500 0 0 {name=l43 lab=up_early}
C {lab_pin.sym} 360 520 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 360 540 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 360 560 0 0 {name=l46 lab=up_outside}
T {kit flop: up rose before dn plus the stage delay} 360 590 0 0 0.15 0.15 {}
C {NOR2x1_ASAP7_75t_R.sym} 800 440 0 0 {name=xboth}
C {lab_pin.sym} 760 440 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 760 460 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 760 480 0 0 {name=l49 lab=dn_outside}
C {lab_pin.sym} 760 500 0 0 {name=l50 lab=up_outside}
C {lab_pin.sym} 760 520 0 0 {name=l51 lab=in_window}
T {high when both flops are set} 760 550 0 0 0.15 0.15 {}
T {in_window holds to the stage delay less the flop's setup, plus the 2.3 ps (tt) that the late tap's inverters take over the early tap's;} 0 360 0 0 0.2 0.2 {}
T {more fixed delay, or a fraction of the stage with a kit delay, takes 3 GHz past 50 ps at tt or ss} 0 390 0 0 0.2 0.2 {}
C {noconn.sym} 0 730 0 0 {name=n1}
C {lab_pin.sym} 0 730 0 1 {name=l52 lab=up_early}
C {noconn.sym} 360 730 0 0 {name=n2}
C {lab_pin.sym} 360 730 0 1 {name=l53 lab=up_late}
C {noconn.sym} 720 730 0 0 {name=n3}
C {lab_pin.sym} 720 730 0 1 {name=l54 lab=dn_early}
C {noconn.sym} 1080 730 0 0 {name=n4}
C {lab_pin.sym} 1080 730 0 1 {name=l55 lab=dn_late}
T {xschem fails a net into the flops that only the code block drives, so each carries a noconn mark; the mark adds no device} 0 670 0 0 0.2 0.2 {}
T {ring_stage and phase_buffer have no symbols; they are called here as in the ring's SPICE level} 0 1010 0 0 0.2 0.2 {}
C {code_shown.sym} 0 1060 0 0 {name=s1 only_toplevel=false value="* up: shaping stage, replica stage and the replica's next stage, all on the ring's band
xup_shape up_t up_b up_ap up_an band0 band1 band2 vss vreg vss ring_stage
xup_replica up_ap up_an up_bp up_bn band0 band1 band2 vss vreg vss ring_stage
xup_next up_bp up_bn up_cp up_cn band0 band1 band2 vss vreg vss ring_stage
* up: two phase_buffer on each stage output pair, one crossed, as a ring node drives
xup_early_buffer up_ap up_an up_early_tap vdd vss phase_buffer
xup_early_dummy up_an up_ap up_early_unused vdd vss phase_buffer
xup_late_buffer up_bp up_bn up_late_tap vdd vss phase_buffer
xup_late_dummy up_bn up_bp up_late_unused vdd vss phase_buffer
* up: two INVx2 on the early tap (11.5 ps at tt) and two INVx1 on the late tap (13.8 ps) add 2.3 ps at tt
xup_early_first vss vdd up_early_tap up_early_mid INVx2_ASAP7_75t_R
xup_early_second vss vdd up_early_mid up_early INVx2_ASAP7_75t_R
xup_late_first vss vdd up_late_tap up_late_mid INVx1_ASAP7_75t_R
xup_late_second vss vdd up_late_mid up_late INVx1_ASAP7_75t_R
* dn: as up
xdn_shape dn_t dn_b dn_ap dn_an band0 band1 band2 vss vreg vss ring_stage
xdn_replica dn_ap dn_an dn_bp dn_bn band0 band1 band2 vss vreg vss ring_stage
xdn_next dn_bp dn_bn dn_cp dn_cn band0 band1 band2 vss vreg vss ring_stage
xdn_early_buffer dn_ap dn_an dn_early_tap vdd vss phase_buffer
xdn_early_dummy dn_an dn_ap dn_early_unused vdd vss phase_buffer
xdn_late_buffer dn_bp dn_bn dn_late_tap vdd vss phase_buffer
xdn_late_dummy dn_bn dn_bp dn_late_unused vdd vss phase_buffer
xdn_early_first vss vdd dn_early_tap dn_early_mid INVx2_ASAP7_75t_R
xdn_early_second vss vdd dn_early_mid dn_early INVx2_ASAP7_75t_R
xdn_late_first vss vdd dn_late_tap dn_late_mid INVx1_ASAP7_75t_R
xdn_late_second vss vdd dn_late_mid dn_late INVx1_ASAP7_75t_R"}
