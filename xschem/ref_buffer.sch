v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference buffer: Schmitt input, FREF and logic clock drivers} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=ref_in}
C {opin.sym} -600 -270 0 0 {name=p2 lab=fref}
C {opin.sym} -600 -240 0 0 {name=p3 lab=fref_b}
C {iopin.sym} -600 -210 0 0 {name=p4 lab=vddd}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 30 20 50 {lab=p1}
C {lab_pin.sym} 20 50 3 0 {name=l1 sig_type=std_logic lab=p1}
N -20 0 -40 0 {lab=ref_in}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=ref_in}
N 20 -30 20 -50 {lab=vddd}
C {lab_pin.sym} 20 -50 1 0 {name=l3 sig_type=std_logic lab=vddd}
N 20 0 40 0 {lab=vddd}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vddd}
T {input stack 1.0u p, 2x the n for a centred trip point} -40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 30 240 50 {lab=sch}
C {lab_pin.sym} 240 50 3 0 {name=l5 sig_type=std_logic lab=sch}
N 200 0 180 0 {lab=ref_in}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ref_in}
N 240 -30 240 -50 {lab=p1}
C {lab_pin.sym} 240 -50 1 0 {name=l7 sig_type=std_logic lab=p1}
N 240 0 260 0 {lab=vddd}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=vddd}
T {input stack} 180 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 -30 460 -50 {lab=sch}
C {lab_pin.sym} 460 -50 1 0 {name=l9 sig_type=std_logic lab=sch}
N 420 0 400 0 {lab=ref_in}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=ref_in}
N 460 30 460 50 {lab=n1}
C {lab_pin.sym} 460 50 3 0 {name=l11 sig_type=std_logic lab=n1}
N 460 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {input stack 0.5u n} 400 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 -30 680 -50 {lab=n1}
C {lab_pin.sym} 680 -50 1 0 {name=l13 sig_type=std_logic lab=n1}
N 640 0 620 0 {lab=ref_in}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=ref_in}
N 680 30 680 50 {lab=vss}
C {lab_pin.sym} 680 50 3 0 {name=l15 sig_type=std_logic lab=vss}
N 680 0 700 0 {lab=vss}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=vss}
T {input stack} 620 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 30 900 50 {lab=p1}
C {lab_pin.sym} 900 50 3 0 {name=l17 sig_type=std_logic lab=p1}
N 860 0 840 0 {lab=sch}
C {lab_pin.sym} 840 0 0 0 {name=l18 sig_type=std_logic lab=sch}
N 900 -30 900 -50 {lab=vss}
C {lab_pin.sym} 900 -50 1 0 {name=l19 sig_type=std_logic lab=vss}
N 900 0 920 0 {lab=vddd}
C {lab_pin.sym} 920 0 2 0 {name=l20 sig_type=std_logic lab=vddd}
T {feedback, 0.15u gives about 0.3 V of hysteresis} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 -30 1120 -50 {lab=n1}
C {lab_pin.sym} 1120 -50 1 0 {name=l21 sig_type=std_logic lab=n1}
N 1080 0 1060 0 {lab=sch}
C {lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=sch}
N 1120 30 1120 50 {lab=vddd}
C {lab_pin.sym} 1120 50 3 0 {name=l23 sig_type=std_logic lab=vddd}
N 1120 0 1140 0 {lab=vss}
C {lab_pin.sym} 1140 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {feedback, as M5} 1060 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 250 20 230 {lab=n2}
C {lab_pin.sym} 20 230 1 0 {name=l25 sig_type=std_logic lab=n2}
N -20 280 -40 280 {lab=sch}
C {lab_pin.sym} -40 280 0 0 {name=l26 sig_type=std_logic lab=sch}
N 20 310 20 330 {lab=vss}
C {lab_pin.sym} 20 330 3 0 {name=l27 sig_type=std_logic lab=vss}
N 20 280 40 280 {lab=vss}
C {lab_pin.sym} 40 280 2 0 {name=l28 sig_type=std_logic lab=vss}
T {restores the Schmitt output} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 280 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 310 240 330 {lab=n2}
C {lab_pin.sym} 240 330 3 0 {name=l29 sig_type=std_logic lab=n2}
N 200 280 180 280 {lab=sch}
C {lab_pin.sym} 180 280 0 0 {name=l30 sig_type=std_logic lab=sch}
N 240 250 240 230 {lab=vddd}
C {lab_pin.sym} 240 230 1 0 {name=l31 sig_type=std_logic lab=vddd}
N 240 280 260 280 {lab=vddd}
C {lab_pin.sym} 260 280 2 0 {name=l32 sig_type=std_logic lab=vddd}
T {2x the n} 180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 280 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 460 250 460 230 {lab=n3}
C {lab_pin.sym} 460 230 1 0 {name=l33 sig_type=std_logic lab=n3}
N 420 280 400 280 {lab=n2}
C {lab_pin.sym} 400 280 0 0 {name=l34 sig_type=std_logic lab=n2}
N 460 310 460 330 {lab=vss}
C {lab_pin.sym} 460 330 3 0 {name=l35 sig_type=std_logic lab=vss}
N 460 280 480 280 {lab=vss}
C {lab_pin.sym} 480 280 2 0 {name=l36 sig_type=std_logic lab=vss}
T {taper toward the FREF driver} 400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 280 0 0 {name=M10 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 310 680 330 {lab=n3}
C {lab_pin.sym} 680 330 3 0 {name=l37 sig_type=std_logic lab=n3}
N 640 280 620 280 {lab=n2}
C {lab_pin.sym} 620 280 0 0 {name=l38 sig_type=std_logic lab=n2}
N 680 250 680 230 {lab=vddd}
C {lab_pin.sym} 680 230 1 0 {name=l39 sig_type=std_logic lab=vddd}
N 680 280 700 280 {lab=vddd}
C {lab_pin.sym} 700 280 2 0 {name=l40 sig_type=std_logic lab=vddd}
T {2x the n} 620 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 280 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 900 250 900 230 {lab=fref}
C {lab_pin.sym} 900 230 1 0 {name=l41 sig_type=std_logic lab=fref}
N 860 280 840 280 {lab=n3}
C {lab_pin.sym} 840 280 0 0 {name=l42 sig_type=std_logic lab=n3}
N 900 310 900 330 {lab=vss}
C {lab_pin.sym} 900 330 3 0 {name=l43 sig_type=std_logic lab=vss}
N 900 280 920 280 {lab=vss}
C {lab_pin.sym} 920 280 2 0 {name=l44 sig_type=std_logic lab=vss}
T {drives about 30 fF (five fast stages, counter, wire) with 40 ps edges} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 280 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1120 310 1120 330 {lab=fref}
C {lab_pin.sym} 1120 330 3 0 {name=l45 sig_type=std_logic lab=fref}
N 1080 280 1060 280 {lab=n3}
C {lab_pin.sym} 1060 280 0 0 {name=l46 sig_type=std_logic lab=n3}
N 1120 250 1120 230 {lab=vddd}
C {lab_pin.sym} 1120 230 1 0 {name=l47 sig_type=std_logic lab=vddd}
N 1120 280 1140 280 {lab=vddd}
C {lab_pin.sym} 1140 280 2 0 {name=l48 sig_type=std_logic lab=vddd}
T {2x the n} 1060 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 450 20 430 {lab=fref_b}
C {lab_pin.sym} 20 430 1 0 {name=l49 sig_type=std_logic lab=fref_b}
N -20 480 -40 480 {lab=n2}
C {lab_pin.sym} -40 480 0 0 {name=l50 sig_type=std_logic lab=n2}
N 20 510 20 530 {lab=vss}
C {lab_pin.sym} 20 530 3 0 {name=l51 sig_type=std_logic lab=vss}
N 20 480 40 480 {lab=vss}
C {lab_pin.sym} 40 480 2 0 {name=l52 sig_type=std_logic lab=vss}
T {logic clock driver, about 20 fF} -40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 480 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 240 510 240 530 {lab=fref_b}
C {lab_pin.sym} 240 530 3 0 {name=l53 sig_type=std_logic lab=fref_b}
N 200 480 180 480 {lab=n2}
C {lab_pin.sym} 180 480 0 0 {name=l54 sig_type=std_logic lab=n2}
N 240 450 240 430 {lab=vddd}
C {lab_pin.sym} 240 430 1 0 {name=l55 sig_type=std_logic lab=vddd}
N 240 480 260 480 {lab=vddd}
C {lab_pin.sym} 260 480 2 0 {name=l56 sig_type=std_logic lab=vddd}
T {2x the n} 180 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 760 0 0 {name=C_sch model=cparasitic C=0.5f spiceprefix=X}
N 0 730 0 710 {lab=sch}
C {lab_pin.sym} 0 710 1 0 {name=l57 sig_type=std_logic lab=sch}
N 0 790 0 810 {lab=vss}
C {lab_pin.sym} 0 810 3 0 {name=l58 sig_type=std_logic lab=vss}
T {wire, 3 um} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 760 0 0 {name=C_n2 model=cparasitic C=1f spiceprefix=X}
N 220 730 220 710 {lab=n2}
C {lab_pin.sym} 220 710 1 0 {name=l59 sig_type=std_logic lab=n2}
N 220 790 220 810 {lab=vss}
C {lab_pin.sym} 220 810 3 0 {name=l60 sig_type=std_logic lab=vss}
T {wire, 6 um} 180 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 760 0 0 {name=C_n3 model=cparasitic C=1f spiceprefix=X}
N 440 730 440 710 {lab=n3}
C {lab_pin.sym} 440 710 1 0 {name=l61 sig_type=std_logic lab=n3}
N 440 790 440 810 {lab=vss}
C {lab_pin.sym} 440 810 3 0 {name=l62 sig_type=std_logic lab=vss}
T {wire, 6 um} 400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 760 0 0 {name=C_fref model=cparasitic C=10f spiceprefix=X}
N 660 730 660 710 {lab=fref}
C {lab_pin.sym} 660 710 1 0 {name=l63 sig_type=std_logic lab=fref}
N 660 790 660 810 {lab=vss}
C {lab_pin.sym} 660 810 3 0 {name=l64 sig_type=std_logic lab=vss}
T {FREF route to the TDC and counter, 70 um} 620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 760 0 0 {name=C_fref_b model=cparasitic C=10f spiceprefix=X}
N 880 730 880 710 {lab=fref_b}
C {lab_pin.sym} 880 710 1 0 {name=l65 sig_type=std_logic lab=fref_b}
N 880 790 880 810 {lab=vss}
C {lab_pin.sym} 880 810 3 0 {name=l66 sig_type=std_logic lab=vss}
T {clock route to the logic, 70 um} 840 830 0 0 0.2 0.2 {}
