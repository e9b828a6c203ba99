v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC: balanced XOR tree, coarse samplers through an E-path replica, 20-stage vernier} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=fref}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=taps[0]}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=taps[1]}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=taps[2]}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=taps[3]}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=taps[4]}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=taps[5]}
C {ipin.sym} -600 -90 0 0 {name=p8 lab=taps[6]}
C {ipin.sym} -600 -60 0 0 {name=p9 lab=taps[7]}
C {opin.sym} -600 -30 0 0 {name=p10 lab=coarse[0]}
C {opin.sym} -600 0 0 0 {name=p11 lab=coarse[1]}
C {opin.sym} -600 30 0 0 {name=p12 lab=coarse[2]}
C {opin.sym} -600 60 0 0 {name=p13 lab=coarse[3]}
C {opin.sym} -600 90 0 0 {name=p14 lab=fine[0]}
C {opin.sym} -600 120 0 0 {name=p15 lab=fine[1]}
C {opin.sym} -600 150 0 0 {name=p16 lab=fine[2]}
C {opin.sym} -600 180 0 0 {name=p17 lab=fine[3]}
C {opin.sym} -600 210 0 0 {name=p18 lab=fine[4]}
C {opin.sym} -600 240 0 0 {name=p19 lab=fine[5]}
C {opin.sym} -600 270 0 0 {name=p20 lab=fine[6]}
C {opin.sym} -600 300 0 0 {name=p21 lab=fine[7]}
C {opin.sym} -600 330 0 0 {name=p22 lab=fine[8]}
C {opin.sym} -600 360 0 0 {name=p23 lab=fine[9]}
C {opin.sym} -600 390 0 0 {name=p24 lab=fine[10]}
C {opin.sym} -600 420 0 0 {name=p25 lab=fine[11]}
C {opin.sym} -600 450 0 0 {name=p26 lab=fine[12]}
C {opin.sym} -600 480 0 0 {name=p27 lab=fine[13]}
C {opin.sym} -600 510 0 0 {name=p28 lab=fine[14]}
C {opin.sym} -600 540 0 0 {name=p29 lab=fine[15]}
C {opin.sym} -600 570 0 0 {name=p30 lab=fine[16]}
C {opin.sym} -600 600 0 0 {name=p31 lab=fine[17]}
C {opin.sym} -600 630 0 0 {name=p32 lab=fine[18]}
C {opin.sym} -600 660 0 0 {name=p33 lab=fine[19]}
C {iopin.sym} -600 690 0 0 {name=p34 lab=vddd}
C {iopin.sym} -600 720 0 0 {name=p35 lab=vss}
T {E tree: level one gives t0^t1, t2^t3 and their complements, level two gives E and its complement for the two slow lines.} -200 -360 0 0 0.25 0.25 {}
T {Every tap drives four XOR inputs (two in the tree, two in its replica lane), so all eight taps carry the same load.} -200 -330 0 0 0.25 0.25 {}
C {tdc_xor.sym} 0 0 0 0 {name=xa01}
N -80 -30.0 -100 -30.0 {lab=taps[0]}
C {lab_pin.sym} -100 -30.0 0 0 {name=l1 sig_type=std_logic lab=taps[0]}
N -80 -10.0 -100 -10.0 {lab=taps[4]}
C {lab_pin.sym} -100 -10.0 0 0 {name=l2 sig_type=std_logic lab=taps[4]}
N -80 10.0 -100 10.0 {lab=taps[1]}
C {lab_pin.sym} -100 10.0 0 0 {name=l3 sig_type=std_logic lab=taps[1]}
N -80 30.0 -100 30.0 {lab=taps[5]}
C {lab_pin.sym} -100 30.0 0 0 {name=l4 sig_type=std_logic lab=taps[5]}
N 80 -30.0 100 -30.0 {lab=x01}
C {lab_pin.sym} 100 -30.0 2 0 {name=l5 sig_type=std_logic lab=x01}
N 80 -10.0 100 -10.0 {lab=vddd}
C {lab_pin.sym} 100 -10.0 2 0 {name=l6 sig_type=std_logic lab=vddd}
N 80 10.0 100 10.0 {lab=vss}
C {lab_pin.sym} 100 10.0 2 0 {name=l7 sig_type=std_logic lab=vss}
T {x01 = t0 ^ t1} -60 80.0 0 0 0.2 0.2 {}
C {tdc_xor.sym} 220 0 0 0 {name=xb01}
N 140 -30.0 120 -30.0 {lab=taps[0]}
C {lab_pin.sym} 120 -30.0 0 0 {name=l8 sig_type=std_logic lab=taps[0]}
N 140 -10.0 120 -10.0 {lab=taps[4]}
C {lab_pin.sym} 120 -10.0 0 0 {name=l9 sig_type=std_logic lab=taps[4]}
N 140 10.0 120 10.0 {lab=taps[5]}
C {lab_pin.sym} 120 10.0 0 0 {name=l10 sig_type=std_logic lab=taps[5]}
N 140 30.0 120 30.0 {lab=taps[1]}
C {lab_pin.sym} 120 30.0 0 0 {name=l11 sig_type=std_logic lab=taps[1]}
N 300 -30.0 320 -30.0 {lab=x01b}
C {lab_pin.sym} 320 -30.0 2 0 {name=l12 sig_type=std_logic lab=x01b}
N 300 -10.0 320 -10.0 {lab=vddd}
C {lab_pin.sym} 320 -10.0 2 0 {name=l13 sig_type=std_logic lab=vddd}
N 300 10.0 320 10.0 {lab=vss}
C {lab_pin.sym} 320 10.0 2 0 {name=l14 sig_type=std_logic lab=vss}
T {complement of x01} 160 80.0 0 0 0.2 0.2 {}
C {tdc_xor.sym} 440 0 0 0 {name=xa23}
N 360 -30.0 340 -30.0 {lab=taps[2]}
C {lab_pin.sym} 340 -30.0 0 0 {name=l15 sig_type=std_logic lab=taps[2]}
N 360 -10.0 340 -10.0 {lab=taps[6]}
C {lab_pin.sym} 340 -10.0 0 0 {name=l16 sig_type=std_logic lab=taps[6]}
N 360 10.0 340 10.0 {lab=taps[3]}
C {lab_pin.sym} 340 10.0 0 0 {name=l17 sig_type=std_logic lab=taps[3]}
N 360 30.0 340 30.0 {lab=taps[7]}
C {lab_pin.sym} 340 30.0 0 0 {name=l18 sig_type=std_logic lab=taps[7]}
N 520 -30.0 540 -30.0 {lab=x23}
C {lab_pin.sym} 540 -30.0 2 0 {name=l19 sig_type=std_logic lab=x23}
N 520 -10.0 540 -10.0 {lab=vddd}
C {lab_pin.sym} 540 -10.0 2 0 {name=l20 sig_type=std_logic lab=vddd}
N 520 10.0 540 10.0 {lab=vss}
C {lab_pin.sym} 540 10.0 2 0 {name=l21 sig_type=std_logic lab=vss}
T {x23 = t2 ^ t3} 380 80.0 0 0 0.2 0.2 {}
C {tdc_xor.sym} 660 0 0 0 {name=xb23}
N 580 -30.0 560 -30.0 {lab=taps[2]}
C {lab_pin.sym} 560 -30.0 0 0 {name=l22 sig_type=std_logic lab=taps[2]}
N 580 -10.0 560 -10.0 {lab=taps[6]}
C {lab_pin.sym} 560 -10.0 0 0 {name=l23 sig_type=std_logic lab=taps[6]}
N 580 10.0 560 10.0 {lab=taps[7]}
C {lab_pin.sym} 560 10.0 0 0 {name=l24 sig_type=std_logic lab=taps[7]}
N 580 30.0 560 30.0 {lab=taps[3]}
C {lab_pin.sym} 560 30.0 0 0 {name=l25 sig_type=std_logic lab=taps[3]}
N 740 -30.0 760 -30.0 {lab=x23b}
C {lab_pin.sym} 760 -30.0 2 0 {name=l26 sig_type=std_logic lab=x23b}
N 740 -10.0 760 -10.0 {lab=vddd}
C {lab_pin.sym} 760 -10.0 2 0 {name=l27 sig_type=std_logic lab=vddd}
N 740 10.0 760 10.0 {lab=vss}
C {lab_pin.sym} 760 10.0 2 0 {name=l28 sig_type=std_logic lab=vss}
T {complement of x23} 600 80.0 0 0 0.2 0.2 {}
C {tdc_xor.sym} 880 0 0 0 {name=xe}
N 800 -30.0 780 -30.0 {lab=x01}
C {lab_pin.sym} 780 -30.0 0 0 {name=l29 sig_type=std_logic lab=x01}
N 800 -10.0 780 -10.0 {lab=x01b}
C {lab_pin.sym} 780 -10.0 0 0 {name=l30 sig_type=std_logic lab=x01b}
N 800 10.0 780 10.0 {lab=x23}
C {lab_pin.sym} 780 10.0 0 0 {name=l31 sig_type=std_logic lab=x23}
N 800 30.0 780 30.0 {lab=x23b}
C {lab_pin.sym} 780 30.0 0 0 {name=l32 sig_type=std_logic lab=x23b}
N 960 -30.0 980 -30.0 {lab=e}
C {lab_pin.sym} 980 -30.0 2 0 {name=l33 sig_type=std_logic lab=e}
N 960 -10.0 980 -10.0 {lab=vddd}
C {lab_pin.sym} 980 -10.0 2 0 {name=l34 sig_type=std_logic lab=vddd}
N 960 10.0 980 10.0 {lab=vss}
C {lab_pin.sym} 980 10.0 2 0 {name=l35 sig_type=std_logic lab=vss}
T {E, head of the true slow line} 820 80.0 0 0 0.2 0.2 {}
C {tdc_xor.sym} 1100 0 0 0 {name=xeb}
N 1020 -30.0 1000 -30.0 {lab=x01}
C {lab_pin.sym} 1000 -30.0 0 0 {name=l36 sig_type=std_logic lab=x01}
N 1020 -10.0 1000 -10.0 {lab=x01b}
C {lab_pin.sym} 1000 -10.0 0 0 {name=l37 sig_type=std_logic lab=x01b}
N 1020 10.0 1000 10.0 {lab=x23b}
C {lab_pin.sym} 1000 10.0 0 0 {name=l38 sig_type=std_logic lab=x23b}
N 1020 30.0 1000 30.0 {lab=x23}
C {lab_pin.sym} 1000 30.0 0 0 {name=l39 sig_type=std_logic lab=x23}
N 1180 -30.0 1200 -30.0 {lab=eb}
C {lab_pin.sym} 1200 -30.0 2 0 {name=l40 sig_type=std_logic lab=eb}
N 1180 -10.0 1200 -10.0 {lab=vddd}
C {lab_pin.sym} 1200 -10.0 2 0 {name=l41 sig_type=std_logic lab=vddd}
N 1180 10.0 1200 10.0 {lab=vss}
C {lab_pin.sym} 1200 10.0 2 0 {name=l42 sig_type=std_logic lab=vss}
T {E complement, head of the complement line} 1040 80.0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 280 0 0 {name=C_x01 model=cparasitic C=1f spiceprefix=X}
N 0 250 0 230 {lab=x01}
C {lab_pin.sym} 0 230 1 0 {name=l43 sig_type=std_logic lab=x01}
N 0 310 0 330 {lab=vss}
C {lab_pin.sym} 0 330 3 0 {name=l44 sig_type=std_logic lab=vss}
T {wire, 6 um} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 280 0 0 {name=C_x01b model=cparasitic C=1f spiceprefix=X}
N 220 250 220 230 {lab=x01b}
C {lab_pin.sym} 220 230 1 0 {name=l45 sig_type=std_logic lab=x01b}
N 220 310 220 330 {lab=vss}
C {lab_pin.sym} 220 330 3 0 {name=l46 sig_type=std_logic lab=vss}
T {wire, 6 um} 180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 280 0 0 {name=C_x23 model=cparasitic C=1f spiceprefix=X}
N 440 250 440 230 {lab=x23}
C {lab_pin.sym} 440 230 1 0 {name=l47 sig_type=std_logic lab=x23}
N 440 310 440 330 {lab=vss}
C {lab_pin.sym} 440 330 3 0 {name=l48 sig_type=std_logic lab=vss}
T {wire, 6 um} 400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 280 0 0 {name=C_x23b model=cparasitic C=1f spiceprefix=X}
N 660 250 660 230 {lab=x23b}
C {lab_pin.sym} 660 230 1 0 {name=l49 sig_type=std_logic lab=x23b}
N 660 310 660 330 {lab=vss}
C {lab_pin.sym} 660 330 3 0 {name=l50 sig_type=std_logic lab=vss}
T {wire, 6 um} 620 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 280 0 0 {name=C_e model=cparasitic C=1f spiceprefix=X}
N 880 250 880 230 {lab=e}
C {lab_pin.sym} 880 230 1 0 {name=l51 sig_type=std_logic lab=e}
N 880 310 880 330 {lab=vss}
C {lab_pin.sym} 880 330 3 0 {name=l52 sig_type=std_logic lab=vss}
T {wire, 6 um} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 280 0 0 {name=C_eb model=cparasitic C=1f spiceprefix=X}
N 1100 250 1100 230 {lab=eb}
C {lab_pin.sym} 1100 230 1 0 {name=l53 sig_type=std_logic lab=eb}
N 1100 310 1100 330 {lab=vss}
C {lab_pin.sym} 1100 330 3 0 {name=l54 sig_type=std_logic lab=vss}
T {wire, 6 um} 1060 350 0 0 0.2 0.2 {}
T {Coarse lanes: each tap passes the same two XOR levels with the other input held, then one slow stage, and is sampled by a flop clocked through one fast stage.} -200 520 0 0 0.25 0.25 {}
C {tdc_xor.sym} 0 560 0 0 {name=xr[3:0]}
N -80 530.0 -100 530.0 {lab=taps[3:0]}
C {lab_pin.sym} -100 530.0 0 0 {name=l55 sig_type=std_logic lab=taps[3:0]}
N -80 550.0 -100 550.0 {lab=taps[7:4]}
C {lab_pin.sym} -100 550.0 0 0 {name=l56 sig_type=std_logic lab=taps[7:4]}
N -80 570.0 -100 570.0 {lab=vss}
C {lab_pin.sym} -100 570.0 0 0 {name=l57 sig_type=std_logic lab=vss}
N -80 590.0 -100 590.0 {lab=vddd}
C {lab_pin.sym} -100 590.0 0 0 {name=l58 sig_type=std_logic lab=vddd}
N 80 530.0 100 530.0 {lab=r[3:0]}
C {lab_pin.sym} 100 530.0 2 0 {name=l59 sig_type=std_logic lab=r[3:0]}
N 80 550.0 100 550.0 {lab=vddd}
C {lab_pin.sym} 100 550.0 2 0 {name=l60 sig_type=std_logic lab=vddd}
N 80 570.0 100 570.0 {lab=vss}
C {lab_pin.sym} 100 570.0 2 0 {name=l61 sig_type=std_logic lab=vss}
T {level one replica, r = tap} -60 640.0 0 0 0.2 0.2 {}
C {tdc_xor.sym} 220 560 0 0 {name=xrb[3:0]}
N 140 530.0 120 530.0 {lab=taps[3:0]}
C {lab_pin.sym} 120 530.0 0 0 {name=l62 sig_type=std_logic lab=taps[3:0]}
N 140 550.0 120 550.0 {lab=taps[7:4]}
C {lab_pin.sym} 120 550.0 0 0 {name=l63 sig_type=std_logic lab=taps[7:4]}
N 140 570.0 120 570.0 {lab=vddd}
C {lab_pin.sym} 120 570.0 0 0 {name=l64 sig_type=std_logic lab=vddd}
N 140 590.0 120 590.0 {lab=vss}
C {lab_pin.sym} 120 590.0 0 0 {name=l65 sig_type=std_logic lab=vss}
N 300 530.0 320 530.0 {lab=rb[3:0]}
C {lab_pin.sym} 320 530.0 2 0 {name=l66 sig_type=std_logic lab=rb[3:0]}
N 300 550.0 320 550.0 {lab=vddd}
C {lab_pin.sym} 320 550.0 2 0 {name=l67 sig_type=std_logic lab=vddd}
N 300 570.0 320 570.0 {lab=vss}
C {lab_pin.sym} 320 570.0 2 0 {name=l68 sig_type=std_logic lab=vss}
T {level one replica, complement} 160 640.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 560 0 0 {name=MTLN[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 530 460 510 {lab=tlo[3:0]}
C {lab_pin.sym} 460 510 1 0 {name=l69 sig_type=std_logic lab=tlo[3:0]}
N 420 560 400 560 {lab=vddd}
C {lab_pin.sym} 400 560 0 0 {name=l70 sig_type=std_logic lab=vddd}
N 460 590 460 610 {lab=vss}
C {lab_pin.sym} 460 610 3 0 {name=l71 sig_type=std_logic lab=vss}
N 460 560 480 560 {lab=vss}
C {lab_pin.sym} 480 560 2 0 {name=l72 sig_type=std_logic lab=vss}
T {held-low input driven like x23, from an XOR output inverter} 400 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 560 0 0 {name=MTLP[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 590 680 610 {lab=tlo[3:0]}
C {lab_pin.sym} 680 610 3 0 {name=l73 sig_type=std_logic lab=tlo[3:0]}
N 640 560 620 560 {lab=vddd}
C {lab_pin.sym} 620 560 0 0 {name=l74 sig_type=std_logic lab=vddd}
N 680 530 680 510 {lab=vddd}
C {lab_pin.sym} 680 510 1 0 {name=l75 sig_type=std_logic lab=vddd}
N 680 560 700 560 {lab=vddd}
C {lab_pin.sym} 700 560 2 0 {name=l76 sig_type=std_logic lab=vddd}
T {same size as the XOR output p} 620 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 560 0 0 {name=MTHN[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 530 900 510 {lab=thi[3:0]}
C {lab_pin.sym} 900 510 1 0 {name=l77 sig_type=std_logic lab=thi[3:0]}
N 860 560 840 560 {lab=vss}
C {lab_pin.sym} 840 560 0 0 {name=l78 sig_type=std_logic lab=vss}
N 900 590 900 610 {lab=vss}
C {lab_pin.sym} 900 610 3 0 {name=l79 sig_type=std_logic lab=vss}
N 900 560 920 560 {lab=vss}
C {lab_pin.sym} 920 560 2 0 {name=l80 sig_type=std_logic lab=vss}
T {held-high input driven like x23b} 840 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 560 0 0 {name=MTHP[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 590 1120 610 {lab=thi[3:0]}
C {lab_pin.sym} 1120 610 3 0 {name=l81 sig_type=std_logic lab=thi[3:0]}
N 1080 560 1060 560 {lab=vss}
C {lab_pin.sym} 1060 560 0 0 {name=l82 sig_type=std_logic lab=vss}
N 1120 530 1120 510 {lab=vddd}
C {lab_pin.sym} 1120 510 1 0 {name=l83 sig_type=std_logic lab=vddd}
N 1120 560 1140 560 {lab=vddd}
C {lab_pin.sym} 1140 560 2 0 {name=l84 sig_type=std_logic lab=vddd}
T {same size as the XOR output p} 1060 630 0 0 0.2 0.2 {}
C {tdc_xor.sym} 0 760 0 0 {name=xl[3:0]}
N -80 730.0 -100 730.0 {lab=r[3:0]}
C {lab_pin.sym} -100 730.0 0 0 {name=l85 sig_type=std_logic lab=r[3:0]}
N -80 750.0 -100 750.0 {lab=rb[3:0]}
C {lab_pin.sym} -100 750.0 0 0 {name=l86 sig_type=std_logic lab=rb[3:0]}
N -80 770.0 -100 770.0 {lab=tlo[3:0]}
C {lab_pin.sym} -100 770.0 0 0 {name=l87 sig_type=std_logic lab=tlo[3:0]}
N -80 790.0 -100 790.0 {lab=thi[3:0]}
C {lab_pin.sym} -100 790.0 0 0 {name=l88 sig_type=std_logic lab=thi[3:0]}
N 80 730.0 100 730.0 {lab=la[3:0]}
C {lab_pin.sym} 100 730.0 2 0 {name=l89 sig_type=std_logic lab=la[3:0]}
N 80 750.0 100 750.0 {lab=vddd}
C {lab_pin.sym} 100 750.0 2 0 {name=l90 sig_type=std_logic lab=vddd}
N 80 770.0 100 770.0 {lab=vss}
C {lab_pin.sym} 100 770.0 2 0 {name=l91 sig_type=std_logic lab=vss}
T {level two replica, la = tap} -60 840.0 0 0 0.2 0.2 {}
C {tdc_xor.sym} 220 760 0 0 {name=xlb[3:0]}
N 140 730.0 120 730.0 {lab=r[3:0]}
C {lab_pin.sym} 120 730.0 0 0 {name=l92 sig_type=std_logic lab=r[3:0]}
N 140 750.0 120 750.0 {lab=rb[3:0]}
C {lab_pin.sym} 120 750.0 0 0 {name=l93 sig_type=std_logic lab=rb[3:0]}
N 140 770.0 120 770.0 {lab=thi[3:0]}
C {lab_pin.sym} 120 770.0 0 0 {name=l94 sig_type=std_logic lab=thi[3:0]}
N 140 790.0 120 790.0 {lab=tlo[3:0]}
C {lab_pin.sym} 120 790.0 0 0 {name=l95 sig_type=std_logic lab=tlo[3:0]}
N 300 730.0 320 730.0 {lab=lb[3:0]}
C {lab_pin.sym} 320 730.0 2 0 {name=l96 sig_type=std_logic lab=lb[3:0]}
N 300 750.0 320 750.0 {lab=vddd}
C {lab_pin.sym} 320 750.0 2 0 {name=l97 sig_type=std_logic lab=vddd}
N 300 770.0 320 770.0 {lab=vss}
C {lab_pin.sym} 320 770.0 2 0 {name=l98 sig_type=std_logic lab=vss}
T {level two replica, complement} 160 840.0 0 0 0.2 0.2 {}
C {tdc_slow.sym} 0 1040 0 0 {name=xls[3:0]}
N -80 990.0 -100 990.0 {lab=la[3:0]}
C {lab_pin.sym} -100 990.0 0 0 {name=l99 sig_type=std_logic lab=la[3:0]}
N -80 1010.0 -100 1010.0 {lab=lb[3:0]}
C {lab_pin.sym} -100 1010.0 0 0 {name=l100 sig_type=std_logic lab=lb[3:0]}
N 80 990.0 100 990.0 {lab=lao[3:0]}
C {lab_pin.sym} 100 990.0 2 0 {name=l101 sig_type=std_logic lab=lao[3:0]}
N 80 1010.0 100 1010.0 {lab=lbo[3:0]}
C {lab_pin.sym} 100 1010.0 2 0 {name=l102 sig_type=std_logic lab=lbo[3:0]}
N 80 1030.0 100 1030.0 {lab=lam[3:0]}
C {lab_pin.sym} 100 1030.0 2 0 {name=l103 sig_type=std_logic lab=lam[3:0]}
N 80 1050.0 100 1050.0 {lab=lbm[3:0]}
C {lab_pin.sym} 100 1050.0 2 0 {name=l104 sig_type=std_logic lab=lbm[3:0]}
N 80 1070.0 100 1070.0 {lab=vddd}
C {lab_pin.sym} 100 1070.0 2 0 {name=l105 sig_type=std_logic lab=vddd}
N 80 1090.0 100 1090.0 {lab=vss}
C {lab_pin.sym} 100 1090.0 2 0 {name=l106 sig_type=std_logic lab=vss}
T {replica of slow stage 0} -60 1140.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1040 0 0 {name=MLDAN[3:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 1010 240 990 {lab=lda[3:0]}
C {lab_pin.sym} 240 990 1 0 {name=l107 sig_type=std_logic lab=lda[3:0]}
N 200 1040 180 1040 {lab=lao[3:0]}
C {lab_pin.sym} 180 1040 0 0 {name=l108 sig_type=std_logic lab=lao[3:0]}
N 240 1070 240 1090 {lab=vss}
C {lab_pin.sym} 240 1090 3 0 {name=l109 sig_type=std_logic lab=vss}
N 240 1040 260 1040 {lab=vss}
C {lab_pin.sym} 260 1040 2 0 {name=l110 sig_type=std_logic lab=vss}
T {dummy: stands for slow stage 1 input} 180 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1040 0 0 {name=MLDAP[3:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 1070 460 1090 {lab=lda[3:0]}
C {lab_pin.sym} 460 1090 3 0 {name=l111 sig_type=std_logic lab=lda[3:0]}
N 420 1040 400 1040 {lab=lao[3:0]}
C {lab_pin.sym} 400 1040 0 0 {name=l112 sig_type=std_logic lab=lao[3:0]}
N 460 1010 460 990 {lab=vddd}
C {lab_pin.sym} 460 990 1 0 {name=l113 sig_type=std_logic lab=vddd}
N 460 1040 480 1040 {lab=vddd}
C {lab_pin.sym} 480 1040 2 0 {name=l114 sig_type=std_logic lab=vddd}
T {dummy load, as a slow inverter} 400 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1040 0 0 {name=MLDBN[3:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 1010 680 990 {lab=ldb[3:0]}
C {lab_pin.sym} 680 990 1 0 {name=l115 sig_type=std_logic lab=ldb[3:0]}
N 640 1040 620 1040 {lab=lbo[3:0]}
C {lab_pin.sym} 620 1040 0 0 {name=l116 sig_type=std_logic lab=lbo[3:0]}
N 680 1070 680 1090 {lab=vss}
C {lab_pin.sym} 680 1090 3 0 {name=l117 sig_type=std_logic lab=vss}
N 680 1040 700 1040 {lab=vss}
C {lab_pin.sym} 700 1040 2 0 {name=l118 sig_type=std_logic lab=vss}
T {dummy: stands for slow stage 1 input} 620 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1040 0 0 {name=MLDBP[3:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 1070 900 1090 {lab=ldb[3:0]}
C {lab_pin.sym} 900 1090 3 0 {name=l119 sig_type=std_logic lab=ldb[3:0]}
N 860 1040 840 1040 {lab=lbo[3:0]}
C {lab_pin.sym} 840 1040 0 0 {name=l120 sig_type=std_logic lab=lbo[3:0]}
N 900 1010 900 990 {lab=vddd}
C {lab_pin.sym} 900 990 1 0 {name=l121 sig_type=std_logic lab=vddd}
N 900 1040 920 1040 {lab=vddd}
C {lab_pin.sym} 920 1040 2 0 {name=l122 sig_type=std_logic lab=vddd}
T {dummy load, as a slow inverter} 840 1110 0 0 0.2 0.2 {}
C {tdc_fast.sym} 1100 1040 0 0 {name=xlf[3:0]}
N 1020 1020.0 1000 1020.0 {lab=fref}
C {lab_pin.sym} 1000 1020.0 0 0 {name=l123 sig_type=std_logic lab=fref}
N 1180 1020.0 1200 1020.0 {lab=lf[3:0]}
C {lab_pin.sym} 1200 1020.0 2 0 {name=l124 sig_type=std_logic lab=lf[3:0]}
N 1180 1040.0 1200 1040.0 {lab=vddd}
C {lab_pin.sym} 1200 1040.0 2 0 {name=l125 sig_type=std_logic lab=vddd}
N 1180 1060.0 1200 1060.0 {lab=vss}
C {lab_pin.sym} 1200 1060.0 2 0 {name=l126 sig_type=std_logic lab=vss}
T {replica of fast stage 0} 1040 1110.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=MLDFN[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1210 20 1190 {lab=ldf[3:0]}
C {lab_pin.sym} 20 1190 1 0 {name=l127 sig_type=std_logic lab=ldf[3:0]}
N -20 1240 -40 1240 {lab=lf[3:0]}
C {lab_pin.sym} -40 1240 0 0 {name=l128 sig_type=std_logic lab=lf[3:0]}
N 20 1270 20 1290 {lab=vss}
C {lab_pin.sym} 20 1290 3 0 {name=l129 sig_type=std_logic lab=vss}
N 20 1240 40 1240 {lab=vss}
C {lab_pin.sym} 40 1240 2 0 {name=l130 sig_type=std_logic lab=vss}
T {dummy: stands for fast stage 1 input} -40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1240 0 0 {name=MLDFP[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 1270 240 1290 {lab=ldf[3:0]}
C {lab_pin.sym} 240 1290 3 0 {name=l131 sig_type=std_logic lab=ldf[3:0]}
N 200 1240 180 1240 {lab=lf[3:0]}
C {lab_pin.sym} 180 1240 0 0 {name=l132 sig_type=std_logic lab=lf[3:0]}
N 240 1210 240 1190 {lab=vddd}
C {lab_pin.sym} 240 1190 1 0 {name=l133 sig_type=std_logic lab=vddd}
N 240 1240 260 1240 {lab=vddd}
C {lab_pin.sym} 260 1240 2 0 {name=l134 sig_type=std_logic lab=vddd}
T {dummy load, as a fast first inverter} 180 1310 0 0 0.2 0.2 {}
C {tdc_flop.sym} 440 1240 0 0 {name=xcs[3:0]}
N 360 1200.0 340 1200.0 {lab=lao[3:0]}
C {lab_pin.sym} 340 1200.0 0 0 {name=l135 sig_type=std_logic lab=lao[3:0]}
N 360 1220.0 340 1220.0 {lab=lbm[3:0]}
C {lab_pin.sym} 340 1220.0 0 0 {name=l136 sig_type=std_logic lab=lbm[3:0]}
N 360 1240.0 340 1240.0 {lab=lbo[3:0]}
C {lab_pin.sym} 340 1240.0 0 0 {name=l137 sig_type=std_logic lab=lbo[3:0]}
N 360 1260.0 340 1260.0 {lab=lam[3:0]}
C {lab_pin.sym} 340 1260.0 0 0 {name=l138 sig_type=std_logic lab=lam[3:0]}
N 360 1280.0 340 1280.0 {lab=lf[3:0]}
C {lab_pin.sym} 340 1280.0 0 0 {name=l139 sig_type=std_logic lab=lf[3:0]}
N 520 1200.0 540 1200.0 {lab=coarse[3:0]}
C {lab_pin.sym} 540 1200.0 2 0 {name=l140 sig_type=std_logic lab=coarse[3:0]}
N 520 1220.0 540 1220.0 {lab=vddd}
C {lab_pin.sym} 540 1220.0 2 0 {name=l141 sig_type=std_logic lab=vddd}
N 520 1240.0 540 1240.0 {lab=vss}
C {lab_pin.sym} 540 1240.0 2 0 {name=l142 sig_type=std_logic lab=vss}
T {coarse samplers, same flop as fine[0]} 380 1330.0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1520 0 0 {name=C_r[3:0] model=cparasitic C=1f spiceprefix=X}
N 0 1490 0 1470 {lab=r[3:0]}
C {lab_pin.sym} 0 1470 1 0 {name=l143 sig_type=std_logic lab=r[3:0]}
N 0 1550 0 1570 {lab=vss}
C {lab_pin.sym} 0 1570 3 0 {name=l144 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 1520 0 0 {name=C_rb[3:0] model=cparasitic C=1f spiceprefix=X}
N 220 1490 220 1470 {lab=rb[3:0]}
C {lab_pin.sym} 220 1470 1 0 {name=l145 sig_type=std_logic lab=rb[3:0]}
N 220 1550 220 1570 {lab=vss}
C {lab_pin.sym} 220 1570 3 0 {name=l146 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 180 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 1520 0 0 {name=C_tlo[3:0] model=cparasitic C=1f spiceprefix=X}
N 440 1490 440 1470 {lab=tlo[3:0]}
C {lab_pin.sym} 440 1470 1 0 {name=l147 sig_type=std_logic lab=tlo[3:0]}
N 440 1550 440 1570 {lab=vss}
C {lab_pin.sym} 440 1570 3 0 {name=l148 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 400 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 1520 0 0 {name=C_thi[3:0] model=cparasitic C=1f spiceprefix=X}
N 660 1490 660 1470 {lab=thi[3:0]}
C {lab_pin.sym} 660 1470 1 0 {name=l149 sig_type=std_logic lab=thi[3:0]}
N 660 1550 660 1570 {lab=vss}
C {lab_pin.sym} 660 1570 3 0 {name=l150 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 620 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 1520 0 0 {name=C_la[3:0] model=cparasitic C=1f spiceprefix=X}
N 880 1490 880 1470 {lab=la[3:0]}
C {lab_pin.sym} 880 1470 1 0 {name=l151 sig_type=std_logic lab=la[3:0]}
N 880 1550 880 1570 {lab=vss}
C {lab_pin.sym} 880 1570 3 0 {name=l152 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 840 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1520 0 0 {name=C_lb[3:0] model=cparasitic C=1f spiceprefix=X}
N 1100 1490 1100 1470 {lab=lb[3:0]}
C {lab_pin.sym} 1100 1470 1 0 {name=l153 sig_type=std_logic lab=lb[3:0]}
N 1100 1550 1100 1570 {lab=vss}
C {lab_pin.sym} 1100 1570 3 0 {name=l154 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 1060 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1720 0 0 {name=C_lao[3:0] model=cparasitic C=1f spiceprefix=X}
N 0 1690 0 1670 {lab=lao[3:0]}
C {lab_pin.sym} 0 1670 1 0 {name=l155 sig_type=std_logic lab=lao[3:0]}
N 0 1750 0 1770 {lab=vss}
C {lab_pin.sym} 0 1770 3 0 {name=l156 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} -40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 1720 0 0 {name=C_lbo[3:0] model=cparasitic C=1f spiceprefix=X}
N 220 1690 220 1670 {lab=lbo[3:0]}
C {lab_pin.sym} 220 1670 1 0 {name=l157 sig_type=std_logic lab=lbo[3:0]}
N 220 1750 220 1770 {lab=vss}
C {lab_pin.sym} 220 1770 3 0 {name=l158 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 180 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 1720 0 0 {name=C_lf[3:0] model=cparasitic C=1f spiceprefix=X}
N 440 1690 440 1670 {lab=lf[3:0]}
C {lab_pin.sym} 440 1670 1 0 {name=l159 sig_type=std_logic lab=lf[3:0]}
N 440 1750 440 1770 {lab=vss}
C {lab_pin.sym} 440 1770 3 0 {name=l160 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 400 1790 0 0 0.2 0.2 {}
T {Vernier: E and its complement run in two slow lines, FREF in the fast line; flop j samples slow stage j on the rising edge of fast stage j.} -200 1960 0 0 0.25 0.25 {}
C {tdc_slow.sym} 0 2000 0 0 {name=xs[19:0]}
N -80 1950.0 -100 1950.0 {lab=sa[19:1],e}
C {lab_pin.sym} -100 1950.0 0 0 {name=l161 sig_type=std_logic lab=sa[19:1],e}
N -80 1970.0 -100 1970.0 {lab=sb[19:1],eb}
C {lab_pin.sym} -100 1970.0 0 0 {name=l162 sig_type=std_logic lab=sb[19:1],eb}
N 80 1950.0 100 1950.0 {lab=sa[20:1]}
C {lab_pin.sym} 100 1950.0 2 0 {name=l163 sig_type=std_logic lab=sa[20:1]}
N 80 1970.0 100 1970.0 {lab=sb[20:1]}
C {lab_pin.sym} 100 1970.0 2 0 {name=l164 sig_type=std_logic lab=sb[20:1]}
N 80 1990.0 100 1990.0 {lab=sam[19:0]}
C {lab_pin.sym} 100 1990.0 2 0 {name=l165 sig_type=std_logic lab=sam[19:0]}
N 80 2010.0 100 2010.0 {lab=sbm[19:0]}
C {lab_pin.sym} 100 2010.0 2 0 {name=l166 sig_type=std_logic lab=sbm[19:0]}
N 80 2030.0 100 2030.0 {lab=vddd}
C {lab_pin.sym} 100 2030.0 2 0 {name=l167 sig_type=std_logic lab=vddd}
N 80 2050.0 100 2050.0 {lab=vss}
C {lab_pin.sym} 100 2050.0 2 0 {name=l168 sig_type=std_logic lab=vss}
T {slow line, about 105 ps a stage} -60 2100.0 0 0 0.2 0.2 {}
C {tdc_fast.sym} 220 2000 0 0 {name=xf[19:0]}
N 140 1980.0 120 1980.0 {lab=fl[19:1],fref}
C {lab_pin.sym} 120 1980.0 0 0 {name=l169 sig_type=std_logic lab=fl[19:1],fref}
N 300 1980.0 320 1980.0 {lab=fl[20:1]}
C {lab_pin.sym} 320 1980.0 2 0 {name=l170 sig_type=std_logic lab=fl[20:1]}
N 300 2000.0 320 2000.0 {lab=vddd}
C {lab_pin.sym} 320 2000.0 2 0 {name=l171 sig_type=std_logic lab=vddd}
N 300 2020.0 320 2020.0 {lab=vss}
C {lab_pin.sym} 320 2020.0 2 0 {name=l172 sig_type=std_logic lab=vss}
T {fast line, about 77 ps a stage} 160 2070.0 0 0 0.2 0.2 {}
C {tdc_flop.sym} 440 2000 0 0 {name=xfs[19:0]}
N 360 1960.0 340 1960.0 {lab=sa[20:1]}
C {lab_pin.sym} 340 1960.0 0 0 {name=l173 sig_type=std_logic lab=sa[20:1]}
N 360 1980.0 340 1980.0 {lab=sbm[19:0]}
C {lab_pin.sym} 340 1980.0 0 0 {name=l174 sig_type=std_logic lab=sbm[19:0]}
N 360 2000.0 340 2000.0 {lab=sb[20:1]}
C {lab_pin.sym} 340 2000.0 0 0 {name=l175 sig_type=std_logic lab=sb[20:1]}
N 360 2020.0 340 2020.0 {lab=sam[19:0]}
C {lab_pin.sym} 340 2020.0 0 0 {name=l176 sig_type=std_logic lab=sam[19:0]}
N 360 2040.0 340 2040.0 {lab=fl[20:1]}
C {lab_pin.sym} 340 2040.0 0 0 {name=l177 sig_type=std_logic lab=fl[20:1]}
N 520 1960.0 540 1960.0 {lab=fine[19:0]}
C {lab_pin.sym} 540 1960.0 2 0 {name=l178 sig_type=std_logic lab=fine[19:0]}
N 520 1980.0 540 1980.0 {lab=vddd}
C {lab_pin.sym} 540 1980.0 2 0 {name=l179 sig_type=std_logic lab=vddd}
N 520 2000.0 540 2000.0 {lab=vss}
C {lab_pin.sym} 540 2000.0 2 0 {name=l180 sig_type=std_logic lab=vss}
T {fine samplers} 380 2090.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2000 0 0 {name=MDAN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 1970 680 1950 {lab=dza}
C {lab_pin.sym} 680 1950 1 0 {name=l181 sig_type=std_logic lab=dza}
N 640 2000 620 2000 {lab=sa[20]}
C {lab_pin.sym} 620 2000 0 0 {name=l182 sig_type=std_logic lab=sa[20]}
N 680 2030 680 2050 {lab=vss}
C {lab_pin.sym} 680 2050 3 0 {name=l183 sig_type=std_logic lab=vss}
N 680 2000 700 2000 {lab=vss}
C {lab_pin.sym} 700 2000 2 0 {name=l184 sig_type=std_logic lab=vss}
T {dummy: last slow node sees a next stage} 620 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2000 0 0 {name=MDAP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 2030 900 2050 {lab=dza}
C {lab_pin.sym} 900 2050 3 0 {name=l185 sig_type=std_logic lab=dza}
N 860 2000 840 2000 {lab=sa[20]}
C {lab_pin.sym} 840 2000 0 0 {name=l186 sig_type=std_logic lab=sa[20]}
N 900 1970 900 1950 {lab=vddd}
C {lab_pin.sym} 900 1950 1 0 {name=l187 sig_type=std_logic lab=vddd}
N 900 2000 920 2000 {lab=vddd}
C {lab_pin.sym} 920 2000 2 0 {name=l188 sig_type=std_logic lab=vddd}
T {dummy load, as a slow inverter} 840 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2000 0 0 {name=MDBN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 1970 1120 1950 {lab=dzb}
C {lab_pin.sym} 1120 1950 1 0 {name=l189 sig_type=std_logic lab=dzb}
N 1080 2000 1060 2000 {lab=sb[20]}
C {lab_pin.sym} 1060 2000 0 0 {name=l190 sig_type=std_logic lab=sb[20]}
N 1120 2030 1120 2050 {lab=vss}
C {lab_pin.sym} 1120 2050 3 0 {name=l191 sig_type=std_logic lab=vss}
N 1120 2000 1140 2000 {lab=vss}
C {lab_pin.sym} 1140 2000 2 0 {name=l192 sig_type=std_logic lab=vss}
T {dummy: last slow node sees a next stage} 1060 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MDBP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 2230 20 2250 {lab=dzb}
C {lab_pin.sym} 20 2250 3 0 {name=l193 sig_type=std_logic lab=dzb}
N -20 2200 -40 2200 {lab=sb[20]}
C {lab_pin.sym} -40 2200 0 0 {name=l194 sig_type=std_logic lab=sb[20]}
N 20 2170 20 2150 {lab=vddd}
C {lab_pin.sym} 20 2150 1 0 {name=l195 sig_type=std_logic lab=vddd}
N 20 2200 40 2200 {lab=vddd}
C {lab_pin.sym} 40 2200 2 0 {name=l196 sig_type=std_logic lab=vddd}
T {dummy load, as a slow inverter} -40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2200 0 0 {name=MDFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 2170 240 2150 {lab=dzf}
C {lab_pin.sym} 240 2150 1 0 {name=l197 sig_type=std_logic lab=dzf}
N 200 2200 180 2200 {lab=fl[20]}
C {lab_pin.sym} 180 2200 0 0 {name=l198 sig_type=std_logic lab=fl[20]}
N 240 2230 240 2250 {lab=vss}
C {lab_pin.sym} 240 2250 3 0 {name=l199 sig_type=std_logic lab=vss}
N 240 2200 260 2200 {lab=vss}
C {lab_pin.sym} 260 2200 2 0 {name=l200 sig_type=std_logic lab=vss}
T {dummy: last fast node sees a next stage} 180 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2200 0 0 {name=MDFP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 2230 460 2250 {lab=dzf}
C {lab_pin.sym} 460 2250 3 0 {name=l201 sig_type=std_logic lab=dzf}
N 420 2200 400 2200 {lab=fl[20]}
C {lab_pin.sym} 400 2200 0 0 {name=l202 sig_type=std_logic lab=fl[20]}
N 460 2170 460 2150 {lab=vddd}
C {lab_pin.sym} 460 2150 1 0 {name=l203 sig_type=std_logic lab=vddd}
N 460 2200 480 2200 {lab=vddd}
C {lab_pin.sym} 480 2200 2 0 {name=l204 sig_type=std_logic lab=vddd}
T {dummy load, as a fast first inverter} 400 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2480 0 0 {name=C_sa[20:1] model=cparasitic C=1f spiceprefix=X}
N 0 2450 0 2430 {lab=sa[20:1]}
C {lab_pin.sym} 0 2430 1 0 {name=l205 sig_type=std_logic lab=sa[20:1]}
N 0 2510 0 2530 {lab=vss}
C {lab_pin.sym} 0 2530 3 0 {name=l206 sig_type=std_logic lab=vss}
T {stage-to-stage wire with flop stub, 6 um} -40 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 2480 0 0 {name=C_sb[20:1] model=cparasitic C=1f spiceprefix=X}
N 220 2450 220 2430 {lab=sb[20:1]}
C {lab_pin.sym} 220 2430 1 0 {name=l207 sig_type=std_logic lab=sb[20:1]}
N 220 2510 220 2530 {lab=vss}
C {lab_pin.sym} 220 2530 3 0 {name=l208 sig_type=std_logic lab=vss}
T {stage-to-stage wire with flop stub, 6 um} 180 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 2480 0 0 {name=C_fl[20:1] model=cparasitic C=1f spiceprefix=X}
N 440 2450 440 2430 {lab=fl[20:1]}
C {lab_pin.sym} 440 2430 1 0 {name=l209 sig_type=std_logic lab=fl[20:1]}
N 440 2510 440 2530 {lab=vss}
C {lab_pin.sym} 440 2530 3 0 {name=l210 sig_type=std_logic lab=vss}
T {stage-to-stage wire with flop clock stub, 6 um} 400 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 2480 0 0 {name=C_fref model=cparasitic C=3f spiceprefix=X}
N 660 2450 660 2430 {lab=fref}
C {lab_pin.sym} 660 2430 1 0 {name=l211 sig_type=std_logic lab=fref}
N 660 2510 660 2530 {lab=vss}
C {lab_pin.sym} 660 2530 3 0 {name=l212 sig_type=std_logic lab=vss}
T {FREF spine to the five fast-stage inputs, 20 um} 620 2550 0 0 0.2 0.2 {}
