v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Balanced XOR, y = a xor b from both polarities} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=an}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=b}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=bn}
C {opin.sym} -400 -180 0 0 {name=p5 lab=y}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vddd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {Each input drives one n and one p gate and one transmission-gate data path, so every input and edge sees the same arc.} -200 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=z}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=z}
N -20 0 -40 0 {lab=a}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=a}
N 20 30 20 50 {lab=b}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=b}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {passes 0 well; 0.3u keeps tap and level-one loads small} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MT1P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 30 240 50 {lab=z}
C {lab_pin.sym} 240 50 3 0 {name=l5 sig_type=std_logic lab=z}
N 200 0 180 0 {lab=an}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=an}
N 240 -30 240 -50 {lab=b}
C {lab_pin.sym} 240 -50 1 0 {name=l7 sig_type=std_logic lab=b}
N 240 0 260 0 {lab=vddd}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {passes 1 well; 1.5x the n for equal z edges} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MT2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=z}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=z}
N 420 0 400 0 {lab=an}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=an}
N 460 30 460 50 {lab=bn}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=bn}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {passes 0 well; 0.3u keeps tap and level-one loads small} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MT2P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 30 680 50 {lab=z}
C {lab_pin.sym} 680 50 3 0 {name=l13 sig_type=std_logic lab=z}
N 640 0 620 0 {lab=a}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=a}
N 680 -30 680 -50 {lab=bn}
C {lab_pin.sym} 680 -50 1 0 {name=l15 sig_type=std_logic lab=bn}
N 680 0 700 0 {lab=vddd}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vddd}
T {passes 1 well; 1.5x the n for equal z edges} 620 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MT3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 -30 900 -50 {lab=z}
C {lab_pin.sym} 900 -50 1 0 {name=l17 sig_type=std_logic lab=z}
N 860 0 840 0 {lab=b}
C {lab_pin.sym} 840 0 0 0 {name=l18 sig_type=std_logic lab=b}
N 900 30 900 50 {lab=a}
C {lab_pin.sym} 900 50 3 0 {name=l19 sig_type=std_logic lab=a}
N 900 0 920 0 {lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {passes 0 well; 0.3u keeps tap and level-one loads small} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MT3P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 30 1120 50 {lab=z}
C {lab_pin.sym} 1120 50 3 0 {name=l21 sig_type=std_logic lab=z}
N 1080 0 1060 0 {lab=bn}
C {lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=bn}
N 1120 -30 1120 -50 {lab=a}
C {lab_pin.sym} 1120 -50 1 0 {name=l23 sig_type=std_logic lab=a}
N 1120 0 1140 0 {lab=vddd}
C {lab_pin.sym} 1140 0 2 0 {name=l24 sig_type=std_logic lab=vddd}
T {passes 1 well; 1.5x the n for equal z edges} 1060 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MT4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 170 20 150 {lab=z}
C {lab_pin.sym} 20 150 1 0 {name=l25 sig_type=std_logic lab=z}
N -20 200 -40 200 {lab=bn}
C {lab_pin.sym} -40 200 0 0 {name=l26 sig_type=std_logic lab=bn}
N 20 230 20 250 {lab=an}
C {lab_pin.sym} 20 250 3 0 {name=l27 sig_type=std_logic lab=an}
N 20 200 40 200 {lab=vss}
C {lab_pin.sym} 40 200 2 0 {name=l28 sig_type=std_logic lab=vss}
T {passes 0 well; 0.3u keeps tap and level-one loads small} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=MT4P l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 230 240 250 {lab=z}
C {lab_pin.sym} 240 250 3 0 {name=l29 sig_type=std_logic lab=z}
N 200 200 180 200 {lab=b}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=b}
N 240 170 240 150 {lab=an}
C {lab_pin.sym} 240 150 1 0 {name=l31 sig_type=std_logic lab=an}
N 240 200 260 200 {lab=vddd}
C {lab_pin.sym} 260 200 2 0 {name=l32 sig_type=std_logic lab=vddd}
T {passes 1 well; 1.5x the n for equal z edges} 180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 450 20 430 {lab=y}
C {lab_pin.sym} 20 430 1 0 {name=l33 sig_type=std_logic lab=y}
N -20 480 -40 480 {lab=z}
C {lab_pin.sym} -40 480 0 0 {name=l34 sig_type=std_logic lab=z}
N 20 510 20 530 {lab=vss}
C {lab_pin.sym} 20 530 3 0 {name=l35 sig_type=std_logic lab=vss}
N 20 480 40 480 {lab=vss}
C {lab_pin.sym} 40 480 2 0 {name=l36 sig_type=std_logic lab=vss}
T {0.5u n with 0.6u p: E rise and fall within 3 ps at all corners} -40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 480 0 0 {name=MOP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 510 240 530 {lab=y}
C {lab_pin.sym} 240 530 3 0 {name=l37 sig_type=std_logic lab=y}
N 200 480 180 480 {lab=z}
C {lab_pin.sym} 180 480 0 0 {name=l38 sig_type=std_logic lab=z}
N 240 450 240 430 {lab=vddd}
C {lab_pin.sym} 240 430 1 0 {name=l39 sig_type=std_logic lab=vddd}
N 240 480 260 480 {lab=vddd}
C {lab_pin.sym} 260 480 2 0 {name=l40 sig_type=std_logic lab=vddd}
T {restores the pass-gate node and drives the next level} 180 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 480 0 0 {name=CZ model=cparasitic C=0.5f spiceprefix=X}
N 440 450 440 430 {lab=z}
C {lab_pin.sym} 440 430 1 0 {name=l41 sig_type=std_logic lab=z}
N 440 510 440 530 {lab=vss}
C {lab_pin.sym} 440 530 3 0 {name=l42 sig_type=std_logic lab=vss}
T {pass-gate node wire, 3 um} 400 550 0 0 0.2 0.2 {}
