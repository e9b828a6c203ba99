v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slow vernier stage, true and complement lines} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ain}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=bin}
C {opin.sym} -400 -240 0 0 {name=p3 lab=aout}
C {opin.sym} -400 -210 0 0 {name=p4 lab=bout}
C {opin.sym} -400 -180 0 0 {name=p5 lab=am}
C {opin.sym} -400 -150 0 0 {name=p6 lab=bm}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vddd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {All four inverters are equal and every node drives one inverter and one flop input, so rise and fall delays match and the two lines stay aligned.} -200 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=am}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=am}
N -20 0 -40 0 {lab=ain}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=ain}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {0.4u n, 0.8u p: with 2.4u flop inputs gives about 105 ps a stage} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MA1P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 30 240 50 {lab=am}
C {lab_pin.sym} 240 50 3 0 {name=l5 sig_type=std_logic lab=am}
N 200 0 180 0 {lab=ain}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ain}
N 240 -30 240 -50 {lab=vddd}
C {lab_pin.sym} 240 -50 1 0 {name=l7 sig_type=std_logic lab=vddd}
N 240 0 260 0 {lab=vddd}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {2x the n, same as the second inverter} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MA2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=aout}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=aout}
N 420 0 400 0 {lab=am}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=am}
N 460 30 460 50 {lab=vss}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=vss}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {equal to the first inverter for equal rise and fall} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MA2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 30 680 50 {lab=aout}
C {lab_pin.sym} 680 50 3 0 {name=l13 sig_type=std_logic lab=aout}
N 640 0 620 0 {lab=am}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=am}
N 680 -30 680 -50 {lab=vddd}
C {lab_pin.sym} 680 -50 1 0 {name=l15 sig_type=std_logic lab=vddd}
N 680 0 700 0 {lab=vddd}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vddd}
T {equal to the first inverter} 620 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 0 0 0 {name=CAM model=cparasitic C=1f spiceprefix=X}
N 880 -30 880 -50 {lab=am}
C {lab_pin.sym} 880 -50 1 0 {name=l17 sig_type=std_logic lab=am}
N 880 30 880 50 {lab=vss}
C {lab_pin.sym} 880 50 3 0 {name=l18 sig_type=std_logic lab=vss}
T {mid node wire to the flop, 6 um} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MB1N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 -30 1120 -50 {lab=bm}
C {lab_pin.sym} 1120 -50 1 0 {name=l19 sig_type=std_logic lab=bm}
N 1080 0 1060 0 {lab=bin}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=bin}
N 1120 30 1120 50 {lab=vss}
C {lab_pin.sym} 1120 50 3 0 {name=l21 sig_type=std_logic lab=vss}
N 1120 0 1140 0 {lab=vss}
C {lab_pin.sym} 1140 0 2 0 {name=l22 sig_type=std_logic lab=vss}
T {0.4u n, 0.8u p: with 2.4u flop inputs gives about 105 ps a stage} 1060 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MB1P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 230 20 250 {lab=bm}
C {lab_pin.sym} 20 250 3 0 {name=l23 sig_type=std_logic lab=bm}
N -20 200 -40 200 {lab=bin}
C {lab_pin.sym} -40 200 0 0 {name=l24 sig_type=std_logic lab=bin}
N 20 170 20 150 {lab=vddd}
C {lab_pin.sym} 20 150 1 0 {name=l25 sig_type=std_logic lab=vddd}
N 20 200 40 200 {lab=vddd}
C {lab_pin.sym} 40 200 2 0 {name=l26 sig_type=std_logic lab=vddd}
T {2x the n, same as the second inverter} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=MB2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 170 240 150 {lab=bout}
C {lab_pin.sym} 240 150 1 0 {name=l27 sig_type=std_logic lab=bout}
N 200 200 180 200 {lab=bm}
C {lab_pin.sym} 180 200 0 0 {name=l28 sig_type=std_logic lab=bm}
N 240 230 240 250 {lab=vss}
C {lab_pin.sym} 240 250 3 0 {name=l29 sig_type=std_logic lab=vss}
N 240 200 260 200 {lab=vss}
C {lab_pin.sym} 260 200 2 0 {name=l30 sig_type=std_logic lab=vss}
T {equal to the first inverter for equal rise and fall} 180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 200 0 0 {name=MB2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 230 460 250 {lab=bout}
C {lab_pin.sym} 460 250 3 0 {name=l31 sig_type=std_logic lab=bout}
N 420 200 400 200 {lab=bm}
C {lab_pin.sym} 400 200 0 0 {name=l32 sig_type=std_logic lab=bm}
N 460 170 460 150 {lab=vddd}
C {lab_pin.sym} 460 150 1 0 {name=l33 sig_type=std_logic lab=vddd}
N 460 200 480 200 {lab=vddd}
C {lab_pin.sym} 480 200 2 0 {name=l34 sig_type=std_logic lab=vddd}
T {equal to the first inverter} 400 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 200 0 0 {name=CBM model=cparasitic C=1f spiceprefix=X}
N 660 170 660 150 {lab=bm}
C {lab_pin.sym} 660 150 1 0 {name=l35 sig_type=std_logic lab=bm}
N 660 230 660 250 {lab=vss}
C {lab_pin.sym} 660 250 3 0 {name=l36 sig_type=std_logic lab=vss}
T {mid node wire to the flop, 6 um} 620 270 0 0 0.2 0.2 {}
