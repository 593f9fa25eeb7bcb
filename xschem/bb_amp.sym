v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bb_amp"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in_p dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=in_n dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out_p dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=out_n dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vtail dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in_p} -75 -26 0 0 0.2 0.2 {}
T {in_n} -75 -6 0 0 0.2 0.2 {}
T {out_p} 75 -26 0 1 0.2 0.2 {}
T {out_n} 75 -6 0 1 0.2 0.2 {}
T {vtail} -75 14 0 0 0.2 0.2 {}
T {vdd} 4 -37 0 0 0.2 0.2 {}
T {vss} 4 25 0 0 0.2 0.2 {}
T {@symname} -80 44 0 0 0.3 0.3 {}
T {@name} -80 -60 0 0 0.3 0.3 {}
