v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Delay cell} -800 -700 0 0 0.35 0.35 {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=in}
C {ipin.sym} -800 40 0 0 {name=p2 lab=in_b}
C {iopin.sym} -800 80 0 0 {name=p3 lab=tail}
C {opin.sym} -800 120 0 0 {name=p4 lab=out}
C {opin.sym} -800 160 0 0 {name=p5 lab=out_b}
C {iopin.sym} -800 200 0 0 {name=p6 lab=vdda}
C {iopin.sym} -800 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA
l=0.18u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
N -20 0 -40 0 {lab=in}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=in}
N 20 -30 40 -30 {lab=out}
C {lab_pin.sym} 40 -30 0 1 {name=l2 lab=out}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l3 lab=vss}
N 20 30 40 30 {lab=tail}
C {lab_pin.sym} 40 30 0 1 {name=l4 lab=tail}
T {20u/0.18u input, four times the first cut: the wider ring takes 3.4 times the first cut's full-code current and reaches 814 MHz at ss, -40 C with the tail near 0.30 V. The tail cannot pass about 0.45 V at ss, -40 C at any useful current, because the input threshold with its source on the tail is near 0.6 V there} 150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNB
l=0.18u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
N 980 0 960 0 {lab=in_b}
C {lab_pin.sym} 960 0 0 0 {name=l5 lab=in_b}
N 1020 -30 1040 -30 {lab=out_b}
C {lab_pin.sym} 1040 -30 0 1 {name=l6 lab=out_b}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l7 lab=vss}
N 1020 30 1040 30 {lab=tail}
C {lab_pin.sym} 1040 30 0 1 {name=l8 lab=tail}
T {input, as MNA} 1150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA
l=0.18u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
N -20 -200 -40 -200 {lab=in}
C {lab_pin.sym} -40 -200 0 0 {name=l9 lab=in}
N 20 -230 40 -230 {lab=vdda}
C {lab_pin.sym} 40 -230 0 1 {name=l10 lab=vdda}
N 20 -200 40 -200 {lab=vdda}
C {lab_pin.sym} 40 -200 0 1 {name=l11 lab=vdda}
N 20 -170 40 -170 {lab=out}
C {lab_pin.sym} 40 -170 0 1 {name=l12 lab=out}
T {12u/0.18u pull-up, 0.6 of the input so the starved falling edge leads} 150 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPB
l=0.18u
w=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
N 980 -200 960 -200 {lab=in_b}
C {lab_pin.sym} 960 -200 0 0 {name=l13 lab=in_b}
N 1020 -230 1040 -230 {lab=vdda}
C {lab_pin.sym} 1040 -230 0 1 {name=l14 lab=vdda}
N 1020 -200 1040 -200 {lab=vdda}
C {lab_pin.sym} 1040 -200 0 1 {name=l15 lab=vdda}
N 1020 -170 1040 -170 {lab=out_b}
C {lab_pin.sym} 1040 -170 0 1 {name=l16 lab=out_b}
T {pull-up, as MPA} 1150 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPK
l=0.18u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N -20 -400 -40 -400 {lab=out_b}
C {lab_pin.sym} -40 -400 0 0 {name=l17 lab=out_b}
N 20 -430 40 -430 {lab=vdda}
C {lab_pin.sym} 40 -430 0 1 {name=l18 lab=vdda}
N 20 -400 40 -400 {lab=vdda}
C {lab_pin.sym} 40 -400 0 1 {name=l19 lab=vdda}
N 20 -370 40 -370 {lab=out}
C {lab_pin.sym} 40 -370 0 1 {name=l20 lab=out}
T {10u/0.18u cross-coupled keeper, half the input: a keeper as wide as the input slowed the ring by 18 %} 150 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MPKB
l=0.18u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N 980 -400 960 -400 {lab=out}
C {lab_pin.sym} 960 -400 0 0 {name=l21 lab=out}
N 1020 -430 1040 -430 {lab=vdda}
C {lab_pin.sym} 1040 -430 0 1 {name=l22 lab=vdda}
N 1020 -400 1040 -400 {lab=vdda}
C {lab_pin.sym} 1040 -400 0 1 {name=l23 lab=vdda}
N 1020 -370 1040 -370 {lab=out_b}
C {lab_pin.sym} 1040 -370 0 1 {name=l24 lab=out_b}
T {keeper, as MPK} 1150 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CW
model=cparasitic
C=8f
spiceprefix=X}
N 0 170 20 170 {lab=out}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=out}
N 0 230 20 230 {lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=vss}
T {8 fF estimated wire load of a ring node} 150 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=CWB
model=cparasitic
C=8f
spiceprefix=X}
N 1000 170 1020 170 {lab=out_b}
C {lab_pin.sym} 1020 170 0 1 {name=l27 lab=out_b}
N 1000 230 1020 230 {lab=vss}
C {lab_pin.sym} 1020 230 0 1 {name=l28 lab=vss}
T {as CW} 1150 180 0 0 0.25 0.25 {}
