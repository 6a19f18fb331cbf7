v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_core    Op-amp-forced dVBE PTAT core with start-up} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VSS}
C {opin.sym} -400 -360 0 0 {name=p2 lab=VBP}
C {opin.sym} -400 -340 0 0 {name=p3 lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=2u l=20u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {unit at I1, moderate inversion, 40 um2 for flicker and copy drift} -30 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2a w=2u l=20u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 280 30 0 1 {name=l8 sig_type=std_logic lab=B}
C {lab_pin.sym} 240 0 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {4 units, 4 I1} 230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2b w=2u l=20u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 540 30 0 1 {name=l12 sig_type=std_logic lab=B}
C {lab_pin.sym} 500 0 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2c w=2u l=20u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 800 30 0 1 {name=l16 sig_type=std_logic lab=B}
C {lab_pin.sym} 760 0 0 0 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP2d w=2u l=20u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1060 30 0 1 {name=l20 sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 0 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 -30 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP3 w=2u l=20u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1320 30 0 1 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 0 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1320 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {unit, feeds VBN} 1270 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MN0 w=1u l=10u model=sg13_lv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1540 0 0 0 {name=l29 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {NMOS unit, VBN diode} 1530 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1820 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 -30 0 1 {name=l32 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1800 0 0 0 {name=l33 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1840 30 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {QA, 8 units at I1/8} 1790 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 220 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 190 0 1 {name=l36 sig_type=std_logic lab=QA}
C {lab_pin.sym} -20 220 0 0 {name=l37 sig_type=std_logic lab=QA}
C {lab_pin.sym} 20 250 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 220 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 190 0 1 {name=l40 sig_type=std_logic lab=QA}
C {lab_pin.sym} 240 220 0 0 {name=l41 sig_type=std_logic lab=QA}
C {lab_pin.sym} 280 250 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 220 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 520 220 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 190 0 1 {name=l44 sig_type=std_logic lab=QA}
C {lab_pin.sym} 500 220 0 0 {name=l45 sig_type=std_logic lab=QA}
C {lab_pin.sym} 540 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 220 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 220 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 190 0 1 {name=l48 sig_type=std_logic lab=QA}
C {lab_pin.sym} 760 220 0 0 {name=l49 sig_type=std_logic lab=QA}
C {lab_pin.sym} 800 250 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 220 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 220 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 190 0 1 {name=l52 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1020 220 0 0 {name=l53 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1060 250 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 220 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 220 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 190 0 1 {name=l56 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1280 220 0 0 {name=l57 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1320 250 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 220 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 220 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 190 0 1 {name=l60 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1540 220 0 0 {name=l61 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1580 250 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 220 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1820 220 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 190 0 1 {name=l64 sig_type=std_logic lab=B}
C {lab_pin.sym} 1800 220 0 0 {name=l65 sig_type=std_logic lab=QBB}
C {lab_pin.sym} 1840 250 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 220 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {QB, centre unit at 4 I1} 1790 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 440 0 0 {name=R1a model=rhigh spiceprefix=X body=VSS w=0.5e-6 l=72e-6 b=0 m=1 value=""}
C {lab_pin.sym} 0 410 0 1 {name=l68 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 470 0 1 {name=l69 sig_type=std_logic lab=R1B}
T {R1, 4 units of 0.23 MOhm} -30 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 440 0 0 {name=R1b model=rhigh spiceprefix=X body=VSS w=0.5e-6 l=72e-6 b=0 m=1 value=""}
C {lab_pin.sym} 260 410 0 1 {name=l70 sig_type=std_logic lab=R1B}
C {lab_pin.sym} 260 470 0 1 {name=l71 sig_type=std_logic lab=R1C}
C {sg13g2_pr/rhigh.sym} 520 440 0 0 {name=R1c model=rhigh spiceprefix=X body=VSS w=0.5e-6 l=72e-6 b=0 m=1 value=""}
C {lab_pin.sym} 520 410 0 1 {name=l72 sig_type=std_logic lab=R1C}
C {lab_pin.sym} 520 470 0 1 {name=l73 sig_type=std_logic lab=R1D}
C {sg13g2_pr/rhigh.sym} 780 440 0 0 {name=R1d model=rhigh spiceprefix=X body=VSS w=0.5e-6 l=72e-6 b=0 m=1 value=""}
C {lab_pin.sym} 780 410 0 1 {name=l74 sig_type=std_logic lab=R1D}
C {lab_pin.sym} 780 470 0 1 {name=l75 sig_type=std_logic lab=QA}
C {sg13g2_pr/rhigh.sym} 1040 440 0 0 {name=R2 model=rhigh spiceprefix=X body=VSS w=0.5e-6 l=72e-6 b=0 m=1 value=""}
C {lab_pin.sym} 1040 410 0 1 {name=l76 sig_type=std_logic lab=B}
C {lab_pin.sym} 1040 470 0 1 {name=l77 sig_type=std_logic lab=QBB}
T {R2 = R1/4, beta compensation} 1010 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MN1 w=1u l=16u model=sg13_lv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1320 410 0 1 {name=l78 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1280 440 0 0 {name=l79 sig_type=std_logic lab=A}
C {lab_pin.sym} 1320 470 0 1 {name=l80 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1320 440 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {pair, narrow for VGS, keeps MN1 out of triode at slow} 1270 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=MN2 w=1u l=16u model=sg13_lv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1580 410 0 1 {name=l82 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1540 440 0 0 {name=l83 sig_type=std_logic lab=B}
C {lab_pin.sym} 1580 470 0 1 {name=l84 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1580 440 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {16 um2 for 1 mV offset} 1530 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 440 0 0 {name=MN3 w=1u l=10u model=sg13_lv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1840 410 0 1 {name=l86 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1800 440 0 0 {name=l87 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1840 470 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 440 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {tail, one NMOS unit} 1790 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP4 w=2u l=40u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 690 0 1 {name=l90 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 660 0 0 {name=l91 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 630 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 660 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {load diode, half a unit at I1/2, unit width} -30 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 660 0 0 {name=MP5 w=2u l=40u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 280 690 0 1 {name=l94 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 240 660 0 0 {name=l95 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 630 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 660 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {VSD matches P1, no systematic offset} 230 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=C1a model=cap_cmim spiceprefix=X w=26e-6 l=26e-6 m=1}
C {lab_pin.sym} 520 630 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 690 0 1 {name=l99 sig_type=std_logic lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 620 660 0 0 {name=C1b model=cap_cmim spiceprefix=X w=26e-6 l=26e-6 m=1}
C {lab_pin.sym} 620 630 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 690 0 1 {name=l201 sig_type=std_logic lab=VBP}
T {dominant pole at VBP, 2 x 1.0 pF, generator stops at 30 um} 490 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=MS1 w=0.15u l=40u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 800 690 0 1 {name=l100 sig_type=std_logic lab=SU}
C {lab_pin.sym} 760 660 0 0 {name=l101 sig_type=std_logic lab=A}
C {lab_pin.sym} 800 630 0 1 {name=l102 sig_type=std_logic lab=SU2}
C {lab_pin.sym} 800 660 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {start-up pull-up, off when A is up} 750 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MS2 w=0.15u l=40u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1060 690 0 1 {name=l104 sig_type=std_logic lab=SU2}
C {lab_pin.sym} 1020 660 0 0 {name=l105 sig_type=std_logic lab=A}
C {lab_pin.sym} 1060 630 0 1 {name=l106 sig_type=std_logic lab=SU3}
C {lab_pin.sym} 1060 660 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {stacked for a few nA} 1010 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 660 0 0 {name=MS3 w=0.15u l=40u model=sg13_lv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1320 690 0 1 {name=l108 sig_type=std_logic lab=SU3}
C {lab_pin.sym} 1280 660 0 0 {name=l109 sig_type=std_logic lab=A}
C {lab_pin.sym} 1320 630 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 660 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=MS4 w=1u l=10u model=sg13_lv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1580 630 0 1 {name=l112 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1540 660 0 0 {name=l113 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1580 690 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 660 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {senses core current} 1530 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 660 0 0 {name=MS5 w=0.5u l=1u model=sg13_hv_nmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1840 630 0 1 {name=l116 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1800 660 0 0 {name=l117 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1840 690 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 660 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {pulls VBP down at zero current, thick oxide leaks pA at ff hot} 1790 705 0 0 0.2 0.2 {}
