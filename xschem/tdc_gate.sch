v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference gate for a twisted pair} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ain}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=bin}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=g}
C {opin.sym} -400 -210 0 0 {name=p4 lab=aout}
C {opin.sym} -400 -180 0 0 {name=p5 lab=bout}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vddd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {Two NAND gates pass the pair while g is high and hold both outputs high while it is low. Each output takes the other line's input, so aout keeps the polarity of ain. The input device sits next to the output and the g device next to ground, whose shared node is already low while g is high, so the data arc has no charge to share.} -200 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=aout}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=aout}
N -20 0 -40 0 {lab=bin}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=bin}
N 20 30 20 50 {lab=na}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=na}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {twice the line n: two in series fall as fast as one line inverter} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MGA l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 -30 240 -50 {lab=na}
C {lab_pin.sym} 240 -50 1 0 {name=l5 sig_type=std_logic lab=na}
N 200 0 180 0 {lab=g}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=g}
N 240 30 240 50 {lab=vss}
C {lab_pin.sym} 240 50 3 0 {name=l7 sig_type=std_logic lab=vss}
N 240 0 260 0 {lab=vss}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {as MNA} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=vddd}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=vddd}
N 420 0 400 0 {lab=bin}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=bin}
N 460 30 460 50 {lab=aout}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=aout}
N 460 0 480 0 {lab=vddd}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vddd}
T {as the line p, so aout rises like a line inverter} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MHA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 -30 680 -50 {lab=vddd}
C {lab_pin.sym} 680 -50 1 0 {name=l13 sig_type=std_logic lab=vddd}
N 640 0 620 0 {lab=g}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=g}
N 680 30 680 50 {lab=aout}
C {lab_pin.sym} 680 50 3 0 {name=l15 sig_type=std_logic lab=aout}
N 680 0 700 0 {lab=vddd}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vddd}
T {holds aout high while g is low} 620 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 170 20 150 {lab=bout}
C {lab_pin.sym} 20 150 1 0 {name=l17 sig_type=std_logic lab=bout}
N -20 200 -40 200 {lab=ain}
C {lab_pin.sym} -40 200 0 0 {name=l18 sig_type=std_logic lab=ain}
N 20 230 20 250 {lab=nb}
C {lab_pin.sym} 20 250 3 0 {name=l19 sig_type=std_logic lab=nb}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {as MNA} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=MGB l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 170 240 150 {lab=nb}
C {lab_pin.sym} 240 150 1 0 {name=l21 sig_type=std_logic lab=nb}
N 200 200 180 200 {lab=g}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=g}
N 240 230 240 250 {lab=vss}
C {lab_pin.sym} 240 250 3 0 {name=l23 sig_type=std_logic lab=vss}
N 240 200 260 200 {lab=vss}
C {lab_pin.sym} 260 200 2 0 {name=l24 sig_type=std_logic lab=vss}
T {as MNA} 180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 200 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 170 460 150 {lab=vddd}
C {lab_pin.sym} 460 150 1 0 {name=l25 sig_type=std_logic lab=vddd}
N 420 200 400 200 {lab=ain}
C {lab_pin.sym} 400 200 0 0 {name=l26 sig_type=std_logic lab=ain}
N 460 230 460 250 {lab=bout}
C {lab_pin.sym} 460 250 3 0 {name=l27 sig_type=std_logic lab=bout}
N 460 200 480 200 {lab=vddd}
C {lab_pin.sym} 480 200 2 0 {name=l28 sig_type=std_logic lab=vddd}
T {as MPA} 400 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 200 0 0 {name=MHB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 170 680 150 {lab=vddd}
C {lab_pin.sym} 680 150 1 0 {name=l29 sig_type=std_logic lab=vddd}
N 640 200 620 200 {lab=g}
C {lab_pin.sym} 620 200 0 0 {name=l30 sig_type=std_logic lab=g}
N 680 230 680 250 {lab=bout}
C {lab_pin.sym} 680 250 3 0 {name=l31 sig_type=std_logic lab=bout}
N 680 200 700 200 {lab=vddd}
C {lab_pin.sym} 700 200 2 0 {name=l32 sig_type=std_logic lab=vddd}
T {as MHA} 620 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=Cna model=cparasitic C=0.2f spiceprefix=X}
N 0 420 0 400 {lab=na}
C {lab_pin.sym} 0 400 1 0 {name=l33 sig_type=std_logic lab=na}
N 0 480 0 500 {lab=vss}
C {lab_pin.sym} 0 500 3 0 {name=l34 sig_type=std_logic lab=vss}
T {stack node, 1 um} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 450 0 0 {name=Cnb model=cparasitic C=0.2f spiceprefix=X}
N 220 420 220 400 {lab=nb}
C {lab_pin.sym} 220 400 1 0 {name=l35 sig_type=std_logic lab=nb}
N 220 480 220 500 {lab=vss}
C {lab_pin.sym} 220 500 3 0 {name=l36 sig_type=std_logic lab=vss}
T {stack node, 1 um} 180 520 0 0 0.2 0.2 {}
