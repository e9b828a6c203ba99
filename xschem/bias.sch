v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=en}
C {ipin.sym} -800 40 0 0 {name=p2 lab=bypass}
C {opin.sym} -800 80 0 0 {name=p3 lab=vbias_acq}
C {opin.sym} -800 120 0 0 {name=p4 lab=vbias_trk}
C {iopin.sym} -800 160 0 0 {name=p5 lab=vdda}
C {iopin.sym} -800 200 0 0 {name=p6 lab=vss}
T {Constant-gm reference, gate-line filter with its start-up precharge, mirrors to the bank gate lines, enable and start-up} -800 -500 0 0 0.35 0.35 {}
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
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=n1}
N 20 -30 40 -30 {lab=n1}
C {lab_pin.sym} 40 -30 0 1 {name=l2 lab=n1}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 1 {name=l3 lab=vss}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 1 {name=l4 lab=vss}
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
C {lab_pin.sym} 660 0 0 0 {name=l5 lab=n1}
N 720 -30 740 -30 {lab=pg}
C {lab_pin.sym} 740 -30 0 1 {name=l6 lab=pg}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l7 lab=vss}
N 720 30 740 30 {lab=nr}
C {lab_pin.sym} 740 30 0 1 {name=l8 lab=nr}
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
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=nr}
N 1400 30 1420 30 {lab=vss}
C {lab_pin.sym} 1420 30 0 1 {name=l10 lab=vss}
T {rppd 1u x 20u, about 5.4 kOhm: core current near 22 uA with the core in moderate inversion} 1550 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=1u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N -20 -200 -40 -200 {lab=pg}
C {lab_pin.sym} -40 -200 0 0 {name=l11 lab=pg}
N 20 -230 40 -230 {lab=vdda}
C {lab_pin.sym} 40 -230 0 1 {name=l12 lab=vdda}
N 20 -200 40 -200 {lab=vdda}
C {lab_pin.sym} 40 -200 0 1 {name=l13 lab=vdda}
N 20 -170 40 -170 {lab=n1}
C {lab_pin.sym} 40 -170 0 1 {name=l14 lab=n1}
T {1u/1u x 2 core mirror, the unit of every PMOS mirror here} 150 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MP2
l=1u
w=1u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 680 -200 660 -200 {lab=pg}
C {lab_pin.sym} 660 -200 0 0 {name=l15 lab=pg}
N 720 -230 740 -230 {lab=vdda}
C {lab_pin.sym} 740 -230 0 1 {name=l16 lab=vdda}
N 720 -200 740 -200 {lab=vdda}
C {lab_pin.sym} 740 -200 0 1 {name=l17 lab=vdda}
N 720 -170 740 -170 {lab=pg}
C {lab_pin.sym} 740 -170 0 1 {name=l18 lab=pg}
T {core mirror diode} 850 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -300 0 0 {name=C3
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
N 1400 -330 1420 -330 {lab=vdda}
C {lab_pin.sym} 1420 -330 0 1 {name=l19 lab=vdda}
N 1400 -270 1420 -270 {lab=pg}
C {lab_pin.sym} 1420 -270 0 1 {name=l20 lab=pg}
T {cmim 10u x 10u: holds pg to vdda while the supply ramps} 1550 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -600 0 0 {name=RF
w=0.5u
l=16.5u
model=rhigh
body=vdda
spiceprefix=X
b=9
m=1}
N 0 -630 20 -630 {lab=pg}
C {lab_pin.sym} 20 -630 0 1 {name=l21 lab=pg}
N 0 -570 20 -570 {lab=pg_filter}
C {lab_pin.sym} 20 -570 0 1 {name=l22 lab=pg_filter}
T {rhigh 0.5u wide, 10 x 16.5u folded, about 370 squares or 0.5 MOhm: with CF a pole near 16 kHz at typical. Half the 1 MOhm first tried, because the mirrors' gate leakage flows through it and sets pg_filter above pg (0.18 nA, 0.09 mV at 27 C)} 150 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -600 0 0 {name=CF
model=cap_cmim
w=41u
l=41u
m=8
spiceprefix=X}
N 700 -630 720 -630 {lab=pg_filter}
C {lab_pin.sym} 720 -630 0 1 {name=l23 lab=pg_filter}
N 700 -570 720 -570 {lab=vdda}
C {lab_pin.sym} 720 -570 0 1 {name=l24 lab=vdda}
T {cmim 8 x 41u x 41u, about 20 pF, to vdda so the mirrors' source to gate voltage follows the supply. Bottom plate on vdda, so its capacitance to the substrate loads the supply rather than the filter node} 850 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -600 0 0 {name=CWF
model=cparasitic
C=10f
spiceprefix=X}
N 1400 -630 1420 -630 {lab=pg_filter}
C {lab_pin.sym} 1420 -630 0 1 {name=l25 lab=pg_filter}
N 1400 -570 1420 -570 {lab=vss}
C {lab_pin.sym} 1420 -570 0 1 {name=l26 lab=vss}
T {10 fF estimated wire to MPA and MPT} 1550 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPA
l=1u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N -20 400 -40 400 {lab=pg_filter}
C {lab_pin.sym} -40 400 0 0 {name=l27 lab=pg_filter}
N 20 370 40 370 {lab=vdda}
C {lab_pin.sym} 40 370 0 1 {name=l28 lab=vdda}
N 20 400 40 400 {lab=vdda}
C {lab_pin.sym} 40 400 0 1 {name=l29 lab=vdda}
N 20 430 40 430 {lab=vbias_acq}
C {lab_pin.sym} 40 430 0 1 {name=l30 lab=vbias_acq}
T {8 x core current, about 180 uA: with the bank's charge dummies a switching unit moves almost no charge on vbias_acq, so the diode no longer needs the 450 uA that once sped the line's recovery. 1u/1u units: with 2u/2u their gate leakage (0.7 nA at 27 C, 4 nA at ff, 125 C) moved the banks by 0.25 to 0.57 % after the release} 150 380 0 0 0.25 0.25 {}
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
C {lab_pin.sym} -40 600 0 0 {name=l31 lab=vbias_acq}
N 20 570 40 570 {lab=vbias_acq}
C {lab_pin.sym} 40 570 0 1 {name=l32 lab=vbias_acq}
N 20 600 40 600 {lab=vss}
C {lab_pin.sym} 40 600 0 1 {name=l33 lab=vss}
N 20 630 40 630 {lab=vss}
C {lab_pin.sym} 40 630 0 1 {name=l34 lab=vss}
T {8 acquisition units (3u/3u) as the diode, so the bank current is a geometric ratio} 150 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPT
l=1u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
N 680 400 660 400 {lab=pg_filter}
C {lab_pin.sym} 660 400 0 0 {name=l35 lab=pg_filter}
N 720 370 740 370 {lab=vdda}
C {lab_pin.sym} 740 370 0 1 {name=l36 lab=vdda}
N 720 400 740 400 {lab=vdda}
C {lab_pin.sym} 740 400 0 1 {name=l37 lab=vdda}
N 720 430 740 430 {lab=vbias_trk}
C {lab_pin.sym} 740 430 0 1 {name=l38 lab=vbias_trk}
T {0.8u/1u, about 9 uA for the tracking line: span near 2 acquisition steps} 850 380 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 660 600 0 0 {name=l39 lab=vbias_trk}
N 720 570 740 570 {lab=vbias_trk}
C {lab_pin.sym} 740 570 0 1 {name=l40 lab=vbias_trk}
N 720 600 740 600 {lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l41 lab=vss}
N 720 630 740 630 {lab=vss}
C {lab_pin.sym} 740 630 0 1 {name=l42 lab=vss}
T {72 tracking units as the diode, same unit as the bank: tracking span near 1.8 acquisition steps} 850 580 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 1400 570 1420 570 {lab=vbias_acq}
C {lab_pin.sym} 1420 570 0 1 {name=l43 lab=vbias_acq}
N 1400 630 1420 630 {lab=vss}
C {lab_pin.sym} 1420 630 0 1 {name=l44 lab=vss}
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
C {lab_pin.sym} 1360 200 0 0 {name=l45 lab=vbias_acq}
N 1420 170 1440 170 {lab=vss}
C {lab_pin.sym} 1440 170 0 1 {name=l46 lab=vss}
N 1420 200 1440 200 {lab=vss}
C {lab_pin.sym} 1440 200 0 1 {name=l47 lab=vss}
N 1420 230 1440 230 {lab=vss}
C {lab_pin.sym} 1440 230 0 1 {name=l48 lab=vss}
T {MOS capacitor 10u x 10u x 3, about 4 pF on vbias_acq. The 17 pF of the first cut turned each dip into a 20 ns drift} 1550 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=C2
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
N 2100 570 2120 570 {lab=vbias_trk}
C {lab_pin.sym} 2120 570 0 1 {name=l49 lab=vbias_trk}
N 2100 630 2120 630 {lab=vss}
C {lab_pin.sym} 2120 630 0 1 {name=l50 lab=vss}
T {cmim 10u x 10u, filter on vbias_trk} 2250 580 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 2060 200 0 0 {name=l51 lab=vbias_trk}
N 2120 170 2140 170 {lab=vss}
C {lab_pin.sym} 2140 170 0 1 {name=l52 lab=vss}
N 2120 200 2140 200 {lab=vss}
C {lab_pin.sym} 2140 200 0 1 {name=l53 lab=vss}
N 2120 230 2140 230 {lab=vss}
C {lab_pin.sym} 2140 230 0 1 {name=l54 lab=vss}
T {MOS capacitor 10u x 10u x 4 on vbias_trk: a tracking unit switching draws its channel charge from this line rather than from the mirror} 2250 180 0 0 0.25 0.25 {}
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
C {lab_pin.sym} -40 1000 0 0 {name=l55 lab=en}
N 20 970 40 970 {lab=en_b}
C {lab_pin.sym} 40 970 0 1 {name=l56 lab=en_b}
N 20 1000 40 1000 {lab=vss}
C {lab_pin.sym} 40 1000 0 1 {name=l57 lab=vss}
N 20 1030 40 1030 {lab=vss}
C {lab_pin.sym} 40 1030 0 1 {name=l58 lab=vss}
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
C {lab_pin.sym} -40 800 0 0 {name=l59 lab=en}
N 20 770 40 770 {lab=vdda}
C {lab_pin.sym} 40 770 0 1 {name=l60 lab=vdda}
N 20 800 40 800 {lab=vdda}
C {lab_pin.sym} 40 800 0 1 {name=l61 lab=vdda}
N 20 830 40 830 {lab=en_b}
C {lab_pin.sym} 40 830 0 1 {name=l62 lab=en_b}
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
C {lab_pin.sym} 660 800 0 0 {name=l63 lab=en}
N 720 770 740 770 {lab=vdda}
C {lab_pin.sym} 740 770 0 1 {name=l64 lab=vdda}
N 720 800 740 800 {lab=vdda}
C {lab_pin.sym} 740 800 0 1 {name=l65 lab=vdda}
N 720 830 740 830 {lab=pg}
C {lab_pin.sym} 740 830 0 1 {name=l66 lab=pg}
T {en low: core gates to vdda, core off} 850 780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPEF
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1380 800 1360 800 {lab=en}
C {lab_pin.sym} 1360 800 0 0 {name=l67 lab=en}
N 1420 770 1440 770 {lab=vdda}
C {lab_pin.sym} 1440 770 0 1 {name=l68 lab=vdda}
N 1420 800 1440 800 {lab=vdda}
C {lab_pin.sym} 1440 800 0 1 {name=l69 lab=vdda}
N 1420 830 1440 830 {lab=pg_filter}
C {lab_pin.sym} 1440 830 0 1 {name=l70 lab=pg_filter}
T {en low: mirror gates to vdda within a few us. Long and narrow, because a minimum device leaked 4 nA into pg_filter at ff, 125 C, 4 mV across RF} 1550 780 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 660 1000 0 0 {name=l71 lab=en_b}
N 720 970 740 970 {lab=vbias_acq}
C {lab_pin.sym} 740 970 0 1 {name=l72 lab=vbias_acq}
N 720 1000 740 1000 {lab=vss}
C {lab_pin.sym} 740 1000 0 1 {name=l73 lab=vss}
N 720 1030 740 1030 {lab=vss}
C {lab_pin.sym} 740 1030 0 1 {name=l74 lab=vss}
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
C {lab_pin.sym} 1360 1000 0 0 {name=l75 lab=en_b}
N 1420 970 1440 970 {lab=vbias_trk}
C {lab_pin.sym} 1440 970 0 1 {name=l76 lab=vbias_trk}
N 1420 1000 1440 1000 {lab=vss}
C {lab_pin.sym} 1440 1000 0 1 {name=l77 lab=vss}
N 1420 1030 1440 1030 {lab=vss}
C {lab_pin.sym} 1440 1030 0 1 {name=l78 lab=vss}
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
C {lab_pin.sym} -40 1400 0 0 {name=l79 lab=en_b}
N 20 1370 40 1370 {lab=vdda}
C {lab_pin.sym} 40 1370 0 1 {name=l80 lab=vdda}
N 20 1400 40 1400 {lab=vdda}
C {lab_pin.sym} 40 1400 0 1 {name=l81 lab=vdda}
N 20 1430 40 1430 {lab=ns}
C {lab_pin.sym} 40 1430 0 1 {name=l82 lab=ns}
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
C {lab_pin.sym} 660 1400 0 0 {name=l83 lab=n1}
N 720 1370 740 1370 {lab=ns}
C {lab_pin.sym} 740 1370 0 1 {name=l84 lab=ns}
N 720 1400 740 1400 {lab=vss}
C {lab_pin.sym} 740 1400 0 1 {name=l85 lab=vss}
N 720 1430 740 1430 {lab=vss}
C {lab_pin.sym} 740 1430 0 1 {name=l86 lab=vss}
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
C {lab_pin.sym} 1360 1400 0 0 {name=l87 lab=ns}
N 1420 1370 1440 1370 {lab=pg}
C {lab_pin.sym} 1440 1370 0 1 {name=l88 lab=pg}
N 1420 1400 1440 1400 {lab=vss}
C {lab_pin.sym} 1440 1400 0 1 {name=l89 lab=vss}
N 1420 1430 1440 1430 {lab=vss}
C {lab_pin.sym} 1440 1430 0 1 {name=l90 lab=vss}
T {kick: pulls the core gates down while the core is off} 1550 1380 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 2060 1400 0 0 {name=l91 lab=en_b}
N 2120 1370 2140 1370 {lab=ns}
C {lab_pin.sym} 2140 1370 0 1 {name=l92 lab=ns}
N 2120 1400 2140 1400 {lab=vss}
C {lab_pin.sym} 2140 1400 0 1 {name=l93 lab=vss}
N 2120 1430 2140 1430 {lab=vss}
C {lab_pin.sym} 2140 1430 0 1 {name=l94 lab=vss}
T {en low: no kick} 2250 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MBN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -20 2000 -40 2000 {lab=bypass}
C {lab_pin.sym} -40 2000 0 0 {name=l95 lab=bypass}
N 20 1970 40 1970 {lab=bypass_b}
C {lab_pin.sym} 40 1970 0 1 {name=l96 lab=bypass_b}
N 20 2000 40 2000 {lab=vss}
C {lab_pin.sym} 40 2000 0 1 {name=l97 lab=vss}
N 20 2030 40 2030 {lab=vss}
C {lab_pin.sym} 40 2030 0 1 {name=l98 lab=vss}
T {bypass inverter, minimum, so the port sees one small gate} 150 1980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MBP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N -20 1800 -40 1800 {lab=bypass}
C {lab_pin.sym} -40 1800 0 0 {name=l99 lab=bypass}
N 20 1770 40 1770 {lab=vdda}
C {lab_pin.sym} 40 1770 0 1 {name=l100 lab=vdda}
N 20 1800 40 1800 {lab=vdda}
C {lab_pin.sym} 40 1800 0 1 {name=l101 lab=vdda}
N 20 1830 40 1830 {lab=bypass_b}
C {lab_pin.sym} 40 1830 0 1 {name=l102 lab=bypass_b}
T {bypass inverter PMOS, twice the NMOS} 150 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=MBN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 680 2000 660 2000 {lab=bypass_b}
C {lab_pin.sym} 660 2000 0 0 {name=l103 lab=bypass_b}
N 720 1970 740 1970 {lab=bypass_i}
C {lab_pin.sym} 740 1970 0 1 {name=l104 lab=bypass_i}
N 720 2000 740 2000 {lab=vss}
C {lab_pin.sym} 740 2000 0 1 {name=l105 lab=vss}
N 720 2030 740 2030 {lab=vss}
C {lab_pin.sym} 740 2030 0 1 {name=l106 lab=vss}
T {second inverter, twice the first: drives the switch gates} 850 1980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=MBP2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
N 680 1800 660 1800 {lab=bypass_b}
C {lab_pin.sym} 660 1800 0 0 {name=l107 lab=bypass_b}
N 720 1770 740 1770 {lab=vdda}
C {lab_pin.sym} 740 1770 0 1 {name=l108 lab=vdda}
N 720 1800 740 1800 {lab=vdda}
C {lab_pin.sym} 740 1800 0 1 {name=l109 lab=vdda}
N 720 1830 740 1830 {lab=bypass_i}
C {lab_pin.sym} 740 1830 0 1 {name=l110 lab=bypass_i}
T {second inverter PMOS} 850 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNR
l=2u
w=4u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N -20 2400 -40 2400 {lab=copy_gate}
C {lab_pin.sym} -40 2400 0 0 {name=l111 lab=copy_gate}
N 20 2370 40 2370 {lab=pg_copy}
C {lab_pin.sym} 40 2370 0 1 {name=l112 lab=pg_copy}
N 20 2400 40 2400 {lab=vss}
C {lab_pin.sym} 40 2400 0 1 {name=l113 lab=vss}
N 20 2430 40 2430 {lab=copy_source}
C {lab_pin.sym} 40 2430 0 1 {name=l114 lab=copy_source}
T {8 x MN2, same unit: with RR it draws 8 x the core current at the same current density, so pg_copy sits at pg} 150 2380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 2400 0 0 {name=RR
w=1u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=8}
N 700 2370 720 2370 {lab=copy_source}
C {lab_pin.sym} 720 2370 0 1 {name=l115 lab=copy_source}
N 700 2430 720 2430 {lab=vss}
C {lab_pin.sym} 720 2430 0 1 {name=l116 lab=vss}
T {8 x R1 in parallel, the same resistor unit, so the copy's degeneration matches the core's exactly} 850 2380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=MPR
l=1u
w=1u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 1380 2400 1360 2400 {lab=pg_copy}
C {lab_pin.sym} 1360 2400 0 0 {name=l117 lab=pg_copy}
N 1420 2370 1440 2370 {lab=vdda}
C {lab_pin.sym} 1440 2370 0 1 {name=l118 lab=vdda}
N 1420 2400 1440 2400 {lab=vdda}
C {lab_pin.sym} 1440 2400 0 1 {name=l119 lab=vdda}
N 1420 2430 1440 2430 {lab=pg_copy}
C {lab_pin.sym} 1440 2430 0 1 {name=l120 lab=pg_copy}
T {8 x MP2: pg_copy drives CF from about 180 uA. With 4 x it brought CF within 0.01 % only 1.2 us after the supply at typical} 1550 2380 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2400 0 0 {name=CWC
model=cparasitic
C=5f
spiceprefix=X}
N 2100 2370 2120 2370 {lab=pg_copy}
C {lab_pin.sym} 2120 2370 0 1 {name=l121 lab=pg_copy}
N 2100 2430 2120 2430 {lab=vss}
C {lab_pin.sym} 2120 2430 0 1 {name=l122 lab=vss}
T {5 fF estimated wire of the copy} 2250 2380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2800 0 0 {name=MPU
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 2080 2800 2060 2800 {lab=bypass_i}
C {lab_pin.sym} 2060 2800 0 0 {name=l123 lab=bypass_i}
N 2120 2770 2140 2770 {lab=vdda}
C {lab_pin.sym} 2140 2770 0 1 {name=l124 lab=vdda}
N 2120 2800 2140 2800 {lab=vdda}
C {lab_pin.sym} 2140 2800 0 1 {name=l125 lab=vdda}
N 2120 2830 2140 2830 {lab=pg_copy}
C {lab_pin.sym} 2140 2830 0 1 {name=l126 lab=pg_copy}
T {holds pg_copy at vdda once released, so the idle copy leaves no node set by leakage alone. Weak, so it moves nothing through MT1N while that switch opens} 2250 2780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MGN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -20 2800 -40 2800 {lab=bypass_i}
C {lab_pin.sym} -40 2800 0 0 {name=l127 lab=bypass_i}
N 20 2770 40 2770 {lab=n1}
C {lab_pin.sym} 40 2770 0 1 {name=l128 lab=n1}
N 20 2800 40 2800 {lab=vss}
C {lab_pin.sym} 40 2800 0 1 {name=l129 lab=vss}
N 20 2830 40 2830 {lab=copy_gate}
C {lab_pin.sym} 40 2830 0 1 {name=l130 lab=copy_gate}
T {copy gate switch: the copy stops by its gate, because cutting its drain current dragged n1 through the copy's gate and kicked pg by 90 mV} 150 2780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2800 0 0 {name=MGP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 680 2800 660 2800 {lab=bypass_b}
C {lab_pin.sym} 660 2800 0 0 {name=l131 lab=bypass_b}
N 720 2770 740 2770 {lab=copy_gate}
C {lab_pin.sym} 740 2770 0 1 {name=l132 lab=copy_gate}
N 720 2800 740 2800 {lab=vdda}
C {lab_pin.sym} 740 2800 0 1 {name=l133 lab=vdda}
N 720 2830 740 2830 {lab=n1}
C {lab_pin.sym} 740 2830 0 1 {name=l134 lab=n1}
T {copy gate switch PMOS, same width} 850 2780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2800 0 0 {name=MGD
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 2800 1360 2800 {lab=bypass_b}
C {lab_pin.sym} 1360 2800 0 0 {name=l135 lab=bypass_b}
N 1420 2770 1440 2770 {lab=copy_gate}
C {lab_pin.sym} 1440 2770 0 1 {name=l136 lab=copy_gate}
N 1420 2800 1440 2800 {lab=vss}
C {lab_pin.sym} 1440 2800 0 1 {name=l137 lab=vss}
N 1420 2830 1440 2830 {lab=vss}
C {lab_pin.sym} 1440 2830 0 1 {name=l138 lab=vss}
T {pulls the copy's gate down once released. Weak, so it draws almost nothing from n1 while MGN and MGP open} 1550 2780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MT1N
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N -20 3200 -40 3200 {lab=bypass_i}
C {lab_pin.sym} -40 3200 0 0 {name=l139 lab=bypass_i}
N 20 3170 40 3170 {lab=pg_copy}
C {lab_pin.sym} 40 3170 0 1 {name=l140 lab=pg_copy}
N 20 3200 40 3200 {lab=vss}
C {lab_pin.sym} 40 3200 0 1 {name=l141 lab=vss}
N 20 3230 40 3230 {lab=tee}
C {lab_pin.sym} 40 3230 0 1 {name=l142 lab=tee}
T {tee switch, copy side: 4u NMOS, about 1 kOhm in series with CF} 150 3180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3200 0 0 {name=MT1P
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
N 680 3200 660 3200 {lab=bypass_b}
C {lab_pin.sym} 660 3200 0 0 {name=l143 lab=bypass_b}
N 720 3170 740 3170 {lab=tee}
C {lab_pin.sym} 740 3170 0 1 {name=l144 lab=tee}
N 720 3200 740 3200 {lab=vdda}
C {lab_pin.sym} 740 3200 0 1 {name=l145 lab=vdda}
N 720 3230 740 3230 {lab=pg_copy}
C {lab_pin.sym} 740 3230 0 1 {name=l146 lab=pg_copy}
T {8u PMOS: carries the precharge while pg_filter is still high and the NMOS is off} 850 3180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MT2N
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N -20 3600 -40 3600 {lab=bypass_i}
C {lab_pin.sym} -40 3600 0 0 {name=l147 lab=bypass_i}
N 20 3570 40 3570 {lab=tee}
C {lab_pin.sym} 40 3570 0 1 {name=l148 lab=tee}
N 20 3600 40 3600 {lab=vss}
C {lab_pin.sym} 40 3600 0 1 {name=l149 lab=vss}
N 20 3630 40 3630 {lab=pg_filter}
C {lab_pin.sym} 40 3630 0 1 {name=l150 lab=pg_filter}
T {tee switch, filter side: 4u NMOS} 150 3580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3600 0 0 {name=MT2P
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
N 680 3600 660 3600 {lab=bypass_b}
C {lab_pin.sym} 660 3600 0 0 {name=l151 lab=bypass_b}
N 720 3570 740 3570 {lab=pg_filter}
C {lab_pin.sym} 740 3570 0 1 {name=l152 lab=pg_filter}
N 720 3600 740 3600 {lab=vdda}
C {lab_pin.sym} 740 3600 0 1 {name=l153 lab=vdda}
N 720 3630 740 3630 {lab=tee}
C {lab_pin.sym} 740 3630 0 1 {name=l154 lab=tee}
T {3u PMOS, narrower than MT1P, so its gate's rising edge roughly offsets the NMOS's charge into CF at the release} 850 3580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3200 0 0 {name=MT3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1380 3200 1360 3200 {lab=bypass_b}
C {lab_pin.sym} 1360 3200 0 0 {name=l155 lab=bypass_b}
N 1420 3170 1440 3170 {lab=tee}
C {lab_pin.sym} 1440 3170 0 1 {name=l156 lab=tee}
N 1420 3200 1440 3200 {lab=vss}
C {lab_pin.sym} 1440 3200 0 1 {name=l157 lab=vss}
N 1420 3230 1440 3230 {lab=pg}
C {lab_pin.sym} 1440 3230 0 1 {name=l158 lab=pg}
T {holds the tee at pg once released, so MT2N and MT2P see no voltage and leak nothing into CF} 1550 3180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3200 0 0 {name=MT3P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2080 3200 2060 3200 {lab=bypass_i}
C {lab_pin.sym} 2060 3200 0 0 {name=l159 lab=bypass_i}
N 2120 3170 2140 3170 {lab=pg}
C {lab_pin.sym} 2140 3170 0 1 {name=l160 lab=pg}
N 2120 3200 2140 3200 {lab=vdda}
C {lab_pin.sym} 2140 3200 0 1 {name=l161 lab=vdda}
N 2120 3230 2140 3230 {lab=tee}
C {lab_pin.sym} 2140 3230 0 1 {name=l162 lab=tee}
T {tee hold PMOS} 2250 3180 0 0 0.25 0.25 {}
