v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 40 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=en dir=in}
B 5 -2.5 -32.5 2.5 -27.5 {name=enb dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=vdd dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=vss dir=inout}
P 4 5 -20 -20 20 -20 20 20 -20 20 -20 -20 {}
T {@name} -20 -45 0 0 0.2 0.2 {}
T {SW} -10 -8 0 0 0.2 0.2 {}
