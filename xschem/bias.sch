v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=en}
C {opin.sym} -800 40 0 0 {name=p2 lab=vbias_acq}
C {opin.sym} -800 80 0 0 {name=p3 lab=vbias_trk}
C {iopin.sym} -800 120 0 0 {name=p4 lab=vdda}
C {iopin.sym} -800 160 0 0 {name=p5 lab=vss}
T {Constant-gm reference, mirrors to the bank gate lines, enable and start-up} -800 -500 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N -20 0 -40 0 {lab=n1}
C {lab_pin.sym} -40 0 0 0 {name=l6 lab=n1}
N 20 -30 40 -30 {lab=n1}
C {lab_pin.sym} 40 -30 0 1 {name=l7 lab=n1}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l8 lab=vss}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 1 {name=l9 lab=vss}
T {4u/2u core diode, long for output resistance and matching} 150 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN2
l=2u
w=4u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 680 0 660 0 {lab=n1}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=n1}
N 720 -30 740 -30 {lab=pg}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=pg}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
N 720 30 740 30 {lab=nr}
C {lab_pin.sym} 740 30 0 1 {name=l13 lab=nr}
T {4 x MN1, so K = 4} 850 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R1
w=1u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1400 -30 1420 -30 {lab=nr}
C {lab_pin.sym} 1420 -30 0 1 {name=l14 lab=nr}
N 1400 30 1420 30 {lab=vss}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=vss}
T {rppd 1u x 20u, about 5.4 kOhm: core current near 22 uA with the core in moderate inversion} 1550 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=2u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N -20 -200 -40 -200 {lab=pg}
C {lab_pin.sym} -40 -200 0 0 {name=l16 lab=pg}
N 20 -230 40 -230 {lab=vdda}
C {lab_pin.sym} 40 -230 0 1 {name=l17 lab=vdda}
N 20 -200 40 -200 {lab=vdda}
C {lab_pin.sym} 40 -200 0 1 {name=l18 lab=vdda}
N 20 -170 40 -170 {lab=n1}
C {lab_pin.sym} 40 -170 0 1 {name=l19 lab=n1}
T {2u/2u x 2 core mirror, long for output resistance} 150 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP2
l=2u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 680 -200 660 -200 {lab=pg}
C {lab_pin.sym} 660 -200 0 0 {name=l20 lab=pg}
N 720 -230 740 -230 {lab=vdda}
C {lab_pin.sym} 740 -230 0 1 {name=l21 lab=vdda}
N 720 -200 740 -200 {lab=vdda}
C {lab_pin.sym} 740 -200 0 1 {name=l22 lab=vdda}
N 720 -170 740 -170 {lab=pg}
C {lab_pin.sym} 740 -170 0 1 {name=l23 lab=pg}
T {core mirror diode} 850 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=C3
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
N 1400 -330 1420 -330 {lab=vdda}
C {lab_pin.sym} 1420 -330 0 1 {name=l24 lab=vdda}
N 1400 -270 1420 -270 {lab=pg}
C {lab_pin.sym} 1420 -270 0 1 {name=l25 lab=pg}
T {cmim 10u x 10u: filter on the PMOS gate line, holds it to vdda while the supply ramps} 1550 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPA
l=2u
w=2u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N -20 400 -40 400 {lab=pg}
C {lab_pin.sym} -40 400 0 0 {name=l26 lab=pg}
N 20 370 40 370 {lab=vdda}
C {lab_pin.sym} 40 370 0 1 {name=l27 lab=vdda}
N 20 400 40 400 {lab=vdda}
C {lab_pin.sym} 40 400 0 1 {name=l28 lab=vdda}
N 20 430 40 430 {lab=vbias_acq}
C {lab_pin.sym} 40 430 0 1 {name=l29 lab=vbias_acq}
T {8 x core current, about 180 uA: with the bank's charge dummies a switching unit moves almost no charge on vbias_acq, so the diode no longer needs the 450 uA that once sped the line's recovery} 150 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA
l=3u
w=3u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
N -20 600 -40 600 {lab=vbias_acq}
C {lab_pin.sym} -40 600 0 0 {name=l30 lab=vbias_acq}
N 20 570 40 570 {lab=vbias_acq}
C {lab_pin.sym} 40 570 0 1 {name=l31 lab=vbias_acq}
N 20 600 40 600 {lab=vss}
C {lab_pin.sym} 40 600 0 1 {name=l32 lab=vss}
N 20 630 40 630 {lab=vss}
C {lab_pin.sym} 40 630 0 1 {name=l33 lab=vss}
T {8 acquisition units (3u/3u) as the diode, so the bank current is a geometric ratio} 150 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPT
l=2u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.544p ad=0.544p ps=3.88u pd=3.88u}
N 680 400 660 400 {lab=pg}
C {lab_pin.sym} 660 400 0 0 {name=l34 lab=pg}
N 720 370 740 370 {lab=vdda}
C {lab_pin.sym} 740 370 0 1 {name=l35 lab=vdda}
N 720 400 740 400 {lab=vdda}
C {lab_pin.sym} 740 400 0 1 {name=l36 lab=vdda}
N 720 430 740 430 {lab=vbias_trk}
C {lab_pin.sym} 740 430 0 1 {name=l37 lab=vbias_trk}
T {1.6u/2u, about 9 uA for the tracking line: span near 2 acquisition steps} 850 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MNT
l=1u
w=0.3u
ng=1
m=72
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 680 600 660 600 {lab=vbias_trk}
C {lab_pin.sym} 660 600 0 0 {name=l38 lab=vbias_trk}
N 720 570 740 570 {lab=vbias_trk}
C {lab_pin.sym} 740 570 0 1 {name=l39 lab=vbias_trk}
N 720 600 740 600 {lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l40 lab=vss}
N 720 630 740 630 {lab=vss}
C {lab_pin.sym} 740 630 0 1 {name=l41 lab=vss}
T {72 tracking units as the diode, same unit as the bank: tracking span near 1.8 acquisition steps} 850 580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 1400 570 1420 570 {lab=vbias_acq}
C {lab_pin.sym} 1420 570 0 1 {name=l42 lab=vbias_acq}
N 1400 630 1420 630 {lab=vss}
C {lab_pin.sym} 1420 630 0 1 {name=l43 lab=vss}
T {cmim 20u x 20u, filter on vbias_acq} 1550 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MCA
l=10u
w=10u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N 1380 200 1360 200 {lab=vbias_acq}
C {lab_pin.sym} 1360 200 0 0 {name=l44 lab=vbias_acq}
N 1420 170 1440 170 {lab=vss}
C {lab_pin.sym} 1440 170 0 1 {name=l45 lab=vss}
N 1420 200 1440 200 {lab=vss}
C {lab_pin.sym} 1440 200 0 1 {name=l46 lab=vss}
N 1420 230 1440 230 {lab=vss}
C {lab_pin.sym} 1440 230 0 1 {name=l47 lab=vss}
T {MOS capacitor 10u x 10u x 3, about 4 pF on vbias_acq. The 17 pF of the first cut turned each dip into a 20 ns drift} 1550 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=C2
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
N 2100 570 2120 570 {lab=vbias_trk}
C {lab_pin.sym} 2120 570 0 1 {name=l48 lab=vbias_trk}
N 2100 630 2120 630 {lab=vss}
C {lab_pin.sym} 2120 630 0 1 {name=l49 lab=vss}
T {cmim 10u x 10u, filter on vbias_trk} 2250 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -20 1000 -40 1000 {lab=en}
C {lab_pin.sym} -40 1000 0 0 {name=l50 lab=en}
N 20 970 40 970 {lab=en_b}
C {lab_pin.sym} 40 970 0 1 {name=l51 lab=en_b}
N 20 1000 40 1000 {lab=vss}
C {lab_pin.sym} 40 1000 0 1 {name=l52 lab=vss}
N 20 1030 40 1030 {lab=vss}
C {lab_pin.sym} 40 1030 0 1 {name=l53 lab=vss}
T {enable inverter, minimum} 150 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPI
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N -20 800 -40 800 {lab=en}
C {lab_pin.sym} -40 800 0 0 {name=l54 lab=en}
N 20 770 40 770 {lab=vdda}
C {lab_pin.sym} 40 770 0 1 {name=l55 lab=vdda}
N 20 800 40 800 {lab=vdda}
C {lab_pin.sym} 40 800 0 1 {name=l56 lab=vdda}
N 20 830 40 830 {lab=en_b}
C {lab_pin.sym} 40 830 0 1 {name=l57 lab=en_b}
T {enable inverter PMOS, twice the NMOS} 150 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MPE
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 680 800 660 800 {lab=en}
C {lab_pin.sym} 660 800 0 0 {name=l58 lab=en}
N 720 770 740 770 {lab=vdda}
C {lab_pin.sym} 740 770 0 1 {name=l59 lab=vdda}
N 720 800 740 800 {lab=vdda}
C {lab_pin.sym} 740 800 0 1 {name=l60 lab=vdda}
N 720 830 740 830 {lab=pg}
C {lab_pin.sym} 740 830 0 1 {name=l61 lab=pg}
T {en low: PMOS gates to vdda, core off} 850 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MNAO
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 680 1000 660 1000 {lab=en_b}
C {lab_pin.sym} 660 1000 0 0 {name=l62 lab=en_b}
N 720 970 740 970 {lab=vbias_acq}
C {lab_pin.sym} 740 970 0 1 {name=l63 lab=vbias_acq}
N 720 1000 740 1000 {lab=vss}
C {lab_pin.sym} 740 1000 0 1 {name=l64 lab=vss}
N 720 1030 740 1030 {lab=vss}
C {lab_pin.sym} 740 1030 0 1 {name=l65 lab=vss}
T {en low: vbias_acq to vss, so the bank and the ring stop} 850 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNTO
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 1000 1360 1000 {lab=en_b}
C {lab_pin.sym} 1360 1000 0 0 {name=l66 lab=en_b}
N 1420 970 1440 970 {lab=vbias_trk}
C {lab_pin.sym} 1440 970 0 1 {name=l67 lab=vbias_trk}
N 1420 1000 1440 1000 {lab=vss}
C {lab_pin.sym} 1440 1000 0 1 {name=l68 lab=vss}
N 1420 1030 1440 1030 {lab=vss}
C {lab_pin.sym} 1440 1030 0 1 {name=l69 lab=vss}
T {en low: vbias_trk to vss} 1550 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MSU1
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N -20 1400 -40 1400 {lab=en_b}
C {lab_pin.sym} -40 1400 0 0 {name=l70 lab=en_b}
N 20 1370 40 1370 {lab=vdda}
C {lab_pin.sym} 40 1370 0 1 {name=l71 lab=vdda}
N 20 1400 40 1400 {lab=vdda}
C {lab_pin.sym} 40 1400 0 1 {name=l72 lab=vdda}
N 20 1430 40 1430 {lab=ns}
C {lab_pin.sym} 40 1430 0 1 {name=l73 lab=ns}
T {start-up pull-up, 0.15u/4u: weaker than MSU2 once the core runs} 150 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1400 0 0 {name=MSU2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 680 1400 660 1400 {lab=n1}
C {lab_pin.sym} 660 1400 0 0 {name=l74 lab=n1}
N 720 1370 740 1370 {lab=ns}
C {lab_pin.sym} 740 1370 0 1 {name=l75 lab=ns}
N 720 1400 740 1400 {lab=vss}
C {lab_pin.sym} 740 1400 0 1 {name=l76 lab=vss}
N 720 1430 740 1430 {lab=vss}
C {lab_pin.sym} 740 1430 0 1 {name=l77 lab=vss}
T {senses the core, releases the kick} 850 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MSU3
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 1400 1360 1400 {lab=ns}
C {lab_pin.sym} 1360 1400 0 0 {name=l78 lab=ns}
N 1420 1370 1440 1370 {lab=pg}
C {lab_pin.sym} 1440 1370 0 1 {name=l79 lab=pg}
N 1420 1400 1440 1400 {lab=vss}
C {lab_pin.sym} 1440 1400 0 1 {name=l80 lab=vss}
N 1420 1430 1440 1430 {lab=vss}
C {lab_pin.sym} 1440 1430 0 1 {name=l81 lab=vss}
T {kick: pulls the PMOS gates down while the core is off} 1550 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MSU4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2080 1400 2060 1400 {lab=en_b}
C {lab_pin.sym} 2060 1400 0 0 {name=l82 lab=en_b}
N 2120 1370 2140 1370 {lab=ns}
C {lab_pin.sym} 2140 1370 0 1 {name=l83 lab=ns}
N 2120 1400 2140 1400 {lab=vss}
C {lab_pin.sym} 2140 1400 0 1 {name=l84 lab=vss}
N 2120 1430 2140 1430 {lab=vss}
C {lab_pin.sym} 2140 1430 0 1 {name=l85 lab=vss}
T {en low: no kick} 2250 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MCT
l=10u
w=10u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N 2080 200 2060 200 {lab=vbias_trk}
C {lab_pin.sym} 2060 200 0 0 {name=l901 lab=vbias_trk}
N 2120 170 2140 170 {lab=vss}
C {lab_pin.sym} 2140 170 0 1 {name=l902 lab=vss}
N 2120 200 2140 200 {lab=vss}
C {lab_pin.sym} 2140 200 0 1 {name=l903 lab=vss}
N 2120 230 2140 230 {lab=vss}
C {lab_pin.sym} 2140 230 0 1 {name=l904 lab=vss}
T {MOS capacitor 10u x 10u x 4 on vbias_trk: a tracking unit switching draws its channel charge from this line rather than from the mirror} 2250 180 0 0 0.25 0.25 {}
