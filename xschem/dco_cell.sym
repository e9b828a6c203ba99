v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50.0 60 50.0 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=in dir=in}
L 4 -80 -30.0 -60 -30.0 {}
T {in} -55 -36.0 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in_b dir=in}
L 4 -80 -10.0 -60 -10.0 {}
T {in_b} -55 -16.0 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=tail dir=inout}
L 4 -80 10.0 -60 10.0 {}
T {tail} -55 4.0 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=out dir=out}
L 4 60 -30.0 80 -30.0 {}
T {out} 55 -36.0 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=out_b dir=out}
L 4 60 -10.0 80 -10.0 {}
T {out_b} 55 -16.0 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=vdda dir=inout}
L 4 60 10.0 80 10.0 {}
T {vdda} 55 4.0 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
L 4 60 30.0 80 30.0 {}
T {vss} 55 24.0 0 1 0.15 0.15 {}
T {@symname} -50 -80.0 0 0 0.2 0.2 {}
T {@name} -50 55.0 0 0 0.2 0.2 {}
