v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFASRHQNx1_ASAP7_75t_R"
template="name=X1"}
V {}
S {}
E {}
B 4 -30 -10 30 130 {}
T {DFFASRHQNx1_ASAP7_75t_R} -30 135 0 0 0.15 0.15 {}
T {@name} -30 -25 0 0 0.2 0.2 {}
L 4 -40 0 -30 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=VSS dir=inout}
T {VSS} -25 -5 0 0 0.15 0.15 {}
L 4 -40 20 -30 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=VDD dir=inout}
T {VDD} -25 15 0 0 0.15 0.15 {}
L 4 -40 40 -30 40 {}
B 5 -42.5 37.5 -37.5 42.5 {name=CLK dir=in}
T {CLK} -25 35 0 0 0.15 0.15 {}
L 4 -40 60 -30 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=D dir=in}
T {D} -25 55 0 0 0.15 0.15 {}
L 4 -40 80 -30 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=RESETN dir=in}
T {RESETN} -25 75 0 0 0.15 0.15 {}
L 4 -40 100 -30 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=SETN dir=in}
T {SETN} -25 95 0 0 0.15 0.15 {}
L 4 -40 120 -30 120 {}
B 5 -42.5 117.5 -37.5 122.5 {name=QN dir=out}
T {QN} -25 115 0 0 0.15 0.15 {}
