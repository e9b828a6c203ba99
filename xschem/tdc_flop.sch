v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense-amplifier sampling flop} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=db}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -210 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vddd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {d and db are the true and complement line nodes of one step. They cross at mid supply for either edge, so rising and falling E are sampled at the same instant.} -200 -360 0 0 0.25 0.25 {}
T {q is held high dynamically through the low clock phase; it drives gate loads only.} -200 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=tail}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=tail}
N -20 0 -40 0 {lab=clk}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=clk}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {tail: decides within the 0.5 ns high time at slow; its gate is most of the flop's load on the fast line} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 -30 240 -50 {lab=nd}
C {lab_pin.sym} 240 -50 1 0 {name=l5 sig_type=std_logic lab=nd}
N 200 0 180 0 {lab=d}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=d}
N 240 30 240 50 {lab=tail}
C {lab_pin.sym} 240 50 3 0 {name=l7 sig_type=std_logic lab=tail}
N 240 0 260 0 {lab=vss}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {0.6u input: with the tail floating before the clock it barely loads the slow line, and a small gate keeps kickback off it} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=nr}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=nr}
N 420 0 400 0 {lab=db}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=db}
N 460 30 460 50 {lab=tail}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=tail}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {same as M2 so both slow lines carry equal loads} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 -30 680 -50 {lab=sb}
C {lab_pin.sym} 680 -50 1 0 {name=l13 sig_type=std_logic lab=sb}
N 640 0 620 0 {lab=rb}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=rb}
N 680 30 680 50 {lab=nd}
C {lab_pin.sym} 680 50 3 0 {name=l15 sig_type=std_logic lab=nd}
N 680 0 700 0 {lab=vss}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {cross-coupled n} 620 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 -30 900 -50 {lab=rb}
C {lab_pin.sym} 900 -50 1 0 {name=l17 sig_type=std_logic lab=rb}
N 860 0 840 0 {lab=sb}
C {lab_pin.sym} 840 0 0 0 {name=l18 sig_type=std_logic lab=sb}
N 900 30 900 50 {lab=nr}
C {lab_pin.sym} 900 50 3 0 {name=l19 sig_type=std_logic lab=nr}
N 900 0 920 0 {lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {cross-coupled n} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 170 20 150 {lab=vddd}
C {lab_pin.sym} 20 150 1 0 {name=l21 sig_type=std_logic lab=vddd}
N -20 200 -40 200 {lab=rb}
C {lab_pin.sym} -40 200 0 0 {name=l22 sig_type=std_logic lab=rb}
N 20 230 20 250 {lab=sb}
C {lab_pin.sym} 20 250 3 0 {name=l23 sig_type=std_logic lab=sb}
N 20 200 40 200 {lab=vddd}
C {lab_pin.sym} 40 200 2 0 {name=l24 sig_type=std_logic lab=vddd}
T {cross-coupled p} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 170 240 150 {lab=vddd}
C {lab_pin.sym} 240 150 1 0 {name=l25 sig_type=std_logic lab=vddd}
N 200 200 180 200 {lab=sb}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=sb}
N 240 230 240 250 {lab=rb}
C {lab_pin.sym} 240 250 3 0 {name=l27 sig_type=std_logic lab=rb}
N 240 200 260 200 {lab=vddd}
C {lab_pin.sym} 260 200 2 0 {name=l28 sig_type=std_logic lab=vddd}
T {cross-coupled p} 180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 200 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 170 460 150 {lab=vddd}
C {lab_pin.sym} 460 150 1 0 {name=l29 sig_type=std_logic lab=vddd}
N 420 200 400 200 {lab=clk}
C {lab_pin.sym} 400 200 0 0 {name=l30 sig_type=std_logic lab=clk}
N 460 230 460 250 {lab=sb}
C {lab_pin.sym} 460 250 3 0 {name=l31 sig_type=std_logic lab=sb}
N 460 200 480 200 {lab=vddd}
C {lab_pin.sym} 480 200 2 0 {name=l32 sig_type=std_logic lab=vddd}
T {minimum precharge: sb and rb are small nodes and recover within the 0.43 ns low time of a half-period reference at 600 MHz} 400 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 200 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 170 680 150 {lab=vddd}
C {lab_pin.sym} 680 150 1 0 {name=l33 sig_type=std_logic lab=vddd}
N 640 200 620 200 {lab=clk}
C {lab_pin.sym} 620 200 0 0 {name=l34 sig_type=std_logic lab=clk}
N 680 230 680 250 {lab=rb}
C {lab_pin.sym} 680 250 3 0 {name=l35 sig_type=std_logic lab=rb}
N 680 200 700 200 {lab=vddd}
C {lab_pin.sym} 700 200 2 0 {name=l36 sig_type=std_logic lab=vddd}
T {minimum precharge} 620 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 200 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 170 900 150 {lab=nr}
C {lab_pin.sym} 900 150 1 0 {name=l37 sig_type=std_logic lab=nr}
N 860 200 840 200 {lab=clk}
C {lab_pin.sym} 840 200 0 0 {name=l38 sig_type=std_logic lab=clk}
N 900 230 900 250 {lab=nd}
C {lab_pin.sym} 900 250 3 0 {name=l39 sig_type=std_logic lab=nd}
N 900 200 920 200 {lab=vddd}
C {lab_pin.sym} 920 200 2 0 {name=l40 sig_type=std_logic lab=vddd}
T {equalizer: clears the last decision from nd and nr, else a held input biases the next sample} 840 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 370 20 350 {lab=vddd}
C {lab_pin.sym} 20 350 1 0 {name=l41 sig_type=std_logic lab=vddd}
N -20 400 -40 400 {lab=sb}
C {lab_pin.sym} -40 400 0 0 {name=l42 sig_type=std_logic lab=sb}
N 20 430 20 450 {lab=q}
C {lab_pin.sym} 20 450 3 0 {name=l43 sig_type=std_logic lab=q}
N 20 400 40 400 {lab=vddd}
C {lab_pin.sym} 40 400 2 0 {name=l44 sig_type=std_logic lab=vddd}
T {set: 0.6u p overpowers the 0.15u/0.4u hold n} -40 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 400 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 370 240 350 {lab=vddd}
C {lab_pin.sym} 240 350 1 0 {name=l45 sig_type=std_logic lab=vddd}
N 200 400 180 400 {lab=rb}
C {lab_pin.sym} 180 400 0 0 {name=l46 sig_type=std_logic lab=rb}
N 240 430 240 450 {lab=qb}
C {lab_pin.sym} 240 450 3 0 {name=l47 sig_type=std_logic lab=qb}
N 240 400 260 400 {lab=vddd}
C {lab_pin.sym} 260 400 2 0 {name=l48 sig_type=std_logic lab=vddd}
T {reset, as M10} 180 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=M12 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 370 460 350 {lab=q}
C {lab_pin.sym} 460 350 1 0 {name=l49 sig_type=std_logic lab=q}
N 420 400 400 400 {lab=qb}
C {lab_pin.sym} 400 400 0 0 {name=l50 sig_type=std_logic lab=qb}
N 460 430 460 450 {lab=vss}
C {lab_pin.sym} 460 450 3 0 {name=l51 sig_type=std_logic lab=vss}
N 460 400 480 400 {lab=vss}
C {lab_pin.sym} 480 400 2 0 {name=l52 sig_type=std_logic lab=vss}
T {weak hold n, long so set and reset always win} 400 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=M13 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 370 680 350 {lab=qb}
C {lab_pin.sym} 680 350 1 0 {name=l53 sig_type=std_logic lab=qb}
N 640 400 620 400 {lab=q}
C {lab_pin.sym} 620 400 0 0 {name=l54 sig_type=std_logic lab=q}
N 680 430 680 450 {lab=vss}
C {lab_pin.sym} 680 450 3 0 {name=l55 sig_type=std_logic lab=vss}
N 680 400 700 400 {lab=vss}
C {lab_pin.sym} 700 400 2 0 {name=l56 sig_type=std_logic lab=vss}
T {weak hold n} 620 470 0 0 0.2 0.2 {}
