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
T {Three inverters carry each input to the other line's output, so aout keeps the polarity of ain and the two lines swap inverters every step. The flop compares the two outputs, which cross at mid supply, and the crossing averages the two lines. The fast step is two inverters of the same size, so the vernier step is one inverter delay less the flop clock load on the fast line.} -200 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=a1}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=a1}
N -20 0 -40 0 {lab=ain}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=ain}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {0.56u n: each inverter drives one of its own size, so the line is a chain of equal inverters as fast as the kit allows, and short E intervals pass} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 -30 240 -50 {lab=vddd}
C {lab_pin.sym} 240 -50 1 0 {name=l5 sig_type=std_logic lab=vddd}
N 200 0 180 0 {lab=ain}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ain}
N 240 30 240 50 {lab=a1}
C {lab_pin.sym} 240 50 3 0 {name=l7 sig_type=std_logic lab=a1}
N 240 0 260 0 {lab=vddd}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {1.8x the n: rise and fall match, so the two lines of the twist step alike} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MA2N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=a2}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=a2}
N 420 0 400 0 {lab=a1}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=a1}
N 460 30 460 50 {lab=vss}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=vss}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {as MA1N} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 -30 680 -50 {lab=vddd}
C {lab_pin.sym} 680 -50 1 0 {name=l13 sig_type=std_logic lab=vddd}
N 640 0 620 0 {lab=a1}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=a1}
N 680 30 680 50 {lab=a2}
C {lab_pin.sym} 680 50 3 0 {name=l15 sig_type=std_logic lab=a2}
N 680 0 700 0 {lab=vddd}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vddd}
T {as MA1P} 620 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MA3N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 -30 900 -50 {lab=bout}
C {lab_pin.sym} 900 -50 1 0 {name=l17 sig_type=std_logic lab=bout}
N 860 0 840 0 {lab=a2}
C {lab_pin.sym} 840 0 0 0 {name=l18 sig_type=std_logic lab=a2}
N 900 30 900 50 {lab=vss}
C {lab_pin.sym} 900 50 3 0 {name=l19 sig_type=std_logic lab=vss}
N 900 0 920 0 {lab=vss}
C {lab_pin.sym} 920 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {as MA1N} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MA3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 -30 1120 -50 {lab=vddd}
C {lab_pin.sym} 1120 -50 1 0 {name=l21 sig_type=std_logic lab=vddd}
N 1080 0 1060 0 {lab=a2}
C {lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=a2}
N 1120 30 1120 50 {lab=bout}
C {lab_pin.sym} 1120 50 3 0 {name=l23 sig_type=std_logic lab=bout}
N 1120 0 1140 0 {lab=vddd}
C {lab_pin.sym} 1140 0 2 0 {name=l24 sig_type=std_logic lab=vddd}
T {as MA1P} 1060 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MB1N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 -30 1340 -50 {lab=b1}
C {lab_pin.sym} 1340 -50 1 0 {name=l25 sig_type=std_logic lab=b1}
N 1300 0 1280 0 {lab=bin}
C {lab_pin.sym} 1280 0 0 0 {name=l26 sig_type=std_logic lab=bin}
N 1340 30 1340 50 {lab=vss}
C {lab_pin.sym} 1340 50 3 0 {name=l27 sig_type=std_logic lab=vss}
N 1340 0 1360 0 {lab=vss}
C {lab_pin.sym} 1360 0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {as MA1N} 1280 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 -30 1560 -50 {lab=vddd}
C {lab_pin.sym} 1560 -50 1 0 {name=l29 sig_type=std_logic lab=vddd}
N 1520 0 1500 0 {lab=bin}
C {lab_pin.sym} 1500 0 0 0 {name=l30 sig_type=std_logic lab=bin}
N 1560 30 1560 50 {lab=b1}
C {lab_pin.sym} 1560 50 3 0 {name=l31 sig_type=std_logic lab=b1}
N 1560 0 1580 0 {lab=vddd}
C {lab_pin.sym} 1580 0 2 0 {name=l32 sig_type=std_logic lab=vddd}
T {as MA1P} 1500 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MB2N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1780 -30 1780 -50 {lab=b2}
C {lab_pin.sym} 1780 -50 1 0 {name=l33 sig_type=std_logic lab=b2}
N 1740 0 1720 0 {lab=b1}
C {lab_pin.sym} 1720 0 0 0 {name=l34 sig_type=std_logic lab=b1}
N 1780 30 1780 50 {lab=vss}
C {lab_pin.sym} 1780 50 3 0 {name=l35 sig_type=std_logic lab=vss}
N 1780 0 1800 0 {lab=vss}
C {lab_pin.sym} 1800 0 2 0 {name=l36 sig_type=std_logic lab=vss}
T {as MA1N} 1720 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2000 -30 2000 -50 {lab=vddd}
C {lab_pin.sym} 2000 -50 1 0 {name=l37 sig_type=std_logic lab=vddd}
N 1960 0 1940 0 {lab=b1}
C {lab_pin.sym} 1940 0 0 0 {name=l38 sig_type=std_logic lab=b1}
N 2000 30 2000 50 {lab=b2}
C {lab_pin.sym} 2000 50 3 0 {name=l39 sig_type=std_logic lab=b2}
N 2000 0 2020 0 {lab=vddd}
C {lab_pin.sym} 2020 0 2 0 {name=l40 sig_type=std_logic lab=vddd}
T {as MA1P} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MB3N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2220 -30 2220 -50 {lab=aout}
C {lab_pin.sym} 2220 -50 1 0 {name=l41 sig_type=std_logic lab=aout}
N 2180 0 2160 0 {lab=b2}
C {lab_pin.sym} 2160 0 0 0 {name=l42 sig_type=std_logic lab=b2}
N 2220 30 2220 50 {lab=vss}
C {lab_pin.sym} 2220 50 3 0 {name=l43 sig_type=std_logic lab=vss}
N 2220 0 2240 0 {lab=vss}
C {lab_pin.sym} 2240 0 2 0 {name=l44 sig_type=std_logic lab=vss}
T {as MA1N} 2160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 0 0 0 {name=MB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2440 -30 2440 -50 {lab=vddd}
C {lab_pin.sym} 2440 -50 1 0 {name=l45 sig_type=std_logic lab=vddd}
N 2400 0 2380 0 {lab=b2}
C {lab_pin.sym} 2380 0 0 0 {name=l46 sig_type=std_logic lab=b2}
N 2440 30 2440 50 {lab=aout}
C {lab_pin.sym} 2440 50 3 0 {name=l47 sig_type=std_logic lab=aout}
N 2440 0 2460 0 {lab=vddd}
C {lab_pin.sym} 2460 0 2 0 {name=l48 sig_type=std_logic lab=vddd}
T {as MA1P} 2380 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=Ca1 model=cparasitic C=0.3f spiceprefix=X}
N 0 220 0 200 {lab=a1}
C {lab_pin.sym} 0 200 1 0 {name=l49 sig_type=std_logic lab=a1}
N 0 280 0 300 {lab=vss}
C {lab_pin.sym} 0 300 3 0 {name=l50 sig_type=std_logic lab=vss}
T {wire, 2 um} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 250 0 0 {name=Ca2 model=cparasitic C=0.3f spiceprefix=X}
N 220 220 220 200 {lab=a2}
C {lab_pin.sym} 220 200 1 0 {name=l51 sig_type=std_logic lab=a2}
N 220 280 220 300 {lab=vss}
C {lab_pin.sym} 220 300 3 0 {name=l52 sig_type=std_logic lab=vss}
T {wire, 2 um} 180 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 250 0 0 {name=Cb1 model=cparasitic C=0.3f spiceprefix=X}
N 440 220 440 200 {lab=b1}
C {lab_pin.sym} 440 200 1 0 {name=l53 sig_type=std_logic lab=b1}
N 440 280 440 300 {lab=vss}
C {lab_pin.sym} 440 300 3 0 {name=l54 sig_type=std_logic lab=vss}
T {wire, 2 um} 400 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 250 0 0 {name=Cb2 model=cparasitic C=0.3f spiceprefix=X}
N 660 220 660 200 {lab=b2}
C {lab_pin.sym} 660 200 1 0 {name=l55 sig_type=std_logic lab=b2}
N 660 280 660 300 {lab=vss}
C {lab_pin.sym} 660 300 3 0 {name=l56 sig_type=std_logic lab=vss}
T {wire, 2 um} 620 320 0 0 0.2 0.2 {}
