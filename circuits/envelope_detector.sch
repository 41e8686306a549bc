v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -560 0 0 {name=p3 lab=det}
C {opin.sym} -400 -540 0 0 {name=p4 lab=ref}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=source}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {weak inversion, knee n*vt; 4 um2 a device halves the pair's offset variance, and l=1u keeps its vgs, and the comparator's input level, near that of l=0.5u w=2u} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=source}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M3a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=source}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {iref/2} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=cm}
C {lab_pin.sym} 980 30 0 1 {name=l19 sig_type=std_logic lab=replica}
C {lab_pin.sym} 980 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {replica pair} 990 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M6a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l25 sig_type=std_logic lab=replica}
C {lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 190 0 1 {name=l27 sig_type=std_logic lab=m6_1}
C {lab_pin.sym} 20 160 0 1 {name=l28 sig_type=std_logic lab=vss}
T {iref/2 for the pair} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 160 0 0 {name=M6b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 130 0 1 {name=l29 sig_type=std_logic lab=m6_1}
C {lab_pin.sym} 220 160 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 190 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 160 0 0 {name=M8a l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 130 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 160 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 190 0 1 {name=l35 sig_type=std_logic lab=m8_1}
C {lab_pin.sym} 500 160 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {iref/20 into the threshold node} 510 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 160 0 0 {name=M8b l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l37 sig_type=std_logic lab=m8_1}
C {lab_pin.sym} 700 160 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 190 0 1 {name=l39 sig_type=std_logic lab=m8_2}
C {lab_pin.sym} 740 160 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 160 0 0 {name=M8c l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=l41 sig_type=std_logic lab=m8_2}
C {lab_pin.sym} 940 160 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 190 0 1 {name=l43 sig_type=std_logic lab=m8_3}
C {lab_pin.sym} 980 160 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 160 0 0 {name=M8d l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l45 sig_type=std_logic lab=m8_3}
C {lab_pin.sym} 1180 160 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 190 0 1 {name=l47 sig_type=std_logic lab=m8_4}
C {lab_pin.sym} 1220 160 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M8e l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l49 sig_type=std_logic lab=m8_4}
C {lab_pin.sym} -20 320 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 350 0 1 {name=l51 sig_type=std_logic lab=m8_5}
C {lab_pin.sym} 20 320 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 320 0 0 {name=M8f l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=l53 sig_type=std_logic lab=m8_5}
C {lab_pin.sym} 220 320 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 350 0 1 {name=l55 sig_type=std_logic lab=m8_6}
C {lab_pin.sym} 260 320 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 320 0 0 {name=M8g l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l57 sig_type=std_logic lab=m8_6}
C {lab_pin.sym} 460 320 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 350 0 1 {name=l59 sig_type=std_logic lab=m8_7}
C {lab_pin.sym} 500 320 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=M8h l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l61 sig_type=std_logic lab=m8_7}
C {lab_pin.sym} 700 320 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 350 0 1 {name=l63 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 740 320 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 320 0 0 {name=M7a l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l65 sig_type=std_logic lab=replica}
C {lab_pin.sym} 940 320 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 350 0 1 {name=l67 sig_type=std_logic lab=m7_1}
C {lab_pin.sym} 980 320 0 1 {name=l68 sig_type=std_logic lab=vss}
T {returns it} 990 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=M7b l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l69 sig_type=std_logic lab=m7_1}
C {lab_pin.sym} 1180 320 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 350 0 1 {name=l71 sig_type=std_logic lab=m7_2}
C {lab_pin.sym} 1220 320 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M7c l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l73 sig_type=std_logic lab=m7_2}
C {lab_pin.sym} -20 480 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 510 0 1 {name=l75 sig_type=std_logic lab=m7_3}
C {lab_pin.sym} 20 480 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 480 0 0 {name=M7d l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l77 sig_type=std_logic lab=m7_3}
C {lab_pin.sym} 220 480 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 510 0 1 {name=l79 sig_type=std_logic lab=m7_4}
C {lab_pin.sym} 260 480 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=M7e l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l81 sig_type=std_logic lab=m7_4}
C {lab_pin.sym} 460 480 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 510 0 1 {name=l83 sig_type=std_logic lab=m7_5}
C {lab_pin.sym} 500 480 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=M7f l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l85 sig_type=std_logic lab=m7_5}
C {lab_pin.sym} 700 480 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 510 0 1 {name=l87 sig_type=std_logic lab=m7_6}
C {lab_pin.sym} 740 480 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=M7g l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l89 sig_type=std_logic lab=m7_6}
C {lab_pin.sym} 940 480 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 510 0 1 {name=l91 sig_type=std_logic lab=m7_7}
C {lab_pin.sym} 980 480 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M7h l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l93 sig_type=std_logic lab=m7_7}
C {lab_pin.sym} 1180 480 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 510 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M9a l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 670 0 1 {name=l99 sig_type=std_logic lab=m9_1}
C {lab_pin.sym} 20 640 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {iref/2 into the vgs diode} 30 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 640 0 0 {name=M9b l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 610 0 1 {name=l101 sig_type=std_logic lab=m9_1}
C {lab_pin.sym} 220 640 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 670 0 1 {name=l103 sig_type=std_logic lab=vgs_top}
C {lab_pin.sym} 260 640 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 640 0 0 {name=M11 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 610 0 1 {name=l105 sig_type=std_logic lab=vgs_top}
C {lab_pin.sym} 460 640 0 0 {name=l106 sig_type=std_logic lab=vgs_top}
C {lab_pin.sym} 500 670 0 1 {name=l107 sig_type=std_logic lab=replica}
C {lab_pin.sym} 500 640 0 1 {name=l108 sig_type=std_logic lab=vss}
T {wide, its vgs falls about 0.7 mv/k} 510 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=M10a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l109 sig_type=std_logic lab=replica}
C {lab_pin.sym} 700 640 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 670 0 1 {name=l111 sig_type=std_logic lab=m10_1}
C {lab_pin.sym} 740 640 0 1 {name=l112 sig_type=std_logic lab=vss}
T {returns it} 750 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 640 0 0 {name=M10b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=l113 sig_type=std_logic lab=m10_1}
C {lab_pin.sym} 940 640 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 670 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 640 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 640 0 0 {name=R7 w=0.5u l=518.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 610 0 1 {name=l117 sig_type=std_logic lab=vgs_top}
C {lab_pin.sym} 1200 670 0 1 {name=l118 sig_type=std_logic lab=threshold}
T {taps 0.13 of the vgs, so the threshold falls with temperature as the noise-only shift does} 1230 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R8 w=0.5u l=77.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l119 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 0 830 0 1 {name=l120 sig_type=std_logic lab=replica}
C {sg13g2_pr/rppd.sym} 240 800 0 0 {name=R1a w=0.5u l=96.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 770 0 1 {name=l121 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 240 830 0 1 {name=l122 sig_type=std_logic lab=r1_1}
T {input common mode, tapered to keep the model's end capacitance off the if output} 270 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=R1b w=0.5u l=192.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 770 0 1 {name=l123 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 480 830 0 1 {name=l124 sig_type=std_logic lab=r1_2}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=R1c w=0.5u l=288.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 770 0 1 {name=l125 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 720 830 0 1 {name=l126 sig_type=std_logic lab=r1_3}
C {sg13g2_pr/rppd.sym} 960 800 0 0 {name=R1d w=0.5u l=384.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 770 0 1 {name=l127 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 960 830 0 1 {name=l128 sig_type=std_logic lab=cm}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R2a w=0.5u l=96.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l129 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1200 830 0 1 {name=l130 sig_type=std_logic lab=r2_1}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R2b w=0.5u l=192.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 930 0 1 {name=l131 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 0 990 0 1 {name=l132 sig_type=std_logic lab=r2_2}
C {sg13g2_pr/rppd.sym} 240 960 0 0 {name=R2c w=0.5u l=288.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 930 0 1 {name=l133 sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 240 990 0 1 {name=l134 sig_type=std_logic lab=r2_3}
C {sg13g2_pr/rppd.sym} 480 960 0 0 {name=R2d w=0.5u l=384.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 930 0 1 {name=l135 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 480 990 0 1 {name=l136 sig_type=std_logic lab=cm}
C {sg13g2_pr/cap_cmim.sym} 720 960 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l137 sig_type=std_logic lab=cm}
C {lab_pin.sym} 720 990 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 960 0 0 {name=R3 w=0.5u l=51u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 930 0 1 {name=l139 sig_type=std_logic lab=source}
C {lab_pin.sym} 960 990 0 1 {name=l140 sig_type=std_logic lab=matched}
T {matches r7 in parallel with r8} 990 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 960 0 0 {name=R4 w=0.5u l=315.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 1 {name=l141 sig_type=std_logic lab=matched}
C {lab_pin.sym} 1200 990 0 1 {name=l142 sig_type=std_logic lab=det}
T {post-detection low-pass near 300 khz} 1230 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M12 l=9u w=25.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l144 sig_type=std_logic lab=det}
C {lab_pin.sym} 20 1150 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {gate capacitor, its oxide moves against rppd; width centres the corner over the passive crossings} 30 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 1120 0 0 {name=R6 w=0.5u l=315.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1090 0 1 {name=l147 sig_type=std_logic lab=threshold}
C {lab_pin.sym} 240 1150 0 1 {name=l148 sig_type=std_logic lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1120 0 0 {name=M13 l=9u w=25.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1090 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1120 0 0 {name=l150 sig_type=std_logic lab=ref}
C {lab_pin.sym} 500 1150 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1120 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {capa.sym} 720 1120 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 720 1090 0 1 {name=l153 sig_type=std_logic lab=source}
C {lab_pin.sym} 720 1150 0 1 {name=l154 sig_type=std_logic lab=vss}
T {wire estimate} 750 1160 0 0 0.2 0.2 {}
C {capa.sym} 960 1120 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 960 1090 0 1 {name=l155 sig_type=std_logic lab=replica}
C {lab_pin.sym} 960 1150 0 1 {name=l156 sig_type=std_logic lab=vss}
T {wire estimate} 990 1160 0 0 0.2 0.2 {}
