v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
relax_osc.sch    Ramp capacitor, reset and divide by two
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=VBN}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=RAMP}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=TRIG}
C {opin.sym} -300 -100 0 0 {name=p6 lab=OSC}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CRa model=cap_cmim w=71.1e-6 l=71.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=p7 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 0 30 0 0 {name=p8 sig_type=std_logic lab=VSS}
T {two 7.6 pF halves, 15.2 pF for G 1504 at 50 kHz} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CDET model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=p7c sig_type=std_logic lab=DET}
C {lab_pin.sym} 0 430 0 0 {name=p8c sig_type=std_logic lab=VSS}
T {30 fF, holds reset about 40 ns past DET trip so the thick switch empties RAMP} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CRb model=cap_cmim w=71.1e-6 l=71.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=p7b sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 0 230 0 0 {name=p8b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MSW l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=p9 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 280 0 0 0 {name=p10 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 320 30 0 0 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=p12 sig_type=std_logic lab=VSS}
T {thick oxide, 0.1 nA off at ff hot, tau 2 ns} 360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MDUM l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=p13 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 280 -200 0 0 {name=p14 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 320 -170 0 0 {name=p15 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 320 -200 0 0 {name=p16 sig_type=std_logic lab=VSS}
T {full-size dummy, cancels injection best in simulation} 360 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MU1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=p17 sig_type=std_logic lab=NX}
C {lab_pin.sym} 580 200 0 0 {name=p18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 230 0 0 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=p20 sig_type=std_logic lab=VSS}
T {core units, 4 I1 in reset} 660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MU2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=p21 sig_type=std_logic lab=NX}
C {lab_pin.sym} 780 200 0 0 {name=p22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 230 0 0 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MU3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=p25 sig_type=std_logic lab=NX}
C {lab_pin.sym} 980 200 0 0 {name=p26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 230 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=p28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MU4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=p29 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1180 200 0 0 {name=p30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 230 0 0 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=p32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p33 sig_type=std_logic lab=PD}
C {lab_pin.sym} 580 0 0 0 {name=p34 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 620 30 0 0 {name=p35 sig_type=std_logic lab=NX}
C {lab_pin.sym} 620 0 0 0 {name=p36 sig_type=std_logic lab=VSS}
T {bias on until re-armed} 660 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPDB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=p37 sig_type=std_logic lab=PD}
C {lab_pin.sym} 580 -200 0 0 {name=p38 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 -230 0 0 {name=p39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -200 0 0 {name=p40 sig_type=std_logic lab=VDD}
T {load bias diode} 660 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=p41 sig_type=std_logic lab=PD}
C {lab_pin.sym} 880 -200 0 0 {name=p42 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 920 -230 0 0 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -200 0 0 {name=p44 sig_type=std_logic lab=VDD}
T {load off while armed} 960 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=p45 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1180 -200 0 0 {name=p46 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 -230 0 0 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=p48 sig_type=std_logic lab=VDD}
T {detector load} 1260 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MDET l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=p49 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1180 0 0 0 {name=p50 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 1220 30 0 0 {name=p51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=p52 sig_type=std_logic lab=VSS}
T {trips near 0.28 V} 1260 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MARM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=p53 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1480 0 0 0 {name=p54 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1520 30 0 0 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=p56 sig_type=std_logic lab=VSS}
T {clear DET once TRIG low} 1560 10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1800 -200 0 0 {name=xNT VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1740 -220 0 0 {name=p57 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 1740 -180 0 0 {name=p58 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1860 -200 0 0 {name=p59 sig_type=std_logic lab=ARM}
T {arm} 1860 -190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1800 0 0 0 {name=xND VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1740 -20 0 0 {name=p60 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1740 20 0 0 {name=p61 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1860 0 0 0 {name=p62 sig_type=std_logic lab=RST}
T {reset} 1860 10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 200 0 0 {name=xIA VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1760 200 0 0 {name=p63 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 1840 200 0 0 {name=p64 sig_type=std_logic lab=ARMB}
T {load enable, kept off RST to avoid a stable midpoint} 1860 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 2100 0 0 0 {name=xBR VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 0 0 0 {name=p65 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2140 0 0 0 {name=p66 sig_type=std_logic lab=RSTD}
T {switch driver, 100 fF of thick gate} 2160 10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 -200 0 0 {name=xIR VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 -200 0 0 {name=p67 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 2140 -200 0 0 {name=p68 sig_type=std_logic lab=RSTB}
T {dummy on after switch off} 2160 -190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2400 0 0 0 {name=xDIV VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2310 -20 0 0 {name=p69 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 2310 0 0 0 {name=p70 sig_type=std_logic lab=OSCB}
C {lab_pin.sym} 2310 20 0 0 {name=p71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2490 -20 0 0 {name=p72 sig_type=std_logic lab=OSC}
C {lab_pin.sym} 2490 0 0 0 {name=p73 sig_type=std_logic lab=OSCB}
T {f/2, 50 % duty} 2460 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 600 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 150 570 0 0 {name=p74 sig_type=std_logic lab=DET}
C {lab_pin.sym} 150 630 0 0 {name=p75 sig_type=std_logic lab=VSS}
T {wire load} 210 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=p76 sig_type=std_logic lab=PD}
C {lab_pin.sym} 300 630 0 0 {name=p77 sig_type=std_logic lab=VSS}
T {wire load} 360 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 600 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 570 0 0 {name=p78 sig_type=std_logic lab=RST}
C {lab_pin.sym} 450 630 0 0 {name=p79 sig_type=std_logic lab=VSS}
T {wire load} 510 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=p80 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 600 630 0 0 {name=p81 sig_type=std_logic lab=VSS}
T {wire load} 660 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 600 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 750 570 0 0 {name=p82 sig_type=std_logic lab=OSCB}
C {lab_pin.sym} 750 630 0 0 {name=p83 sig_type=std_logic lab=VSS}
T {wire load} 810 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=p84 sig_type=std_logic lab=RAMP}
C {lab_pin.sym} 900 630 0 0 {name=p85 sig_type=std_logic lab=VSS}
T {wire load} 960 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 600 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 570 0 0 {name=p86 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1050 630 0 0 {name=p87 sig_type=std_logic lab=VSS}
T {wire load} 1110 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=p88 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 1200 630 0 0 {name=p89 sig_type=std_logic lab=VSS}
T {wire load} 1260 610 0 0 0.2 0.2 {}
