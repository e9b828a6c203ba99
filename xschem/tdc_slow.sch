v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slow vernier step, twisted true and complement lines} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ain}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=bin}
C {opin.sym} -400 -240 0 0 {name=p3 lab=aout}
C {opin.sym} -400 -210 0 0 {name=p4 lab=bout}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vddd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {Each output inverts the other line's input, so aout keeps the polarity of ain while every step is one inverter. Both lines load every node alike, and the sampling flop sees the two lines cross at mid supply for either edge.} -200 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=aout}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=aout}
N -20 0 -40 0 {lab=bin}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=bin}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {0.3u n, 0.6u p: with the 2.4u flop input about 70 ps a step} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 -30 240 -50 {lab=vddd}
C {lab_pin.sym} 240 -50 1 0 {name=l5 sig_type=std_logic lab=vddd}
N 200 0 180 0 {lab=bin}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=bin}
N 240 30 240 50 {lab=aout}
C {lab_pin.sym} 240 50 3 0 {name=l7 sig_type=std_logic lab=aout}
N 240 0 260 0 {lab=vddd}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {2x the n for equal edges} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=bout}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=bout}
N 420 0 400 0 {lab=ain}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=ain}
N 460 30 460 50 {lab=vss}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=vss}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {as MAN} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 -30 680 -50 {lab=vddd}
C {lab_pin.sym} 680 -50 1 0 {name=l13 sig_type=std_logic lab=vddd}
N 640 0 620 0 {lab=ain}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=ain}
N 680 30 680 50 {lab=bout}
C {lab_pin.sym} 680 50 3 0 {name=l15 sig_type=std_logic lab=bout}
N 680 0 700 0 {lab=vddd}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vddd}
T {as MAP} 620 70 0 0 0.2 0.2 {}
