v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -60 -40.0 60 40.0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code dir=in}
L 4 -80 -20.0 -60 -20.0 {}
T {code} -55 -26.0 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbias dir=in}
L 4 -80 0.0 -60 0.0 {}
T {vbias} -55 -6.0 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vpre dir=inout}
L 4 -80 20.0 -60 20.0 {}
T {vpre} -55 14.0 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=tail dir=inout}
L 4 60 -20.0 80 -20.0 {}
T {tail} 55 -26.0 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdda dir=inout}
L 4 60 0.0 80 0.0 {}
T {vdda} 55 -6.0 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 60 20.0 80 20.0 {}
T {vss} 55 14.0 0 1 0.15 0.15 {}
T {@symname} -50 -70.0 0 0 0.2 0.2 {}
T {@name} -50 45.0 0 0 0.2 0.2 {}
T {m=@m} 10 45.0 0 0 0.2 0.2 {}
