v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fast vernier step} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vddd}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=vss}
T {Two inverters a little wider than the slow step's. Every fast node rises with the reference, so every flop is clocked by its own rising edge and no head skew is carried down the line.} -200 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=mid}
C {lab_pin.sym} 20 -50 1 0 {name=l1 sig_type=std_logic lab=mid}
N -20 0 -40 0 {lab=in}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=in}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 3 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {0.6u, 7 % over the slow line's n: the flop clock and the wires load this line only, and the wider pair keeps the step over 16.4 ps at fast, so 19 bins still span a 400 MHz tap} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M1P l=0.13u w=1.08u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3672p ad=0.3672p ps=2.84u pd=2.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 -30 240 -50 {lab=vddd}
C {lab_pin.sym} 240 -50 1 0 {name=l5 sig_type=std_logic lab=vddd}
N 200 0 180 0 {lab=in}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=in}
N 240 30 240 50 {lab=mid}
C {lab_pin.sym} 240 50 3 0 {name=l7 sig_type=std_logic lab=mid}
N 240 0 260 0 {lab=vddd}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {1.8x the n} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=out}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=out}
N 420 0 400 0 {lab=mid}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=mid}
N 460 30 460 50 {lab=vss}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=vss}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {as M1N; also drives the flop clock, whose load takes a fifth of an inverter delay off the step} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=M2P l=0.13u w=1.08u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.3672p ad=0.3672p ps=2.84u pd=2.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 -30 680 -50 {lab=vddd}
C {lab_pin.sym} 680 -50 1 0 {name=l13 sig_type=std_logic lab=vddd}
N 640 0 620 0 {lab=mid}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=mid}
N 680 30 680 50 {lab=out}
C {lab_pin.sym} 680 50 3 0 {name=l15 sig_type=std_logic lab=out}
N 680 0 700 0 {lab=vddd}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vddd}
T {1.8x the n} 620 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=CM model=cparasitic C=0.3f spiceprefix=X}
N 0 220 0 200 {lab=mid}
C {lab_pin.sym} 0 200 1 0 {name=l17 sig_type=std_logic lab=mid}
N 0 280 0 300 {lab=vss}
C {lab_pin.sym} 0 300 3 0 {name=l18 sig_type=std_logic lab=vss}
T {wire, 2 um} -40 320 0 0 0.2 0.2 {}
