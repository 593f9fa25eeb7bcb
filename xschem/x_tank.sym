v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist x_tank"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -40 0 -22.5 {}
L 4 0 22.5 0 40 {}
A 4 0 -15 7.5 90 180 {}
A 4 0 0 7.5 90 180 {}
A 4 0 15 7.5 90 180 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=x dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -15 -20 0 1 0.3 0.3 {}
T {@symname} -15 -2 0 1 0.3 0.3 {}
