v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist AND2x2_ASAP7_75t_R"
template="name=X1"}
V {}
S {}
E {}
B 4 -30 -10 30 90 {}
T {AND2x2_ASAP7_75t_R} -30 95 0 0 0.15 0.15 {}
T {@name} -30 -25 0 0 0.2 0.2 {}
L 4 -40 0 -30 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=VSS dir=inout}
T {VSS} -25 -5 0 0 0.15 0.15 {}
L 4 -40 20 -30 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=VDD dir=inout}
T {VDD} -25 15 0 0 0.15 0.15 {}
L 4 -40 40 -30 40 {}
B 5 -42.5 37.5 -37.5 42.5 {name=B dir=in}
T {B} -25 35 0 0 0.15 0.15 {}
L 4 -40 60 -30 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=A dir=in}
T {A} -25 55 0 0 0.15 0.15 {}
L 4 -40 80 -30 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=Y dir=out}
T {Y} -25 75 0 0 0.15 0.15 {}
