v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch    RAMP against VREF, PMOS input
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=VBN}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=INN}
C {opin.sym} -300 -100 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p7 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 0 0 0 {name=p8 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=p10 sig_type=std_logic lab=VSS}
T {core unit, I1} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=p11 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 -200 0 0 {name=p12 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -230 0 0 {name=p13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=p14 sig_type=std_logic lab=VDD}
T {PMOS bias diode} 60 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPT l=2u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=p15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 -200 0 0 {name=p16 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 -230 0 0 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -200 0 0 {name=p18 sig_type=std_logic lab=VDD}
T {tail, 2 I1} 360 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MI1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=p19 sig_type=std_logic lab=N1}
C {lab_pin.sym} 580 -200 0 0 {name=p20 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 -230 0 0 {name=p21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 -200 0 0 {name=p22 sig_type=std_logic lab=TAIL}
T {weak inversion, max gm} 660 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MI2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=p23 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 880 -200 0 0 {name=p24 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 -230 0 0 {name=p25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 -200 0 0 {name=p26 sig_type=std_logic lab=TAIL}
T {weak inversion, max gm} 960 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=ML1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p27 sig_type=std_logic lab=N1}
C {lab_pin.sym} 580 0 0 0 {name=p28 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 30 0 0 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=p30 sig_type=std_logic lab=VSS}
T {mirror load} 660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=ML2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=p31 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 880 0 0 0 {name=p32 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 30 0 0 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=p34 sig_type=std_logic lab=VSS}
T {mirror load} 960 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=p35 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1180 -200 0 0 {name=p36 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 -230 0 0 {name=p37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=p38 sig_type=std_logic lab=VDD}
T {stage 2 load, I1} 1260 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=p39 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1180 200 0 0 {name=p40 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1220 230 0 0 {name=p41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=p42 sig_type=std_logic lab=VSS}
T {same density as load} 1260 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MC2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p43 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1180 0 0 0 {name=p44 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 30 0 0 {name=p45 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 0 0 0 {name=p46 sig_type=std_logic lab=VSS}
T {cascode on TAIL, VDD-free} 1260 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 0 {name=p47 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 -200 0 0 {name=p48 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1520 -230 0 0 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -200 0 0 {name=p50 sig_type=std_logic lab=VDD}
T {output inverter} 1560 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 0 0 0 {name=p52 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1520 30 0 0 {name=p53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=p54 sig_type=std_logic lab=VSS}
T {output inverter} 1560 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 500 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 470 0 0 {name=p55 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 150 530 0 0 {name=p56 sig_type=std_logic lab=VSS}
T {wire load} 210 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=p57 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 300 530 0 0 {name=p58 sig_type=std_logic lab=VSS}
T {wire load} 360 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 500 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 470 0 0 {name=p59 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 450 530 0 0 {name=p60 sig_type=std_logic lab=VSS}
T {wire load} 510 510 0 0 0.2 0.2 {}
