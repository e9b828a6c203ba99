v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Tracking bank unit} -800 -700 0 0 0.35 0.35 {}
T {Placed with m equal to its weight, so every device of the unit is repeated m times.} -800 -640 0 0 0.25 0.25 {}
T {The source stays on and its current is steered, to the tail while the bit is set and to vpre while it is clear, so its channel never forms or empties on a code change.} -800 -600 0 0 0.25 0.25 {}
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
C {lab_pin.sym} -40 0 0 0 {name=l_MS_g lab=vbias}
N 20 -30 40 -30 {lab=c}
C {lab_pin.sym} 40 -30 0 1 {name=l_MS_a lab=c}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l_MS_b lab=vss}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 1 {name=l_MS_c lab=vss}
T {0.8u/14u source, about 120 nA at tt, 27 C (one LSB, about 104 kHz at 500 MHz), gm/Id 14.8 (18.3 at -40 C), out of weak inversion. Pelgrom: 3.9 mV um over 3.35 um is 1.17 mV, times gm/Id 1.7 %, beta 0.15 %, width 4 nm over 0.8u 0.5 %, so 1.8 % a unit: a segment step (32 units against 31) has sigma 0.14 LSB. Its source sits on vss, so no switch resistance enters the unit current. The kit draws the width term once an instance for all its m units, 32 x 0.5 % on a segment, so the mismatch samples see sigma 0.23 LSB on a segment step} 150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MT
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 980 0 960 0 {lab=on}
C {lab_pin.sym} 960 0 0 0 {name=l_MT_g lab=on}
N 1020 -30 1040 -30 {lab=c}
C {lab_pin.sym} 1040 -30 0 1 {name=l_MT_a lab=c}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l_MT_b lab=vss}
N 1020 30 1040 30 {lab=tail}
C {lab_pin.sym} 1040 30 0 1 {name=l_MT_c lab=tail}
T {0.15u steering switch to the tail, gate on the set bit: about 2 mV across it at one LSB. Its channel charge comes from the tail when the bit sets, which the dummy hands back; the minimum width kicked half as much as 0.3u (3.2 against 6.7 mUI on the 127 to 128 step, tt, 27 C)} 1150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MU
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 980 -200 960 -200 {lab=on_n}
C {lab_pin.sym} 960 -200 0 0 {name=l_MU_g lab=on_n}
N 1020 -230 1040 -230 {lab=vpre}
C {lab_pin.sym} 1040 -230 0 1 {name=l_MU_a lab=vpre}
N 1020 -200 1040 -200 {lab=vss}
C {lab_pin.sym} 1040 -200 0 1 {name=l_MU_b lab=vss}
N 1020 -170 1040 -170 {lab=c}
C {lab_pin.sym} 1040 -170 0 1 {name=l_MU_c lab=c}
T {0.15u steering switch to vpre, gate on the clear bit: the unit current keeps flowing while the bit is clear, so the source never turns off. vpre sits about 0.1 V above the tail, so the inner node moves 0.1 V when the bit changes, against 0.2 V with the switch on vdda, which halved the charge that a set bit puts on the tail (6.7 against 10.5 mUI on the 127 to 128 step, tt, 27 C)} 1150 -220 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 960 200 0 0 {name=l_MR_g lab=on_n}
N 1020 170 1040 170 {lab=tail}
C {lab_pin.sym} 1040 170 0 1 {name=l_MR_a lab=tail}
N 1020 200 1040 200 {lab=vss}
C {lab_pin.sym} 1040 200 0 1 {name=l_MR_b lab=vss}
N 1020 230 1040 230 {lab=tail}
C {lab_pin.sym} 1040 230 0 1 {name=l_MR_c lab=tail}
T {0.15u charge dummy on the tail, gate on the clear bit, as MT: it forms its channel from the tail as the bit clears and hands it back as the bit sets} 1150 180 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 1960 0 0 0 {name=l_MN1_g lab=code}
N 2020 -30 2040 -30 {lab=on_n}
C {lab_pin.sym} 2040 -30 0 1 {name=l_MN1_a lab=on_n}
N 2020 0 2040 0 {lab=vss}
C {lab_pin.sym} 2040 0 0 1 {name=l_MN1_b lab=vss}
N 2020 30 2040 30 {lab=vss}
C {lab_pin.sym} 2040 30 0 1 {name=l_MN1_c lab=vss}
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
C {lab_pin.sym} 1960 -200 0 0 {name=l_MP1_g lab=code}
N 2020 -230 2040 -230 {lab=vdda}
C {lab_pin.sym} 2040 -230 0 1 {name=l_MP1_a lab=vdda}
N 2020 -200 2040 -200 {lab=vdda}
C {lab_pin.sym} 2040 -200 0 1 {name=l_MP1_b lab=vdda}
N 2020 -170 2040 -170 {lab=on_n}
C {lab_pin.sym} 2040 -170 0 1 {name=l_MP1_c lab=on_n}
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
C {lab_pin.sym} 2960 0 0 0 {name=l_MN2_g lab=on_n}
N 3020 -30 3040 -30 {lab=on}
C {lab_pin.sym} 3040 -30 0 1 {name=l_MN2_a lab=on}
N 3020 0 3040 0 {lab=vss}
C {lab_pin.sym} 3040 0 0 1 {name=l_MN2_b lab=vss}
N 3020 30 3040 30 {lab=vss}
C {lab_pin.sym} 3040 30 0 1 {name=l_MN2_c lab=vss}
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
C {lab_pin.sym} 2960 -200 0 0 {name=l_MP2_g lab=on_n}
N 3020 -230 3040 -230 {lab=vdda}
C {lab_pin.sym} 3040 -230 0 1 {name=l_MP2_a lab=vdda}
N 3020 -200 3040 -200 {lab=vdda}
C {lab_pin.sym} 3040 -200 0 1 {name=l_MP2_b lab=vdda}
N 3020 -170 3040 -170 {lab=on}
C {lab_pin.sym} 3040 -170 0 1 {name=l_MP2_c lab=on}
T {as MP1} 3150 -220 0 0 0.25 0.25 {}
