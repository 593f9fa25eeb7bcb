v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist bias"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 -100 -50 -80 -50 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 -100 -30 -80 -30 {}
L 4 80 10 100 10 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 80 30 100 30 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ibias dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=vg_lna dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=vg_p dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=vtail dir=out}
B 5 -102.5 -32.5 -97.5 -27.5 {name=x dir=in}
B 5 97.5 27.5 102.5 32.5 {name=vsw dir=in}
B 5 97.5 7.5 102.5 12.5 {name=mon dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=mon_x dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=mon_g dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=mon_t dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=pd dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {ibias} -75 -56 0 0 0.2 0.2 {}
T {vg_lna} 75 -56 0 1 0.2 0.2 {}
T {vg_p} 75 -36 0 1 0.2 0.2 {}
T {vtail} 75 -16 0 1 0.2 0.2 {}
T {x} -75 -36 0 0 0.2 0.2 {}
T {mon} 75 4 0 1 0.2 0.2 {}
T {vsw} 75 24 0 1 0.2 0.2 {}
T {mon_x} -75 -16 0 0 0.2 0.2 {}
T {mon_g} -75 4 0 0 0.2 0.2 {}
T {mon_t} -75 24 0 0 0.2 0.2 {}
T {pd} -75 44 0 0 0.2 0.2 {}
T {vdd} 4 -67 0 0 0.2 0.2 {}
T {vss} 4 55 0 0 0.2 0.2 {}
T {@symname} -80 74 0 0 0.3 0.3 {}
T {@name} -80 -90 0 0 0.3 0.3 {}
