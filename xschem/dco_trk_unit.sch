v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Tracking bank unit} -800 -700 0 0 0.35 0.35 {}
T {Placed with m equal to its weight, so every device of the unit is repeated m times.} -800 -640 0 0 0.25 0.25 {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=code}
C {ipin.sym} -800 40 0 0 {name=p2 lab=vbias}
C {iopin.sym} -800 80 0 0 {name=p3 lab=vpre}
C {iopin.sym} -800 120 0 0 {name=p4 lab=tail}
C {iopin.sym} -800 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -800 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS
l=14u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
N -20 0 -40 0 {lab=vbias}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=vbias}
N 20 -30 40 -30 {lab=tail}
C {lab_pin.sym} 40 -30 0 1 {name=l2 lab=tail}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l3 lab=vss}
N 20 30 40 30 {lab=x}
C {lab_pin.sym} 40 30 0 1 {name=l4 lab=x}
T {0.8u/14u source, about 120 nA at tt, 27 C (one LSB, about 104 kHz at 500 MHz), gm/Id 14.8 (18.3 at -40 C), out of weak inversion (the 0.3u/1u unit before ran at 23). Pelgrom: 3.9 mV um over 3.35 um is 1.17 mV, times gm/Id 1.7 %, beta 0.15 %, width 4 nm over 0.8u 0.5 %, so 1.8 % a unit. With independent units a segment step (32 units against 31) has sigma 0.14 LSB and the carry 15 to 16 sigma 0.10 LSB. The kit draws the width term once an instance for all its m units, 32 x 0.5 % on a segment, so the mismatch samples see sigma 0.23 LSB on a segment step} 150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MW
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 980 0 960 0 {lab=on}
C {lab_pin.sym} 960 0 0 0 {name=l5 lab=on}
N 1020 -30 1040 -30 {lab=x}
C {lab_pin.sym} 1040 -30 0 1 {name=l6 lab=x}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l7 lab=vss}
N 1020 30 1040 30 {lab=vss}
C {lab_pin.sym} 1040 30 0 1 {name=l8 lab=vss}
T {0.15u switch: 0.3 mV drop at one LSB} 1150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MQ
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 980 -200 960 -200 {lab=on}
C {lab_pin.sym} 960 -200 0 0 {name=l9 lab=on}
N 1020 -230 1040 -230 {lab=vpre}
C {lab_pin.sym} 1040 -230 0 1 {name=l10 lab=vpre}
N 1020 -200 1040 -200 {lab=vpre}
C {lab_pin.sym} 1040 -200 0 1 {name=l11 lab=vpre}
N 1020 -170 1040 -170 {lab=x}
C {lab_pin.sym} 1040 -170 0 1 {name=l12 lab=x}
T {0.15u precharge, source and well on vpre: an off unit's inner node charges from vpre, not from the ring} 1150 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 980 200 960 200 {lab=on_n}
C {lab_pin.sym} 960 200 0 0 {name=l13 lab=on_n}
N 1020 170 1040 170 {lab=x}
C {lab_pin.sym} 1040 170 0 1 {name=l14 lab=x}
N 1020 200 1040 200 {lab=vss}
C {lab_pin.sym} 1040 200 0 1 {name=l15 lab=vss}
N 1020 230 1040 230 {lab=vpre}
C {lab_pin.sym} 1040 230 0 1 {name=l16 lab=vpre}
T {0.15u NMOS beside the PMOS precharge, gate on the inverted bit: it conducts where the tail is below the PMOS threshold (ss, codes full)} 1150 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1980 0 1960 0 {lab=code}
C {lab_pin.sym} 1960 0 0 0 {name=l17 lab=code}
N 2020 -30 2040 -30 {lab=on_n}
C {lab_pin.sym} 2040 -30 0 1 {name=l18 lab=on_n}
N 2020 0 2040 0 {lab=vss}
C {lab_pin.sym} 2040 0 0 1 {name=l19 lab=vss}
N 2020 30 2040 30 {lab=vss}
C {lab_pin.sym} 2040 30 0 1 {name=l20 lab=vss}
T {minimum driver input, one finger a unit so every bit has the same delay} 2150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1980 -200 1960 -200 {lab=code}
C {lab_pin.sym} 1960 -200 0 0 {name=l21 lab=code}
N 2020 -230 2040 -230 {lab=vdda}
C {lab_pin.sym} 2040 -230 0 1 {name=l22 lab=vdda}
N 2020 -200 2040 -200 {lab=vdda}
C {lab_pin.sym} 2040 -200 0 1 {name=l23 lab=vdda}
N 2020 -170 2040 -170 {lab=on_n}
C {lab_pin.sym} 2040 -170 0 1 {name=l24 lab=on_n}
T {PMOS twice the NMOS, threshold near mid-rail} 2150 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 2980 0 2960 0 {lab=on_n}
C {lab_pin.sym} 2960 0 0 0 {name=l25 lab=on_n}
N 3020 -30 3040 -30 {lab=on}
C {lab_pin.sym} 3040 -30 0 1 {name=l26 lab=on}
N 3020 0 3040 0 {lab=vss}
C {lab_pin.sym} 3040 0 0 1 {name=l27 lab=vss}
N 3020 30 3040 30 {lab=vss}
C {lab_pin.sym} 3040 30 0 1 {name=l28 lab=vss}
T {second inverter, as MN1} 3150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2980 -200 2960 -200 {lab=on_n}
C {lab_pin.sym} 2960 -200 0 0 {name=l29 lab=on_n}
N 3020 -230 3040 -230 {lab=vdda}
C {lab_pin.sym} 3040 -230 0 1 {name=l30 lab=vdda}
N 3020 -200 3040 -200 {lab=vdda}
C {lab_pin.sym} 3040 -200 0 1 {name=l31 lab=vdda}
N 3020 -170 3040 -170 {lab=on}
C {lab_pin.sym} 3040 -170 0 1 {name=l32 lab=on}
T {as MP1} 3150 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MD
l=9.3u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
N -20 600 -40 600 {lab=vbias}
C {lab_pin.sym} -40 600 0 0 {name=l33 lab=vbias}
N 20 570 40 570 {lab=dum}
C {lab_pin.sym} 40 570 0 1 {name=l34 lab=dum}
N 20 600 40 600 {lab=vss}
C {lab_pin.sym} 40 600 0 1 {name=l35 lab=vss}
N 20 630 40 630 {lab=dum}
C {lab_pin.sym} 40 630 0 1 {name=l36 lab=dum}
T {0.8u/9.3u charge dummy, two thirds of the source gate: a unit's channel holds about 10 fC, which without the dummy would move the bank current by half an LSB for about 70 ns on every unit switched} 150 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 980 400 960 400 {lab=on_n}
C {lab_pin.sym} 960 400 0 0 {name=l37 lab=on_n}
N 1020 370 1040 370 {lab=vdda}
C {lab_pin.sym} 1040 370 0 1 {name=l38 lab=vdda}
N 1020 400 1040 400 {lab=vdda}
C {lab_pin.sym} 1040 400 0 1 {name=l39 lab=vdda}
N 1020 430 1040 430 {lab=dum}
C {lab_pin.sym} 1040 430 0 1 {name=l40 lab=dum}
T {dummy driver, in step with the switch driver} 1150 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=ME
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 980 600 960 600 {lab=on_n}
C {lab_pin.sym} 960 600 0 0 {name=l41 lab=on_n}
N 1020 570 1040 570 {lab=dum}
C {lab_pin.sym} 1040 570 0 1 {name=l42 lab=dum}
N 1020 600 1040 600 {lab=vss}
C {lab_pin.sym} 1040 600 0 1 {name=l43 lab=vss}
N 1020 630 1040 630 {lab=vss}
C {lab_pin.sym} 1040 630 0 1 {name=l44 lab=vss}
T {dummy driver NMOS, half the PMOS} 1150 580 0 0 0.25 0.25 {}
