v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=in}
C {ipin.sym} -800 40 0 0 {name=p2 lab=in_b}
C {opin.sym} -800 80 0 0 {name=p3 lab=out}
C {opin.sym} -800 120 0 0 {name=p4 lab=out_b}
C {iopin.sym} -800 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -800 200 0 0 {name=p6 lab=vss}
T {Level shifter from the ring's raised low to rail to rail, then three inverters a side} -800 -500 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
N -20 0 -40 0 {lab=in}
C {lab_pin.sym} -40 0 0 0 {name=l7 lab=in}
N 20 -30 40 -30 {lab=x}
C {lab_pin.sym} 40 -30 0 1 {name=l8 lab=x}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l9 lab=vss}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 1 {name=l10 lab=vss}
T {0.4u/0.13u shifter input, the only ring load besides the next stage. Its gate sits at the raised low (0.66 V at ff, 125 C, code zero), so it stays narrow to limit the static current} 150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
N 680 0 660 0 {lab=in_b}
C {lab_pin.sym} 660 0 0 0 {name=l11 lab=in_b}
N 720 -30 740 -30 {lab=x_b}
C {lab_pin.sym} 740 -30 0 1 {name=l12 lab=x_b}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l13 lab=vss}
N 720 30 740 30 {lab=vss}
C {lab_pin.sym} 740 30 0 1 {name=l14 lab=vss}
T {shifter input, as MN1} 850 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
N -20 -200 -40 -200 {lab=x_b}
C {lab_pin.sym} -40 -200 0 0 {name=l15 lab=x_b}
N 20 -230 40 -230 {lab=vdda}
C {lab_pin.sym} 40 -230 0 1 {name=l16 lab=vdda}
N 20 -200 40 -200 {lab=vdda}
C {lab_pin.sym} 40 -200 0 1 {name=l17 lab=vdda}
N 20 -170 40 -170 {lab=x}
C {lab_pin.sym} 40 -170 0 1 {name=l18 lab=x}
T {0.4u/0.13u cross-coupled latch, holds x high against the leaking input and still loses to a driven one} 150 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
N 680 -200 660 -200 {lab=x}
C {lab_pin.sym} 660 -200 0 0 {name=l19 lab=x}
N 720 -230 740 -230 {lab=vdda}
C {lab_pin.sym} 740 -230 0 1 {name=l20 lab=vdda}
N 720 -200 740 -200 {lab=vdda}
C {lab_pin.sym} 740 -200 0 1 {name=l21 lab=vdda}
N 720 -170 740 -170 {lab=x_b}
C {lab_pin.sym} 740 -170 0 1 {name=l22 lab=x_b}
T {latch, as MP1} 850 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNI0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 0 1360 0 {lab=x}
C {lab_pin.sym} 1360 0 0 0 {name=l23 lab=x}
N 1420 -30 1440 -30 {lab=x1}
C {lab_pin.sym} 1440 -30 0 1 {name=l24 lab=x1}
N 1420 0 1440 0 {lab=vss}
C {lab_pin.sym} 1440 0 0 1 {name=l25 lab=vss}
N 1420 30 1440 30 {lab=vss}
C {lab_pin.sym} 1440 30 0 1 {name=l26 lab=vss}
T {0.3u/0.5u first inverter, light load on the latch} 1550 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPI0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1380 -200 1360 -200 {lab=x}
C {lab_pin.sym} 1360 -200 0 0 {name=l27 lab=x}
N 1420 -230 1440 -230 {lab=vdda}
C {lab_pin.sym} 1440 -230 0 1 {name=l28 lab=vdda}
N 1420 -200 1440 -200 {lab=vdda}
C {lab_pin.sym} 1440 -200 0 1 {name=l29 lab=vdda}
N 1420 -170 1440 -170 {lab=x1}
C {lab_pin.sym} 1440 -170 0 1 {name=l30 lab=x1}
T {PMOS 1.7x the NMOS for equal edges} 1550 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNI1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 2080 0 2060 0 {lab=x1}
C {lab_pin.sym} 2060 0 0 0 {name=l31 lab=x1}
N 2120 -30 2140 -30 {lab=x2}
C {lab_pin.sym} 2140 -30 0 1 {name=l32 lab=x2}
N 2120 0 2140 0 {lab=vss}
C {lab_pin.sym} 2140 0 0 1 {name=l33 lab=vss}
N 2120 30 2140 30 {lab=vss}
C {lab_pin.sym} 2140 30 0 1 {name=l34 lab=vss}
T {0.6u/1.0u} 2250 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MPI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 2080 -200 2060 -200 {lab=x1}
C {lab_pin.sym} 2060 -200 0 0 {name=l35 lab=x1}
N 2120 -230 2140 -230 {lab=vdda}
C {lab_pin.sym} 2140 -230 0 1 {name=l36 lab=vdda}
N 2120 -200 2140 -200 {lab=vdda}
C {lab_pin.sym} 2140 -200 0 1 {name=l37 lab=vdda}
N 2120 -170 2140 -170 {lab=x2}
C {lab_pin.sym} 2140 -170 0 1 {name=l38 lab=x2}
T {PMOS 1.7x the NMOS for equal edges} 2250 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNI2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
N 2780 0 2760 0 {lab=x2}
C {lab_pin.sym} 2760 0 0 0 {name=l39 lab=x2}
N 2820 -30 2840 -30 {lab=out}
C {lab_pin.sym} 2840 -30 0 1 {name=l40 lab=out}
N 2820 0 2840 0 {lab=vss}
C {lab_pin.sym} 2840 0 0 1 {name=l41 lab=vss}
N 2820 30 2840 30 {lab=vss}
C {lab_pin.sym} 2840 30 0 1 {name=l42 lab=vss}
T {1.2u/2.0u, drives the tap load (up to 50 fF and a buffer)} 2950 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MPI2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 2780 -200 2760 -200 {lab=x2}
C {lab_pin.sym} 2760 -200 0 0 {name=l43 lab=x2}
N 2820 -230 2840 -230 {lab=vdda}
C {lab_pin.sym} 2840 -230 0 1 {name=l44 lab=vdda}
N 2820 -200 2840 -200 {lab=vdda}
C {lab_pin.sym} 2840 -200 0 1 {name=l45 lab=vdda}
N 2820 -170 2840 -170 {lab=out}
C {lab_pin.sym} 2840 -170 0 1 {name=l46 lab=out}
T {PMOS 1.7x the NMOS for equal edges} 2950 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNBI0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 600 1360 600 {lab=x_b}
C {lab_pin.sym} 1360 600 0 0 {name=l47 lab=x_b}
N 1420 570 1440 570 {lab=x_b1}
C {lab_pin.sym} 1440 570 0 1 {name=l48 lab=x_b1}
N 1420 600 1440 600 {lab=vss}
C {lab_pin.sym} 1440 600 0 1 {name=l49 lab=vss}
N 1420 630 1440 630 {lab=vss}
C {lab_pin.sym} 1440 630 0 1 {name=l50 lab=vss}
T {as the out side} 1550 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPBI0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1380 400 1360 400 {lab=x_b}
C {lab_pin.sym} 1360 400 0 0 {name=l51 lab=x_b}
N 1420 370 1440 370 {lab=vdda}
C {lab_pin.sym} 1440 370 0 1 {name=l52 lab=vdda}
N 1420 400 1440 400 {lab=vdda}
C {lab_pin.sym} 1440 400 0 1 {name=l53 lab=vdda}
N 1420 430 1440 430 {lab=x_b1}
C {lab_pin.sym} 1440 430 0 1 {name=l54 lab=x_b1}
T {PMOS 1.7x the NMOS for equal edges} 1550 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MNBI1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 2080 600 2060 600 {lab=x_b1}
C {lab_pin.sym} 2060 600 0 0 {name=l55 lab=x_b1}
N 2120 570 2140 570 {lab=x_b2}
C {lab_pin.sym} 2140 570 0 1 {name=l56 lab=x_b2}
N 2120 600 2140 600 {lab=vss}
C {lab_pin.sym} 2140 600 0 1 {name=l57 lab=vss}
N 2120 630 2140 630 {lab=vss}
C {lab_pin.sym} 2140 630 0 1 {name=l58 lab=vss}
T {as the out side} 2250 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPBI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 2080 400 2060 400 {lab=x_b1}
C {lab_pin.sym} 2060 400 0 0 {name=l59 lab=x_b1}
N 2120 370 2140 370 {lab=vdda}
C {lab_pin.sym} 2140 370 0 1 {name=l60 lab=vdda}
N 2120 400 2140 400 {lab=vdda}
C {lab_pin.sym} 2140 400 0 1 {name=l61 lab=vdda}
N 2120 430 2140 430 {lab=x_b2}
C {lab_pin.sym} 2140 430 0 1 {name=l62 lab=x_b2}
T {PMOS 1.7x the NMOS for equal edges} 2250 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNBI2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
N 2780 600 2760 600 {lab=x_b2}
C {lab_pin.sym} 2760 600 0 0 {name=l63 lab=x_b2}
N 2820 570 2840 570 {lab=out_b}
C {lab_pin.sym} 2840 570 0 1 {name=l64 lab=out_b}
N 2820 600 2840 600 {lab=vss}
C {lab_pin.sym} 2840 600 0 1 {name=l65 lab=vss}
N 2820 630 2840 630 {lab=vss}
C {lab_pin.sym} 2840 630 0 1 {name=l66 lab=vss}
T {as the out side} 2950 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MPBI2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 2780 400 2760 400 {lab=x_b2}
C {lab_pin.sym} 2760 400 0 0 {name=l67 lab=x_b2}
N 2820 370 2840 370 {lab=vdda}
C {lab_pin.sym} 2840 370 0 1 {name=l68 lab=vdda}
N 2820 400 2840 400 {lab=vdda}
C {lab_pin.sym} 2840 400 0 1 {name=l69 lab=vdda}
N 2820 430 2840 430 {lab=out_b}
C {lab_pin.sym} 2840 430 0 1 {name=l70 lab=out_b}
T {PMOS 1.7x the NMOS for equal edges} 2950 380 0 0 0.25 0.25 {}
