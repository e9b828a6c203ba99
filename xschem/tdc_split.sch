v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference splitter for the twisted fast lines} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -270 0 0 {name=p2 lab=t}
C {opin.sym} -400 -240 0 0 {name=p3 lab=c}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vddd}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
T {Two inverters make t and one makes c. The twisted fast lines keep any skew between their heads and step unevenly by it, so c leads t by half the fall-rise difference of a fast step. Odd and even fast steps then differ by at most 10 ps over the corners.} -200 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCN l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1768p ad=0.1768p ps=1.72u pd=1.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=c}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=c}
N -20 0 -40 0 {lab=in}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=in}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {0.52u: c leads t by half the fall-rise difference of a fast step, so odd and even steps match within 10 ps} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MCP l=0.13u w=1.04u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3536p ad=0.3536p ps=2.76u pd=2.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 -30 240 -50 {lab=vddd}
C {lab_pin.sym} 240 -50 1 0 {name=l5 sig_type=std_logic lab=vddd}
N 200 0 180 0 {lab=in}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=in}
N 240 30 240 50 {lab=c}
C {lab_pin.sym} 240 50 3 0 {name=l7 sig_type=std_logic lab=c}
N 240 0 260 0 {lab=vddd}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {2x the n} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MWN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=w}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=w}
N 420 0 400 0 {lab=in}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=in}
N 460 30 460 50 {lab=vss}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=vss}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {first of the two t inverters} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MWP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 -30 680 -50 {lab=vddd}
C {lab_pin.sym} 680 -50 1 0 {name=l13 sig_type=std_logic lab=vddd}
N 640 0 620 0 {lab=in}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=in}
N 680 30 680 50 {lab=w}
C {lab_pin.sym} 680 50 3 0 {name=l15 sig_type=std_logic lab=w}
N 680 0 700 0 {lab=vddd}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vddd}
T {2x the n} 620 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 -30 900 -50 {lab=t}
C {lab_pin.sym} 900 -50 1 0 {name=l17 sig_type=std_logic lab=t}
N 860 0 840 0 {lab=w}
C {lab_pin.sym} 840 0 0 0 {name=l18 sig_type=std_logic lab=w}
N 900 30 900 50 {lab=vss}
C {lab_pin.sym} 900 50 3 0 {name=l19 sig_type=std_logic lab=vss}
N 900 0 920 0 {lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {drives the a line and the lane balance} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 -30 1120 -50 {lab=vddd}
C {lab_pin.sym} 1120 -50 1 0 {name=l21 sig_type=std_logic lab=vddd}
N 1080 0 1060 0 {lab=w}
C {lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=w}
N 1120 30 1120 50 {lab=t}
C {lab_pin.sym} 1120 50 3 0 {name=l23 sig_type=std_logic lab=t}
N 1120 0 1140 0 {lab=vddd}
C {lab_pin.sym} 1140 0 2 0 {name=l24 sig_type=std_logic lab=vddd}
T {2x the n} 1060 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 200 0 0 {name=CW model=cparasitic C=0.5f spiceprefix=X}
N 880 170 880 150 {lab=w}
C {lab_pin.sym} 880 150 1 0 {name=l25 sig_type=std_logic lab=w}
N 880 230 880 250 {lab=vss}
C {lab_pin.sym} 880 250 3 0 {name=l26 sig_type=std_logic lab=vss}
T {wire, 3 um} 840 270 0 0 0.2 0.2 {}
