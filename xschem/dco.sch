v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Four pseudo-differential cells on one starved tail, acquisition and tracking banks, precharge buffer} -800 -700 0 0 0.35 0.35 {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=acq_seg[6]}
C {ipin.sym} -800 40 0 0 {name=p2 lab=acq_seg[5]}
C {ipin.sym} -800 80 0 0 {name=p3 lab=acq_seg[4]}
C {ipin.sym} -800 120 0 0 {name=p4 lab=acq_seg[3]}
C {ipin.sym} -800 160 0 0 {name=p5 lab=acq_seg[2]}
C {ipin.sym} -800 200 0 0 {name=p6 lab=acq_seg[1]}
C {ipin.sym} -800 240 0 0 {name=p7 lab=acq_seg[0]}
C {ipin.sym} -800 280 0 0 {name=p8 lab=acq_bin[2]}
C {ipin.sym} -800 320 0 0 {name=p9 lab=acq_bin[1]}
C {ipin.sym} -800 360 0 0 {name=p10 lab=acq_bin[0]}
C {ipin.sym} -800 400 0 0 {name=p11 lab=trk_seg[6]}
C {ipin.sym} -800 440 0 0 {name=p12 lab=trk_seg[5]}
C {ipin.sym} -800 480 0 0 {name=p13 lab=trk_seg[4]}
C {ipin.sym} -800 520 0 0 {name=p14 lab=trk_seg[3]}
C {ipin.sym} -800 560 0 0 {name=p15 lab=trk_seg[2]}
C {ipin.sym} -800 600 0 0 {name=p16 lab=trk_seg[1]}
C {ipin.sym} -800 640 0 0 {name=p17 lab=trk_seg[0]}
C {ipin.sym} -800 680 0 0 {name=p18 lab=trk_bin[4]}
C {ipin.sym} -800 720 0 0 {name=p19 lab=trk_bin[3]}
C {ipin.sym} -800 760 0 0 {name=p20 lab=trk_bin[2]}
C {ipin.sym} -800 800 0 0 {name=p21 lab=trk_bin[1]}
C {ipin.sym} -800 840 0 0 {name=p22 lab=trk_bin[0]}
C {ipin.sym} -800 880 0 0 {name=p23 lab=vbias_acq}
C {ipin.sym} -800 920 0 0 {name=p24 lab=vbias_trk}
C {opin.sym} -800 960 0 0 {name=p25 lab=s[0]}
C {opin.sym} -800 1000 0 0 {name=p26 lab=s[1]}
C {opin.sym} -800 1040 0 0 {name=p27 lab=s[2]}
C {opin.sym} -800 1080 0 0 {name=p28 lab=s[3]}
C {opin.sym} -800 1120 0 0 {name=p29 lab=s_b[0]}
C {opin.sym} -800 1160 0 0 {name=p30 lab=s_b[1]}
C {opin.sym} -800 1200 0 0 {name=p31 lab=s_b[2]}
C {opin.sym} -800 1240 0 0 {name=p32 lab=s_b[3]}
C {iopin.sym} -800 1280 0 0 {name=p33 lab=vdda}
C {iopin.sym} -800 1320 0 0 {name=p34 lab=vss}
C {dco_cell.sym} 0 0 0 0 {name=xcell0}
N -80 -30 -100 -30 {lab=s[3]}
C {lab_pin.sym} -100 -30 0 0 {name=l1 lab=s[3]}
N -80 -10 -100 -10 {lab=s_b[3]}
C {lab_pin.sym} -100 -10 0 0 {name=l2 lab=s_b[3]}
N -80 10 -100 10 {lab=tail}
C {lab_pin.sym} -100 10 0 0 {name=l3 lab=tail}
N 80 -30 100 -30 {lab=s[0]}
C {lab_pin.sym} 100 -30 0 1 {name=l4 lab=s[0]}
N 80 -10 100 -10 {lab=s_b[0]}
C {lab_pin.sym} 100 -10 0 1 {name=l5 lab=s_b[0]}
N 80 10 100 10 {lab=vdda}
C {lab_pin.sym} 100 10 0 1 {name=l6 lab=vdda}
N 80 30 100 30 {lab=vss}
C {lab_pin.sym} 100 30 0 1 {name=l7 lab=vss}
T {stage 0 takes the last stage's outputs uncrossed and the other three cross theirs, which closes the ring} 250 -20 0 0 0.25 0.25 {}
C {dco_cell.sym} 600 0 0 0 {name=xcell1}
N 520 -30 500 -30 {lab=s_b[0]}
C {lab_pin.sym} 500 -30 0 0 {name=l8 lab=s_b[0]}
N 520 -10 500 -10 {lab=s[0]}
C {lab_pin.sym} 500 -10 0 0 {name=l9 lab=s[0]}
N 520 10 500 10 {lab=tail}
C {lab_pin.sym} 500 10 0 0 {name=l10 lab=tail}
N 680 -30 700 -30 {lab=s[1]}
C {lab_pin.sym} 700 -30 0 1 {name=l11 lab=s[1]}
N 680 -10 700 -10 {lab=s_b[1]}
C {lab_pin.sym} 700 -10 0 1 {name=l12 lab=s_b[1]}
N 680 10 700 10 {lab=vdda}
C {lab_pin.sym} 700 10 0 1 {name=l13 lab=vdda}
N 680 30 700 30 {lab=vss}
C {lab_pin.sym} 700 30 0 1 {name=l14 lab=vss}
C {dco_cell.sym} 1200 0 0 0 {name=xcell2}
N 1120 -30 1100 -30 {lab=s_b[1]}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=s_b[1]}
N 1120 -10 1100 -10 {lab=s[1]}
C {lab_pin.sym} 1100 -10 0 0 {name=l16 lab=s[1]}
N 1120 10 1100 10 {lab=tail}
C {lab_pin.sym} 1100 10 0 0 {name=l17 lab=tail}
N 1280 -30 1300 -30 {lab=s[2]}
C {lab_pin.sym} 1300 -30 0 1 {name=l18 lab=s[2]}
N 1280 -10 1300 -10 {lab=s_b[2]}
C {lab_pin.sym} 1300 -10 0 1 {name=l19 lab=s_b[2]}
N 1280 10 1300 10 {lab=vdda}
C {lab_pin.sym} 1300 10 0 1 {name=l20 lab=vdda}
N 1280 30 1300 30 {lab=vss}
C {lab_pin.sym} 1300 30 0 1 {name=l21 lab=vss}
C {dco_cell.sym} 1800 0 0 0 {name=xcell3}
N 1720 -30 1700 -30 {lab=s_b[2]}
C {lab_pin.sym} 1700 -30 0 0 {name=l22 lab=s_b[2]}
N 1720 -10 1700 -10 {lab=s[2]}
C {lab_pin.sym} 1700 -10 0 0 {name=l23 lab=s[2]}
N 1720 10 1700 10 {lab=tail}
C {lab_pin.sym} 1700 10 0 0 {name=l24 lab=tail}
N 1880 -30 1900 -30 {lab=s[3]}
C {lab_pin.sym} 1900 -30 0 1 {name=l25 lab=s[3]}
N 1880 -10 1900 -10 {lab=s_b[3]}
C {lab_pin.sym} 1900 -10 0 1 {name=l26 lab=s_b[3]}
N 1880 10 1900 10 {lab=vdda}
C {lab_pin.sym} 1900 10 0 1 {name=l27 lab=vdda}
N 1880 30 1900 30 {lab=vss}
C {lab_pin.sym} 1900 30 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CTAIL
model=cparasitic
C=20f
spiceprefix=X}
N 2600 -30 2620 -30 {lab=tail}
C {lab_pin.sym} 2620 -30 0 1 {name=l29 lab=tail}
N 2600 30 2620 30 {lab=vss}
C {lab_pin.sym} 2620 30 0 1 {name=l30 lab=vss}
T {20 fF estimated wire load of the tail, which runs past every bank} 2750 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MS0
l=3u
w=3u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
N -20 400 -40 400 {lab=vbias_acq}
C {lab_pin.sym} -40 400 0 0 {name=l31 lab=vbias_acq}
N 20 370 40 370 {lab=tail}
C {lab_pin.sym} 40 370 0 1 {name=l32 lab=tail}
N 20 400 40 400 {lab=vss}
C {lab_pin.sym} 40 400 0 1 {name=l33 lab=vss}
N 20 430 40 430 {lab=vss}
C {lab_pin.sym} 40 430 0 1 {name=l34 lab=vss}
T {fixed tail source, 6 acquisition sources: 309 MHz at codes zero at ff, 125 C} 150 380 0 0 0.25 0.25 {}
C {dco_acq_unit.sym} 0 800 0 0 {name=xacq_seg[6:0] m=8}
N -80 780 -100 780 {lab=acq_seg[6:0]}
C {lab_pin.sym} -100 780 0 0 {name=l35 lab=acq_seg[6:0]}
N -80 800 -100 800 {lab=vbias_acq}
C {lab_pin.sym} -100 800 0 0 {name=l36 lab=vbias_acq}
N -80 820 -100 820 {lab=vpre}
C {lab_pin.sym} -100 820 0 0 {name=l37 lab=vpre}
N 80 780 100 780 {lab=tail}
C {lab_pin.sym} 100 780 0 1 {name=l38 lab=tail}
N 80 800 100 800 {lab=vdda}
C {lab_pin.sym} 100 800 0 1 {name=l39 lab=vdda}
N 80 820 100 820 {lab=vss}
C {lab_pin.sym} 100 820 0 1 {name=l40 lab=vss}
T {acquisition segments, 8 units each} 250 780 0 0 0.25 0.25 {}
C {dco_acq_unit.sym} 0 1100 0 0 {name=xacq_bin0 m=1}
N -80 1080 -100 1080 {lab=acq_bin[0]}
C {lab_pin.sym} -100 1080 0 0 {name=l41 lab=acq_bin[0]}
N -80 1100 -100 1100 {lab=vbias_acq}
C {lab_pin.sym} -100 1100 0 0 {name=l42 lab=vbias_acq}
N -80 1120 -100 1120 {lab=vpre}
C {lab_pin.sym} -100 1120 0 0 {name=l43 lab=vpre}
N 80 1080 100 1080 {lab=tail}
C {lab_pin.sym} 100 1080 0 1 {name=l44 lab=tail}
N 80 1100 100 1100 {lab=vdda}
C {lab_pin.sym} 100 1100 0 1 {name=l45 lab=vdda}
N 80 1120 100 1120 {lab=vss}
C {lab_pin.sym} 100 1120 0 1 {name=l46 lab=vss}
T {acquisition bits, 1, 2 and 4 units} 250 1080 0 0 0.25 0.25 {}
C {dco_acq_unit.sym} 0 1400 0 0 {name=xacq_bin1 m=2}
N -80 1380 -100 1380 {lab=acq_bin[1]}
C {lab_pin.sym} -100 1380 0 0 {name=l47 lab=acq_bin[1]}
N -80 1400 -100 1400 {lab=vbias_acq}
C {lab_pin.sym} -100 1400 0 0 {name=l48 lab=vbias_acq}
N -80 1420 -100 1420 {lab=vpre}
C {lab_pin.sym} -100 1420 0 0 {name=l49 lab=vpre}
N 80 1380 100 1380 {lab=tail}
C {lab_pin.sym} 100 1380 0 1 {name=l50 lab=tail}
N 80 1400 100 1400 {lab=vdda}
C {lab_pin.sym} 100 1400 0 1 {name=l51 lab=vdda}
N 80 1420 100 1420 {lab=vss}
C {lab_pin.sym} 100 1420 0 1 {name=l52 lab=vss}
T {acquisition bit 1} 250 1380 0 0 0.25 0.25 {}
C {dco_acq_unit.sym} 0 1800 0 0 {name=xacq_bin2 m=4}
N -80 1780 -100 1780 {lab=acq_bin[2]}
C {lab_pin.sym} -100 1780 0 0 {name=l53 lab=acq_bin[2]}
N -80 1800 -100 1800 {lab=vbias_acq}
C {lab_pin.sym} -100 1800 0 0 {name=l54 lab=vbias_acq}
N -80 1820 -100 1820 {lab=vpre}
C {lab_pin.sym} -100 1820 0 0 {name=l55 lab=vpre}
N 80 1780 100 1780 {lab=tail}
C {lab_pin.sym} 100 1780 0 1 {name=l56 lab=tail}
N 80 1800 100 1800 {lab=vdda}
C {lab_pin.sym} 100 1800 0 1 {name=l57 lab=vdda}
N 80 1820 100 1820 {lab=vss}
C {lab_pin.sym} 100 1820 0 1 {name=l58 lab=vss}
T {acquisition bit 2} 250 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MYA0N
l=0.13u
w=0.3u
ng=1
m=7
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 1100 1360 1100 {lab=acq_bin[0]}
C {lab_pin.sym} 1360 1100 0 0 {name=l59 lab=acq_bin[0]}
N 1420 1070 1440 1070 {lab=acq_dummy0}
C {lab_pin.sym} 1440 1070 0 1 {name=l60 lab=acq_dummy0}
N 1420 1100 1440 1100 {lab=vss}
C {lab_pin.sym} 1440 1100 0 1 {name=l61 lab=vss}
N 1420 1130 1440 1130 {lab=vss}
C {lab_pin.sym} 1440 1130 0 1 {name=l62 lab=vss}
T {dummy driver inputs, 8 less the bit's fingers: every bit of a bank loads its code input alike, so the logic's driver has the same delay on every bit} 1550 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MYA0P
l=0.13u
w=0.6u
ng=1
m=7
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 1380 900 1360 900 {lab=acq_bin[0]}
C {lab_pin.sym} 1360 900 0 0 {name=l63 lab=acq_bin[0]}
N 1420 870 1440 870 {lab=vdda}
C {lab_pin.sym} 1440 870 0 1 {name=l64 lab=vdda}
N 1420 900 1440 900 {lab=vdda}
C {lab_pin.sym} 1440 900 0 1 {name=l65 lab=vdda}
N 1420 930 1440 930 {lab=acq_dummy0}
C {lab_pin.sym} 1440 930 0 1 {name=l66 lab=acq_dummy0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MYA1N
l=0.13u
w=0.3u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 1500 1360 1500 {lab=acq_bin[1]}
C {lab_pin.sym} 1360 1500 0 0 {name=l67 lab=acq_bin[1]}
N 1420 1470 1440 1470 {lab=acq_dummy1}
C {lab_pin.sym} 1440 1470 0 1 {name=l68 lab=acq_dummy1}
N 1420 1500 1440 1500 {lab=vss}
C {lab_pin.sym} 1440 1500 0 1 {name=l69 lab=vss}
N 1420 1530 1440 1530 {lab=vss}
C {lab_pin.sym} 1440 1530 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MYA1P
l=0.13u
w=0.6u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 1380 1300 1360 1300 {lab=acq_bin[1]}
C {lab_pin.sym} 1360 1300 0 0 {name=l71 lab=acq_bin[1]}
N 1420 1270 1440 1270 {lab=vdda}
C {lab_pin.sym} 1440 1270 0 1 {name=l72 lab=vdda}
N 1420 1300 1440 1300 {lab=vdda}
C {lab_pin.sym} 1440 1300 0 1 {name=l73 lab=vdda}
N 1420 1330 1440 1330 {lab=acq_dummy1}
C {lab_pin.sym} 1440 1330 0 1 {name=l74 lab=acq_dummy1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1900 0 0 {name=MYA2N
l=0.13u
w=0.3u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 1900 1360 1900 {lab=acq_bin[2]}
C {lab_pin.sym} 1360 1900 0 0 {name=l75 lab=acq_bin[2]}
N 1420 1870 1440 1870 {lab=acq_dummy2}
C {lab_pin.sym} 1440 1870 0 1 {name=l76 lab=acq_dummy2}
N 1420 1900 1440 1900 {lab=vss}
C {lab_pin.sym} 1440 1900 0 1 {name=l77 lab=vss}
N 1420 1930 1440 1930 {lab=vss}
C {lab_pin.sym} 1440 1930 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=MYA2P
l=0.13u
w=0.6u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 1380 1700 1360 1700 {lab=acq_bin[2]}
C {lab_pin.sym} 1360 1700 0 0 {name=l79 lab=acq_bin[2]}
N 1420 1670 1440 1670 {lab=vdda}
C {lab_pin.sym} 1440 1670 0 1 {name=l80 lab=vdda}
N 1420 1700 1440 1700 {lab=vdda}
C {lab_pin.sym} 1440 1700 0 1 {name=l81 lab=vdda}
N 1420 1730 1440 1730 {lab=acq_dummy2}
C {lab_pin.sym} 1440 1730 0 1 {name=l82 lab=acq_dummy2}
C {dco_trk_unit.sym} 0 2400 0 0 {name=xtrk_seg[6:0] m=32}
N -80 2380 -100 2380 {lab=trk_seg[6:0]}
C {lab_pin.sym} -100 2380 0 0 {name=l83 lab=trk_seg[6:0]}
N -80 2400 -100 2400 {lab=vtrk}
C {lab_pin.sym} -100 2400 0 0 {name=l84 lab=vtrk}
N -80 2420 -100 2420 {lab=vpre}
C {lab_pin.sym} -100 2420 0 0 {name=l85 lab=vpre}
N 80 2380 100 2380 {lab=tail}
C {lab_pin.sym} 100 2380 0 1 {name=l86 lab=tail}
N 80 2400 100 2400 {lab=vdda}
C {lab_pin.sym} 100 2400 0 1 {name=l87 lab=vdda}
N 80 2420 100 2420 {lab=vss}
C {lab_pin.sym} 100 2420 0 1 {name=l88 lab=vss}
T {tracking segments, 32 units each} 250 2380 0 0 0.25 0.25 {}
C {dco_trk_unit.sym} 0 2800 0 0 {name=xtrk_bin0 m=1}
N -80 2780 -100 2780 {lab=trk_bin[0]}
C {lab_pin.sym} -100 2780 0 0 {name=l89 lab=trk_bin[0]}
N -80 2800 -100 2800 {lab=vtrk}
C {lab_pin.sym} -100 2800 0 0 {name=l90 lab=vtrk}
N -80 2820 -100 2820 {lab=vpre}
C {lab_pin.sym} -100 2820 0 0 {name=l91 lab=vpre}
N 80 2780 100 2780 {lab=tail}
C {lab_pin.sym} 100 2780 0 1 {name=l92 lab=tail}
N 80 2800 100 2800 {lab=vdda}
C {lab_pin.sym} 100 2800 0 1 {name=l93 lab=vdda}
N 80 2820 100 2820 {lab=vss}
C {lab_pin.sym} 100 2820 0 1 {name=l94 lab=vss}
T {tracking bits, 1 to 16 units} 250 2780 0 0 0.25 0.25 {}
C {dco_trk_unit.sym} 0 3200 0 0 {name=xtrk_bin1 m=2}
N -80 3180 -100 3180 {lab=trk_bin[1]}
C {lab_pin.sym} -100 3180 0 0 {name=l95 lab=trk_bin[1]}
N -80 3200 -100 3200 {lab=vtrk}
C {lab_pin.sym} -100 3200 0 0 {name=l96 lab=vtrk}
N -80 3220 -100 3220 {lab=vpre}
C {lab_pin.sym} -100 3220 0 0 {name=l97 lab=vpre}
N 80 3180 100 3180 {lab=tail}
C {lab_pin.sym} 100 3180 0 1 {name=l98 lab=tail}
N 80 3200 100 3200 {lab=vdda}
C {lab_pin.sym} 100 3200 0 1 {name=l99 lab=vdda}
N 80 3220 100 3220 {lab=vss}
C {lab_pin.sym} 100 3220 0 1 {name=l100 lab=vss}
C {dco_trk_unit.sym} 0 3600 0 0 {name=xtrk_bin2 m=4}
N -80 3580 -100 3580 {lab=trk_bin[2]}
C {lab_pin.sym} -100 3580 0 0 {name=l101 lab=trk_bin[2]}
N -80 3600 -100 3600 {lab=vtrk}
C {lab_pin.sym} -100 3600 0 0 {name=l102 lab=vtrk}
N -80 3620 -100 3620 {lab=vpre}
C {lab_pin.sym} -100 3620 0 0 {name=l103 lab=vpre}
N 80 3580 100 3580 {lab=tail}
C {lab_pin.sym} 100 3580 0 1 {name=l104 lab=tail}
N 80 3600 100 3600 {lab=vdda}
C {lab_pin.sym} 100 3600 0 1 {name=l105 lab=vdda}
N 80 3620 100 3620 {lab=vss}
C {lab_pin.sym} 100 3620 0 1 {name=l106 lab=vss}
C {dco_trk_unit.sym} 0 4000 0 0 {name=xtrk_bin3 m=8}
N -80 3980 -100 3980 {lab=trk_bin[3]}
C {lab_pin.sym} -100 3980 0 0 {name=l107 lab=trk_bin[3]}
N -80 4000 -100 4000 {lab=vtrk}
C {lab_pin.sym} -100 4000 0 0 {name=l108 lab=vtrk}
N -80 4020 -100 4020 {lab=vpre}
C {lab_pin.sym} -100 4020 0 0 {name=l109 lab=vpre}
N 80 3980 100 3980 {lab=tail}
C {lab_pin.sym} 100 3980 0 1 {name=l110 lab=tail}
N 80 4000 100 4000 {lab=vdda}
C {lab_pin.sym} 100 4000 0 1 {name=l111 lab=vdda}
N 80 4020 100 4020 {lab=vss}
C {lab_pin.sym} 100 4020 0 1 {name=l112 lab=vss}
C {dco_trk_unit.sym} 0 4400 0 0 {name=xtrk_bin4 m=16}
N -80 4380 -100 4380 {lab=trk_bin[4]}
C {lab_pin.sym} -100 4380 0 0 {name=l113 lab=trk_bin[4]}
N -80 4400 -100 4400 {lab=vtrk}
C {lab_pin.sym} -100 4400 0 0 {name=l114 lab=vtrk}
N -80 4420 -100 4420 {lab=vpre}
C {lab_pin.sym} -100 4420 0 0 {name=l115 lab=vpre}
N 80 4380 100 4380 {lab=tail}
C {lab_pin.sym} 100 4380 0 1 {name=l116 lab=tail}
N 80 4400 100 4400 {lab=vdda}
C {lab_pin.sym} 100 4400 0 1 {name=l117 lab=vdda}
N 80 4420 100 4420 {lab=vss}
C {lab_pin.sym} 100 4420 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2800 0 0 {name=MYT0N
l=0.13u
w=0.15u
ng=1
m=31
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1380 2800 1360 2800 {lab=trk_bin[0]}
C {lab_pin.sym} 1360 2800 0 0 {name=l119 lab=trk_bin[0]}
N 1420 2770 1440 2770 {lab=trk_dummy0}
C {lab_pin.sym} 1440 2770 0 1 {name=l120 lab=trk_dummy0}
N 1420 2800 1440 2800 {lab=vss}
C {lab_pin.sym} 1440 2800 0 1 {name=l121 lab=vss}
N 1420 2830 1440 2830 {lab=vss}
C {lab_pin.sym} 1440 2830 0 1 {name=l122 lab=vss}
T {dummy driver inputs, 32 less the bit's fingers} 1550 2780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2600 0 0 {name=MYT0P
l=0.13u
w=0.3u
ng=1
m=31
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 2600 1360 2600 {lab=trk_bin[0]}
C {lab_pin.sym} 1360 2600 0 0 {name=l123 lab=trk_bin[0]}
N 1420 2570 1440 2570 {lab=vdda}
C {lab_pin.sym} 1440 2570 0 1 {name=l124 lab=vdda}
N 1420 2600 1440 2600 {lab=vdda}
C {lab_pin.sym} 1440 2600 0 1 {name=l125 lab=vdda}
N 1420 2630 1440 2630 {lab=trk_dummy0}
C {lab_pin.sym} 1440 2630 0 1 {name=l126 lab=trk_dummy0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3200 0 0 {name=MYT1N
l=0.13u
w=0.15u
ng=1
m=30
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1380 3200 1360 3200 {lab=trk_bin[1]}
C {lab_pin.sym} 1360 3200 0 0 {name=l127 lab=trk_bin[1]}
N 1420 3170 1440 3170 {lab=trk_dummy1}
C {lab_pin.sym} 1440 3170 0 1 {name=l128 lab=trk_dummy1}
N 1420 3200 1440 3200 {lab=vss}
C {lab_pin.sym} 1440 3200 0 1 {name=l129 lab=vss}
N 1420 3230 1440 3230 {lab=vss}
C {lab_pin.sym} 1440 3230 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3000 0 0 {name=MYT1P
l=0.13u
w=0.3u
ng=1
m=30
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 3000 1360 3000 {lab=trk_bin[1]}
C {lab_pin.sym} 1360 3000 0 0 {name=l131 lab=trk_bin[1]}
N 1420 2970 1440 2970 {lab=vdda}
C {lab_pin.sym} 1440 2970 0 1 {name=l132 lab=vdda}
N 1420 3000 1440 3000 {lab=vdda}
C {lab_pin.sym} 1440 3000 0 1 {name=l133 lab=vdda}
N 1420 3030 1440 3030 {lab=trk_dummy1}
C {lab_pin.sym} 1440 3030 0 1 {name=l134 lab=trk_dummy1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3600 0 0 {name=MYT2N
l=0.13u
w=0.15u
ng=1
m=28
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1380 3600 1360 3600 {lab=trk_bin[2]}
C {lab_pin.sym} 1360 3600 0 0 {name=l135 lab=trk_bin[2]}
N 1420 3570 1440 3570 {lab=trk_dummy2}
C {lab_pin.sym} 1440 3570 0 1 {name=l136 lab=trk_dummy2}
N 1420 3600 1440 3600 {lab=vss}
C {lab_pin.sym} 1440 3600 0 1 {name=l137 lab=vss}
N 1420 3630 1440 3630 {lab=vss}
C {lab_pin.sym} 1440 3630 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3400 0 0 {name=MYT2P
l=0.13u
w=0.3u
ng=1
m=28
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 3400 1360 3400 {lab=trk_bin[2]}
C {lab_pin.sym} 1360 3400 0 0 {name=l139 lab=trk_bin[2]}
N 1420 3370 1440 3370 {lab=vdda}
C {lab_pin.sym} 1440 3370 0 1 {name=l140 lab=vdda}
N 1420 3400 1440 3400 {lab=vdda}
C {lab_pin.sym} 1440 3400 0 1 {name=l141 lab=vdda}
N 1420 3430 1440 3430 {lab=trk_dummy2}
C {lab_pin.sym} 1440 3430 0 1 {name=l142 lab=trk_dummy2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4000 0 0 {name=MYT3N
l=0.13u
w=0.15u
ng=1
m=24
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1380 4000 1360 4000 {lab=trk_bin[3]}
C {lab_pin.sym} 1360 4000 0 0 {name=l143 lab=trk_bin[3]}
N 1420 3970 1440 3970 {lab=trk_dummy3}
C {lab_pin.sym} 1440 3970 0 1 {name=l144 lab=trk_dummy3}
N 1420 4000 1440 4000 {lab=vss}
C {lab_pin.sym} 1440 4000 0 1 {name=l145 lab=vss}
N 1420 4030 1440 4030 {lab=vss}
C {lab_pin.sym} 1440 4030 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3800 0 0 {name=MYT3P
l=0.13u
w=0.3u
ng=1
m=24
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 3800 1360 3800 {lab=trk_bin[3]}
C {lab_pin.sym} 1360 3800 0 0 {name=l147 lab=trk_bin[3]}
N 1420 3770 1440 3770 {lab=vdda}
C {lab_pin.sym} 1440 3770 0 1 {name=l148 lab=vdda}
N 1420 3800 1440 3800 {lab=vdda}
C {lab_pin.sym} 1440 3800 0 1 {name=l149 lab=vdda}
N 1420 3830 1440 3830 {lab=trk_dummy3}
C {lab_pin.sym} 1440 3830 0 1 {name=l150 lab=trk_dummy3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4400 0 0 {name=MYT4N
l=0.13u
w=0.15u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1380 4400 1360 4400 {lab=trk_bin[4]}
C {lab_pin.sym} 1360 4400 0 0 {name=l151 lab=trk_bin[4]}
N 1420 4370 1440 4370 {lab=trk_dummy4}
C {lab_pin.sym} 1440 4370 0 1 {name=l152 lab=trk_dummy4}
N 1420 4400 1440 4400 {lab=vss}
C {lab_pin.sym} 1440 4400 0 1 {name=l153 lab=vss}
N 1420 4430 1440 4430 {lab=vss}
C {lab_pin.sym} 1440 4430 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4200 0 0 {name=MYT4P
l=0.13u
w=0.3u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 4200 1360 4200 {lab=trk_bin[4]}
C {lab_pin.sym} 1360 4200 0 0 {name=l155 lab=trk_bin[4]}
N 1420 4170 1440 4170 {lab=vdda}
C {lab_pin.sym} 1440 4170 0 1 {name=l156 lab=vdda}
N 1420 4200 1440 4200 {lab=vdda}
C {lab_pin.sym} 1440 4200 0 1 {name=l157 lab=vdda}
N 1420 4230 1440 4230 {lab=trk_dummy4}
C {lab_pin.sym} 1440 4230 0 1 {name=l158 lab=trk_dummy4}
T {Tracking gate line: the bias cell's tracking current, mirrored onto a diode of the units' own W/L, so the units leave weak inversion while the bias cell keeps its 0.3u/1u diode} 3000 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2600 0 0 {name=MTR
l=1u
w=0.3u
ng=1
m=72
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2980 2600 2960 2600 {lab=vbias_trk}
C {lab_pin.sym} 2960 2600 0 0 {name=l159 lab=vbias_trk}
N 3020 2570 3040 2570 {lab=trk_ref}
C {lab_pin.sym} 3040 2570 0 1 {name=l160 lab=trk_ref}
N 3020 2600 3040 2600 {lab=vss}
C {lab_pin.sym} 3040 2600 0 1 {name=l161 lab=vss}
N 3020 2630 3040 2630 {lab=vss}
C {lab_pin.sym} 3040 2630 0 1 {name=l162 lab=vss}
T {72 x 0.3u/1u, a copy of the bias cell's tracking diode, so it carries the tracking line's current, about 9 uA at 27 C} 3150 2580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2400 0 0 {name=MTP
l=4u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 2980 2400 2960 2400 {lab=trk_ref}
C {lab_pin.sym} 2960 2400 0 0 {name=l163 lab=trk_ref}
N 3020 2370 3040 2370 {lab=vdda}
C {lab_pin.sym} 3040 2370 0 1 {name=l164 lab=vdda}
N 3020 2400 3040 2400 {lab=vdda}
C {lab_pin.sym} 3040 2400 0 1 {name=l165 lab=vdda}
N 3020 2430 3040 2430 {lab=trk_ref}
C {lab_pin.sym} 3040 2430 0 1 {name=l166 lab=trk_ref}
T {2u/4u PMOS diode, strong inversion for a plain 1:4 mirror} 3150 2380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 2400 0 0 {name=MTQ
l=4u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 4380 2400 4360 2400 {lab=trk_ref}
C {lab_pin.sym} 4360 2400 0 0 {name=l167 lab=trk_ref}
N 4420 2370 4440 2370 {lab=vdda}
C {lab_pin.sym} 4440 2370 0 1 {name=l168 lab=vdda}
N 4420 2400 4440 2400 {lab=vdda}
C {lab_pin.sym} 4440 2400 0 1 {name=l169 lab=vdda}
N 4420 2430 4440 2430 {lab=vtrk}
C {lab_pin.sym} 4440 2430 0 1 {name=l170 lab=vtrk}
T {four times MTP, about 36 uA into the units' diode, which charges the line to 0.3 V in about 400 ns at power-up} 4550 2380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 2800 0 0 {name=MTD
l=14u
w=0.8u
ng=1
m=300
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
N 4380 2800 4360 2800 {lab=vtrk}
C {lab_pin.sym} 4360 2800 0 0 {name=l171 lab=vtrk}
N 4420 2770 4440 2770 {lab=vtrk}
C {lab_pin.sym} 4440 2770 0 1 {name=l172 lab=vtrk}
N 4420 2800 4440 2800 {lab=vss}
C {lab_pin.sym} 4440 2800 0 1 {name=l173 lab=vss}
N 4420 2830 4440 2830 {lab=vss}
C {lab_pin.sym} 4440 2830 0 1 {name=l174 lab=vss}
T {300 units as the diode, the unit's own geometry: a unit carries 4/300 of MTR, about 1.5 acquisition steps of span at tt, 27 C. A 0.4u/7u diode of the same W/L gave the unit 1.21 times a diode finger at -40 C and 1.10 at 125 C (narrow-width threshold), which took 17 % off the span between the temperature ends. The line has no capacitor beyond the gates on it, about 50 pF, and a time constant near 100 ns} 4550 2780 0 0 0.25 0.25 {}
T {Precharge supply: filtered tail, PMOS-input follower on vdda biased from vbias_acq. It also sources the current of every tracking unit whose bit is clear, up to 255 units (about 31 uA at tt, 27 C)} 12000 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 12000 3800 0 0 {name=RF
w=0.5u
l=8u
model=rppd
body=vss
b=0
m=1
spiceprefix=X}
N 12000 3770 12020 3770 {lab=tail}
C {lab_pin.sym} 12020 3770 0 1 {name=l175 lab=tail}
N 12000 3830 12020 3830 {lab=tail_f}
C {lab_pin.sym} 12020 3830 0 1 {name=l176 lab=tail_f}
T {rppd 0.5u x 8u, about 4.4 kOhm} 12150 3780 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 12000 4000 0 0 {name=CF
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X}
N 12000 3970 12020 3970 {lab=tail_f}
C {lab_pin.sym} 12020 3970 0 1 {name=l177 lab=tail_f}
N 12000 4030 12020 4030 {lab=vss}
C {lab_pin.sym} 12020 4030 0 1 {name=l178 lab=vss}
T {cmim 15u x 15u: with RF a 1.5 ns filter. The 7 ns of the 40u resistor held vpre behind the tail for 20 ns after a carry} 12150 3980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13400 3800 0 0 {name=MBN
l=3u
w=3u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
N 13380 3800 13360 3800 {lab=vbias_acq}
C {lab_pin.sym} 13360 3800 0 0 {name=l179 lab=vbias_acq}
N 13420 3770 13440 3770 {lab=pb}
C {lab_pin.sym} 13440 3770 0 1 {name=l180 lab=pb}
N 13420 3800 13440 3800 {lab=vss}
C {lab_pin.sym} 13440 3800 0 1 {name=l181 lab=vss}
N 13420 3830 13440 3830 {lab=vss}
C {lab_pin.sym} 13440 3830 0 1 {name=l182 lab=vss}
T {four acquisition units from vbias_acq set the bias diode current, about 90 uA at 27 C} 13550 3780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 13400 4000 0 0 {name=MBP
l=0.5u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
N 13380 4000 13360 4000 {lab=pb}
C {lab_pin.sym} 13360 4000 0 0 {name=l183 lab=pb}
N 13420 3970 13440 3970 {lab=vdda}
C {lab_pin.sym} 13440 3970 0 1 {name=l184 lab=vdda}
N 13420 4000 13440 4000 {lab=vdda}
C {lab_pin.sym} 13440 4000 0 1 {name=l185 lab=vdda}
N 13420 4030 13440 4030 {lab=pb}
C {lab_pin.sym} 13440 4030 0 1 {name=l186 lab=pb}
T {16u/0.5u bias diode} 13550 3980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 13400 4200 0 0 {name=MT
l=0.5u
w=16u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
N 13380 4200 13360 4200 {lab=pb}
C {lab_pin.sym} 13360 4200 0 0 {name=l187 lab=pb}
N 13420 4170 13440 4170 {lab=vdda}
C {lab_pin.sym} 13440 4170 0 1 {name=l188 lab=vdda}
N 13420 4200 13440 4200 {lab=vdda}
C {lab_pin.sym} 13440 4200 0 1 {name=l189 lab=vdda}
N 13420 4230 13440 4230 {lab=ct}
C {lab_pin.sym} 13440 4230 0 1 {name=l190 lab=ct}
T {follower tail source, four times MBP, about 360 uA at 27 C: vpre must follow a step of the tail within a few ns} 13550 4180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 14800 3800 0 0 {name=MI1
l=0.5u
w=8u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 14780 3800 14760 3800 {lab=tail_f}
C {lab_pin.sym} 14760 3800 0 0 {name=l191 lab=tail_f}
N 14820 3770 14840 3770 {lab=ct}
C {lab_pin.sym} 14840 3770 0 1 {name=l192 lab=ct}
N 14820 3800 14840 3800 {lab=ct}
C {lab_pin.sym} 14840 3800 0 1 {name=l193 lab=ct}
N 14820 3830 14840 3830 {lab=na}
C {lab_pin.sym} 14840 3830 0 1 {name=l194 lab=na}
T {8u/0.5u x 8 PMOS input, well on its own source: near weak inversion, so the input reaches down to the 0.25 V tail of ss with codes full} 14950 3780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 14800 4000 0 0 {name=MI2
l=0.5u
w=8u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 14780 4000 14760 4000 {lab=vpre}
C {lab_pin.sym} 14760 4000 0 0 {name=l195 lab=vpre}
N 14820 3970 14840 3970 {lab=ct}
C {lab_pin.sym} 14840 3970 0 1 {name=l196 lab=ct}
N 14820 4000 14840 4000 {lab=ct}
C {lab_pin.sym} 14840 4000 0 1 {name=l197 lab=ct}
N 14820 4030 14840 4030 {lab=vpre}
C {lab_pin.sym} 14840 4030 0 1 {name=l198 lab=vpre}
T {feedback input, four times MI1, so vpre sits about 0.1 V above the filtered tail: an off unit's source then sits on the tail side and its leak no longer depends on vpre, so a droop of vpre after a carry leaves the ring alone} 14950 3980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14800 4200 0 0 {name=MM1
l=1u
w=8u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 14780 4200 14760 4200 {lab=na}
C {lab_pin.sym} 14760 4200 0 0 {name=l199 lab=na}
N 14820 4170 14840 4170 {lab=na}
C {lab_pin.sym} 14840 4170 0 1 {name=l200 lab=na}
N 14820 4200 14840 4200 {lab=vss}
C {lab_pin.sym} 14840 4200 0 1 {name=l201 lab=vss}
N 14820 4230 14840 4230 {lab=vss}
C {lab_pin.sym} 14840 4230 0 1 {name=l202 lab=vss}
T {8u/1u x 4 mirror load} 14950 4180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14800 4400 0 0 {name=MM2
l=1u
w=8u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 14780 4400 14760 4400 {lab=na}
C {lab_pin.sym} 14760 4400 0 0 {name=l203 lab=na}
N 14820 4370 14840 4370 {lab=vpre}
C {lab_pin.sym} 14840 4370 0 1 {name=l204 lab=vpre}
N 14820 4400 14840 4400 {lab=vss}
C {lab_pin.sym} 14840 4400 0 1 {name=l205 lab=vss}
N 14820 4430 14840 4430 {lab=vss}
C {lab_pin.sym} 14840 4430 0 1 {name=l206 lab=vss}
T {mirror output, as MM1} 14950 4380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 16200 3800 0 0 {name=MCP
l=10u
w=10u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N 16180 3800 16160 3800 {lab=vpre}
C {lab_pin.sym} 16160 3800 0 0 {name=l207 lab=vpre}
N 16220 3770 16240 3770 {lab=vdda}
C {lab_pin.sym} 16240 3770 0 1 {name=l208 lab=vdda}
N 16220 3800 16240 3800 {lab=vdda}
C {lab_pin.sym} 16240 3800 0 1 {name=l209 lab=vdda}
N 16220 3830 16240 3830 {lab=vdda}
C {lab_pin.sym} 16240 3830 0 1 {name=l210 lab=vdda}
T {PMOS capacitor 10u x 10u x 4 to vdda, about 5 pF: an off unit leaks from the tail in proportion to the tail minus vpre, so vpre must not droop for long when units switch off. The droop's area goes with the follower current, not with this capacitor, and 15 pF made vpre settle over 20 ns} 16350 3780 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 16200 4000 0 0 {name=CWP
model=cparasitic
C=30f
spiceprefix=X}
N 16200 3970 16220 3970 {lab=vpre}
C {lab_pin.sym} 16220 3970 0 1 {name=l211 lab=vpre}
N 16200 4030 16220 4030 {lab=vss}
C {lab_pin.sym} 16220 4030 0 1 {name=l212 lab=vss}
T {30 fF estimated wire load of vpre, which runs past every bank} 16350 3980 0 0 0.25 0.25 {}
