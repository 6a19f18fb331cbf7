v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
trim_dac.sch    Segmented trim mirror of the PTAT current
------------------------------------------------------------------------------} -40 -1560 0 0 0.4 0.4 {}
C {iopin.sym} 40 -1400 0 0 {name=p1 lab=VDD}
C {iopin.sym} 180 -1400 0 0 {name=p2 lab=VSS}
C {ipin.sym} 320 -1400 0 0 {name=p3 lab=VBP}
C {ipin.sym} 460 -1400 0 0 {name=p4 lab=RANGE2}
C {ipin.sym} 600 -1400 0 0 {name=p5 lab=RANGE1}
C {ipin.sym} 740 -1400 0 0 {name=p6 lab=RANGE0}
C {ipin.sym} 880 -1400 0 0 {name=p7 lab=CODE7}
C {ipin.sym} 1020 -1400 0 0 {name=p8 lab=CODE6}
C {ipin.sym} 1160 -1400 0 0 {name=p9 lab=CODE5}
C {ipin.sym} 1300 -1400 0 0 {name=p10 lab=CODE4}
C {ipin.sym} 1440 -1400 0 0 {name=p11 lab=CODE3}
C {ipin.sym} 1580 -1400 0 0 {name=p12 lab=CODE2}
C {ipin.sym} 1720 -1400 0 0 {name=p13 lab=CODE1}
C {ipin.sym} 1860 -1400 0 0 {name=p14 lab=CODE0}
C {opin.sym} 2000 -1400 0 0 {name=p15 lab=IOUT}
T {Copy of VBP, NMOS turnaround} 0 -1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -1150 0 0 {name=MPR l=20u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -1120 0 0 {name=l1 lab=NC}
C {lab_pin.sym} 60 -1180 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -1150 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 60 -1150 0 0 {name=l4 lab=VDD}
T {core P1 unit, copies I1} 100 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -1000 0 0 {name=MNC0 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -1030 0 0 {name=l5 lab=NC}
C {lab_pin.sym} 60 -970 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 20 -1000 0 0 {name=l7 lab=NC}
C {lab_pin.sym} 60 -1000 0 0 {name=l8 lab=VSS}
T {cascode diode, one unit, 2u/20u} 100 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -880 0 0 {name=MN0 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -910 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 60 -850 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 -880 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 60 -880 0 0 {name=l12 lab=VSS}
T {unit diode, 2u/20u, 40 um2 against threshold drift} 100 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -880 0 0 {name=MN1 l=20u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -910 0 0 {name=l13 lab=Y1}
C {lab_pin.sym} 420 -850 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 380 -880 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 420 -880 0 0 {name=l16 lab=VSS}
T {8 units of 2u/20u, 8 I1 into the gate line} 460 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1000 0 0 {name=MNC1 l=20u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 0 {name=l17 lab=GL}
C {lab_pin.sym} 420 -970 0 0 {name=l18 lab=Y1}
C {lab_pin.sym} 380 -1000 0 0 {name=l19 lab=NC}
C {lab_pin.sym} 420 -1000 0 0 {name=l20 lab=VSS}
T {8 units of 2u/20u, holds Y1 at NB} 460 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -880 0 0 {name=MN2 l=50u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -910 0 0 {name=l21 lab=Y2}
C {lab_pin.sym} 780 -850 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 740 -880 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 780 -880 0 0 {name=l24 lab=VSS}
T {1u/50u, about I1/4 for the cascode bias} 820 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -1000 0 0 {name=MNC2 l=50u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -1030 0 0 {name=l25 lab=VCAS}
C {lab_pin.sym} 780 -970 0 0 {name=l26 lab=Y2}
C {lab_pin.sym} 740 -1000 0 0 {name=l27 lab=NC}
C {lab_pin.sym} 780 -1000 0 0 {name=l28 lab=VSS}
T {as MN2} 820 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -1270 0 0 {name=MB1 l=11u w=25u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -1240 0 0 {name=l29 lab=A}
C {lab_pin.sym} 780 -1300 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 740 -1270 0 0 {name=l31 lab=A}
C {lab_pin.sym} 780 -1270 0 0 {name=l32 lab=VDD}
T {25 units at about 6 u, unit VSD = VSG + 60 mV} 820 -1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -1150 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -1120 0 0 {name=l33 lab=VCAS}
C {lab_pin.sym} 780 -1180 0 0 {name=l34 lab=A}
C {lab_pin.sym} 740 -1150 0 0 {name=l35 lab=VCAS}
C {lab_pin.sym} 780 -1150 0 0 {name=l36 lab=VDD}
T {near the current density of MC, so Y sits near A} 820 -1170 0 0 0.2 0.2 {}
T {Gate line reference, 3200 units at u} 1120 -1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -1150 0 0 {name=MD l=11u w=3200u ng=3200 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -1120 0 0 {name=l37 lab=GL}
C {lab_pin.sym} 1140 -1180 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1100 -1150 0 0 {name=l39 lab=GL}
C {lab_pin.sym} 1140 -1150 0 0 {name=l40 lab=VDD}
T {3200 units, 8 I1 / 3200 = u} 1180 -1170 0 0 0.2 0.2 {}
T {Gate line kick at start} 1560 -1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -1150 0 0 {name=MK l=11u w=128u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -1120 0 0 {name=l41 lab=SP}
C {lab_pin.sym} 1580 -1180 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1540 -1150 0 0 {name=l43 lab=GL}
C {lab_pin.sym} 1580 -1150 0 0 {name=l44 lab=VDD}
T {128 units, 0.32 I1 when settled} 1620 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -1000 0 0 {name=MSK1 l=40u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -1030 0 0 {name=l45 lab=SP}
C {lab_pin.sym} 1580 -970 0 0 {name=l46 lab=SK}
C {lab_pin.sym} 1540 -1000 0 0 {name=l47 lab=NB}
C {lab_pin.sym} 1580 -1000 0 0 {name=l48 lab=VSS}
T {1u/40u, sets the trip ratio} 1620 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -1000 0 0 {name=MSK2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -1030 0 0 {name=l257 lab=SK}
C {lab_pin.sym} 1960 -970 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 1920 -1000 0 0 {name=l259 lab=NB}
C {lab_pin.sym} 1960 -1000 0 0 {name=l260 lab=VSS}
T {1u/10u, short to keep NB's gate leak low} 2000 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -1150 0 0 {name=MKR l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -1120 0 0 {name=l261 lab=SP}
C {lab_pin.sym} 1960 -1180 0 0 {name=l262 lab=GL}
C {lab_pin.sym} 1920 -1150 0 0 {name=l263 lab=SP}
C {lab_pin.sym} 1960 -1150 0 0 {name=l264 lab=VDD}
T {0.15u/30u diode from the line} 2000 -1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -850 0 0 {name=MKI l=1.2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -820 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1580 -880 0 0 {name=l50 lab=GL}
C {lab_pin.sym} 1540 -850 0 0 {name=l51 lab=SP}
C {lab_pin.sym} 1580 -850 0 0 {name=l52 lab=VDD}
T {2.5u/1.2u, 400 times MKR} 1620 -870 0 0 0.2 0.2 {}
T {MSK1 and MSK2 sink 0.22 I1, so the kick stops at 0.7 of the settled MK current. MKI copies the} 1560 -780 0 0 0.2 0.2 {}
T {shortfall that MKR carries, so the line slows as it nears that point and lands close to its final value.} 1560 -750 0 0 0.2 0.2 {}
T {MK then outruns the reference and lifts SP to within 45 mV of VDD, which reverse biases MKI} 1560 -720 0 0 0.2 0.2 {}
T {and MKR. Off leakage at ff, 1.32 V and 70 C is 9 pA in MKI and 1 pA in MKR, and each MSK gate draws 10 pA or less.} 1560 -690 0 0 0.2 0.2 {}
T {Output units, cascode and bit switches} 0 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -500 0 0 {name=MUBASE l=11u w=776u ng=776 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -470 0 0 {name=l53 lab=X_BASE}
C {lab_pin.sym} 60 -530 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l55 lab=GL}
C {lab_pin.sym} 60 -500 0 0 {name=l56 lab=VDD}
T {776 units} 100 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -380 0 0 {name=MSBASE l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -350 0 0 {name=l57 lab=Y}
C {lab_pin.sym} 60 -410 0 0 {name=l58 lab=X_BASE}
C {lab_pin.sym} 20 -380 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 60 -380 0 0 {name=l60 lab=VDD}
T {always on, width in step with the switches} 100 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -500 0 0 {name=MUR2 l=11u w=896u ng=896 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -470 0 0 {name=l61 lab=X_R2}
C {lab_pin.sym} 440 -530 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 400 -500 0 0 {name=l63 lab=GL}
C {lab_pin.sym} 440 -500 0 0 {name=l64 lab=VDD}
T {896 units} 480 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -380 0 0 {name=MSR2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -350 0 0 {name=l65 lab=Y}
C {lab_pin.sym} 440 -410 0 0 {name=l66 lab=X_R2}
C {lab_pin.sym} 400 -380 0 0 {name=l67 lab=SW_R2}
C {lab_pin.sym} 440 -380 0 0 {name=l68 lab=VDD}
T {thick oxide, 2 um for 896 units} 480 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -240 0 0 {name=MIPR2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -210 0 0 {name=l69 lab=SW_R2}
C {lab_pin.sym} 440 -270 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 400 -240 0 0 {name=l71 lab=RANGE2}
C {lab_pin.sym} 440 -240 0 0 {name=l72 lab=VDD}
T {static input, small} 480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 0 {name=MINR2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -150 0 0 {name=l73 lab=SW_R2}
C {lab_pin.sym} 440 -90 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 400 -120 0 0 {name=l75 lab=RANGE2}
C {lab_pin.sym} 440 -120 0 0 {name=l76 lab=VSS}
T {static input, small} 480 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=MUR1 l=11u w=448u ng=448 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 0 {name=l77 lab=X_R1}
C {lab_pin.sym} 820 -530 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 780 -500 0 0 {name=l79 lab=GL}
C {lab_pin.sym} 820 -500 0 0 {name=l80 lab=VDD}
T {448 units} 860 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -380 0 0 {name=MSR1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -350 0 0 {name=l81 lab=Y}
C {lab_pin.sym} 820 -410 0 0 {name=l82 lab=X_R1}
C {lab_pin.sym} 780 -380 0 0 {name=l83 lab=SW_R1}
C {lab_pin.sym} 820 -380 0 0 {name=l84 lab=VDD}
T {thick oxide, 1 um for 448 units} 860 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=MIPR1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 0 {name=l85 lab=SW_R1}
C {lab_pin.sym} 820 -270 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 780 -240 0 0 {name=l87 lab=RANGE1}
C {lab_pin.sym} 820 -240 0 0 {name=l88 lab=VDD}
T {static input, small} 860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MINR1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 0 {name=l89 lab=SW_R1}
C {lab_pin.sym} 820 -90 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 780 -120 0 0 {name=l91 lab=RANGE1}
C {lab_pin.sym} 820 -120 0 0 {name=l92 lab=VSS}
T {static input, small} 860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -500 0 0 {name=MUR0 l=11u w=224u ng=224 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -470 0 0 {name=l93 lab=X_R0}
C {lab_pin.sym} 1200 -530 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1160 -500 0 0 {name=l95 lab=GL}
C {lab_pin.sym} 1200 -500 0 0 {name=l96 lab=VDD}
T {224 units} 1240 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -380 0 0 {name=MSR0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -350 0 0 {name=l97 lab=Y}
C {lab_pin.sym} 1200 -410 0 0 {name=l98 lab=X_R0}
C {lab_pin.sym} 1160 -380 0 0 {name=l99 lab=SW_R0}
C {lab_pin.sym} 1200 -380 0 0 {name=l100 lab=VDD}
T {thick oxide, 0.5 um for 224 units} 1240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -240 0 0 {name=MIPR0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -210 0 0 {name=l101 lab=SW_R0}
C {lab_pin.sym} 1200 -270 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1160 -240 0 0 {name=l103 lab=RANGE0}
C {lab_pin.sym} 1200 -240 0 0 {name=l104 lab=VDD}
T {static input, small} 1240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -120 0 0 {name=MINR0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -150 0 0 {name=l105 lab=SW_R0}
C {lab_pin.sym} 1200 -90 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1160 -120 0 0 {name=l107 lab=RANGE0}
C {lab_pin.sym} 1200 -120 0 0 {name=l108 lab=VSS}
T {static input, small} 1240 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -500 0 0 {name=MUC4 l=11u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -470 0 0 {name=l157 lab=X_C4}
C {lab_pin.sym} 1580 -530 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 1540 -500 0 0 {name=l159 lab=GL}
C {lab_pin.sym} 1580 -500 0 0 {name=l160 lab=VDD}
T {16 units} 1620 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -380 0 0 {name=MSC4 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -350 0 0 {name=l161 lab=Y}
C {lab_pin.sym} 1580 -410 0 0 {name=l162 lab=X_C4}
C {lab_pin.sym} 1540 -380 0 0 {name=l163 lab=SW_C4}
C {lab_pin.sym} 1580 -380 0 0 {name=l164 lab=VDD}
T {thick oxide, minimum width} 1620 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -240 0 0 {name=MIPC4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -210 0 0 {name=l165 lab=SW_C4}
C {lab_pin.sym} 1580 -270 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 1540 -240 0 0 {name=l167 lab=CODE4}
C {lab_pin.sym} 1580 -240 0 0 {name=l168 lab=VDD}
T {static input, small} 1620 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -120 0 0 {name=MINC4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -150 0 0 {name=l169 lab=SW_C4}
C {lab_pin.sym} 1580 -90 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 1540 -120 0 0 {name=l171 lab=CODE4}
C {lab_pin.sym} 1580 -120 0 0 {name=l172 lab=VSS}
T {static input, small} 1620 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -500 0 0 {name=MUC3 l=11u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -470 0 0 {name=l173 lab=X_C3}
C {lab_pin.sym} 1960 -530 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 1920 -500 0 0 {name=l175 lab=GL}
C {lab_pin.sym} 1960 -500 0 0 {name=l176 lab=VDD}
T {8 units} 2000 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -380 0 0 {name=MSC3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -350 0 0 {name=l177 lab=Y}
C {lab_pin.sym} 1960 -410 0 0 {name=l178 lab=X_C3}
C {lab_pin.sym} 1920 -380 0 0 {name=l179 lab=SW_C3}
C {lab_pin.sym} 1960 -380 0 0 {name=l180 lab=VDD}
T {thick oxide, minimum width} 2000 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -240 0 0 {name=MIPC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -210 0 0 {name=l181 lab=SW_C3}
C {lab_pin.sym} 1960 -270 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 1920 -240 0 0 {name=l183 lab=CODE3}
C {lab_pin.sym} 1960 -240 0 0 {name=l184 lab=VDD}
T {static input, small} 2000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -120 0 0 {name=MINC3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -150 0 0 {name=l185 lab=SW_C3}
C {lab_pin.sym} 1960 -90 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1920 -120 0 0 {name=l187 lab=CODE3}
C {lab_pin.sym} 1960 -120 0 0 {name=l188 lab=VSS}
T {static input, small} 2000 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -500 0 0 {name=MUC2 l=11u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -470 0 0 {name=l189 lab=X_C2}
C {lab_pin.sym} 2340 -530 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 2300 -500 0 0 {name=l191 lab=GL}
C {lab_pin.sym} 2340 -500 0 0 {name=l192 lab=VDD}
T {4 units} 2380 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -380 0 0 {name=MSC2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -350 0 0 {name=l193 lab=Y}
C {lab_pin.sym} 2340 -410 0 0 {name=l194 lab=X_C2}
C {lab_pin.sym} 2300 -380 0 0 {name=l195 lab=SW_C2}
C {lab_pin.sym} 2340 -380 0 0 {name=l196 lab=VDD}
T {thick oxide, minimum width} 2380 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -240 0 0 {name=MIPC2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -210 0 0 {name=l197 lab=SW_C2}
C {lab_pin.sym} 2340 -270 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 2300 -240 0 0 {name=l199 lab=CODE2}
C {lab_pin.sym} 2340 -240 0 0 {name=l200 lab=VDD}
T {static input, small} 2380 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -120 0 0 {name=MINC2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -150 0 0 {name=l201 lab=SW_C2}
C {lab_pin.sym} 2340 -90 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 2300 -120 0 0 {name=l203 lab=CODE2}
C {lab_pin.sym} 2340 -120 0 0 {name=l204 lab=VSS}
T {static input, small} 2380 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -500 0 0 {name=MUC1 l=11u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -470 0 0 {name=l205 lab=X_C1}
C {lab_pin.sym} 2720 -530 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} 2680 -500 0 0 {name=l207 lab=GL}
C {lab_pin.sym} 2720 -500 0 0 {name=l208 lab=VDD}
T {2 units} 2760 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -380 0 0 {name=MSC1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -350 0 0 {name=l209 lab=Y}
C {lab_pin.sym} 2720 -410 0 0 {name=l210 lab=X_C1}
C {lab_pin.sym} 2680 -380 0 0 {name=l211 lab=SW_C1}
C {lab_pin.sym} 2720 -380 0 0 {name=l212 lab=VDD}
T {thick oxide, minimum width} 2760 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -240 0 0 {name=MIPC1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -210 0 0 {name=l213 lab=SW_C1}
C {lab_pin.sym} 2720 -270 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 2680 -240 0 0 {name=l215 lab=CODE1}
C {lab_pin.sym} 2720 -240 0 0 {name=l216 lab=VDD}
T {static input, small} 2760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -120 0 0 {name=MINC1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -150 0 0 {name=l217 lab=SW_C1}
C {lab_pin.sym} 2720 -90 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 2680 -120 0 0 {name=l219 lab=CODE1}
C {lab_pin.sym} 2720 -120 0 0 {name=l220 lab=VSS}
T {static input, small} 2760 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -500 0 0 {name=MUC0 l=11u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -470 0 0 {name=l221 lab=X_C0}
C {lab_pin.sym} 3100 -530 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} 3060 -500 0 0 {name=l223 lab=GL}
C {lab_pin.sym} 3100 -500 0 0 {name=l224 lab=VDD}
T {1 unit} 3140 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -380 0 0 {name=MSC0 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -350 0 0 {name=l225 lab=Y}
C {lab_pin.sym} 3100 -410 0 0 {name=l226 lab=X_C0}
C {lab_pin.sym} 3060 -380 0 0 {name=l227 lab=SW_C0}
C {lab_pin.sym} 3100 -380 0 0 {name=l228 lab=VDD}
T {thick oxide, minimum width} 3140 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -240 0 0 {name=MIPC0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -210 0 0 {name=l229 lab=SW_C0}
C {lab_pin.sym} 3100 -270 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 3060 -240 0 0 {name=l231 lab=CODE0}
C {lab_pin.sym} 3100 -240 0 0 {name=l232 lab=VDD}
T {static input, small} 3140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -120 0 0 {name=MINC0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -150 0 0 {name=l233 lab=SW_C0}
C {lab_pin.sym} 3100 -90 0 0 {name=l234 lab=VSS}
C {lab_pin.sym} 3060 -120 0 0 {name=l235 lab=CODE0}
C {lab_pin.sym} 3100 -120 0 0 {name=l236 lab=VSS}
T {static input, small} 3140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 -380 0 0 {name=MC l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -350 0 0 {name=l237 lab=IOUT}
C {lab_pin.sym} 3480 -410 0 0 {name=l238 lab=Y}
C {lab_pin.sym} 3440 -380 0 0 {name=l239 lab=VCAS}
C {lab_pin.sym} 3480 -380 0 0 {name=l240 lab=VDD}
T {one cascode for all bits, density of MB2 at G = 1600} 3520 -400 0 0 0.2 0.2 {}
T {Bits switch in the drain below the units. The switch sees VSG near VDD, so it drops} 0 80 0 0 0.2 0.2 {}
T {millivolts, and its off leakage does not grow with bit weight as gate or cascode switching would.} 0 110 0 0 0.2 0.2 {}
T {Every binary bit is one device of 2^k fingers and every bank one of 32, because m repeats the width draw of one unit.} 0 140 0 0 0.2 0.2 {}
T {One shared cascode keeps junction leakage off IOUT, where cascodes for each switch would put sixteen drains.} 0 170 0 0 0.2 0.2 {}
T {Switches are thick oxide. A thin-oxide switch lost 14 pA to gate tunnelling when on and leaked 50 pA at 70 C when off.} 0 200 0 0 0.2 0.2 {}
T {Upper bits, seven banks of 32 units on a thermometer code of CODE7 to CODE5} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 600 0 0 {name=MUB1 l=11u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 630 0 0 {name=l301 lab=X_B1}
C {lab_pin.sym} 60 570 0 0 {name=l302 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l303 lab=GL}
C {lab_pin.sym} 60 600 0 0 {name=l304 lab=VDD}
T {32 units, on from CODE 32} 100 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 720 0 0 {name=MSB1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 750 0 0 {name=l305 lab=Y}
C {lab_pin.sym} 60 690 0 0 {name=l306 lab=X_B1}
C {lab_pin.sym} 20 720 0 0 {name=l307 lab=SW_B1}
C {lab_pin.sym} 60 720 0 0 {name=l308 lab=VDD}
T {thick oxide, minimum width} 100 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 140 900 0 0 {name=xB1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 80 860 0 0 {name=l309 lab=CODE7}
C {lab_pin.sym} 80 900 0 0 {name=l310 lab=CODE6}
C {lab_pin.sym} 80 940 0 0 {name=l311 lab=CODE5}
C {lab_pin.sym} 200 900 0 0 {name=l312 lab=SW_B1}
T {gate low from CODE 32} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MUB2 l=11u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l313 lab=X_B2}
C {lab_pin.sym} 440 570 0 0 {name=l314 lab=VDD}
C {lab_pin.sym} 400 600 0 0 {name=l315 lab=GL}
C {lab_pin.sym} 440 600 0 0 {name=l316 lab=VDD}
T {32 units, on from CODE 64} 480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 720 0 0 {name=MSB2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l317 lab=Y}
C {lab_pin.sym} 440 690 0 0 {name=l318 lab=X_B2}
C {lab_pin.sym} 400 720 0 0 {name=l319 lab=SW_B2}
C {lab_pin.sym} 440 720 0 0 {name=l320 lab=VDD}
T {thick oxide, minimum width} 480 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 520 900 0 0 {name=xB2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 460 880 0 0 {name=l321 lab=CODE7}
C {lab_pin.sym} 460 920 0 0 {name=l322 lab=CODE6}
C {lab_pin.sym} 580 900 0 0 {name=l323 lab=SW_B2}
T {gate low from CODE 64} 440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MUB3 l=11u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l324 lab=X_B3}
C {lab_pin.sym} 820 570 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l326 lab=GL}
C {lab_pin.sym} 820 600 0 0 {name=l327 lab=VDD}
T {32 units, on from CODE 96} 860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 720 0 0 {name=MSB3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l328 lab=Y}
C {lab_pin.sym} 820 690 0 0 {name=l329 lab=X_B3}
C {lab_pin.sym} 780 720 0 0 {name=l330 lab=SW_B3}
C {lab_pin.sym} 820 720 0 0 {name=l331 lab=VDD}
T {thick oxide, minimum width} 860 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 900 900 0 0 {name=xB3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 820 860 0 0 {name=l332 lab=CODE6}
C {lab_pin.sym} 820 900 0 0 {name=l333 lab=CODE5}
C {lab_pin.sym} 820 940 0 0 {name=l334 lab=CODE7}
C {lab_pin.sym} 980 900 0 0 {name=l335 lab=SW_B3}
T {gate low from CODE 96} 820 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 600 0 0 {name=MUB4 l=11u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=l336 lab=X_B4}
C {lab_pin.sym} 1200 570 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 1160 600 0 0 {name=l338 lab=GL}
C {lab_pin.sym} 1200 600 0 0 {name=l339 lab=VDD}
T {32 units, on from CODE 128} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 720 0 0 {name=MSB4 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l340 lab=Y}
C {lab_pin.sym} 1200 690 0 0 {name=l341 lab=X_B4}
C {lab_pin.sym} 1160 720 0 0 {name=l342 lab=SW_B4}
C {lab_pin.sym} 1200 720 0 0 {name=l343 lab=VDD}
T {thick oxide, minimum width} 1240 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 900 0 0 {name=xB4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1240 900 0 0 {name=l344 lab=CODE7}
C {lab_pin.sym} 1320 900 0 0 {name=l345 lab=SW_B4}
T {gate low from CODE 128} 1200 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MUB5 l=11u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 0 {name=l346 lab=X_B5}
C {lab_pin.sym} 1580 570 0 0 {name=l347 lab=VDD}
C {lab_pin.sym} 1540 600 0 0 {name=l348 lab=GL}
C {lab_pin.sym} 1580 600 0 0 {name=l349 lab=VDD}
T {32 units, on from CODE 160} 1620 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 720 0 0 {name=MSB5 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l350 lab=Y}
C {lab_pin.sym} 1580 690 0 0 {name=l351 lab=X_B5}
C {lab_pin.sym} 1540 720 0 0 {name=l352 lab=SW_B5}
C {lab_pin.sym} 1580 720 0 0 {name=l353 lab=VDD}
T {thick oxide, minimum width} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1660 900 0 0 {name=xB5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1580 860 0 0 {name=l354 lab=CODE6}
C {lab_pin.sym} 1580 900 0 0 {name=l355 lab=CODE5}
C {lab_pin.sym} 1580 940 0 0 {name=l356 lab=CODE7}
C {lab_pin.sym} 1740 900 0 0 {name=l357 lab=SW_B5}
T {gate low from CODE 160} 1580 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 600 0 0 {name=MUB6 l=11u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 630 0 0 {name=l358 lab=X_B6}
C {lab_pin.sym} 1960 570 0 0 {name=l359 lab=VDD}
C {lab_pin.sym} 1920 600 0 0 {name=l360 lab=GL}
C {lab_pin.sym} 1960 600 0 0 {name=l361 lab=VDD}
T {32 units, on from CODE 192} 2000 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 720 0 0 {name=MSB6 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 750 0 0 {name=l362 lab=Y}
C {lab_pin.sym} 1960 690 0 0 {name=l363 lab=X_B6}
C {lab_pin.sym} 1920 720 0 0 {name=l364 lab=SW_B6}
C {lab_pin.sym} 1960 720 0 0 {name=l365 lab=VDD}
T {thick oxide, minimum width} 2000 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2040 900 0 0 {name=xB6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1980 880 0 0 {name=l366 lab=CODE7}
C {lab_pin.sym} 1980 920 0 0 {name=l367 lab=CODE6}
C {lab_pin.sym} 2100 900 0 0 {name=l368 lab=SW_B6}
T {gate low from CODE 192} 1960 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 600 0 0 {name=MUB7 l=11u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 630 0 0 {name=l369 lab=X_B7}
C {lab_pin.sym} 2340 570 0 0 {name=l370 lab=VDD}
C {lab_pin.sym} 2300 600 0 0 {name=l371 lab=GL}
C {lab_pin.sym} 2340 600 0 0 {name=l372 lab=VDD}
T {32 units, on from CODE 224} 2380 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 720 0 0 {name=MSB7 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 750 0 0 {name=l373 lab=Y}
C {lab_pin.sym} 2340 690 0 0 {name=l374 lab=X_B7}
C {lab_pin.sym} 2300 720 0 0 {name=l375 lab=SW_B7}
C {lab_pin.sym} 2340 720 0 0 {name=l376 lab=VDD}
T {thick oxide, minimum width} 2380 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2420 900 0 0 {name=xB7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2360 860 0 0 {name=l377 lab=CODE7}
C {lab_pin.sym} 2360 900 0 0 {name=l378 lab=CODE6}
C {lab_pin.sym} 2360 940 0 0 {name=l379 lab=CODE5}
C {lab_pin.sym} 2480 900 0 0 {name=l380 lab=SW_B7}
T {gate low from CODE 224} 2340 990 0 0 0.2 0.2 {}
T {Bank k is on when CODE7 to CODE5 read k or more. A carry at a multiple of 32 turns one bank on and 31 binary units off,} 0 1040 0 0 0.2 0.2 {}
T {so its error is that of 63 units, where a binary CODE7 would swap 128 units for 127.} 0 1070 0 0 0.2 0.2 {}
T {Each cell drives its bank's switch gate with the inverted thermometer line and runs from VDD to VSS, so its leakage stays off IOUT.} 0 1100 0 0 0.2 0.2 {}
T {Wire loads} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 360 0 0 {name=CGL model=cparasitic C=2.3p spiceprefix=X}
C {lab_pin.sym} 40 330 0 0 {name=l241 lab=GL}
C {lab_pin.sym} 40 390 0 0 {name=l242 lab=VSS}
T {gate line comb, about 15 mm} 80 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 360 0 0 {name=CVC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 330 0 0 {name=l243 lab=VCAS}
C {lab_pin.sym} 400 390 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 360 0 0 {name=CIO model=cparasitic C=0.3p spiceprefix=X}
C {lab_pin.sym} 760 330 0 0 {name=l245 lab=IOUT}
C {lab_pin.sym} 760 390 0 0 {name=l246 lab=VSS}
T {output drain line} 800 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 360 0 0 {name=CA model=cparasitic C=0.2p spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l247 lab=A}
C {lab_pin.sym} 1120 390 0 0 {name=l248 lab=VSS}
T {replica gate comb} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 360 0 0 {name=CSP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1480 330 0 0 {name=l249 lab=SP}
C {lab_pin.sym} 1480 390 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1840 360 0 0 {name=CNB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1840 330 0 0 {name=l251 lab=NB}
C {lab_pin.sym} 1840 390 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 360 0 0 {name=CNC model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 330 0 0 {name=l253 lab=NC}
C {lab_pin.sym} 2200 390 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2560 360 0 0 {name=CY model=cparasitic C=0.5p spiceprefix=X}
C {lab_pin.sym} 2560 330 0 0 {name=l255 lab=Y}
C {lab_pin.sym} 2560 390 0 0 {name=l256 lab=VSS}
T {bit drain bus} 2600 350 0 0 0.2 0.2 {}
