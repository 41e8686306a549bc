v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=lo_ck}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=enable}
C {opin.sym} -400 -560 0 0 {name=p3 lab=lo_div}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vss}
T {clock gate} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l2 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 -220 0 1 {name=l3 sig_type=std_logic lab=closed_p}
C {lab_pin.sym} 20 -250 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {enable latch, minimum, moves only at enable edges} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=closed_p}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=lo_ck}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=closed}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l9 sig_type=std_logic lab=closed}
C {lab_pin.sym} -20 50 0 0 {name=l10 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=closed}
C {lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=open_p}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {second stage holds open while lo_ck is high} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l17 sig_type=std_logic lab=open_p}
C {lab_pin.sym} -20 350 0 0 {name=l18 sig_type=std_logic lab=lo_ck}
C {lab_pin.sym} 20 380 0 1 {name=l19 sig_type=std_logic lab=open}
C {lab_pin.sym} 20 350 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l21 sig_type=std_logic lab=open}
C {lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=closed}
C {lab_pin.sym} 20 530 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 650 0 0 {name=l26 sig_type=std_logic lab=lo_ck}
C {lab_pin.sym} 20 680 0 1 {name=l27 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 20 650 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {lo_ck at the foot, so the inner node stays discharged while closed} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l30 sig_type=std_logic lab=open}
C {lab_pin.sym} 20 830 0 1 {name=l31 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 20 800 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l33 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} -20 950 0 0 {name=l34 sig_type=std_logic lab=open}
C {lab_pin.sym} 20 980 0 1 {name=l35 sig_type=std_logic lab=nand_n}
C {lab_pin.sym} 20 950 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l37 sig_type=std_logic lab=nand_n}
C {lab_pin.sym} -20 1100 0 0 {name=l38 sig_type=std_logic lab=lo_ck}
C {lab_pin.sym} 20 1130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M11 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=l42 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 20 1280 0 1 {name=l43 sig_type=std_logic lab=gated}
C {lab_pin.sym} 20 1250 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {drives five clock gates and the wire} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l45 sig_type=std_logic lab=gated}
C {lab_pin.sym} -20 1400 0 0 {name=l46 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 20 1430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {divider 1} 800 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -250 0 0 {name=l50 sig_type=std_logic lab=half}
C {lab_pin.sym} 820 -220 0 1 {name=l51 sig_type=std_logic lab=a1_p}
C {lab_pin.sym} 820 -250 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {minimum devices toggle above 2 GHz at ss_cold, wider ones only load themselves} 860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l53 sig_type=std_logic lab=a1_p}
C {lab_pin.sym} 780 -100 0 0 {name=l54 sig_type=std_logic lab=gated}
C {lab_pin.sym} 820 -70 0 1 {name=l55 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l57 sig_type=std_logic lab=a1}
C {lab_pin.sym} 780 50 0 0 {name=l58 sig_type=std_logic lab=half}
C {lab_pin.sym} 820 80 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 50 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l62 sig_type=std_logic lab=gated}
C {lab_pin.sym} 820 230 0 1 {name=l63 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l65 sig_type=std_logic lab=b1}
C {lab_pin.sym} 780 350 0 0 {name=l66 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 380 0 1 {name=l67 sig_type=std_logic lab=b1_n}
C {lab_pin.sym} 820 350 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l69 sig_type=std_logic lab=b1_n}
C {lab_pin.sym} 780 500 0 0 {name=l70 sig_type=std_logic lab=gated}
C {lab_pin.sym} 820 530 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 650 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 650 0 0 {name=l74 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 680 0 1 {name=l75 sig_type=std_logic lab=half}
C {lab_pin.sym} 820 650 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l77 sig_type=std_logic lab=half}
C {lab_pin.sym} 780 800 0 0 {name=l78 sig_type=std_logic lab=gated}
C {lab_pin.sym} 820 830 0 1 {name=l79 sig_type=std_logic lab=q1_n}
C {lab_pin.sym} 820 800 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 920 0 1 {name=l81 sig_type=std_logic lab=q1_n}
C {lab_pin.sym} 780 950 0 0 {name=l82 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 980 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 950 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l85 sig_type=std_logic lab=half}
C {lab_pin.sym} 780 1100 0 0 {name=l86 sig_type=std_logic lab=closed}
C {lab_pin.sym} 820 1130 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1100 0 1 {name=l88 sig_type=std_logic lab=vss}
T {pulls half low while closed, so no divider node floats} 860 1090 0 0 0.2 0.2 {}
T {divider 2} 1600 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -250 0 0 {name=l90 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 1620 -220 0 1 {name=l91 sig_type=std_logic lab=a2_p}
C {lab_pin.sym} 1620 -250 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l93 sig_type=std_logic lab=a2_p}
C {lab_pin.sym} 1580 -100 0 0 {name=l94 sig_type=std_logic lab=half}
C {lab_pin.sym} 1620 -70 0 1 {name=l95 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1620 -100 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 50 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 20 0 1 {name=l97 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1580 50 0 0 {name=l98 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 1620 80 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 50 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l102 sig_type=std_logic lab=half}
C {lab_pin.sym} 1620 230 0 1 {name=l103 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1620 200 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 350 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 320 0 1 {name=l105 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1580 350 0 0 {name=l106 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1620 380 0 1 {name=l107 sig_type=std_logic lab=b2_n}
C {lab_pin.sym} 1620 350 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l109 sig_type=std_logic lab=b2_n}
C {lab_pin.sym} 1580 500 0 0 {name=l110 sig_type=std_logic lab=half}
C {lab_pin.sym} 1620 530 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 650 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 620 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 650 0 0 {name=l114 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1620 680 0 1 {name=l115 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 1620 650 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l117 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 1580 800 0 0 {name=l118 sig_type=std_logic lab=half}
C {lab_pin.sym} 1620 830 0 1 {name=l119 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 1620 800 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 950 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 920 0 1 {name=l121 sig_type=std_logic lab=q2_n}
C {lab_pin.sym} 1580 950 0 0 {name=l122 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1620 980 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 950 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l125 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 1580 1100 0 0 {name=l126 sig_type=std_logic lab=closed}
C {lab_pin.sym} 1620 1130 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1100 0 1 {name=l128 sig_type=std_logic lab=vss}
T {divider 3} 2400 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -250 0 0 {name=l130 sig_type=std_logic lab=lo_div}
C {lab_pin.sym} 2420 -220 0 1 {name=l131 sig_type=std_logic lab=a3_p}
C {lab_pin.sym} 2420 -250 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l133 sig_type=std_logic lab=a3_p}
C {lab_pin.sym} 2380 -100 0 0 {name=l134 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 2420 -70 0 1 {name=l135 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2420 -100 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 50 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 20 0 1 {name=l137 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2380 50 0 0 {name=l138 sig_type=std_logic lab=lo_div}
C {lab_pin.sym} 2420 80 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 50 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=l142 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 2420 230 0 1 {name=l143 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2420 200 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 350 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 320 0 1 {name=l145 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2380 350 0 0 {name=l146 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2420 380 0 1 {name=l147 sig_type=std_logic lab=b3_n}
C {lab_pin.sym} 2420 350 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l149 sig_type=std_logic lab=b3_n}
C {lab_pin.sym} 2380 500 0 0 {name=l150 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 2420 530 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 650 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 620 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 650 0 0 {name=l154 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2420 680 0 1 {name=l155 sig_type=std_logic lab=lo_div}
C {lab_pin.sym} 2420 650 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {output 2x for the wire and the logic's input buffer} 2460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l157 sig_type=std_logic lab=lo_div}
C {lab_pin.sym} 2380 800 0 0 {name=l158 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 2420 830 0 1 {name=l159 sig_type=std_logic lab=q3_n}
C {lab_pin.sym} 2420 800 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 950 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 920 0 1 {name=l161 sig_type=std_logic lab=q3_n}
C {lab_pin.sym} 2380 950 0 0 {name=l162 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2420 980 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 950 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l165 sig_type=std_logic lab=lo_div}
C {lab_pin.sym} 2380 1100 0 0 {name=l166 sig_type=std_logic lab=closed}
C {lab_pin.sym} 2420 1130 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1100 0 1 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 0 1500 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 0 1470 0 1 {name=l169 sig_type=std_logic lab=gated}
C {lab_pin.sym} 0 1530 0 1 {name=l170 sig_type=std_logic lab=vss}
T {wire estimate} 30 1490 0 0 0.2 0.2 {}
C {capa.sym} 800 1500 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 800 1470 0 1 {name=l171 sig_type=std_logic lab=half}
C {lab_pin.sym} 800 1530 0 1 {name=l172 sig_type=std_logic lab=vss}
T {wire estimate} 830 1490 0 0 0.2 0.2 {}
C {capa.sym} 1600 1500 0 0 {name=C3 m=1 value=1f}
C {lab_pin.sym} 1600 1470 0 1 {name=l173 sig_type=std_logic lab=quarter}
C {lab_pin.sym} 1600 1530 0 1 {name=l174 sig_type=std_logic lab=vss}
T {wire estimate} 1630 1490 0 0 0.2 0.2 {}
