v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70.0 60 70.0 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ain dir=in}
L 4 -80 -50.0 -60 -50.0 {}
T {ain} -55 -56.0 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=bin dir=in}
L 4 -80 -30.0 -60 -30.0 {}
T {bin} -55 -36.0 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=aout dir=out}
L 4 60 -50.0 80 -50.0 {}
T {aout} 55 -56.0 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=bout dir=out}
L 4 60 -30.0 80 -30.0 {}
T {bout} 55 -36.0 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=am dir=out}
L 4 60 -10.0 80 -10.0 {}
T {am} 55 -16.0 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=bm dir=out}
L 4 60 10.0 80 10.0 {}
T {bm} 55 4.0 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=vddd dir=inout}
L 4 60 30.0 80 30.0 {}
T {vddd} 55 24.0 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 60 50.0 80 50.0 {}
T {vss} 55 44.0 0 1 0.15 0.15 {}
T {@symname} -50 -100.0 0 0 0.2 0.2 {}
T {@name} -50 75.0 0 0 0.2 0.2 {}
