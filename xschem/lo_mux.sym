v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist lo_mux"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 80 10 100 10 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=lo_ip dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=lo_in dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=lo_qp dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=lo_qn dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=g_ip dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=g_in dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=g_qp dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=g_qn dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=mission dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=test_i dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=test_q dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=pd dir=in}
B 5 97.5 7.5 102.5 12.5 {name=vcm_lo dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {lo_ip} -75 -76 0 0 0.2 0.2 {}
T {lo_in} -75 -56 0 0 0.2 0.2 {}
T {lo_qp} -75 -36 0 0 0.2 0.2 {}
T {lo_qn} -75 -16 0 0 0.2 0.2 {}
T {g_ip} 75 -76 0 1 0.2 0.2 {}
T {g_in} 75 -56 0 1 0.2 0.2 {}
T {g_qp} 75 -36 0 1 0.2 0.2 {}
T {g_qn} 75 -16 0 1 0.2 0.2 {}
T {vcm_lo} 75 4 0 1 0.2 0.2 {}
T {mission} -75 4 0 0 0.2 0.2 {}
T {test_i} -75 24 0 0 0.2 0.2 {}
T {test_q} -75 44 0 0 0.2 0.2 {}
T {pd} -75 64 0 0 0.2 0.2 {}
T {vdd} 4 -87 0 0 0.2 0.2 {}
T {vss} 4 75 0 0 0.2 0.2 {}
T {@symname} -80 94 0 0 0.3 0.3 {}
T {@name} -80 -110 0 0 0.3 0.3 {}
