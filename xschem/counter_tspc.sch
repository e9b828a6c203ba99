v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {True single-phase clock flop, x = not d after the rising clk edge} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -240 0 0 {name=p3 lab=x}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vddd}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {Dynamic: b holds through the high clock phase and x through the low phase, 10 ns at most, far inside the leakage limit.} -200 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 30 20 50 {lab=n1}
C {lab_pin.sym} 20 50 3 0 {name=l1 sig_type=std_logic lab=n1}
N -20 0 -40 0 {lab=d}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=d}
N 20 -30 20 -50 {lab=vddd}
C {lab_pin.sym} 20 -50 1 0 {name=l3 sig_type=std_logic lab=vddd}
N 20 0 40 0 {lab=vddd}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vddd}
T {input p pair 0.4u, twice the n strength} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 30 240 50 {lab=a}
C {lab_pin.sym} 240 50 3 0 {name=l5 sig_type=std_logic lab=a}
N 200 0 180 0 {lab=clk}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=clk}
N 240 -30 240 -50 {lab=n1}
C {lab_pin.sym} 240 -50 1 0 {name=l7 sig_type=std_logic lab=n1}
N 240 0 260 0 {lab=vddd}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {stage one opens while clk is low} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=a}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=a}
N 420 0 400 0 {lab=d}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=d}
N 460 30 460 50 {lab=vss}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=vss}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {0.3u input n} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=M4 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 30 680 50 {lab=b}
C {lab_pin.sym} 680 50 3 0 {name=l13 sig_type=std_logic lab=b}
N 640 0 620 0 {lab=clk}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=clk}
N 680 -30 680 -50 {lab=vddd}
C {lab_pin.sym} 680 -50 1 0 {name=l15 sig_type=std_logic lab=vddd}
N 680 0 700 0 {lab=vddd}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vddd}
T {weak long precharge: b rises after M8 is off, so x never glitches on the falling edge} 620 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 -30 900 -50 {lab=b}
C {lab_pin.sym} 900 -50 1 0 {name=l17 sig_type=std_logic lab=b}
N 860 0 840 0 {lab=a}
C {lab_pin.sym} 840 0 0 0 {name=l18 sig_type=std_logic lab=a}
N 900 30 900 50 {lab=n2}
C {lab_pin.sym} 900 50 3 0 {name=l19 sig_type=std_logic lab=n2}
N 900 0 920 0 {lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {evaluate stack, 0.3u} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 -30 1120 -50 {lab=n2}
C {lab_pin.sym} 1120 -50 1 0 {name=l21 sig_type=std_logic lab=n2}
N 1080 0 1060 0 {lab=clk}
C {lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=clk}
N 1120 30 1120 50 {lab=vss}
C {lab_pin.sym} 1120 50 3 0 {name=l23 sig_type=std_logic lab=vss}
N 1120 0 1140 0 {lab=vss}
C {lab_pin.sym} 1140 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {evaluate stack, 0.3u} 1060 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 230 20 250 {lab=x}
C {lab_pin.sym} 20 250 3 0 {name=l25 sig_type=std_logic lab=x}
N -20 200 -40 200 {lab=b}
C {lab_pin.sym} -40 200 0 0 {name=l26 sig_type=std_logic lab=b}
N 20 170 20 150 {lab=vddd}
C {lab_pin.sym} 20 150 1 0 {name=l27 sig_type=std_logic lab=vddd}
N 20 200 40 200 {lab=vddd}
C {lab_pin.sym} 40 200 2 0 {name=l28 sig_type=std_logic lab=vddd}
T {output stage, 0.3u} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 170 240 150 {lab=x}
C {lab_pin.sym} 240 150 1 0 {name=l29 sig_type=std_logic lab=x}
N 200 200 180 200 {lab=clk}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=clk}
N 240 230 240 250 {lab=n3}
C {lab_pin.sym} 240 250 3 0 {name=l31 sig_type=std_logic lab=n3}
N 240 200 260 200 {lab=vss}
C {lab_pin.sym} 260 200 2 0 {name=l32 sig_type=std_logic lab=vss}
T {clocked output stack, 0.3u} 180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 170 460 150 {lab=n3}
C {lab_pin.sym} 460 150 1 0 {name=l33 sig_type=std_logic lab=n3}
N 420 200 400 200 {lab=b}
C {lab_pin.sym} 400 200 0 0 {name=l34 sig_type=std_logic lab=b}
N 460 230 460 250 {lab=vss}
C {lab_pin.sym} 460 250 3 0 {name=l35 sig_type=std_logic lab=vss}
N 460 200 480 200 {lab=vss}
C {lab_pin.sym} 480 200 2 0 {name=l36 sig_type=std_logic lab=vss}
T {clocked output stack, 0.3u} 400 270 0 0 0.2 0.2 {}
