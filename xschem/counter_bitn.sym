v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60.0 60 60.0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=in}
L 4 -80 -40.0 -60 -40.0 {}
T {clk} -55 -46.0 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=w dir=in}
L 4 -80 -20.0 -60 -20.0 {}
T {w} -55 -26.0 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=wb dir=in}
L 4 -80 0.0 -60 0.0 {}
T {wb} -55 -6.0 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=x dir=out}
L 4 60 -40.0 80 -40.0 {}
T {x} 55 -46.0 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=b dir=out}
L 4 60 -20.0 80 -20.0 {}
T {b} 55 -26.0 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=count dir=out}
L 4 60 0.0 80 0.0 {}
T {count} 55 -6.0 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vddd dir=inout}
L 4 60 20.0 80 20.0 {}
T {vddd} 55 14.0 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 60 40.0 80 40.0 {}
T {vss} 55 34.0 0 1 0.15 0.15 {}
T {@symname} -50 -90.0 0 0 0.2 0.2 {}
T {@name} -50 65.0 0 0 0.2 0.2 {}
