v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Counter: 6-bit synchronous count on clk_dco, FREF retimed on the falling edge, sample register on ckr} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=clk_dco}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=fref}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=rst_n}
C {opin.sym} -600 -210 0 0 {name=p4 lab=ckr}
C {opin.sym} -600 -180 0 0 {name=p5 lab=count[0]}
C {opin.sym} -600 -150 0 0 {name=p6 lab=count[1]}
C {opin.sym} -600 -120 0 0 {name=p7 lab=count[2]}
C {opin.sym} -600 -90 0 0 {name=p8 lab=count[3]}
C {opin.sym} -600 -60 0 0 {name=p9 lab=count[4]}
C {opin.sym} -600 -30 0 0 {name=p10 lab=count[5]}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vddd}
C {iopin.sym} -600 30 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCKNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=ckn}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=ckn}
N -20 0 -40 0 {lab=clk_dco}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=clk_dco}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {small first inverter keeps the load on taps[0] low} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MCKNP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 30 240 50 {lab=ckn}
C {lab_pin.sym} 240 50 3 0 {name=l5 sig_type=std_logic lab=ckn}
N 200 0 180 0 {lab=clk_dco}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=clk_dco}
N 240 -30 240 -50 {lab=vddd}
C {lab_pin.sym} 240 -50 1 0 {name=l7 sig_type=std_logic lab=vddd}
N 240 0 260 0 {lab=vddd}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {2x the n} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MCKPN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=ckp}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=ckp}
N 420 0 400 0 {lab=ckn}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=ckn}
N 460 30 460 50 {lab=vss}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=vss}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {drives six flop clocks with edges near 40 ps} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MCKPP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 30 680 50 {lab=ckp}
C {lab_pin.sym} 680 50 3 0 {name=l13 sig_type=std_logic lab=ckp}
N 640 0 620 0 {lab=ckn}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=ckn}
N 680 -30 680 -50 {lab=vddd}
C {lab_pin.sym} 680 -50 1 0 {name=l15 sig_type=std_logic lab=vddd}
N 680 0 700 0 {lab=vddd}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vddd}
T {2x the n} 620 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 0 0 0 {name=C_ckn model=cparasitic C=1f spiceprefix=X}
N 880 -30 880 -50 {lab=ckn}
C {lab_pin.sym} 880 -50 1 0 {name=l17 sig_type=std_logic lab=ckn}
N 880 30 880 50 {lab=vss}
C {lab_pin.sym} 880 50 3 0 {name=l18 sig_type=std_logic lab=vss}
T {wire, 6 um} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C_ckp model=cparasitic C=3f spiceprefix=X}
N 1100 -30 1100 -50 {lab=ckp}
C {lab_pin.sym} 1100 -50 1 0 {name=l19 sig_type=std_logic lab=ckp}
N 1100 30 1100 50 {lab=vss}
C {lab_pin.sym} 1100 50 3 0 {name=l20 sig_type=std_logic lab=vss}
T {clock wire along six flops, 20 um} 1060 70 0 0 0.2 0.2 {}
T {Count: bit i toggles when every lower bit is one; d[i] = q[i] xor c[i] through two transmission gates.} -200 240 0 0 0.25 0.25 {}
C {counter_tspc.sym} 0 280 0 0 {name=xq[5:0]}
N -80 260.0 -100 260.0 {lab=d[5:1],x[0]}
C {lab_pin.sym} -100 260.0 0 0 {name=l21 sig_type=std_logic lab=d[5:1],x[0]}
N -80 280.0 -100 280.0 {lab=ckp}
C {lab_pin.sym} -100 280.0 0 0 {name=l22 sig_type=std_logic lab=ckp}
N 80 260.0 100 260.0 {lab=x[5:0]}
C {lab_pin.sym} 100 260.0 2 0 {name=l23 sig_type=std_logic lab=x[5:0]}
N 80 280.0 100 280.0 {lab=vddd}
C {lab_pin.sym} 100 280.0 2 0 {name=l24 sig_type=std_logic lab=vddd}
N 80 300.0 100 300.0 {lab=vss}
C {lab_pin.sym} 100 300.0 2 0 {name=l25 sig_type=std_logic lab=vss}
T {count flops, bit 0 toggles from its own x} -60 350.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 280 0 0 {name=MQN[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 250 240 230 {lab=q[5:0]}
C {lab_pin.sym} 240 230 1 0 {name=l26 sig_type=std_logic lab=q[5:0]}
N 200 280 180 280 {lab=x[5:0]}
C {lab_pin.sym} 180 280 0 0 {name=l27 sig_type=std_logic lab=x[5:0]}
N 240 310 240 330 {lab=vss}
C {lab_pin.sym} 240 330 3 0 {name=l28 sig_type=std_logic lab=vss}
N 240 280 260 280 {lab=vss}
C {lab_pin.sym} 260 280 2 0 {name=l29 sig_type=std_logic lab=vss}
T {static count bit from the dynamic x node} 180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 280 0 0 {name=MQP[5:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 310 460 330 {lab=q[5:0]}
C {lab_pin.sym} 460 330 3 0 {name=l30 sig_type=std_logic lab=q[5:0]}
N 420 280 400 280 {lab=x[5:0]}
C {lab_pin.sym} 400 280 0 0 {name=l31 sig_type=std_logic lab=x[5:0]}
N 460 250 460 230 {lab=vddd}
C {lab_pin.sym} 460 230 1 0 {name=l32 sig_type=std_logic lab=vddd}
N 460 280 480 280 {lab=vddd}
C {lab_pin.sym} 480 280 2 0 {name=l33 sig_type=std_logic lab=vddd}
T {2x the n} 400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 280 0 0 {name=MQBN[5:1] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 250 680 230 {lab=qb[5:1]}
C {lab_pin.sym} 680 230 1 0 {name=l34 sig_type=std_logic lab=qb[5:1]}
N 640 280 620 280 {lab=q[5:1]}
C {lab_pin.sym} 620 280 0 0 {name=l35 sig_type=std_logic lab=q[5:1]}
N 680 310 680 330 {lab=vss}
C {lab_pin.sym} 680 330 3 0 {name=l36 sig_type=std_logic lab=vss}
N 680 280 700 280 {lab=vss}
C {lab_pin.sym} 700 280 2 0 {name=l37 sig_type=std_logic lab=vss}
T {static complement for the pass gates} 620 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 280 0 0 {name=MQBP[5:1] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 310 900 330 {lab=qb[5:1]}
C {lab_pin.sym} 900 330 3 0 {name=l38 sig_type=std_logic lab=qb[5:1]}
N 860 280 840 280 {lab=q[5:1]}
C {lab_pin.sym} 840 280 0 0 {name=l39 sig_type=std_logic lab=q[5:1]}
N 900 250 900 230 {lab=vddd}
C {lab_pin.sym} 900 230 1 0 {name=l40 sig_type=std_logic lab=vddd}
N 900 280 920 280 {lab=vddd}
C {lab_pin.sym} 920 280 2 0 {name=l41 sig_type=std_logic lab=vddd}
T {2x the n} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MCAP[5:2] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 590 20 610 {lab=cb[5:2]}
C {lab_pin.sym} 20 610 3 0 {name=l42 sig_type=std_logic lab=cb[5:2]}
N -20 560 -40 560 {lab=c[4:2],q[0]}
C {lab_pin.sym} -40 560 0 0 {name=l43 sig_type=std_logic lab=c[4:2],q[0]}
N 20 530 20 510 {lab=vddd}
C {lab_pin.sym} 20 510 1 0 {name=l44 sig_type=std_logic lab=vddd}
N 20 560 40 560 {lab=vddd}
C {lab_pin.sym} 40 560 2 0 {name=l45 sig_type=std_logic lab=vddd}
T {carry nand, 0.3u: five levels settle in 250 ps} -40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 560 0 0 {name=MCBP[5:2] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 590 240 610 {lab=cb[5:2]}
C {lab_pin.sym} 240 610 3 0 {name=l46 sig_type=std_logic lab=cb[5:2]}
N 200 560 180 560 {lab=q[4:1]}
C {lab_pin.sym} 180 560 0 0 {name=l47 sig_type=std_logic lab=q[4:1]}
N 240 530 240 510 {lab=vddd}
C {lab_pin.sym} 240 510 1 0 {name=l48 sig_type=std_logic lab=vddd}
N 240 560 260 560 {lab=vddd}
C {lab_pin.sym} 260 560 2 0 {name=l49 sig_type=std_logic lab=vddd}
T {carry nand} 180 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 560 0 0 {name=MCAN[5:2] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 530 460 510 {lab=cb[5:2]}
C {lab_pin.sym} 460 510 1 0 {name=l50 sig_type=std_logic lab=cb[5:2]}
N 420 560 400 560 {lab=c[4:2],q[0]}
C {lab_pin.sym} 400 560 0 0 {name=l51 sig_type=std_logic lab=c[4:2],q[0]}
N 460 590 460 610 {lab=cx[5:2]}
C {lab_pin.sym} 460 610 3 0 {name=l52 sig_type=std_logic lab=cx[5:2]}
N 460 560 480 560 {lab=vss}
C {lab_pin.sym} 480 560 2 0 {name=l53 sig_type=std_logic lab=vss}
T {carry nand stack} 400 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 560 0 0 {name=MCBN[5:2] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 530 680 510 {lab=cx[5:2]}
C {lab_pin.sym} 680 510 1 0 {name=l54 sig_type=std_logic lab=cx[5:2]}
N 640 560 620 560 {lab=q[4:1]}
C {lab_pin.sym} 620 560 0 0 {name=l55 sig_type=std_logic lab=q[4:1]}
N 680 590 680 610 {lab=vss}
C {lab_pin.sym} 680 610 3 0 {name=l56 sig_type=std_logic lab=vss}
N 680 560 700 560 {lab=vss}
C {lab_pin.sym} 700 560 2 0 {name=l57 sig_type=std_logic lab=vss}
T {carry nand stack} 620 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 560 0 0 {name=MCIN[5:2] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 530 900 510 {lab=c[5:2]}
C {lab_pin.sym} 900 510 1 0 {name=l58 sig_type=std_logic lab=c[5:2]}
N 860 560 840 560 {lab=cb[5:2]}
C {lab_pin.sym} 840 560 0 0 {name=l59 sig_type=std_logic lab=cb[5:2]}
N 900 590 900 610 {lab=vss}
C {lab_pin.sym} 900 610 3 0 {name=l60 sig_type=std_logic lab=vss}
N 900 560 920 560 {lab=vss}
C {lab_pin.sym} 920 560 2 0 {name=l61 sig_type=std_logic lab=vss}
T {carry inverter} 840 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 560 0 0 {name=MCIP[5:2] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 590 1120 610 {lab=c[5:2]}
C {lab_pin.sym} 1120 610 3 0 {name=l62 sig_type=std_logic lab=c[5:2]}
N 1080 560 1060 560 {lab=cb[5:2]}
C {lab_pin.sym} 1060 560 0 0 {name=l63 sig_type=std_logic lab=cb[5:2]}
N 1120 530 1120 510 {lab=vddd}
C {lab_pin.sym} 1120 510 1 0 {name=l64 sig_type=std_logic lab=vddd}
N 1120 560 1140 560 {lab=vddd}
C {lab_pin.sym} 1140 560 2 0 {name=l65 sig_type=std_logic lab=vddd}
T {2x the n} 1060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MTAN[5:1] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 810 20 790 {lab=d[5:1]}
C {lab_pin.sym} 20 790 1 0 {name=l66 sig_type=std_logic lab=d[5:1]}
N -20 840 -40 840 {lab=cb[5:2],x[0]}
C {lab_pin.sym} -40 840 0 0 {name=l67 sig_type=std_logic lab=cb[5:2],x[0]}
N 20 870 20 890 {lab=q[5:1]}
C {lab_pin.sym} 20 890 3 0 {name=l68 sig_type=std_logic lab=q[5:1]}
N 20 840 40 840 {lab=vss}
C {lab_pin.sym} 40 840 2 0 {name=l69 sig_type=std_logic lab=vss}
T {passes q when the carry is low} -40 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 840 0 0 {name=MTAP[5:1] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 870 240 890 {lab=d[5:1]}
C {lab_pin.sym} 240 890 3 0 {name=l70 sig_type=std_logic lab=d[5:1]}
N 200 840 180 840 {lab=c[5:2],q[0]}
C {lab_pin.sym} 180 840 0 0 {name=l71 sig_type=std_logic lab=c[5:2],q[0]}
N 240 810 240 790 {lab=q[5:1]}
C {lab_pin.sym} 240 790 1 0 {name=l72 sig_type=std_logic lab=q[5:1]}
N 240 840 260 840 {lab=vddd}
C {lab_pin.sym} 260 840 2 0 {name=l73 sig_type=std_logic lab=vddd}
T {1.5x the n} 180 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 840 0 0 {name=MTBN[5:1] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 810 460 790 {lab=d[5:1]}
C {lab_pin.sym} 460 790 1 0 {name=l74 sig_type=std_logic lab=d[5:1]}
N 420 840 400 840 {lab=c[5:2],q[0]}
C {lab_pin.sym} 400 840 0 0 {name=l75 sig_type=std_logic lab=c[5:2],q[0]}
N 460 870 460 890 {lab=qb[5:1]}
C {lab_pin.sym} 460 890 3 0 {name=l76 sig_type=std_logic lab=qb[5:1]}
N 460 840 480 840 {lab=vss}
C {lab_pin.sym} 480 840 2 0 {name=l77 sig_type=std_logic lab=vss}
T {passes not q when the carry is high} 400 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 840 0 0 {name=MTBP[5:1] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 870 680 890 {lab=d[5:1]}
C {lab_pin.sym} 680 890 3 0 {name=l78 sig_type=std_logic lab=d[5:1]}
N 640 840 620 840 {lab=cb[5:2],x[0]}
C {lab_pin.sym} 620 840 0 0 {name=l79 sig_type=std_logic lab=cb[5:2],x[0]}
N 680 810 680 790 {lab=qb[5:1]}
C {lab_pin.sym} 680 790 1 0 {name=l80 sig_type=std_logic lab=qb[5:1]}
N 680 840 700 840 {lab=vddd}
C {lab_pin.sym} 700 840 2 0 {name=l81 sig_type=std_logic lab=vddd}
T {1.5x the n} 620 910 0 0 0.2 0.2 {}
T {Retime: two flops on the falling clk_dco edge (rising ckn) give ckr; rst_n clears both at once.} -200 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MFBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1090 20 1070 {lab=frefb}
C {lab_pin.sym} 20 1070 1 0 {name=l82 sig_type=std_logic lab=frefb}
N -20 1120 -40 1120 {lab=fref}
C {lab_pin.sym} -40 1120 0 0 {name=l83 sig_type=std_logic lab=fref}
N 20 1150 20 1170 {lab=vss}
C {lab_pin.sym} 20 1170 3 0 {name=l84 sig_type=std_logic lab=vss}
N 20 1120 40 1120 {lab=vss}
C {lab_pin.sym} 40 1120 2 0 {name=l85 sig_type=std_logic lab=vss}
T {local complement for the differential input} -40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1120 0 0 {name=MFBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 1150 240 1170 {lab=frefb}
C {lab_pin.sym} 240 1170 3 0 {name=l86 sig_type=std_logic lab=frefb}
N 200 1120 180 1120 {lab=fref}
C {lab_pin.sym} 180 1120 0 0 {name=l87 sig_type=std_logic lab=fref}
N 240 1090 240 1070 {lab=vddd}
C {lab_pin.sym} 240 1070 1 0 {name=l88 sig_type=std_logic lab=vddd}
N 240 1120 260 1120 {lab=vddd}
C {lab_pin.sym} 260 1120 2 0 {name=l89 sig_type=std_logic lab=vddd}
T {2x the n} 180 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1120 0 0 {name=MRSN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 1090 460 1070 {lab=rst}
C {lab_pin.sym} 460 1070 1 0 {name=l90 sig_type=std_logic lab=rst}
N 420 1120 400 1120 {lab=rst_n}
C {lab_pin.sym} 400 1120 0 0 {name=l91 sig_type=std_logic lab=rst_n}
N 460 1150 460 1170 {lab=vss}
C {lab_pin.sym} 460 1170 3 0 {name=l92 sig_type=std_logic lab=vss}
N 460 1120 480 1120 {lab=vss}
C {lab_pin.sym} 480 1120 2 0 {name=l93 sig_type=std_logic lab=vss}
T {reset is static, minimum size} 400 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1120 0 0 {name=MRSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 1150 680 1170 {lab=rst}
C {lab_pin.sym} 680 1170 3 0 {name=l94 sig_type=std_logic lab=rst}
N 640 1120 620 1120 {lab=rst_n}
C {lab_pin.sym} 620 1120 0 0 {name=l95 sig_type=std_logic lab=rst_n}
N 680 1090 680 1070 {lab=vddd}
C {lab_pin.sym} 680 1070 1 0 {name=l96 sig_type=std_logic lab=vddd}
N 680 1120 700 1120 {lab=vddd}
C {lab_pin.sym} 700 1120 2 0 {name=l97 sig_type=std_logic lab=vddd}
T {2x the n} 620 1190 0 0 0.2 0.2 {}
C {counter_retime.sym} 880 1120 0 0 {name=xr1}
N 800 1080.0 780 1080.0 {lab=fref}
C {lab_pin.sym} 780 1080.0 0 0 {name=l98 sig_type=std_logic lab=fref}
N 800 1100.0 780 1100.0 {lab=frefb}
C {lab_pin.sym} 780 1100.0 0 0 {name=l99 sig_type=std_logic lab=frefb}
N 800 1120.0 780 1120.0 {lab=ckn}
C {lab_pin.sym} 780 1120.0 0 0 {name=l100 sig_type=std_logic lab=ckn}
N 800 1140.0 780 1140.0 {lab=rst}
C {lab_pin.sym} 780 1140.0 0 0 {name=l101 sig_type=std_logic lab=rst}
N 800 1160.0 780 1160.0 {lab=rst_n}
C {lab_pin.sym} 780 1160.0 0 0 {name=l102 sig_type=std_logic lab=rst_n}
N 960 1080.0 980 1080.0 {lab=r1}
C {lab_pin.sym} 980 1080.0 2 0 {name=l103 sig_type=std_logic lab=r1}
N 960 1100.0 980 1100.0 {lab=r1b}
C {lab_pin.sym} 980 1100.0 2 0 {name=l104 sig_type=std_logic lab=r1b}
N 960 1120.0 980 1120.0 {lab=vddd}
C {lab_pin.sym} 980 1120.0 2 0 {name=l105 sig_type=std_logic lab=vddd}
N 960 1140.0 980 1140.0 {lab=vss}
C {lab_pin.sym} 980 1140.0 2 0 {name=l106 sig_type=std_logic lab=vss}
T {first retime flop} 820 1210.0 0 0 0.2 0.2 {}
C {counter_retime.sym} 1100 1120 0 0 {name=xr2}
N 1020 1080.0 1000 1080.0 {lab=r1}
C {lab_pin.sym} 1000 1080.0 0 0 {name=l107 sig_type=std_logic lab=r1}
N 1020 1100.0 1000 1100.0 {lab=r1b}
C {lab_pin.sym} 1000 1100.0 0 0 {name=l108 sig_type=std_logic lab=r1b}
N 1020 1120.0 1000 1120.0 {lab=ckn}
C {lab_pin.sym} 1000 1120.0 0 0 {name=l109 sig_type=std_logic lab=ckn}
N 1020 1140.0 1000 1140.0 {lab=rst}
C {lab_pin.sym} 1000 1140.0 0 0 {name=l110 sig_type=std_logic lab=rst}
N 1020 1160.0 1000 1160.0 {lab=rst_n}
C {lab_pin.sym} 1000 1160.0 0 0 {name=l111 sig_type=std_logic lab=rst_n}
N 1180 1080.0 1200 1080.0 {lab=r2}
C {lab_pin.sym} 1200 1080.0 2 0 {name=l112 sig_type=std_logic lab=r2}
N 1180 1100.0 1200 1100.0 {lab=r2b}
C {lab_pin.sym} 1200 1100.0 2 0 {name=l113 sig_type=std_logic lab=r2b}
N 1180 1120.0 1200 1120.0 {lab=vddd}
C {lab_pin.sym} 1200 1120.0 2 0 {name=l114 sig_type=std_logic lab=vddd}
N 1180 1140.0 1200 1140.0 {lab=vss}
C {lab_pin.sym} 1200 1140.0 2 0 {name=l115 sig_type=std_logic lab=vss}
T {second retime flop} 1040 1210.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MK1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1290 20 1270 {lab=ckrb}
C {lab_pin.sym} 20 1270 1 0 {name=l116 sig_type=std_logic lab=ckrb}
N -20 1320 -40 1320 {lab=r2}
C {lab_pin.sym} -40 1320 0 0 {name=l117 sig_type=std_logic lab=r2}
N 20 1350 20 1370 {lab=vss}
C {lab_pin.sym} 20 1370 3 0 {name=l118 sig_type=std_logic lab=vss}
N 20 1320 40 1320 {lab=vss}
C {lab_pin.sym} 40 1320 2 0 {name=l119 sig_type=std_logic lab=vss}
T {buffer from the dynamic q node} -40 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1320 0 0 {name=MK1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 1350 240 1370 {lab=ckrb}
C {lab_pin.sym} 240 1370 3 0 {name=l120 sig_type=std_logic lab=ckrb}
N 200 1320 180 1320 {lab=r2}
C {lab_pin.sym} 180 1320 0 0 {name=l121 sig_type=std_logic lab=r2}
N 240 1290 240 1270 {lab=vddd}
C {lab_pin.sym} 240 1270 1 0 {name=l122 sig_type=std_logic lab=vddd}
N 240 1320 260 1320 {lab=vddd}
C {lab_pin.sym} 260 1320 2 0 {name=l123 sig_type=std_logic lab=vddd}
T {2x the n} 180 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1320 0 0 {name=MK2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 1290 460 1270 {lab=ckr}
C {lab_pin.sym} 460 1270 1 0 {name=l124 sig_type=std_logic lab=ckr}
N 420 1320 400 1320 {lab=ckrb}
C {lab_pin.sym} 400 1320 0 0 {name=l125 sig_type=std_logic lab=ckrb}
N 460 1350 460 1370 {lab=vss}
C {lab_pin.sym} 460 1370 3 0 {name=l126 sig_type=std_logic lab=vss}
N 460 1320 480 1320 {lab=vss}
C {lab_pin.sym} 480 1320 2 0 {name=l127 sig_type=std_logic lab=vss}
T {drives six flop clocks and the ckr port} 400 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1320 0 0 {name=MK2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 1350 680 1370 {lab=ckr}
C {lab_pin.sym} 680 1370 3 0 {name=l128 sig_type=std_logic lab=ckr}
N 640 1320 620 1320 {lab=ckrb}
C {lab_pin.sym} 620 1320 0 0 {name=l129 sig_type=std_logic lab=ckrb}
N 680 1290 680 1270 {lab=vddd}
C {lab_pin.sym} 680 1270 1 0 {name=l130 sig_type=std_logic lab=vddd}
N 680 1320 700 1320 {lab=vddd}
C {lab_pin.sym} 700 1320 2 0 {name=l131 sig_type=std_logic lab=vddd}
T {2x the n} 620 1390 0 0 0.2 0.2 {}
C {counter_tspc.sym} 0 1600 0 0 {name=xs[5:0]}
N -80 1580.0 -100 1580.0 {lab=q[5:0]}
C {lab_pin.sym} -100 1580.0 0 0 {name=l132 sig_type=std_logic lab=q[5:0]}
N -80 1600.0 -100 1600.0 {lab=ckr}
C {lab_pin.sym} -100 1600.0 0 0 {name=l133 sig_type=std_logic lab=ckr}
N 80 1580.0 100 1580.0 {lab=sx[5:0]}
C {lab_pin.sym} 100 1580.0 2 0 {name=l134 sig_type=std_logic lab=sx[5:0]}
N 80 1600.0 100 1600.0 {lab=vddd}
C {lab_pin.sym} 100 1600.0 2 0 {name=l135 sig_type=std_logic lab=vddd}
N 80 1620.0 100 1620.0 {lab=vss}
C {lab_pin.sym} 100 1620.0 2 0 {name=l136 sig_type=std_logic lab=vss}
T {sample register on ckr} -60 1670.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1600 0 0 {name=MSN[5:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 1570 240 1550 {lab=count[5:0]}
C {lab_pin.sym} 240 1550 1 0 {name=l137 sig_type=std_logic lab=count[5:0]}
N 200 1600 180 1600 {lab=sx[5:0]}
C {lab_pin.sym} 180 1600 0 0 {name=l138 sig_type=std_logic lab=sx[5:0]}
N 240 1630 240 1650 {lab=vss}
C {lab_pin.sym} 240 1650 3 0 {name=l139 sig_type=std_logic lab=vss}
N 240 1600 260 1600 {lab=vss}
C {lab_pin.sym} 260 1600 2 0 {name=l140 sig_type=std_logic lab=vss}
T {output inverter, gate loads only} 180 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1600 0 0 {name=MSP[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 1630 460 1650 {lab=count[5:0]}
C {lab_pin.sym} 460 1650 3 0 {name=l141 sig_type=std_logic lab=count[5:0]}
N 420 1600 400 1600 {lab=sx[5:0]}
C {lab_pin.sym} 400 1600 0 0 {name=l142 sig_type=std_logic lab=sx[5:0]}
N 460 1570 460 1550 {lab=vddd}
C {lab_pin.sym} 460 1550 1 0 {name=l143 sig_type=std_logic lab=vddd}
N 460 1600 480 1600 {lab=vddd}
C {lab_pin.sym} 480 1600 2 0 {name=l144 sig_type=std_logic lab=vddd}
T {2x the n} 400 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1880 0 0 {name=C_ckr model=cparasitic C=3f spiceprefix=X}
N 0 1850 0 1830 {lab=ckr}
C {lab_pin.sym} 0 1830 1 0 {name=l145 sig_type=std_logic lab=ckr}
N 0 1910 0 1930 {lab=vss}
C {lab_pin.sym} 0 1930 3 0 {name=l146 sig_type=std_logic lab=vss}
T {clock wire along six flops, 20 um} -40 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 1880 0 0 {name=C_q[5:0] model=cparasitic C=1f spiceprefix=X}
N 220 1850 220 1830 {lab=q[5:0]}
C {lab_pin.sym} 220 1830 1 0 {name=l147 sig_type=std_logic lab=q[5:0]}
N 220 1910 220 1930 {lab=vss}
C {lab_pin.sym} 220 1930 3 0 {name=l148 sig_type=std_logic lab=vss}
T {count bit wire to gates and sample flop, 6 um} 180 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 1880 0 0 {name=C_r1 model=cparasitic C=0.5f spiceprefix=X}
N 440 1850 440 1830 {lab=r1}
C {lab_pin.sym} 440 1830 1 0 {name=l149 sig_type=std_logic lab=r1}
N 440 1910 440 1930 {lab=vss}
C {lab_pin.sym} 440 1930 3 0 {name=l150 sig_type=std_logic lab=vss}
T {wire between retime flops} 400 1950 0 0 0.2 0.2 {}
