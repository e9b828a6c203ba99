v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Counter bit, falling edge} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -270 0 0 {name=p2 lab=x}
C {opin.sym} -400 -240 0 0 {name=p3 lab=b}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=w}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=wb}
C {opin.sym} -400 -150 0 0 {name=p6 lab=count}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vddd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {x toggles on the falling clk edge, and b pulses high while clk is low after x falls, which clocks the next bit. a, b and x are dynamic for at most 8 DCO periods (47 ns at 170 MHz). MK1 and MK2 hold b low while x is high, so the next bit never sees a floating clock, which also lets the operating point converge.} -200 -360 0 0 0.25 0.25 {}
T {Toggle} -200 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 50 20 30 {lab=n1}
C {lab_pin.sym} 20 30 1 0 {name=l1 sig_type=std_logic lab=n1}
N -20 80 -40 80 {lab=x}
C {lab_pin.sym} -40 80 0 0 {name=l2 sig_type=std_logic lab=x}
N 20 110 20 130 {lab=vss}
C {lab_pin.sym} 20 130 3 0 {name=l3 sig_type=std_logic lab=vss}
N 20 80 40 80 {lab=vss}
C {lab_pin.sym} 40 80 2 0 {name=l4 sig_type=std_logic lab=vss}
T {input n, also the sample pull-down} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 80 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 50 240 30 {lab=a}
C {lab_pin.sym} 240 30 1 0 {name=l5 sig_type=std_logic lab=a}
N 200 80 180 80 {lab=clk}
C {lab_pin.sym} 180 80 0 0 {name=l6 sig_type=std_logic lab=clk}
N 240 110 240 130 {lab=n1}
C {lab_pin.sym} 240 130 3 0 {name=l7 sig_type=std_logic lab=n1}
N 240 80 260 80 {lab=vss}
C {lab_pin.sym} 260 80 2 0 {name=l8 sig_type=std_logic lab=vss}
T {clocked input n} 180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 80 0 0 {name=M3 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 50 460 30 {lab=vddd}
C {lab_pin.sym} 460 30 1 0 {name=l9 sig_type=std_logic lab=vddd}
N 420 80 400 80 {lab=x}
C {lab_pin.sym} 400 80 0 0 {name=l10 sig_type=std_logic lab=x}
N 460 110 460 130 {lab=a}
C {lab_pin.sym} 460 130 3 0 {name=l11 sig_type=std_logic lab=a}
N 460 80 480 80 {lab=vddd}
C {lab_pin.sym} 480 80 2 0 {name=l12 sig_type=std_logic lab=vddd}
T {weak, so b charges fully before a rises} 400 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 80 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 50 680 30 {lab=b}
C {lab_pin.sym} 680 30 1 0 {name=l13 sig_type=std_logic lab=b}
N 640 80 620 80 {lab=clk}
C {lab_pin.sym} 620 80 0 0 {name=l14 sig_type=std_logic lab=clk}
N 680 110 680 130 {lab=vss}
C {lab_pin.sym} 680 130 3 0 {name=l15 sig_type=std_logic lab=vss}
N 680 80 700 80 {lab=vss}
C {lab_pin.sym} 700 80 2 0 {name=l16 sig_type=std_logic lab=vss}
T {clears b while clk is high} 620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 80 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 50 900 30 {lab=n2}
C {lab_pin.sym} 900 30 1 0 {name=l17 sig_type=std_logic lab=n2}
N 860 80 840 80 {lab=a}
C {lab_pin.sym} 840 80 0 0 {name=l18 sig_type=std_logic lab=a}
N 900 110 900 130 {lab=b}
C {lab_pin.sym} 900 130 3 0 {name=l19 sig_type=std_logic lab=b}
N 900 80 920 80 {lab=vddd}
C {lab_pin.sym} 920 80 2 0 {name=l20 sig_type=std_logic lab=vddd}
T {carry path, charges b and the next clock} 840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 50 1120 30 {lab=vddd}
C {lab_pin.sym} 1120 30 1 0 {name=l21 sig_type=std_logic lab=vddd}
N 1080 80 1060 80 {lab=clk}
C {lab_pin.sym} 1060 80 0 0 {name=l22 sig_type=std_logic lab=clk}
N 1120 110 1120 130 {lab=n2}
C {lab_pin.sym} 1120 130 3 0 {name=l23 sig_type=std_logic lab=n2}
N 1120 80 1140 80 {lab=vddd}
C {lab_pin.sym} 1140 80 2 0 {name=l24 sig_type=std_logic lab=vddd}
T {carry path} 1060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 330 20 310 {lab=x}
C {lab_pin.sym} 20 310 1 0 {name=l25 sig_type=std_logic lab=x}
N -20 360 -40 360 {lab=b}
C {lab_pin.sym} -40 360 0 0 {name=l26 sig_type=std_logic lab=b}
N 20 390 20 410 {lab=vss}
C {lab_pin.sym} 20 410 3 0 {name=l27 sig_type=std_logic lab=vss}
N 20 360 40 360 {lab=vss}
C {lab_pin.sym} 40 360 2 0 {name=l28 sig_type=std_logic lab=vss}
T {output pull-down} -40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 360 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 330 240 310 {lab=n3}
C {lab_pin.sym} 240 310 1 0 {name=l29 sig_type=std_logic lab=n3}
N 200 360 180 360 {lab=clk}
C {lab_pin.sym} 180 360 0 0 {name=l30 sig_type=std_logic lab=clk}
N 240 390 240 410 {lab=x}
C {lab_pin.sym} 240 410 3 0 {name=l31 sig_type=std_logic lab=x}
N 240 360 260 360 {lab=vddd}
C {lab_pin.sym} 260 360 2 0 {name=l32 sig_type=std_logic lab=vddd}
T {minimum, light load on the clock} 180 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 360 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 330 460 310 {lab=vddd}
C {lab_pin.sym} 460 310 1 0 {name=l33 sig_type=std_logic lab=vddd}
N 420 360 400 360 {lab=b}
C {lab_pin.sym} 400 360 0 0 {name=l34 sig_type=std_logic lab=b}
N 460 390 460 410 {lab=n3}
C {lab_pin.sym} 460 410 3 0 {name=l35 sig_type=std_logic lab=n3}
N 460 360 480 360 {lab=vddd}
C {lab_pin.sym} 480 360 2 0 {name=l36 sig_type=std_logic lab=vddd}
T {minimum, light load on b} 400 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 360 0 0 {name=MK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 330 680 310 {lab=b}
C {lab_pin.sym} 680 310 1 0 {name=l37 sig_type=std_logic lab=b}
N 640 360 620 360 {lab=x}
C {lab_pin.sym} 620 360 0 0 {name=l38 sig_type=std_logic lab=x}
N 680 390 680 410 {lab=k}
C {lab_pin.sym} 680 410 3 0 {name=l39 sig_type=std_logic lab=k}
N 680 360 700 360 {lab=vss}
C {lab_pin.sym} 700 360 2 0 {name=l40 sig_type=std_logic lab=vss}
T {holds b low while x is high} 620 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 360 0 0 {name=MK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 330 900 310 {lab=k}
C {lab_pin.sym} 900 310 1 0 {name=l41 sig_type=std_logic lab=k}
N 860 360 840 360 {lab=a}
C {lab_pin.sym} 840 360 0 0 {name=l42 sig_type=std_logic lab=a}
N 900 390 900 410 {lab=vss}
C {lab_pin.sym} 900 410 3 0 {name=l43 sig_type=std_logic lab=vss}
N 900 360 920 360 {lab=vss}
C {lab_pin.sym} 920 360 2 0 {name=l44 sig_type=std_logic lab=vss}
T {opens the hold while b charges} 840 430 0 0 0.2 0.2 {}
T {Sample} -200 720 0 0 0.25 0.25 {}
T {The sampler follows x while w is high and holds its node s when w falls; its pull-down shares M1.} -200 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 870 0 0 {name=MSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 840 20 820 {lab=vddd}
C {lab_pin.sym} 20 820 1 0 {name=l45 sig_type=std_logic lab=vddd}
N -20 870 -40 870 {lab=x}
C {lab_pin.sym} -40 870 0 0 {name=l46 sig_type=std_logic lab=x}
N 20 900 20 920 {lab=sp}
C {lab_pin.sym} 20 920 3 0 {name=l47 sig_type=std_logic lab=sp}
N 20 870 40 870 {lab=vddd}
C {lab_pin.sym} 40 870 2 0 {name=l48 sig_type=std_logic lab=vddd}
T {sample input p} -40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 870 0 0 {name=MSPC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 840 240 820 {lab=sp}
C {lab_pin.sym} 240 820 1 0 {name=l49 sig_type=std_logic lab=sp}
N 200 870 180 870 {lab=wb}
C {lab_pin.sym} 180 870 0 0 {name=l50 sig_type=std_logic lab=wb}
N 240 900 240 920 {lab=s}
C {lab_pin.sym} 240 920 3 0 {name=l51 sig_type=std_logic lab=s}
N 240 870 260 870 {lab=vddd}
C {lab_pin.sym} 260 870 2 0 {name=l52 sig_type=std_logic lab=vddd}
T {clocked p next to s} 180 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 870 0 0 {name=MSNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 840 460 820 {lab=s}
C {lab_pin.sym} 460 820 1 0 {name=l53 sig_type=std_logic lab=s}
N 420 870 400 870 {lab=w}
C {lab_pin.sym} 400 870 0 0 {name=l54 sig_type=std_logic lab=w}
N 460 900 460 920 {lab=n1}
C {lab_pin.sym} 460 920 3 0 {name=l55 sig_type=std_logic lab=n1}
N 460 870 480 870 {lab=vss}
C {lab_pin.sym} 480 870 2 0 {name=l56 sig_type=std_logic lab=vss}
T {clocked n next to s} 400 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 870 0 0 {name=MON l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 840 680 820 {lab=count}
C {lab_pin.sym} 680 820 1 0 {name=l57 sig_type=std_logic lab=count}
N 640 870 620 870 {lab=s}
C {lab_pin.sym} 620 870 0 0 {name=l58 sig_type=std_logic lab=s}
N 680 900 680 920 {lab=vss}
C {lab_pin.sym} 680 920 3 0 {name=l59 sig_type=std_logic lab=vss}
N 680 870 700 870 {lab=vss}
C {lab_pin.sym} 700 870 2 0 {name=l60 sig_type=std_logic lab=vss}
T {output inverter, logic input and wire} 620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 870 0 0 {name=MOP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 840 900 820 {lab=vddd}
C {lab_pin.sym} 900 820 1 0 {name=l61 sig_type=std_logic lab=vddd}
N 860 870 840 870 {lab=s}
C {lab_pin.sym} 840 870 0 0 {name=l62 sig_type=std_logic lab=s}
N 900 900 900 920 {lab=count}
C {lab_pin.sym} 900 920 3 0 {name=l63 sig_type=std_logic lab=count}
N 900 870 920 870 {lab=vddd}
C {lab_pin.sym} 920 870 2 0 {name=l64 sig_type=std_logic lab=vddd}
T {2x the n} 840 940 0 0 0.2 0.2 {}
