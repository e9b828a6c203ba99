v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Counter} -200 -400 0 0 0.5 0.5 {}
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
T {Ripple count of the rising clk_dco edges. The sampler in each bit follows the count for one DCO period and holds it as ckr rises, half a period after the last count edge.} -200 -360 0 0 0.25 0.25 {}
T {Clock} -200 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MCKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 50 20 30 {lab=ckn}
C {lab_pin.sym} 20 30 1 0 {name=l1 sig_type=std_logic lab=ckn}
N -20 80 -40 80 {lab=clk_dco}
C {lab_pin.sym} -40 80 0 0 {name=l2 sig_type=std_logic lab=clk_dco}
N 20 110 20 130 {lab=vss}
C {lab_pin.sym} 20 130 3 0 {name=l3 sig_type=std_logic lab=vss}
N 20 80 40 80 {lab=vss}
C {lab_pin.sym} 40 80 2 0 {name=l4 sig_type=std_logic lab=vss}
T {small first inverter keeps the load on taps[0] low} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 80 0 0 {name=MCKP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 50 240 30 {lab=vddd}
C {lab_pin.sym} 240 30 1 0 {name=l5 sig_type=std_logic lab=vddd}
N 200 80 180 80 {lab=clk_dco}
C {lab_pin.sym} 180 80 0 0 {name=l6 sig_type=std_logic lab=clk_dco}
N 240 110 240 130 {lab=ckn}
C {lab_pin.sym} 240 130 3 0 {name=l7 sig_type=std_logic lab=ckn}
N 240 80 260 80 {lab=vddd}
C {lab_pin.sym} 260 80 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {2x the n} 180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 80 0 0 {name=C_ckn model=cparasitic C=2f spiceprefix=X}
N 440 50 440 30 {lab=ckn}
C {lab_pin.sym} 440 30 1 0 {name=l9 sig_type=std_logic lab=ckn}
N 440 110 440 130 {lab=vss}
C {lab_pin.sym} 440 130 3 0 {name=l10 sig_type=std_logic lab=vss}
T {wire to bit 0 and both retime flops, 12 um} 400 150 0 0 0.2 0.2 {}
T {Ripple count} -200 440 0 0 0.25 0.25 {}
T {Falling-edge bits clock the next bit with b and rising-edge bits with x, so each bit adds one stacked stage to the carry.} -200 480 0 0 0.25 0.25 {}
C {counter_bitn.sym} 0 610 0 0 {name=xq0}
N -80 570.0 -100 570.0 {lab=ckn}
C {lab_pin.sym} -100 570.0 0 0 {name=l11 sig_type=std_logic lab=ckn}
N -80 590.0 -100 590.0 {lab=w}
C {lab_pin.sym} -100 590.0 0 0 {name=l12 sig_type=std_logic lab=w}
N -80 610.0 -100 610.0 {lab=wb}
C {lab_pin.sym} -100 610.0 0 0 {name=l13 sig_type=std_logic lab=wb}
N 80 570.0 100 570.0 {lab=x0}
C {lab_pin.sym} 100 570.0 2 0 {name=l14 sig_type=std_logic lab=x0}
N 80 590.0 100 590.0 {lab=b0}
C {lab_pin.sym} 100 590.0 2 0 {name=l15 sig_type=std_logic lab=b0}
N 80 610.0 100 610.0 {lab=count[0]}
C {lab_pin.sym} 100 610.0 2 0 {name=l16 sig_type=std_logic lab=count[0]}
N 80 630.0 100 630.0 {lab=vddd}
C {lab_pin.sym} 100 630.0 2 0 {name=l17 sig_type=std_logic lab=vddd}
N 80 650.0 100 650.0 {lab=vss}
C {lab_pin.sym} 100 650.0 2 0 {name=l18 sig_type=std_logic lab=vss}
T {bit 0, rising clk_dco edge} -60 710.0 0 0 0.2 0.2 {}
C {counter_bitp.sym} 220 600 0 0 {name=xq1}
N 140 570.0 120 570.0 {lab=b0}
C {lab_pin.sym} 120 570.0 0 0 {name=l19 sig_type=std_logic lab=b0}
N 140 590.0 120 590.0 {lab=w}
C {lab_pin.sym} 120 590.0 0 0 {name=l20 sig_type=std_logic lab=w}
N 140 610.0 120 610.0 {lab=wb}
C {lab_pin.sym} 120 610.0 0 0 {name=l21 sig_type=std_logic lab=wb}
N 300 570.0 320 570.0 {lab=x1}
C {lab_pin.sym} 320 570.0 2 0 {name=l22 sig_type=std_logic lab=x1}
N 300 590.0 320 590.0 {lab=count[1]}
C {lab_pin.sym} 320 590.0 2 0 {name=l23 sig_type=std_logic lab=count[1]}
N 300 610.0 320 610.0 {lab=vddd}
C {lab_pin.sym} 320 610.0 2 0 {name=l24 sig_type=std_logic lab=vddd}
N 300 630.0 320 630.0 {lab=vss}
C {lab_pin.sym} 320 630.0 2 0 {name=l25 sig_type=std_logic lab=vss}
T {bit 1} 160 690.0 0 0 0.2 0.2 {}
C {counter_bitn.sym} 440 610 0 0 {name=xq2}
N 360 570.0 340 570.0 {lab=x1}
C {lab_pin.sym} 340 570.0 0 0 {name=l26 sig_type=std_logic lab=x1}
N 360 590.0 340 590.0 {lab=w}
C {lab_pin.sym} 340 590.0 0 0 {name=l27 sig_type=std_logic lab=w}
N 360 610.0 340 610.0 {lab=wb}
C {lab_pin.sym} 340 610.0 0 0 {name=l28 sig_type=std_logic lab=wb}
N 520 570.0 540 570.0 {lab=x2}
C {lab_pin.sym} 540 570.0 2 0 {name=l29 sig_type=std_logic lab=x2}
N 520 590.0 540 590.0 {lab=b2}
C {lab_pin.sym} 540 590.0 2 0 {name=l30 sig_type=std_logic lab=b2}
N 520 610.0 540 610.0 {lab=count[2]}
C {lab_pin.sym} 540 610.0 2 0 {name=l31 sig_type=std_logic lab=count[2]}
N 520 630.0 540 630.0 {lab=vddd}
C {lab_pin.sym} 540 630.0 2 0 {name=l32 sig_type=std_logic lab=vddd}
N 520 650.0 540 650.0 {lab=vss}
C {lab_pin.sym} 540 650.0 2 0 {name=l33 sig_type=std_logic lab=vss}
T {bit 2} 380 710.0 0 0 0.2 0.2 {}
C {counter_bitp.sym} 660 600 0 0 {name=xq3}
N 580 570.0 560 570.0 {lab=b2}
C {lab_pin.sym} 560 570.0 0 0 {name=l34 sig_type=std_logic lab=b2}
N 580 590.0 560 590.0 {lab=w}
C {lab_pin.sym} 560 590.0 0 0 {name=l35 sig_type=std_logic lab=w}
N 580 610.0 560 610.0 {lab=wb}
C {lab_pin.sym} 560 610.0 0 0 {name=l36 sig_type=std_logic lab=wb}
N 740 570.0 760 570.0 {lab=x3}
C {lab_pin.sym} 760 570.0 2 0 {name=l37 sig_type=std_logic lab=x3}
N 740 590.0 760 590.0 {lab=count[3]}
C {lab_pin.sym} 760 590.0 2 0 {name=l38 sig_type=std_logic lab=count[3]}
N 740 610.0 760 610.0 {lab=vddd}
C {lab_pin.sym} 760 610.0 2 0 {name=l39 sig_type=std_logic lab=vddd}
N 740 630.0 760 630.0 {lab=vss}
C {lab_pin.sym} 760 630.0 2 0 {name=l40 sig_type=std_logic lab=vss}
T {bit 3} 600 690.0 0 0 0.2 0.2 {}
C {counter_bitn.sym} 880 610 0 0 {name=xq4}
N 800 570.0 780 570.0 {lab=x3}
C {lab_pin.sym} 780 570.0 0 0 {name=l41 sig_type=std_logic lab=x3}
N 800 590.0 780 590.0 {lab=w}
C {lab_pin.sym} 780 590.0 0 0 {name=l42 sig_type=std_logic lab=w}
N 800 610.0 780 610.0 {lab=wb}
C {lab_pin.sym} 780 610.0 0 0 {name=l43 sig_type=std_logic lab=wb}
N 960 570.0 980 570.0 {lab=x4}
C {lab_pin.sym} 980 570.0 2 0 {name=l44 sig_type=std_logic lab=x4}
N 960 590.0 980 590.0 {lab=b4}
C {lab_pin.sym} 980 590.0 2 0 {name=l45 sig_type=std_logic lab=b4}
N 960 610.0 980 610.0 {lab=count[4]}
C {lab_pin.sym} 980 610.0 2 0 {name=l46 sig_type=std_logic lab=count[4]}
N 960 630.0 980 630.0 {lab=vddd}
C {lab_pin.sym} 980 630.0 2 0 {name=l47 sig_type=std_logic lab=vddd}
N 960 650.0 980 650.0 {lab=vss}
C {lab_pin.sym} 980 650.0 2 0 {name=l48 sig_type=std_logic lab=vss}
T {bit 4} 820 710.0 0 0 0.2 0.2 {}
C {counter_bitp.sym} 1100 600 0 0 {name=xq5}
N 1020 570.0 1000 570.0 {lab=b4}
C {lab_pin.sym} 1000 570.0 0 0 {name=l49 sig_type=std_logic lab=b4}
N 1020 590.0 1000 590.0 {lab=w}
C {lab_pin.sym} 1000 590.0 0 0 {name=l50 sig_type=std_logic lab=w}
N 1020 610.0 1000 610.0 {lab=wb}
C {lab_pin.sym} 1000 610.0 0 0 {name=l51 sig_type=std_logic lab=wb}
N 1180 570.0 1200 570.0 {lab=x5}
C {lab_pin.sym} 1200 570.0 2 0 {name=l52 sig_type=std_logic lab=x5}
N 1180 590.0 1200 590.0 {lab=count[5]}
C {lab_pin.sym} 1200 590.0 2 0 {name=l53 sig_type=std_logic lab=count[5]}
N 1180 610.0 1200 610.0 {lab=vddd}
C {lab_pin.sym} 1200 610.0 2 0 {name=l54 sig_type=std_logic lab=vddd}
N 1180 630.0 1200 630.0 {lab=vss}
C {lab_pin.sym} 1200 630.0 2 0 {name=l55 sig_type=std_logic lab=vss}
T {bit 5} 1040 690.0 0 0 0.2 0.2 {}
T {Retime} -200 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1030 0 0 {name=MFBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1000 20 980 {lab=frefb}
C {lab_pin.sym} 20 980 1 0 {name=l56 sig_type=std_logic lab=frefb}
N -20 1030 -40 1030 {lab=fref}
C {lab_pin.sym} -40 1030 0 0 {name=l57 sig_type=std_logic lab=fref}
N 20 1060 20 1080 {lab=vss}
C {lab_pin.sym} 20 1080 3 0 {name=l58 sig_type=std_logic lab=vss}
N 20 1030 40 1030 {lab=vss}
C {lab_pin.sym} 40 1030 2 0 {name=l59 sig_type=std_logic lab=vss}
T {local complement for the differential input} -40 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1030 0 0 {name=MFBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 1000 240 980 {lab=vddd}
C {lab_pin.sym} 240 980 1 0 {name=l60 sig_type=std_logic lab=vddd}
N 200 1030 180 1030 {lab=fref}
C {lab_pin.sym} 180 1030 0 0 {name=l61 sig_type=std_logic lab=fref}
N 240 1060 240 1080 {lab=frefb}
C {lab_pin.sym} 240 1080 3 0 {name=l62 sig_type=std_logic lab=frefb}
N 240 1030 260 1030 {lab=vddd}
C {lab_pin.sym} 260 1030 2 0 {name=l63 sig_type=std_logic lab=vddd}
T {2x the n} 180 1100 0 0 0.2 0.2 {}
C {counter_retime.sym} 440 1040 0 0 {name=xr1}
N 360 1010.0 340 1010.0 {lab=fref}
C {lab_pin.sym} 340 1010.0 0 0 {name=l64 sig_type=std_logic lab=fref}
N 360 1030.0 340 1030.0 {lab=frefb}
C {lab_pin.sym} 340 1030.0 0 0 {name=l65 sig_type=std_logic lab=frefb}
N 360 1050.0 340 1050.0 {lab=ckn}
C {lab_pin.sym} 340 1050.0 0 0 {name=l66 sig_type=std_logic lab=ckn}
N 360 1070.0 340 1070.0 {lab=rst_n}
C {lab_pin.sym} 340 1070.0 0 0 {name=l67 sig_type=std_logic lab=rst_n}
N 520 1010.0 540 1010.0 {lab=r1}
C {lab_pin.sym} 540 1010.0 2 0 {name=l68 sig_type=std_logic lab=r1}
N 520 1030.0 540 1030.0 {lab=r1b}
C {lab_pin.sym} 540 1030.0 2 0 {name=l69 sig_type=std_logic lab=r1b}
N 520 1050.0 540 1050.0 {lab=vddd}
C {lab_pin.sym} 540 1050.0 2 0 {name=l70 sig_type=std_logic lab=vddd}
N 520 1070.0 540 1070.0 {lab=vss}
C {lab_pin.sym} 540 1070.0 2 0 {name=l71 sig_type=std_logic lab=vss}
T {first retime flop, regenerative} 380 1130.0 0 0 0.2 0.2 {}
C {counter_tspc.sym} 660 1030 0 0 {name=xr2}
N 580 1010.0 560 1010.0 {lab=r1}
C {lab_pin.sym} 560 1010.0 0 0 {name=l72 sig_type=std_logic lab=r1}
N 580 1030.0 560 1030.0 {lab=ckn}
C {lab_pin.sym} 560 1030.0 0 0 {name=l73 sig_type=std_logic lab=ckn}
N 740 1010.0 760 1010.0 {lab=r2b}
C {lab_pin.sym} 760 1010.0 2 0 {name=l74 sig_type=std_logic lab=r2b}
N 740 1030.0 760 1030.0 {lab=vddd}
C {lab_pin.sym} 760 1030.0 2 0 {name=l75 sig_type=std_logic lab=vddd}
N 740 1050.0 760 1050.0 {lab=vss}
C {lab_pin.sym} 760 1050.0 2 0 {name=l76 sig_type=std_logic lab=vss}
T {second retime flop, r2b = not r1} 600 1110.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1030 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 1000 900 980 {lab=vddd}
C {lab_pin.sym} 900 980 1 0 {name=l77 sig_type=std_logic lab=vddd}
N 860 1030 840 1030 {lab=rst_n}
C {lab_pin.sym} 840 1030 0 0 {name=l78 sig_type=std_logic lab=rst_n}
N 900 1060 900 1080 {lab=r2b}
C {lab_pin.sym} 900 1080 3 0 {name=l79 sig_type=std_logic lab=r2b}
N 900 1030 920 1030 {lab=vddd}
C {lab_pin.sym} 920 1030 2 0 {name=l80 sig_type=std_logic lab=vddd}
T {asynchronous clear of the second flop} 840 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1030 0 0 {name=C_r1 model=cparasitic C=0.5f spiceprefix=X}
N 1100 1000 1100 980 {lab=r1}
C {lab_pin.sym} 1100 980 1 0 {name=l81 sig_type=std_logic lab=r1}
N 1100 1060 1100 1080 {lab=vss}
C {lab_pin.sym} 1100 1080 3 0 {name=l82 sig_type=std_logic lab=vss}
T {wire, 3 um} 1060 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1310 0 0 {name=MD1N l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1280 20 1260 {lab=d1}
C {lab_pin.sym} 20 1260 1 0 {name=l83 sig_type=std_logic lab=d1}
N -20 1310 -40 1310 {lab=r2b}
C {lab_pin.sym} -40 1310 0 0 {name=l84 sig_type=std_logic lab=r2b}
N 20 1340 20 1360 {lab=vss}
C {lab_pin.sym} 20 1360 3 0 {name=l85 sig_type=std_logic lab=vss}
N 20 1310 40 1310 {lab=vss}
C {lab_pin.sym} 40 1310 2 0 {name=l86 sig_type=std_logic lab=vss}
T {close delay} -40 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1310 0 0 {name=MD1P l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 1280 240 1260 {lab=vddd}
C {lab_pin.sym} 240 1260 1 0 {name=l87 sig_type=std_logic lab=vddd}
N 200 1310 180 1310 {lab=r2b}
C {lab_pin.sym} 180 1310 0 0 {name=l88 sig_type=std_logic lab=r2b}
N 240 1340 240 1360 {lab=d1}
C {lab_pin.sym} 240 1360 3 0 {name=l89 sig_type=std_logic lab=d1}
N 240 1310 260 1310 {lab=vddd}
C {lab_pin.sym} 260 1310 2 0 {name=l90 sig_type=std_logic lab=vddd}
T {close delay} 180 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1310 0 0 {name=MD2N l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 1280 460 1260 {lab=d2}
C {lab_pin.sym} 460 1260 1 0 {name=l91 sig_type=std_logic lab=d2}
N 420 1310 400 1310 {lab=d1}
C {lab_pin.sym} 400 1310 0 0 {name=l92 sig_type=std_logic lab=d1}
N 460 1340 460 1360 {lab=vss}
C {lab_pin.sym} 460 1360 3 0 {name=l93 sig_type=std_logic lab=vss}
N 460 1310 480 1310 {lab=vss}
C {lab_pin.sym} 480 1310 2 0 {name=l94 sig_type=std_logic lab=vss}
T {close delay} 400 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1310 0 0 {name=MD2P l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 1280 680 1260 {lab=vddd}
C {lab_pin.sym} 680 1260 1 0 {name=l95 sig_type=std_logic lab=vddd}
N 640 1310 620 1310 {lab=d1}
C {lab_pin.sym} 620 1310 0 0 {name=l96 sig_type=std_logic lab=d1}
N 680 1340 680 1360 {lab=d2}
C {lab_pin.sym} 680 1360 3 0 {name=l97 sig_type=std_logic lab=d2}
N 680 1310 700 1310 {lab=vddd}
C {lab_pin.sym} 700 1310 2 0 {name=l98 sig_type=std_logic lab=vddd}
T {close delay} 620 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1310 0 0 {name=MKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 1280 900 1260 {lab=ckr}
C {lab_pin.sym} 900 1260 1 0 {name=l99 sig_type=std_logic lab=ckr}
N 860 1310 840 1310 {lab=d2}
C {lab_pin.sym} 840 1310 0 0 {name=l100 sig_type=std_logic lab=d2}
N 900 1340 900 1360 {lab=vss}
C {lab_pin.sym} 900 1360 3 0 {name=l101 sig_type=std_logic lab=vss}
N 900 1310 920 1310 {lab=vss}
C {lab_pin.sym} 920 1310 2 0 {name=l102 sig_type=std_logic lab=vss}
T {drives the ckr wire} 840 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1310 0 0 {name=MKP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 1280 1120 1260 {lab=vddd}
C {lab_pin.sym} 1120 1260 1 0 {name=l103 sig_type=std_logic lab=vddd}
N 1080 1310 1060 1310 {lab=d2}
C {lab_pin.sym} 1060 1310 0 0 {name=l104 sig_type=std_logic lab=d2}
N 1120 1340 1120 1360 {lab=ckr}
C {lab_pin.sym} 1120 1360 3 0 {name=l105 sig_type=std_logic lab=ckr}
N 1120 1310 1140 1310 {lab=vddd}
C {lab_pin.sym} 1140 1310 2 0 {name=l106 sig_type=std_logic lab=vddd}
T {weak rise, part of the close delay} 1060 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1590 0 0 {name=C_ckr model=cparasitic C=3f spiceprefix=X}
N 0 1560 0 1540 {lab=ckr}
C {lab_pin.sym} 0 1540 1 0 {name=l107 sig_type=std_logic lab=ckr}
N 0 1620 0 1640 {lab=vss}
C {lab_pin.sym} 0 1640 3 0 {name=l108 sig_type=std_logic lab=vss}
T {ckr wire, 20 um} -40 1660 0 0 0.2 0.2 {}
T {Sample window} -200 1950 0 0 0.25 0.25 {}
T {w is high from r1 to ckr. The close trails the falling clk_dco edge through three inverters, so it comes after the slowest ripple and before the next bit 0 change: at ss, 1.14 V, -40 C and 819 MHz (counter alone, driven by kit inverters) the sample nodes settle 1.15 ns after the rising edge, the window closes at 1.21 to 1.31 ns and bit 0 next changes at 1.47 ns.} -200 1990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MWAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 2070 20 2050 {lab=vddd}
C {lab_pin.sym} 20 2050 1 0 {name=l109 sig_type=std_logic lab=vddd}
N -20 2100 -40 2100 {lab=r1b}
C {lab_pin.sym} -40 2100 0 0 {name=l110 sig_type=std_logic lab=r1b}
N 20 2130 20 2150 {lab=wx}
C {lab_pin.sym} 20 2150 3 0 {name=l111 sig_type=std_logic lab=wx}
N 20 2100 40 2100 {lab=vddd}
C {lab_pin.sym} 40 2100 2 0 {name=l112 sig_type=std_logic lab=vddd}
T {window nor, series p} -40 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2100 0 0 {name=MWBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 2070 240 2050 {lab=wx}
C {lab_pin.sym} 240 2050 1 0 {name=l113 sig_type=std_logic lab=wx}
N 200 2100 180 2100 {lab=ckr}
C {lab_pin.sym} 180 2100 0 0 {name=l114 sig_type=std_logic lab=ckr}
N 240 2130 240 2150 {lab=w}
C {lab_pin.sym} 240 2150 3 0 {name=l115 sig_type=std_logic lab=w}
N 240 2100 260 2100 {lab=vddd}
C {lab_pin.sym} 260 2100 2 0 {name=l116 sig_type=std_logic lab=vddd}
T {window nor, series p} 180 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2100 0 0 {name=MWAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 2070 460 2050 {lab=w}
C {lab_pin.sym} 460 2050 1 0 {name=l117 sig_type=std_logic lab=w}
N 420 2100 400 2100 {lab=r1b}
C {lab_pin.sym} 400 2100 0 0 {name=l118 sig_type=std_logic lab=r1b}
N 460 2130 460 2150 {lab=vss}
C {lab_pin.sym} 460 2150 3 0 {name=l119 sig_type=std_logic lab=vss}
N 460 2100 480 2100 {lab=vss}
C {lab_pin.sym} 480 2100 2 0 {name=l120 sig_type=std_logic lab=vss}
T {window nor} 400 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2100 0 0 {name=MWBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 2070 680 2050 {lab=w}
C {lab_pin.sym} 680 2050 1 0 {name=l121 sig_type=std_logic lab=w}
N 640 2100 620 2100 {lab=ckr}
C {lab_pin.sym} 620 2100 0 0 {name=l122 sig_type=std_logic lab=ckr}
N 680 2130 680 2150 {lab=vss}
C {lab_pin.sym} 680 2150 3 0 {name=l123 sig_type=std_logic lab=vss}
N 680 2100 700 2100 {lab=vss}
C {lab_pin.sym} 700 2100 2 0 {name=l124 sig_type=std_logic lab=vss}
T {window nor, closes the window} 620 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2100 0 0 {name=MWN l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 2070 900 2050 {lab=wb}
C {lab_pin.sym} 900 2050 1 0 {name=l125 sig_type=std_logic lab=wb}
N 860 2100 840 2100 {lab=w}
C {lab_pin.sym} 840 2100 0 0 {name=l126 sig_type=std_logic lab=w}
N 900 2130 900 2150 {lab=vss}
C {lab_pin.sym} 900 2150 3 0 {name=l127 sig_type=std_logic lab=vss}
N 900 2100 920 2100 {lab=vss}
C {lab_pin.sym} 920 2100 2 0 {name=l128 sig_type=std_logic lab=vss}
T {drives six sampler gates} 840 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2100 0 0 {name=MWP l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 2070 1120 2050 {lab=vddd}
C {lab_pin.sym} 1120 2050 1 0 {name=l129 sig_type=std_logic lab=vddd}
N 1080 2100 1060 2100 {lab=w}
C {lab_pin.sym} 1060 2100 0 0 {name=l130 sig_type=std_logic lab=w}
N 1120 2130 1120 2150 {lab=wb}
C {lab_pin.sym} 1120 2150 3 0 {name=l131 sig_type=std_logic lab=wb}
N 1120 2100 1140 2100 {lab=vddd}
C {lab_pin.sym} 1140 2100 2 0 {name=l132 sig_type=std_logic lab=vddd}
T {2x the n} 1060 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2380 0 0 {name=C_w model=cparasitic C=3f spiceprefix=X}
N 0 2350 0 2330 {lab=w}
C {lab_pin.sym} 0 2330 1 0 {name=l133 sig_type=std_logic lab=w}
N 0 2410 0 2430 {lab=vss}
C {lab_pin.sym} 0 2430 3 0 {name=l134 sig_type=std_logic lab=vss}
T {wire along six bits, 20 um} -40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 2380 0 0 {name=C_wb model=cparasitic C=3f spiceprefix=X}
N 220 2350 220 2330 {lab=wb}
C {lab_pin.sym} 220 2330 1 0 {name=l135 sig_type=std_logic lab=wb}
N 220 2410 220 2430 {lab=vss}
C {lab_pin.sym} 220 2430 3 0 {name=l136 sig_type=std_logic lab=vss}
T {wire along six bits, 20 um} 180 2450 0 0 0.2 0.2 {}
