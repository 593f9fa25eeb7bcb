v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist core"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rf dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=x dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vg_lna dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vg_p dir=in}
B 5 97.5 37.5 102.5 42.5 {name=vsw dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=g_ip dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=g_in dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=g_qp dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=g_qn dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=if_ip dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=if_in dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=if_qp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=if_qn dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {rf} -75 -66 0 0 0.2 0.2 {}
T {x} 75 -66 0 1 0.2 0.2 {}
T {vg_lna} -75 -46 0 0 0.2 0.2 {}
T {vg_p} -75 -26 0 0 0.2 0.2 {}
T {g_ip} -75 -6 0 0 0.2 0.2 {}
T {g_in} -75 14 0 0 0.2 0.2 {}
T {g_qp} -75 34 0 0 0.2 0.2 {}
T {g_qn} -75 54 0 0 0.2 0.2 {}
T {if_ip} 75 -46 0 1 0.2 0.2 {}
T {if_in} 75 -26 0 1 0.2 0.2 {}
T {if_qp} 75 -6 0 1 0.2 0.2 {}
T {if_qn} 75 14 0 1 0.2 0.2 {}
T {vsw} 75 34 0 1 0.2 0.2 {}
T {vdd} 4 -77 0 0 0.2 0.2 {}
T {vss} 4 65 0 0 0.2 0.2 {}
T {@symname} -80 84 0 0 0.3 0.3 {}
T {@name} -80 -100 0 0 0.3 0.3 {}
