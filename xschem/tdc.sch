v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC: balanced XOR tree, gated vernier and coarse lanes, 20-stage vernier} -200 -400 0 0 0.5 0.5 {}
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
N -80 -30 -100 -30 {lab=taps[0]}
C {lab_pin.sym} -100 -30 0 0 {name=l1 sig_type=std_logic lab=taps[0]}
N -80 -10 -100 -10 {lab=taps[4]}
C {lab_pin.sym} -100 -10 0 0 {name=l2 sig_type=std_logic lab=taps[4]}
N -80 10 -100 10 {lab=taps[1]}
C {lab_pin.sym} -100 10 0 0 {name=l3 sig_type=std_logic lab=taps[1]}
N -80 30 -100 30 {lab=taps[5]}
C {lab_pin.sym} -100 30 0 0 {name=l4 sig_type=std_logic lab=taps[5]}
N 80 -30 100 -30 {lab=x01}
C {lab_pin.sym} 100 -30 2 0 {name=l5 sig_type=std_logic lab=x01}
N 80 -10 100 -10 {lab=vddd}
C {lab_pin.sym} 100 -10 2 0 {name=l6 sig_type=std_logic lab=vddd}
N 80 10 100 10 {lab=vss}
C {lab_pin.sym} 100 10 2 0 {name=l7 sig_type=std_logic lab=vss}
T {x01 = t0 ^ t1} -60 80 0 0 0.2 0.2 {}
C {tdc_xor.sym} 220 0 0 0 {name=xb01}
N 140 -30 120 -30 {lab=taps[0]}
C {lab_pin.sym} 120 -30 0 0 {name=l8 sig_type=std_logic lab=taps[0]}
N 140 -10 120 -10 {lab=taps[4]}
C {lab_pin.sym} 120 -10 0 0 {name=l9 sig_type=std_logic lab=taps[4]}
N 140 10 120 10 {lab=taps[5]}
C {lab_pin.sym} 120 10 0 0 {name=l10 sig_type=std_logic lab=taps[5]}
N 140 30 120 30 {lab=taps[1]}
C {lab_pin.sym} 120 30 0 0 {name=l11 sig_type=std_logic lab=taps[1]}
N 300 -30 320 -30 {lab=x01b}
C {lab_pin.sym} 320 -30 2 0 {name=l12 sig_type=std_logic lab=x01b}
N 300 -10 320 -10 {lab=vddd}
C {lab_pin.sym} 320 -10 2 0 {name=l13 sig_type=std_logic lab=vddd}
N 300 10 320 10 {lab=vss}
C {lab_pin.sym} 320 10 2 0 {name=l14 sig_type=std_logic lab=vss}
T {complement of x01} 160 80 0 0 0.2 0.2 {}
C {tdc_xor.sym} 440 0 0 0 {name=xa23}
N 360 -30 340 -30 {lab=taps[2]}
C {lab_pin.sym} 340 -30 0 0 {name=l15 sig_type=std_logic lab=taps[2]}
N 360 -10 340 -10 {lab=taps[6]}
C {lab_pin.sym} 340 -10 0 0 {name=l16 sig_type=std_logic lab=taps[6]}
N 360 10 340 10 {lab=taps[3]}
C {lab_pin.sym} 340 10 0 0 {name=l17 sig_type=std_logic lab=taps[3]}
N 360 30 340 30 {lab=taps[7]}
C {lab_pin.sym} 340 30 0 0 {name=l18 sig_type=std_logic lab=taps[7]}
N 520 -30 540 -30 {lab=x23}
C {lab_pin.sym} 540 -30 2 0 {name=l19 sig_type=std_logic lab=x23}
N 520 -10 540 -10 {lab=vddd}
C {lab_pin.sym} 540 -10 2 0 {name=l20 sig_type=std_logic lab=vddd}
N 520 10 540 10 {lab=vss}
C {lab_pin.sym} 540 10 2 0 {name=l21 sig_type=std_logic lab=vss}
T {x23 = t2 ^ t3} 380 80 0 0 0.2 0.2 {}
C {tdc_xor.sym} 660 0 0 0 {name=xb23}
N 580 -30 560 -30 {lab=taps[2]}
C {lab_pin.sym} 560 -30 0 0 {name=l22 sig_type=std_logic lab=taps[2]}
N 580 -10 560 -10 {lab=taps[6]}
C {lab_pin.sym} 560 -10 0 0 {name=l23 sig_type=std_logic lab=taps[6]}
N 580 10 560 10 {lab=taps[7]}
C {lab_pin.sym} 560 10 0 0 {name=l24 sig_type=std_logic lab=taps[7]}
N 580 30 560 30 {lab=taps[3]}
C {lab_pin.sym} 560 30 0 0 {name=l25 sig_type=std_logic lab=taps[3]}
N 740 -30 760 -30 {lab=x23b}
C {lab_pin.sym} 760 -30 2 0 {name=l26 sig_type=std_logic lab=x23b}
N 740 -10 760 -10 {lab=vddd}
C {lab_pin.sym} 760 -10 2 0 {name=l27 sig_type=std_logic lab=vddd}
N 740 10 760 10 {lab=vss}
C {lab_pin.sym} 760 10 2 0 {name=l28 sig_type=std_logic lab=vss}
T {complement of x23} 600 80 0 0 0.2 0.2 {}
C {tdc_xor.sym} 880 0 0 0 {name=xe}
N 800 -30 780 -30 {lab=x01}
C {lab_pin.sym} 780 -30 0 0 {name=l29 sig_type=std_logic lab=x01}
N 800 -10 780 -10 {lab=x01b}
C {lab_pin.sym} 780 -10 0 0 {name=l30 sig_type=std_logic lab=x01b}
N 800 10 780 10 {lab=x23}
C {lab_pin.sym} 780 10 0 0 {name=l31 sig_type=std_logic lab=x23}
N 800 30 780 30 {lab=x23b}
C {lab_pin.sym} 780 30 0 0 {name=l32 sig_type=std_logic lab=x23b}
N 960 -30 980 -30 {lab=e}
C {lab_pin.sym} 980 -30 2 0 {name=l33 sig_type=std_logic lab=e}
N 960 -10 980 -10 {lab=vddd}
C {lab_pin.sym} 980 -10 2 0 {name=l34 sig_type=std_logic lab=vddd}
N 960 10 980 10 {lab=vss}
C {lab_pin.sym} 980 10 2 0 {name=l35 sig_type=std_logic lab=vss}
T {E, to the gate of the true slow line} 820 80 0 0 0.2 0.2 {}
C {tdc_xor.sym} 1100 0 0 0 {name=xeb}
N 1020 -30 1000 -30 {lab=x01}
C {lab_pin.sym} 1000 -30 0 0 {name=l36 sig_type=std_logic lab=x01}
N 1020 -10 1000 -10 {lab=x01b}
C {lab_pin.sym} 1000 -10 0 0 {name=l37 sig_type=std_logic lab=x01b}
N 1020 10 1000 10 {lab=x23b}
C {lab_pin.sym} 1000 10 0 0 {name=l38 sig_type=std_logic lab=x23b}
N 1020 30 1000 30 {lab=x23}
C {lab_pin.sym} 1000 30 0 0 {name=l39 sig_type=std_logic lab=x23}
N 1180 -30 1200 -30 {lab=eb}
C {lab_pin.sym} 1200 -30 2 0 {name=l40 sig_type=std_logic lab=eb}
N 1180 -10 1200 -10 {lab=vddd}
C {lab_pin.sym} 1200 -10 2 0 {name=l41 sig_type=std_logic lab=vddd}
N 1180 10 1200 10 {lab=vss}
C {lab_pin.sym} 1200 10 2 0 {name=l42 sig_type=std_logic lab=vss}
T {E complement, to the gate of the complement line} 1040 80 0 0 0.2 0.2 {}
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
T {Vernier: E and its complement run in two twisted slow lines of three inverters a step, FREF in one fast line of two inverters a step. Flop j samples slow step j on the rising edge of fast step j.} -200 480 0 0 0.25 0.25 {}
C {tdc_slow.sym} 220 560 0 0 {name=xs[19:0]}
N 140 530 120 530 {lab=sa[19:1],ga}
C {lab_pin.sym} 120 530 0 0 {name=l60 sig_type=std_logic lab=sa[19:1],ga}
N 140 550 120 550 {lab=sb[19:1],gb}
C {lab_pin.sym} 120 550 0 0 {name=l61 sig_type=std_logic lab=sb[19:1],gb}
N 300 530 320 530 {lab=sa[20:1]}
C {lab_pin.sym} 320 530 2 0 {name=l62 sig_type=std_logic lab=sa[20:1]}
N 300 550 320 550 {lab=sb[20:1]}
C {lab_pin.sym} 320 550 2 0 {name=l63 sig_type=std_logic lab=sb[20:1]}
N 300 570 320 570 {lab=vddd}
C {lab_pin.sym} 320 570 2 0 {name=l64 sig_type=std_logic lab=vddd}
N 300 590 320 590 {lab=vss}
C {lab_pin.sym} 320 590 2 0 {name=l65 sig_type=std_logic lab=vss}
T {slow line, about 95 ps a step at typical} 160 640 0 0 0.2 0.2 {}
C {tdc_flop.sym} 660 560 0 0 {name=xfs[19:0]}
N 580 540 560 540 {lab=sa[20:1]}
C {lab_pin.sym} 560 540 0 0 {name=l72 sig_type=std_logic lab=sa[20:1]}
N 580 560 560 560 {lab=sb[20:1]}
C {lab_pin.sym} 560 560 0 0 {name=l73 sig_type=std_logic lab=sb[20:1]}
N 580 580 560 580 {lab=fl[20:1]}
C {lab_pin.sym} 560 580 0 0 {name=l74 sig_type=std_logic lab=fl[20:1]}
N 740 540 760 540 {lab=fine[19:0]}
C {lab_pin.sym} 760 540 2 0 {name=l75 sig_type=std_logic lab=fine[19:0]}
N 740 560 760 560 {lab=vddd}
C {lab_pin.sym} 760 560 2 0 {name=l76 sig_type=std_logic lab=vddd}
N 740 580 760 580 {lab=vss}
C {lab_pin.sym} 760 580 2 0 {name=l77 sig_type=std_logic lab=vss}
T {fine samplers} 600 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 840 0 0 {name=C_sa[20:1] model=cparasitic C=1f spiceprefix=X}
N 0 810 0 790 {lab=sa[20:1]}
C {lab_pin.sym} 0 790 1 0 {name=l94 sig_type=std_logic lab=sa[20:1]}
N 0 870 0 890 {lab=vss}
C {lab_pin.sym} 0 890 3 0 {name=l95 sig_type=std_logic lab=vss}
T {stage-to-stage wire with flop stub, 6 um} -40 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 840 0 0 {name=C_sb[20:1] model=cparasitic C=1f spiceprefix=X}
N 220 810 220 790 {lab=sb[20:1]}
C {lab_pin.sym} 220 790 1 0 {name=l96 sig_type=std_logic lab=sb[20:1]}
N 220 870 220 890 {lab=vss}
C {lab_pin.sym} 220 890 3 0 {name=l97 sig_type=std_logic lab=vss}
T {stage-to-stage wire with flop stub, 6 um} 180 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 840 0 0 {name=C_fl[20:1] model=cparasitic C=1f spiceprefix=X}
N 440 810 440 790 {lab=fl[20:1]}
C {lab_pin.sym} 440 790 1 0 {name=l98 sig_type=std_logic lab=fl[20:1]}
N 440 870 440 890 {lab=vss}
C {lab_pin.sym} 440 890 3 0 {name=l99 sig_type=std_logic lab=vss}
T {stage-to-stage wire with flop clock stub, 6 um} 400 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 840 0 0 {name=C_fref model=cparasitic C=1f spiceprefix=X}
N 1320 810 1320 790 {lab=fref}
C {lab_pin.sym} 1320 790 1 0 {name=l106 sig_type=std_logic lab=fref}
N 1320 870 1320 890 {lab=vss}
C {lab_pin.sym} 1320 890 3 0 {name=l107 sig_type=std_logic lab=vss}
T {FREF stub to the fast line and the coarse clock replica, 6 um} 1280 910 0 0 0.2 0.2 {}
T {Coarse lanes: each tap and its complement pass the same two XOR levels with the other input held and a gate like E's, and are sampled by a flop clocked through a replica of the first fast step. The lanes leave out the slow step that E passes before fine[0], so the coarse samplers see every tap transition one slow step (about half a tap at 600 MHz) before E does, and a parity disagreement always means the coarse count is one ahead.} -200 1060 0 0 0.25 0.25 {}
C {tdc_xor.sym} 0 1140 0 0 {name=xr[3:0]}
N -80 1110 -100 1110 {lab=taps[3:0]}
C {lab_pin.sym} -100 1110 0 0 {name=l108 sig_type=std_logic lab=taps[3:0]}
N -80 1130 -100 1130 {lab=taps[7:4]}
C {lab_pin.sym} -100 1130 0 0 {name=l109 sig_type=std_logic lab=taps[7:4]}
N -80 1150 -100 1150 {lab=vss}
C {lab_pin.sym} -100 1150 0 0 {name=l110 sig_type=std_logic lab=vss}
N -80 1170 -100 1170 {lab=vddd}
C {lab_pin.sym} -100 1170 0 0 {name=l111 sig_type=std_logic lab=vddd}
N 80 1110 100 1110 {lab=r[3:0]}
C {lab_pin.sym} 100 1110 2 0 {name=l112 sig_type=std_logic lab=r[3:0]}
N 80 1130 100 1130 {lab=vddd}
C {lab_pin.sym} 100 1130 2 0 {name=l113 sig_type=std_logic lab=vddd}
N 80 1150 100 1150 {lab=vss}
C {lab_pin.sym} 100 1150 2 0 {name=l114 sig_type=std_logic lab=vss}
T {level one replica, r = tap} -60 1220 0 0 0.2 0.2 {}
C {tdc_xor.sym} 220 1140 0 0 {name=xrb[3:0]}
N 140 1110 120 1110 {lab=taps[3:0]}
C {lab_pin.sym} 120 1110 0 0 {name=l115 sig_type=std_logic lab=taps[3:0]}
N 140 1130 120 1130 {lab=taps[7:4]}
C {lab_pin.sym} 120 1130 0 0 {name=l116 sig_type=std_logic lab=taps[7:4]}
N 140 1150 120 1150 {lab=vddd}
C {lab_pin.sym} 120 1150 0 0 {name=l117 sig_type=std_logic lab=vddd}
N 140 1170 120 1170 {lab=vss}
C {lab_pin.sym} 120 1170 0 0 {name=l118 sig_type=std_logic lab=vss}
N 300 1110 320 1110 {lab=rb[3:0]}
C {lab_pin.sym} 320 1110 2 0 {name=l119 sig_type=std_logic lab=rb[3:0]}
N 300 1130 320 1130 {lab=vddd}
C {lab_pin.sym} 320 1130 2 0 {name=l120 sig_type=std_logic lab=vddd}
N 300 1150 320 1150 {lab=vss}
C {lab_pin.sym} 320 1150 2 0 {name=l121 sig_type=std_logic lab=vss}
T {level one replica, complement} 160 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1140 0 0 {name=MTLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 1110 460 1090 {lab=tlo}
C {lab_pin.sym} 460 1090 1 0 {name=l122 sig_type=std_logic lab=tlo}
N 420 1140 400 1140 {lab=vddd}
C {lab_pin.sym} 400 1140 0 0 {name=l123 sig_type=std_logic lab=vddd}
N 460 1170 460 1190 {lab=vss}
C {lab_pin.sym} 460 1190 3 0 {name=l124 sig_type=std_logic lab=vss}
N 460 1140 480 1140 {lab=vss}
C {lab_pin.sym} 480 1140 2 0 {name=l125 sig_type=std_logic lab=vss}
T {held-low input driven like x23, shared by the four lanes} 400 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1140 0 0 {name=MTLP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 1110 680 1090 {lab=vddd}
C {lab_pin.sym} 680 1090 1 0 {name=l126 sig_type=std_logic lab=vddd}
N 640 1140 620 1140 {lab=vddd}
C {lab_pin.sym} 620 1140 0 0 {name=l127 sig_type=std_logic lab=vddd}
N 680 1170 680 1190 {lab=tlo}
C {lab_pin.sym} 680 1190 3 0 {name=l128 sig_type=std_logic lab=tlo}
N 680 1140 700 1140 {lab=vddd}
C {lab_pin.sym} 700 1140 2 0 {name=l129 sig_type=std_logic lab=vddd}
T {same size as the XOR output p} 620 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1140 0 0 {name=MTHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 1110 900 1090 {lab=thi}
C {lab_pin.sym} 900 1090 1 0 {name=l130 sig_type=std_logic lab=thi}
N 860 1140 840 1140 {lab=vss}
C {lab_pin.sym} 840 1140 0 0 {name=l131 sig_type=std_logic lab=vss}
N 900 1170 900 1190 {lab=vss}
C {lab_pin.sym} 900 1190 3 0 {name=l132 sig_type=std_logic lab=vss}
N 900 1140 920 1140 {lab=vss}
C {lab_pin.sym} 920 1140 2 0 {name=l133 sig_type=std_logic lab=vss}
T {held-high input driven like x23b, shared} 840 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1140 0 0 {name=MTHP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 1110 1120 1090 {lab=vddd}
C {lab_pin.sym} 1120 1090 1 0 {name=l134 sig_type=std_logic lab=vddd}
N 1080 1140 1060 1140 {lab=vss}
C {lab_pin.sym} 1060 1140 0 0 {name=l135 sig_type=std_logic lab=vss}
N 1120 1170 1120 1190 {lab=thi}
C {lab_pin.sym} 1120 1190 3 0 {name=l136 sig_type=std_logic lab=thi}
N 1120 1140 1140 1140 {lab=vddd}
C {lab_pin.sym} 1140 1140 2 0 {name=l137 sig_type=std_logic lab=vddd}
T {same size as the XOR output p} 1060 1210 0 0 0.2 0.2 {}
C {tdc_xor.sym} 0 1340 0 0 {name=xl[3:0]}
N -80 1310 -100 1310 {lab=r[3:0]}
C {lab_pin.sym} -100 1310 0 0 {name=l138 sig_type=std_logic lab=r[3:0]}
N -80 1330 -100 1330 {lab=rb[3:0]}
C {lab_pin.sym} -100 1330 0 0 {name=l139 sig_type=std_logic lab=rb[3:0]}
N -80 1350 -100 1350 {lab=tlo}
C {lab_pin.sym} -100 1350 0 0 {name=l140 sig_type=std_logic lab=tlo}
N -80 1370 -100 1370 {lab=thi}
C {lab_pin.sym} -100 1370 0 0 {name=l141 sig_type=std_logic lab=thi}
N 80 1310 100 1310 {lab=la[3:0]}
C {lab_pin.sym} 100 1310 2 0 {name=l142 sig_type=std_logic lab=la[3:0]}
N 80 1330 100 1330 {lab=vddd}
C {lab_pin.sym} 100 1330 2 0 {name=l143 sig_type=std_logic lab=vddd}
N 80 1350 100 1350 {lab=vss}
C {lab_pin.sym} 100 1350 2 0 {name=l144 sig_type=std_logic lab=vss}
T {level two replica, la = tap} -60 1420 0 0 0.2 0.2 {}
C {tdc_xor.sym} 220 1340 0 0 {name=xlb[3:0]}
N 140 1310 120 1310 {lab=r[3:0]}
C {lab_pin.sym} 120 1310 0 0 {name=l145 sig_type=std_logic lab=r[3:0]}
N 140 1330 120 1330 {lab=rb[3:0]}
C {lab_pin.sym} 120 1330 0 0 {name=l146 sig_type=std_logic lab=rb[3:0]}
N 140 1350 120 1350 {lab=thi}
C {lab_pin.sym} 120 1350 0 0 {name=l147 sig_type=std_logic lab=thi}
N 140 1370 120 1370 {lab=tlo}
C {lab_pin.sym} 120 1370 0 0 {name=l148 sig_type=std_logic lab=tlo}
N 300 1310 320 1310 {lab=lb[3:0]}
C {lab_pin.sym} 320 1310 2 0 {name=l149 sig_type=std_logic lab=lb[3:0]}
N 300 1330 320 1330 {lab=vddd}
C {lab_pin.sym} 320 1330 2 0 {name=l150 sig_type=std_logic lab=vddd}
N 300 1350 320 1350 {lab=vss}
C {lab_pin.sym} 320 1350 2 0 {name=l151 sig_type=std_logic lab=vss}
T {level two replica, complement} 160 1420 0 0 0.2 0.2 {}
C {tdc_flop.sym} 880 1340 0 0 {name=xcs[3:0]}
N 800 1320 780 1320 {lab=gla[3:0]}
C {lab_pin.sym} 780 1320 0 0 {name=l164 sig_type=std_logic lab=gla[3:0]}
N 800 1340 780 1340 {lab=glb[3:0]}
C {lab_pin.sym} 780 1340 0 0 {name=l165 sig_type=std_logic lab=glb[3:0]}
N 800 1360 780 1360 {lab=lf}
C {lab_pin.sym} 780 1360 0 0 {name=l166 sig_type=std_logic lab=lf}
N 960 1320 980 1320 {lab=coarse[3:0]}
C {lab_pin.sym} 980 1320 2 0 {name=l167 sig_type=std_logic lab=coarse[3:0]}
N 960 1340 980 1340 {lab=vddd}
C {lab_pin.sym} 980 1340 2 0 {name=l168 sig_type=std_logic lab=vddd}
N 960 1360 980 1360 {lab=vss}
C {lab_pin.sym} 980 1360 2 0 {name=l169 sig_type=std_logic lab=vss}
T {coarse samplers, same flop as fine[0]} 820 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=C_r[3:0] model=cparasitic C=1f spiceprefix=X}
N 0 1790 0 1770 {lab=r[3:0]}
C {lab_pin.sym} 0 1770 1 0 {name=l194 sig_type=std_logic lab=r[3:0]}
N 0 1850 0 1870 {lab=vss}
C {lab_pin.sym} 0 1870 3 0 {name=l195 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} -40 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 1820 0 0 {name=C_rb[3:0] model=cparasitic C=1f spiceprefix=X}
N 220 1790 220 1770 {lab=rb[3:0]}
C {lab_pin.sym} 220 1770 1 0 {name=l196 sig_type=std_logic lab=rb[3:0]}
N 220 1850 220 1870 {lab=vss}
C {lab_pin.sym} 220 1870 3 0 {name=l197 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 180 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 1820 0 0 {name=C_la[3:0] model=cparasitic C=1f spiceprefix=X}
N 440 1790 440 1770 {lab=la[3:0]}
C {lab_pin.sym} 440 1770 1 0 {name=l198 sig_type=std_logic lab=la[3:0]}
N 440 1850 440 1870 {lab=vss}
C {lab_pin.sym} 440 1870 3 0 {name=l199 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 400 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 1820 0 0 {name=C_lb[3:0] model=cparasitic C=1f spiceprefix=X}
N 660 1790 660 1770 {lab=lb[3:0]}
C {lab_pin.sym} 660 1770 1 0 {name=l200 sig_type=std_logic lab=lb[3:0]}
N 660 1850 660 1870 {lab=vss}
C {lab_pin.sym} 660 1870 3 0 {name=l201 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 620 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 1820 0 0 {name=C_gla[3:0] model=cparasitic C=1f spiceprefix=X}
N 880 1790 880 1770 {lab=gla[3:0]}
C {lab_pin.sym} 880 1770 1 0 {name=l202 sig_type=std_logic lab=gla[3:0]}
N 880 1850 880 1870 {lab=vss}
C {lab_pin.sym} 880 1870 3 0 {name=l203 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 840 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1820 0 0 {name=C_glb[3:0] model=cparasitic C=1f spiceprefix=X}
N 1100 1790 1100 1770 {lab=glb[3:0]}
C {lab_pin.sym} 1100 1770 1 0 {name=l204 sig_type=std_logic lab=glb[3:0]}
N 1100 1850 1100 1870 {lab=vss}
C {lab_pin.sym} 1100 1870 3 0 {name=l205 sig_type=std_logic lab=vss}
T {wire, as the matching tree or line node} 1060 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 1820 0 0 {name=C_lf model=cparasitic C=4f spiceprefix=X}
N 1320 1790 1320 1770 {lab=lf}
C {lab_pin.sym} 1320 1770 1 0 {name=l206 sig_type=std_logic lab=lf}
N 1320 1850 1320 1870 {lab=vss}
C {lab_pin.sym} 1320 1870 3 0 {name=l207 sig_type=std_logic lab=vss}
T {clock wire to four flops, as four fl stubs} 1280 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1540 1820 0 0 {name=C_tlo model=cparasitic C=1f spiceprefix=X}
N 1540 1790 1540 1770 {lab=tlo}
C {lab_pin.sym} 1540 1770 1 0 {name=l208 sig_type=std_logic lab=tlo}
N 1540 1850 1540 1870 {lab=vss}
C {lab_pin.sym} 1540 1870 3 0 {name=l209 sig_type=std_logic lab=vss}
T {wire, as x23} 1500 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 1820 0 0 {name=C_thi model=cparasitic C=1f spiceprefix=X}
N 1760 1790 1760 1770 {lab=thi}
C {lab_pin.sym} 1760 1770 1 0 {name=l210 sig_type=std_logic lab=thi}
N 1760 1850 1760 1870 {lab=vss}
C {lab_pin.sym} 1760 1870 3 0 {name=l211 sig_type=std_logic lab=vss}
T {wire, as x23b} 1720 1890 0 0 0.2 0.2 {}
C {tdc_fast.sym} 440 560 0 0 {name=xf[19:0]}
N 360 530 340 530 {lab=fl[19:1],fref}
C {lab_pin.sym} 340 530 0 0 {name=lv1 sig_type=std_logic lab=fl[19:1],fref}
N 520 530 540 530 {lab=fl[20:1]}
C {lab_pin.sym} 540 530 2 0 {name=lv2 sig_type=std_logic lab=fl[20:1]}
N 520 550 540 550 {lab=vddd}
C {lab_pin.sym} 540 550 2 0 {name=lv3 sig_type=std_logic lab=vddd}
N 520 570 540 570 {lab=vss}
C {lab_pin.sym} 540 570 2 0 {name=lv4 sig_type=std_logic lab=vss}
T {fast line, about 70 ps a step at typical} 380 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 560 0 0 {name=MZAN[1:0] l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 530 1120 510 {lab=dz[1:0]}
C {lab_pin.sym} 1120 510 1 0 {name=lv5 sig_type=std_logic lab=dz[1:0]}
N 1080 560 1060 560 {lab=sb[20],sa[20]}
C {lab_pin.sym} 1060 560 0 0 {name=lv6 sig_type=std_logic lab=sb[20],sa[20]}
N 1120 590 1120 610 {lab=vss}
C {lab_pin.sym} 1120 610 3 0 {name=lv7 sig_type=std_logic lab=vss}
N 1120 560 1140 560 {lab=vss}
C {lab_pin.sym} 1140 560 2 0 {name=lv8 sig_type=std_logic lab=vss}
T {dummy: last slow nodes drive a next step's input} 1060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 560 0 0 {name=MZAP[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 530 1340 510 {lab=vddd}
C {lab_pin.sym} 1340 510 1 0 {name=lv9 sig_type=std_logic lab=vddd}
N 1300 560 1280 560 {lab=sb[20],sa[20]}
C {lab_pin.sym} 1280 560 0 0 {name=lv10 sig_type=std_logic lab=sb[20],sa[20]}
N 1340 590 1340 610 {lab=dz[1:0]}
C {lab_pin.sym} 1340 610 3 0 {name=lv11 sig_type=std_logic lab=dz[1:0]}
N 1340 560 1360 560 {lab=vddd}
C {lab_pin.sym} 1360 560 2 0 {name=lv12 sig_type=std_logic lab=vddd}
T {as MZAN} 1280 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 560 0 0 {name=MZFN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1560 530 1560 510 {lab=dzf}
C {lab_pin.sym} 1560 510 1 0 {name=lv13 sig_type=std_logic lab=dzf}
N 1520 560 1500 560 {lab=fl[20]}
C {lab_pin.sym} 1500 560 0 0 {name=lv14 sig_type=std_logic lab=fl[20]}
N 1560 590 1560 610 {lab=vss}
C {lab_pin.sym} 1560 610 3 0 {name=lv15 sig_type=std_logic lab=vss}
N 1560 560 1580 560 {lab=vss}
C {lab_pin.sym} 1580 560 2 0 {name=lv16 sig_type=std_logic lab=vss}
T {dummy: last fast node drives a next step's input} 1500 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 560 0 0 {name=MZFP l=0.13u w=1.08u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3672p ad=0.3672p ps=2.84u pd=2.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1780 530 1780 510 {lab=vddd}
C {lab_pin.sym} 1780 510 1 0 {name=lv17 sig_type=std_logic lab=vddd}
N 1740 560 1720 560 {lab=fl[20]}
C {lab_pin.sym} 1720 560 0 0 {name=lv18 sig_type=std_logic lab=fl[20]}
N 1780 590 1780 610 {lab=dzf}
C {lab_pin.sym} 1780 610 3 0 {name=lv19 sig_type=std_logic lab=dzf}
N 1780 560 1800 560 {lab=vddd}
C {lab_pin.sym} 1800 560 2 0 {name=lv20 sig_type=std_logic lab=vddd}
T {as MZFN} 1720 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1340 0 0 {name=MLZN[7:0] l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 1310 680 1290 {lab=lz[7:0]}
C {lab_pin.sym} 680 1290 1 0 {name=lv21 sig_type=std_logic lab=lz[7:0]}
N 640 1340 620 1340 {lab=glb[3:0],gla[3:0]}
C {lab_pin.sym} 620 1340 0 0 {name=lv22 sig_type=std_logic lab=glb[3:0],gla[3:0]}
N 680 1370 680 1390 {lab=vss}
C {lab_pin.sym} 680 1390 3 0 {name=lv23 sig_type=std_logic lab=vss}
N 680 1340 700 1340 {lab=vss}
C {lab_pin.sym} 700 1340 2 0 {name=lv24 sig_type=std_logic lab=vss}
T {dummy: stands for the slow line's first input, as on ga and gb} 620 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1340 0 0 {name=MLZP[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 1310 900 1290 {lab=vddd}
C {lab_pin.sym} 900 1290 1 0 {name=lv25 sig_type=std_logic lab=vddd}
N 860 1340 840 1340 {lab=glb[3:0],gla[3:0]}
C {lab_pin.sym} 840 1340 0 0 {name=lv26 sig_type=std_logic lab=glb[3:0],gla[3:0]}
N 900 1370 900 1390 {lab=lz[7:0]}
C {lab_pin.sym} 900 1390 3 0 {name=lv27 sig_type=std_logic lab=lz[7:0]}
N 900 1340 920 1340 {lab=vddd}
C {lab_pin.sym} 920 1340 2 0 {name=lv28 sig_type=std_logic lab=vddd}
T {as MLZN} 840 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=MLF1N l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1550 20 1530 {lab=lfm}
C {lab_pin.sym} 20 1530 1 0 {name=lv29 sig_type=std_logic lab=lfm}
N -20 1580 -40 1580 {lab=fref}
C {lab_pin.sym} -40 1580 0 0 {name=lv30 sig_type=std_logic lab=fref}
N 20 1610 20 1630 {lab=vss}
C {lab_pin.sym} 20 1630 3 0 {name=lv31 sig_type=std_logic lab=vss}
N 20 1580 40 1580 {lab=vss}
C {lab_pin.sym} 40 1580 2 0 {name=lv32 sig_type=std_logic lab=vss}
T {replica of the first fast step, four times for four flops} -40 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1580 0 0 {name=MLF1P l=0.13u w=1.08u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.3672p ad=0.3672p ps=2.84u pd=2.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 1550 240 1530 {lab=vddd}
C {lab_pin.sym} 240 1530 1 0 {name=lv33 sig_type=std_logic lab=vddd}
N 200 1580 180 1580 {lab=fref}
C {lab_pin.sym} 180 1580 0 0 {name=lv34 sig_type=std_logic lab=fref}
N 240 1610 240 1630 {lab=lfm}
C {lab_pin.sym} 240 1630 3 0 {name=lv35 sig_type=std_logic lab=lfm}
N 240 1580 260 1580 {lab=vddd}
C {lab_pin.sym} 260 1580 2 0 {name=lv36 sig_type=std_logic lab=vddd}
T {as the fast step p} 180 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1580 0 0 {name=MLF2N l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 1550 460 1530 {lab=lf}
C {lab_pin.sym} 460 1530 1 0 {name=lv37 sig_type=std_logic lab=lf}
N 420 1580 400 1580 {lab=lfm}
C {lab_pin.sym} 400 1580 0 0 {name=lv38 sig_type=std_logic lab=lfm}
N 460 1610 460 1630 {lab=vss}
C {lab_pin.sym} 460 1630 3 0 {name=lv39 sig_type=std_logic lab=vss}
N 460 1580 480 1580 {lab=vss}
C {lab_pin.sym} 480 1580 2 0 {name=lv40 sig_type=std_logic lab=vss}
T {second inverter of the replica} 400 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1580 0 0 {name=MLF2P l=0.13u w=1.08u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.3672p ad=0.3672p ps=2.84u pd=2.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 1550 680 1530 {lab=vddd}
C {lab_pin.sym} 680 1530 1 0 {name=lv41 sig_type=std_logic lab=vddd}
N 640 1580 620 1580 {lab=lfm}
C {lab_pin.sym} 620 1580 0 0 {name=lv42 sig_type=std_logic lab=lfm}
N 680 1610 680 1630 {lab=lf}
C {lab_pin.sym} 680 1630 3 0 {name=lv43 sig_type=std_logic lab=lf}
N 680 1580 700 1580 {lab=vddd}
C {lab_pin.sym} 700 1580 2 0 {name=lv44 sig_type=std_logic lab=vddd}
T {as the fast step p} 620 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1580 0 0 {name=MLDN l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 1550 900 1530 {lab=ldf}
C {lab_pin.sym} 900 1530 1 0 {name=lv45 sig_type=std_logic lab=ldf}
N 860 1580 840 1580 {lab=lf}
C {lab_pin.sym} 840 1580 0 0 {name=lv46 sig_type=std_logic lab=lf}
N 900 1610 900 1630 {lab=vss}
C {lab_pin.sym} 900 1630 3 0 {name=lv47 sig_type=std_logic lab=vss}
N 900 1580 920 1580 {lab=vss}
C {lab_pin.sym} 920 1580 2 0 {name=lv48 sig_type=std_logic lab=vss}
T {dummy: stands for fast step 1 input} 840 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1580 0 0 {name=MLDP l=0.13u w=1.08u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X as=0.3672p ad=0.3672p ps=2.84u pd=2.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 1550 1120 1530 {lab=vddd}
C {lab_pin.sym} 1120 1530 1 0 {name=lv49 sig_type=std_logic lab=vddd}
N 1080 1580 1060 1580 {lab=lf}
C {lab_pin.sym} 1060 1580 0 0 {name=lv50 sig_type=std_logic lab=lf}
N 1120 1610 1120 1630 {lab=ldf}
C {lab_pin.sym} 1120 1630 3 0 {name=lv51 sig_type=std_logic lab=ldf}
N 1120 1580 1140 1580 {lab=vddd}
C {lab_pin.sym} 1140 1580 2 0 {name=lv52 sig_type=std_logic lab=vddd}
T {dummy load, as a fast inverter} 1060 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 840 0 0 {name=C_lfm model=cparasitic C=1.2f spiceprefix=X}
N 880 810 880 790 {lab=lfm}
C {lab_pin.sym} 880 790 1 0 {name=lv53 sig_type=std_logic lab=lfm}
N 880 870 880 890 {lab=vss}
C {lab_pin.sym} 880 890 3 0 {name=lv54 sig_type=std_logic lab=vss}
T {replica inner node, four fast-step wires} 840 910 0 0 0.2 0.2 {}
T {Gate: E enters the slow lines and the lanes only while FREF is low, through tdc_gate. g is FREF inverted through five inverters, so the gates close about 0.2 ns after the reference edge, after every flop has taken its sample, and both lines and the lanes stand still while FREF is high. A gate that closes forces one edge down a line, which reaches every flop after it has decided. The gates open at the falling edge, at least 8 ns before the next rising edge at 40/60 duty, and the longest line fills in under 3 ns.} -200 2000 0 0 0.25 0.25 {}
C {tdc_gate.sym} 220 2140 0 0 {name=xg}
N 140 2110 120 2110 {lab=e}
C {lab_pin.sym} 120 2110 0 0 {name=lg1 sig_type=std_logic lab=e}
N 140 2130 120 2130 {lab=eb}
C {lab_pin.sym} 120 2130 0 0 {name=lg2 sig_type=std_logic lab=eb}
N 140 2150 120 2150 {lab=g}
C {lab_pin.sym} 120 2150 0 0 {name=lg3 sig_type=std_logic lab=g}
N 300 2110 320 2110 {lab=ga}
C {lab_pin.sym} 320 2110 2 0 {name=lg4 sig_type=std_logic lab=ga}
N 300 2130 320 2130 {lab=gb}
C {lab_pin.sym} 320 2130 2 0 {name=lg5 sig_type=std_logic lab=gb}
N 300 2150 320 2150 {lab=vddd}
C {lab_pin.sym} 320 2150 2 0 {name=lg6 sig_type=std_logic lab=vddd}
N 300 2170 320 2170 {lab=vss}
C {lab_pin.sym} 320 2170 2 0 {name=lg7 sig_type=std_logic lab=vss}
T {E gate, head of the slow lines} 160 2210 0 0 0.2 0.2 {}
C {tdc_gate.sym} 660 2140 0 0 {name=xlg[3:0]}
N 580 2110 560 2110 {lab=la[3:0]}
C {lab_pin.sym} 560 2110 0 0 {name=lg8 sig_type=std_logic lab=la[3:0]}
N 580 2130 560 2130 {lab=lb[3:0]}
C {lab_pin.sym} 560 2130 0 0 {name=lg9 sig_type=std_logic lab=lb[3:0]}
N 580 2150 560 2150 {lab=g}
C {lab_pin.sym} 560 2150 0 0 {name=lg10 sig_type=std_logic lab=g}
N 740 2110 760 2110 {lab=gla[3:0]}
C {lab_pin.sym} 760 2110 2 0 {name=lg11 sig_type=std_logic lab=gla[3:0]}
N 740 2130 760 2130 {lab=glb[3:0]}
C {lab_pin.sym} 760 2130 2 0 {name=lg12 sig_type=std_logic lab=glb[3:0]}
N 740 2150 760 2150 {lab=vddd}
C {lab_pin.sym} 760 2150 2 0 {name=lg13 sig_type=std_logic lab=vddd}
N 740 2170 760 2170 {lab=vss}
C {lab_pin.sym} 760 2170 2 0 {name=lg14 sig_type=std_logic lab=vss}
T {lane gates, as xg} 600 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 2400 0 0 {name=MGC1N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -20 2370 -20 2350 {lab=gc1}
C {lab_pin.sym} -20 2350 1 0 {name=lg15 sig_type=std_logic lab=gc1}
N -60 2400 -80 2400 {lab=fref}
C {lab_pin.sym} -80 2400 0 0 {name=lg16 sig_type=std_logic lab=fref}
N -20 2430 -20 2450 {lab=vss}
C {lab_pin.sym} -20 2450 3 0 {name=lg17 sig_type=std_logic lab=vss}
N -20 2400 0 2400 {lab=vss}
C {lab_pin.sym} 0 2400 2 0 {name=lg18 sig_type=std_logic lab=vss}
T {smallest load on fref} -80 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2400 0 0 {name=MGC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 200 2370 200 2350 {lab=vddd}
C {lab_pin.sym} 200 2350 1 0 {name=lg19 sig_type=std_logic lab=vddd}
N 160 2400 140 2400 {lab=fref}
C {lab_pin.sym} 140 2400 0 0 {name=lg20 sig_type=std_logic lab=fref}
N 200 2430 200 2450 {lab=gc1}
C {lab_pin.sym} 200 2450 3 0 {name=lg21 sig_type=std_logic lab=gc1}
N 200 2400 220 2400 {lab=vddd}
C {lab_pin.sym} 220 2400 2 0 {name=lg22 sig_type=std_logic lab=vddd}
T {1.8x the n} 140 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MGC2N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 2370 420 2350 {lab=gc2}
C {lab_pin.sym} 420 2350 1 0 {name=lg23 sig_type=std_logic lab=gc2}
N 380 2400 360 2400 {lab=gc1}
C {lab_pin.sym} 360 2400 0 0 {name=lg24 sig_type=std_logic lab=gc1}
N 420 2430 420 2450 {lab=vss}
C {lab_pin.sym} 420 2450 3 0 {name=lg25 sig_type=std_logic lab=vss}
N 420 2400 440 2400 {lab=vss}
C {lab_pin.sym} 440 2400 2 0 {name=lg26 sig_type=std_logic lab=vss}
T {delay, as a line inverter} 360 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2400 0 0 {name=MGC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 640 2370 640 2350 {lab=vddd}
C {lab_pin.sym} 640 2350 1 0 {name=lg27 sig_type=std_logic lab=vddd}
N 600 2400 580 2400 {lab=gc1}
C {lab_pin.sym} 580 2400 0 0 {name=lg28 sig_type=std_logic lab=gc1}
N 640 2430 640 2450 {lab=gc2}
C {lab_pin.sym} 640 2450 3 0 {name=lg29 sig_type=std_logic lab=gc2}
N 640 2400 660 2400 {lab=vddd}
C {lab_pin.sym} 660 2400 2 0 {name=lg30 sig_type=std_logic lab=vddd}
T {1.8x the n} 580 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=MGC3N l=0.13u w=0.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1904p ad=0.1904p ps=1.8u pd=1.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 860 2370 860 2350 {lab=gc3}
C {lab_pin.sym} 860 2350 1 0 {name=lg31 sig_type=std_logic lab=gc3}
N 820 2400 800 2400 {lab=gc2}
C {lab_pin.sym} 800 2400 0 0 {name=lg32 sig_type=std_logic lab=gc2}
N 860 2430 860 2450 {lab=vss}
C {lab_pin.sym} 860 2450 3 0 {name=lg33 sig_type=std_logic lab=vss}
N 860 2400 880 2400 {lab=vss}
C {lab_pin.sym} 880 2400 2 0 {name=lg34 sig_type=std_logic lab=vss}
T {delay, as a line inverter} 800 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 2400 0 0 {name=MGC3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1080 2370 1080 2350 {lab=vddd}
C {lab_pin.sym} 1080 2350 1 0 {name=lg35 sig_type=std_logic lab=vddd}
N 1040 2400 1020 2400 {lab=gc2}
C {lab_pin.sym} 1020 2400 0 0 {name=lg36 sig_type=std_logic lab=gc2}
N 1080 2430 1080 2450 {lab=gc3}
C {lab_pin.sym} 1080 2450 3 0 {name=lg37 sig_type=std_logic lab=gc3}
N 1080 2400 1100 2400 {lab=vddd}
C {lab_pin.sym} 1100 2400 2 0 {name=lg38 sig_type=std_logic lab=vddd}
T {1.8x the n} 1020 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=MGC4N l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.3808p ad=0.3808p ps=2.92u pd=2.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1300 2370 1300 2350 {lab=gc4}
C {lab_pin.sym} 1300 2350 1 0 {name=lg39 sig_type=std_logic lab=gc4}
N 1260 2400 1240 2400 {lab=gc3}
C {lab_pin.sym} 1240 2400 0 0 {name=lg40 sig_type=std_logic lab=gc3}
N 1300 2430 1300 2450 {lab=vss}
C {lab_pin.sym} 1300 2450 3 0 {name=lg41 sig_type=std_logic lab=vss}
N 1300 2400 1320 2400 {lab=vss}
C {lab_pin.sym} 1320 2400 2 0 {name=lg42 sig_type=std_logic lab=vss}
T {taper to the g driver} 1240 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MGC4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1520 2370 1520 2350 {lab=vddd}
C {lab_pin.sym} 1520 2350 1 0 {name=lg43 sig_type=std_logic lab=vddd}
N 1480 2400 1460 2400 {lab=gc3}
C {lab_pin.sym} 1460 2400 0 0 {name=lg44 sig_type=std_logic lab=gc3}
N 1520 2430 1520 2450 {lab=gc4}
C {lab_pin.sym} 1520 2450 3 0 {name=lg45 sig_type=std_logic lab=gc4}
N 1520 2400 1540 2400 {lab=vddd}
C {lab_pin.sym} 1540 2400 2 0 {name=lg46 sig_type=std_logic lab=vddd}
T {1.8x the n} 1460 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2400 0 0 {name=MGC5N l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.7616p ad=0.7616p ps=5.16u pd=5.16u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1740 2370 1740 2350 {lab=g}
C {lab_pin.sym} 1740 2350 1 0 {name=lg47 sig_type=std_logic lab=g}
N 1700 2400 1680 2400 {lab=gc4}
C {lab_pin.sym} 1680 2400 0 0 {name=lg48 sig_type=std_logic lab=gc4}
N 1740 2430 1740 2450 {lab=vss}
C {lab_pin.sym} 1740 2450 3 0 {name=lg49 sig_type=std_logic lab=vss}
N 1740 2400 1760 2400 {lab=vss}
C {lab_pin.sym} 1760 2400 2 0 {name=lg50 sig_type=std_logic lab=vss}
T {drives the ten gate inputs on g in about one inverter delay} 1680 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 2400 0 0 {name=MGC5P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1960 2370 1960 2350 {lab=vddd}
C {lab_pin.sym} 1960 2350 1 0 {name=lg51 sig_type=std_logic lab=vddd}
N 1920 2400 1900 2400 {lab=gc4}
C {lab_pin.sym} 1900 2400 0 0 {name=lg52 sig_type=std_logic lab=gc4}
N 1960 2430 1960 2450 {lab=g}
C {lab_pin.sym} 1960 2450 3 0 {name=lg53 sig_type=std_logic lab=g}
N 1960 2400 1980 2400 {lab=vddd}
C {lab_pin.sym} 1980 2400 2 0 {name=lg54 sig_type=std_logic lab=vddd}
T {1.8x the n} 1900 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2650 0 0 {name=C_ga model=cparasitic C=1f spiceprefix=X}
N 0 2620 0 2600 {lab=ga}
C {lab_pin.sym} 0 2600 1 0 {name=lg55 sig_type=std_logic lab=ga}
N 0 2680 0 2700 {lab=vss}
C {lab_pin.sym} 0 2700 3 0 {name=lg56 sig_type=std_logic lab=vss}
T {wire, 6 um} -40 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 2650 0 0 {name=C_gb model=cparasitic C=1f spiceprefix=X}
N 220 2620 220 2600 {lab=gb}
C {lab_pin.sym} 220 2600 1 0 {name=lg57 sig_type=std_logic lab=gb}
N 220 2680 220 2700 {lab=vss}
C {lab_pin.sym} 220 2700 3 0 {name=lg58 sig_type=std_logic lab=vss}
T {wire, 6 um} 180 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 2650 0 0 {name=C_g model=cparasitic C=4f spiceprefix=X}
N 440 2620 440 2600 {lab=g}
C {lab_pin.sym} 440 2600 1 0 {name=lg59 sig_type=std_logic lab=g}
N 440 2680 440 2700 {lab=vss}
C {lab_pin.sym} 440 2700 3 0 {name=lg60 sig_type=std_logic lab=vss}
T {g wire to the five gates, 25 um} 400 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 2650 0 0 {name=C_gc model=cparasitic C=0.3f spiceprefix=X}
N 660 2620 660 2600 {lab=gc1}
C {lab_pin.sym} 660 2600 1 0 {name=lg61 sig_type=std_logic lab=gc1}
N 660 2680 660 2700 {lab=vss}
C {lab_pin.sym} 660 2700 3 0 {name=lg62 sig_type=std_logic lab=vss}
T {chain wire, 2 um} 620 2720 0 0 0.2 0.2 {}
