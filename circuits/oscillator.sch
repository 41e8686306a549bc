v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=word0}
C {ipin.sym} -600 -580 0 0 {name=p2 lab=word1}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=word2}
C {ipin.sym} -600 -540 0 0 {name=p4 lab=word3}
C {opin.sym} -600 -520 0 0 {name=p5 lab=lo_p}
C {opin.sym} -600 -500 0 0 {name=p6 lab=lo_n}
C {opin.sym} -600 -480 0 0 {name=p7 lab=lo_ck}
C {ipin.sym} -600 -460 0 0 {name=p8 lab=vbn}
C {ipin.sym} -600 -440 0 0 {name=p9 lab=vbp}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=vss}
T {bias lines} -300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l12 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} -320 -300 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -280 -270 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
T {iref/2 from vbn} -240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -150 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -150 0 0 {name=l17 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} -280 -120 0 1 {name=l18 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} -280 -150 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {pmos starving reference} -240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M3 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -280 30 0 1 {name=l22 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -280 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {iref/2 from vbp} -240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l24 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -320 150 0 0 {name=l25 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -280 180 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 150 0 1 {name=l27 sig_type=std_logic lab=vss}
T {nmos starving reference} -240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 -150 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -500 -180 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -120 0 1 {name=l29 sig_type=std_logic lab=bias_p}
T {holds the lines against gate kicks} -460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 150 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -500 120 0 1 {name=l30 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -500 180 0 1 {name=l31 sig_type=std_logic lab=vss}
T {ring stage 1} 300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M5 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l33 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 320 -270 0 1 {name=l34 sig_type=std_logic lab=topp1}
C {lab_pin.sym} 320 -300 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {starving per inverter, 2.7x the other stages so the bank node completes its swing} 360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M6 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l36 sig_type=std_logic lab=bottomp1}
C {lab_pin.sym} 280 150 0 0 {name=l37 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 320 180 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l40 sig_type=std_logic lab=topp1}
C {lab_pin.sym} 280 -150 0 0 {name=l41 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 320 -120 0 1 {name=l42 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 320 -150 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {inverter} 360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l44 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 280 0 0 0 {name=l45 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 320 30 0 1 {name=l46 sig_type=std_logic lab=bottomp1}
C {lab_pin.sym} 320 0 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=M9 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -300 0 0 {name=l49 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 540 -270 0 1 {name=l50 sig_type=std_logic lab=topn1}
C {lab_pin.sym} 540 -300 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 150 0 0 {name=M10 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 120 0 1 {name=l52 sig_type=std_logic lab=bottomn1}
C {lab_pin.sym} 500 150 0 0 {name=l53 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 540 180 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 150 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -150 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 1 {name=l56 sig_type=std_logic lab=topn1}
C {lab_pin.sym} 500 -150 0 0 {name=l57 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 540 -120 0 1 {name=l58 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 540 -150 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l60 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 500 0 0 0 {name=l61 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 540 30 0 1 {name=l62 sig_type=std_logic lab=bottomn1}
C {lab_pin.sym} 540 0 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M13 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l65 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 320 330 0 1 {name=l66 sig_type=std_logic lab=latch_top1}
C {lab_pin.sym} 320 300 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {latch starving, sets antiphase strength} 360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M14 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l68 sig_type=std_logic lab=latch_bottom1}
C {lab_pin.sym} 280 750 0 0 {name=l69 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 320 780 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l72 sig_type=std_logic lab=latch_top1}
C {lab_pin.sym} 280 450 0 0 {name=l73 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 320 480 0 1 {name=l74 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 320 450 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {cross-coupled latch} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l76 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 280 600 0 0 {name=l77 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 320 630 0 1 {name=l78 sig_type=std_logic lab=latch_bottom1}
C {lab_pin.sym} 320 600 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 450 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 420 0 1 {name=l80 sig_type=std_logic lab=latch_top1}
C {lab_pin.sym} 500 450 0 0 {name=l81 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 540 480 0 1 {name=l82 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 540 450 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l84 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 500 600 0 0 {name=l85 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 540 630 0 1 {name=l86 sig_type=std_logic lab=latch_bottom1}
C {lab_pin.sym} 540 600 0 1 {name=l87 sig_type=std_logic lab=vss}
T {ring stage 2} 1000 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M19 l=0.5u w=4.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l89 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1020 -270 0 1 {name=l90 sig_type=std_logic lab=topp2}
C {lab_pin.sym} 1020 -300 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=M20 l=0.5u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l92 sig_type=std_logic lab=bottomp2}
C {lab_pin.sym} 980 150 0 0 {name=l93 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1020 180 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l96 sig_type=std_logic lab=topp2}
C {lab_pin.sym} 980 -150 0 0 {name=l97 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1020 -120 0 1 {name=l98 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1020 -150 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l100 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 980 0 0 0 {name=l101 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1020 30 0 1 {name=l102 sig_type=std_logic lab=bottomp2}
C {lab_pin.sym} 1020 0 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 0 {name=M23 l=0.5u w=4.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -330 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -300 0 0 {name=l105 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1240 -270 0 1 {name=l106 sig_type=std_logic lab=topn2}
C {lab_pin.sym} 1240 -300 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 150 0 0 {name=M24 l=0.5u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 120 0 1 {name=l108 sig_type=std_logic lab=bottomn2}
C {lab_pin.sym} 1200 150 0 0 {name=l109 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1240 180 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 150 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -150 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -180 0 1 {name=l112 sig_type=std_logic lab=topn2}
C {lab_pin.sym} 1200 -150 0 0 {name=l113 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1240 -120 0 1 {name=l114 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1240 -150 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 0 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l116 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1200 0 0 0 {name=l117 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1240 30 0 1 {name=l118 sig_type=std_logic lab=bottomn2}
C {lab_pin.sym} 1240 0 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M27 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l121 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1020 330 0 1 {name=l122 sig_type=std_logic lab=latch_top2}
C {lab_pin.sym} 1020 300 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 750 0 0 {name=M28 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 1 {name=l124 sig_type=std_logic lab=latch_bottom2}
C {lab_pin.sym} 980 750 0 0 {name=l125 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1020 780 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 750 0 1 {name=l127 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l128 sig_type=std_logic lab=latch_top2}
C {lab_pin.sym} 980 450 0 0 {name=l129 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1020 480 0 1 {name=l130 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1020 450 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l132 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 980 600 0 0 {name=l133 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1020 630 0 1 {name=l134 sig_type=std_logic lab=latch_bottom2}
C {lab_pin.sym} 1020 600 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 450 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 420 0 1 {name=l136 sig_type=std_logic lab=latch_top2}
C {lab_pin.sym} 1200 450 0 0 {name=l137 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1240 480 0 1 {name=l138 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1240 450 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 600 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 570 0 1 {name=l140 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1200 600 0 0 {name=l141 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1240 630 0 1 {name=l142 sig_type=std_logic lab=latch_bottom2}
C {lab_pin.sym} 1240 600 0 1 {name=l143 sig_type=std_logic lab=vss}
T {ring stage 3} 1700 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=M33 l=0.5u w=4.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -300 0 0 {name=l145 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1720 -270 0 1 {name=l146 sig_type=std_logic lab=topp3}
C {lab_pin.sym} 1720 -300 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=M34 l=0.5u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 120 0 1 {name=l148 sig_type=std_logic lab=bottomp3}
C {lab_pin.sym} 1680 150 0 0 {name=l149 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1720 180 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 150 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=l152 sig_type=std_logic lab=topp3}
C {lab_pin.sym} 1680 -150 0 0 {name=l153 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1720 -120 0 1 {name=l154 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1720 -150 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l156 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1680 0 0 0 {name=l157 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1720 30 0 1 {name=l158 sig_type=std_logic lab=bottomp3}
C {lab_pin.sym} 1720 0 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -300 0 0 {name=M37 l=0.5u w=4.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -330 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -300 0 0 {name=l161 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1940 -270 0 1 {name=l162 sig_type=std_logic lab=topn3}
C {lab_pin.sym} 1940 -300 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 150 0 0 {name=M38 l=0.5u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 120 0 1 {name=l164 sig_type=std_logic lab=bottomn3}
C {lab_pin.sym} 1900 150 0 0 {name=l165 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1940 180 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 150 0 1 {name=l167 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -150 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -180 0 1 {name=l168 sig_type=std_logic lab=topn3}
C {lab_pin.sym} 1900 -150 0 0 {name=l169 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1940 -120 0 1 {name=l170 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1940 -150 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l172 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1900 0 0 0 {name=l173 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 1940 30 0 1 {name=l174 sig_type=std_logic lab=bottomn3}
C {lab_pin.sym} 1940 0 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=M41 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=l177 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1720 330 0 1 {name=l178 sig_type=std_logic lab=latch_top3}
C {lab_pin.sym} 1720 300 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 750 0 0 {name=M42 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 720 0 1 {name=l180 sig_type=std_logic lab=latch_bottom3}
C {lab_pin.sym} 1680 750 0 0 {name=l181 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1720 780 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 750 0 1 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 450 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 1 {name=l184 sig_type=std_logic lab=latch_top3}
C {lab_pin.sym} 1680 450 0 0 {name=l185 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1720 480 0 1 {name=l186 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1720 450 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l188 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1680 600 0 0 {name=l189 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1720 630 0 1 {name=l190 sig_type=std_logic lab=latch_bottom3}
C {lab_pin.sym} 1720 600 0 1 {name=l191 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 450 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 420 0 1 {name=l192 sig_type=std_logic lab=latch_top3}
C {lab_pin.sym} 1900 450 0 0 {name=l193 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1940 480 0 1 {name=l194 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1940 450 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l196 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1900 600 0 0 {name=l197 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1940 630 0 1 {name=l198 sig_type=std_logic lab=latch_bottom3}
C {lab_pin.sym} 1940 600 0 1 {name=l199 sig_type=std_logic lab=vss}
T {capacitor bank, 15 units and a dummy per side, one switch each} 300 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=C101 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l212 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 300 1230 0 1 {name=l213 sig_type=std_logic lab=bp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1300 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1270 0 1 {name=l214 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 320 1300 0 0 {name=l215 sig_type=std_logic lab=word0}
C {lab_pin.sym} 360 1330 0 1 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1300 0 1 {name=l217 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 1200 0 0 {name=C102 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 460 1170 0 1 {name=l218 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 460 1230 0 1 {name=l219 sig_type=std_logic lab=bp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l220 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 480 1300 0 0 {name=l221 sig_type=std_logic lab=word1}
C {lab_pin.sym} 520 1330 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1300 0 1 {name=l223 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 1200 0 0 {name=C103 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l224 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 620 1230 0 1 {name=l225 sig_type=std_logic lab=bp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1300 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1270 0 1 {name=l226 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 640 1300 0 0 {name=l227 sig_type=std_logic lab=word1}
C {lab_pin.sym} 680 1330 0 1 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1300 0 1 {name=l229 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1200 0 0 {name=C104 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1170 0 1 {name=l230 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 780 1230 0 1 {name=l231 sig_type=std_logic lab=bp4}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1300 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1270 0 1 {name=l232 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 800 1300 0 0 {name=l233 sig_type=std_logic lab=word2}
C {lab_pin.sym} 840 1330 0 1 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1300 0 1 {name=l235 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 1200 0 0 {name=C105 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 940 1170 0 1 {name=l236 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 940 1230 0 1 {name=l237 sig_type=std_logic lab=bp5}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1300 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=l238 sig_type=std_logic lab=bp5}
C {lab_pin.sym} 960 1300 0 0 {name=l239 sig_type=std_logic lab=word2}
C {lab_pin.sym} 1000 1330 0 1 {name=l240 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1300 0 1 {name=l241 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 1200 0 0 {name=C106 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l242 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1100 1230 0 1 {name=l243 sig_type=std_logic lab=bp6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1300 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1270 0 1 {name=l244 sig_type=std_logic lab=bp6}
C {lab_pin.sym} 1120 1300 0 0 {name=l245 sig_type=std_logic lab=word2}
C {lab_pin.sym} 1160 1330 0 1 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1300 0 1 {name=l247 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 1200 0 0 {name=C107 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l248 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1260 1230 0 1 {name=l249 sig_type=std_logic lab=bp7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=M53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 1 {name=l250 sig_type=std_logic lab=bp7}
C {lab_pin.sym} 1280 1300 0 0 {name=l251 sig_type=std_logic lab=word2}
C {lab_pin.sym} 1320 1330 0 1 {name=l252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1300 0 1 {name=l253 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1420 1200 0 0 {name=C108 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l254 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1420 1230 0 1 {name=l255 sig_type=std_logic lab=bp8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1300 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 1 {name=l256 sig_type=std_logic lab=bp8}
C {lab_pin.sym} 1440 1300 0 0 {name=l257 sig_type=std_logic lab=word3}
C {lab_pin.sym} 1480 1330 0 1 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1300 0 1 {name=l259 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1580 1200 0 0 {name=C109 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l260 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1580 1230 0 1 {name=l261 sig_type=std_logic lab=bp9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1300 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1270 0 1 {name=l262 sig_type=std_logic lab=bp9}
C {lab_pin.sym} 1600 1300 0 0 {name=l263 sig_type=std_logic lab=word3}
C {lab_pin.sym} 1640 1330 0 1 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 1300 0 1 {name=l265 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1740 1200 0 0 {name=C110 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 1170 0 1 {name=l266 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1740 1230 0 1 {name=l267 sig_type=std_logic lab=bp10}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1300 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 1 {name=l268 sig_type=std_logic lab=bp10}
C {lab_pin.sym} 1760 1300 0 0 {name=l269 sig_type=std_logic lab=word3}
C {lab_pin.sym} 1800 1330 0 1 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1300 0 1 {name=l271 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 1200 0 0 {name=C111 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 1 {name=l272 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1900 1230 0 1 {name=l273 sig_type=std_logic lab=bp11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1300 0 0 {name=M57 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 1270 0 1 {name=l274 sig_type=std_logic lab=bp11}
C {lab_pin.sym} 1920 1300 0 0 {name=l275 sig_type=std_logic lab=word3}
C {lab_pin.sym} 1960 1330 0 1 {name=l276 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1300 0 1 {name=l277 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2060 1200 0 0 {name=C112 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2060 1170 0 1 {name=l278 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2060 1230 0 1 {name=l279 sig_type=std_logic lab=bp12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l280 sig_type=std_logic lab=bp12}
C {lab_pin.sym} 2080 1300 0 0 {name=l281 sig_type=std_logic lab=word3}
C {lab_pin.sym} 2120 1330 0 1 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1300 0 1 {name=l283 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2220 1200 0 0 {name=C113 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l284 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2220 1230 0 1 {name=l285 sig_type=std_logic lab=bp13}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1300 0 0 {name=M59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1270 0 1 {name=l286 sig_type=std_logic lab=bp13}
C {lab_pin.sym} 2240 1300 0 0 {name=l287 sig_type=std_logic lab=word3}
C {lab_pin.sym} 2280 1330 0 1 {name=l288 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1300 0 1 {name=l289 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2380 1200 0 0 {name=C114 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2380 1170 0 1 {name=l290 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2380 1230 0 1 {name=l291 sig_type=std_logic lab=bp14}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1300 0 0 {name=M60 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 1270 0 1 {name=l292 sig_type=std_logic lab=bp14}
C {lab_pin.sym} 2400 1300 0 0 {name=l293 sig_type=std_logic lab=word3}
C {lab_pin.sym} 2440 1330 0 1 {name=l294 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1300 0 1 {name=l295 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2540 1200 0 0 {name=C115 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 1 {name=l296 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2540 1230 0 1 {name=l297 sig_type=std_logic lab=bp15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1300 0 0 {name=M61 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 1270 0 1 {name=l298 sig_type=std_logic lab=bp15}
C {lab_pin.sym} 2560 1300 0 0 {name=l299 sig_type=std_logic lab=word3}
C {lab_pin.sym} 2600 1330 0 1 {name=l300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 1300 0 1 {name=l301 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 1200 0 0 {name=C116 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 1 {name=l302 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 2700 1230 0 1 {name=l303 sig_type=std_logic lab=bp16}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1300 0 0 {name=M62 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 1270 0 1 {name=l304 sig_type=std_logic lab=bp16}
C {lab_pin.sym} 2720 1300 0 0 {name=l305 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 1330 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 1300 0 1 {name=l307 sig_type=std_logic lab=vss}
T {dummy} 2740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=C117 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 1 {name=l308 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 300 1530 0 1 {name=l309 sig_type=std_logic lab=bn17}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1600 0 0 {name=M63 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1570 0 1 {name=l310 sig_type=std_logic lab=bn17}
C {lab_pin.sym} 320 1600 0 0 {name=l311 sig_type=std_logic lab=word0}
C {lab_pin.sym} 360 1630 0 1 {name=l312 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1600 0 1 {name=l313 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 1500 0 0 {name=C118 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 460 1470 0 1 {name=l314 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 460 1530 0 1 {name=l315 sig_type=std_logic lab=bn18}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=M64 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l316 sig_type=std_logic lab=bn18}
C {lab_pin.sym} 480 1600 0 0 {name=l317 sig_type=std_logic lab=word1}
C {lab_pin.sym} 520 1630 0 1 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1600 0 1 {name=l319 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 1500 0 0 {name=C119 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l320 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 620 1530 0 1 {name=l321 sig_type=std_logic lab=bn19}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1600 0 0 {name=M65 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1570 0 1 {name=l322 sig_type=std_logic lab=bn19}
C {lab_pin.sym} 640 1600 0 0 {name=l323 sig_type=std_logic lab=word1}
C {lab_pin.sym} 680 1630 0 1 {name=l324 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1600 0 1 {name=l325 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1500 0 0 {name=C120 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1470 0 1 {name=l326 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 780 1530 0 1 {name=l327 sig_type=std_logic lab=bn20}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1600 0 0 {name=M66 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1570 0 1 {name=l328 sig_type=std_logic lab=bn20}
C {lab_pin.sym} 800 1600 0 0 {name=l329 sig_type=std_logic lab=word2}
C {lab_pin.sym} 840 1630 0 1 {name=l330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1600 0 1 {name=l331 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 1500 0 0 {name=C121 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 940 1470 0 1 {name=l332 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 940 1530 0 1 {name=l333 sig_type=std_logic lab=bn21}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1600 0 0 {name=M67 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=l334 sig_type=std_logic lab=bn21}
C {lab_pin.sym} 960 1600 0 0 {name=l335 sig_type=std_logic lab=word2}
C {lab_pin.sym} 1000 1630 0 1 {name=l336 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1600 0 1 {name=l337 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 1500 0 0 {name=C122 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 1 {name=l338 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1100 1530 0 1 {name=l339 sig_type=std_logic lab=bn22}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1600 0 0 {name=M68 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1570 0 1 {name=l340 sig_type=std_logic lab=bn22}
C {lab_pin.sym} 1120 1600 0 0 {name=l341 sig_type=std_logic lab=word2}
C {lab_pin.sym} 1160 1630 0 1 {name=l342 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1600 0 1 {name=l343 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 1500 0 0 {name=C123 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1470 0 1 {name=l344 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1260 1530 0 1 {name=l345 sig_type=std_logic lab=bn23}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=M69 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l346 sig_type=std_logic lab=bn23}
C {lab_pin.sym} 1280 1600 0 0 {name=l347 sig_type=std_logic lab=word2}
C {lab_pin.sym} 1320 1630 0 1 {name=l348 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1600 0 1 {name=l349 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1420 1500 0 0 {name=C124 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l350 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1420 1530 0 1 {name=l351 sig_type=std_logic lab=bn24}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1600 0 0 {name=M70 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 1 {name=l352 sig_type=std_logic lab=bn24}
C {lab_pin.sym} 1440 1600 0 0 {name=l353 sig_type=std_logic lab=word3}
C {lab_pin.sym} 1480 1630 0 1 {name=l354 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1600 0 1 {name=l355 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1580 1500 0 0 {name=C125 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l356 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1580 1530 0 1 {name=l357 sig_type=std_logic lab=bn25}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1600 0 0 {name=M71 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 1570 0 1 {name=l358 sig_type=std_logic lab=bn25}
C {lab_pin.sym} 1600 1600 0 0 {name=l359 sig_type=std_logic lab=word3}
C {lab_pin.sym} 1640 1630 0 1 {name=l360 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 1600 0 1 {name=l361 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1740 1500 0 0 {name=C126 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1740 1470 0 1 {name=l362 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1740 1530 0 1 {name=l363 sig_type=std_logic lab=bn26}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1600 0 0 {name=M72 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 1 {name=l364 sig_type=std_logic lab=bn26}
C {lab_pin.sym} 1760 1600 0 0 {name=l365 sig_type=std_logic lab=word3}
C {lab_pin.sym} 1800 1630 0 1 {name=l366 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 1600 0 1 {name=l367 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 1500 0 0 {name=C127 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1470 0 1 {name=l368 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 1900 1530 0 1 {name=l369 sig_type=std_logic lab=bn27}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1600 0 0 {name=M73 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 1570 0 1 {name=l370 sig_type=std_logic lab=bn27}
C {lab_pin.sym} 1920 1600 0 0 {name=l371 sig_type=std_logic lab=word3}
C {lab_pin.sym} 1960 1630 0 1 {name=l372 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1600 0 1 {name=l373 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2060 1500 0 0 {name=C128 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2060 1470 0 1 {name=l374 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2060 1530 0 1 {name=l375 sig_type=std_logic lab=bn28}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=M74 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l376 sig_type=std_logic lab=bn28}
C {lab_pin.sym} 2080 1600 0 0 {name=l377 sig_type=std_logic lab=word3}
C {lab_pin.sym} 2120 1630 0 1 {name=l378 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1600 0 1 {name=l379 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2220 1500 0 0 {name=C129 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l380 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2220 1530 0 1 {name=l381 sig_type=std_logic lab=bn29}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1600 0 0 {name=M75 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1570 0 1 {name=l382 sig_type=std_logic lab=bn29}
C {lab_pin.sym} 2240 1600 0 0 {name=l383 sig_type=std_logic lab=word3}
C {lab_pin.sym} 2280 1630 0 1 {name=l384 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 1600 0 1 {name=l385 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2380 1500 0 0 {name=C130 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2380 1470 0 1 {name=l386 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2380 1530 0 1 {name=l387 sig_type=std_logic lab=bn30}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1600 0 0 {name=M76 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 1570 0 1 {name=l388 sig_type=std_logic lab=bn30}
C {lab_pin.sym} 2400 1600 0 0 {name=l389 sig_type=std_logic lab=word3}
C {lab_pin.sym} 2440 1630 0 1 {name=l390 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1600 0 1 {name=l391 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2540 1500 0 0 {name=C131 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2540 1470 0 1 {name=l392 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2540 1530 0 1 {name=l393 sig_type=std_logic lab=bn31}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1600 0 0 {name=M77 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 1570 0 1 {name=l394 sig_type=std_logic lab=bn31}
C {lab_pin.sym} 2560 1600 0 0 {name=l395 sig_type=std_logic lab=word3}
C {lab_pin.sym} 2600 1630 0 1 {name=l396 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 1600 0 1 {name=l397 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 1500 0 0 {name=C132 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1470 0 1 {name=l398 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2700 1530 0 1 {name=l399 sig_type=std_logic lab=bn32}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1600 0 0 {name=M78 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 1570 0 1 {name=l400 sig_type=std_logic lab=bn32}
C {lab_pin.sym} 2720 1600 0 0 {name=l401 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 1630 0 1 {name=l402 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 1600 0 1 {name=l403 sig_type=std_logic lab=vss}
T {dummy} 2740 1650 0 0 0.2 0.2 {}
T {units 1.15u square, switches 0.15u/0.13u, bottom plate to the switch} 300 1820 0 0 0.2 0.2 {}
T {lo buffer} 300 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=M79 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=l405 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 320 2030 0 1 {name=l406 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 2000 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2150 0 0 {name=M80 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2120 0 1 {name=l408 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 2150 0 0 {name=l409 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 320 2180 0 1 {name=l410 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2150 0 1 {name=l411 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=M81 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l412 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2000 0 0 {name=l413 sig_type=std_logic lab=sp}
C {lab_pin.sym} 520 2030 0 1 {name=l414 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 520 2000 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2150 0 0 {name=M82 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2120 0 1 {name=l416 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 480 2150 0 0 {name=l417 sig_type=std_logic lab=sp}
C {lab_pin.sym} 520 2180 0 1 {name=l418 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2150 0 1 {name=l419 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=M83 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l420 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2000 0 0 {name=l421 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 820 2030 0 1 {name=l422 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 2000 0 1 {name=l423 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2150 0 0 {name=M84 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2120 0 1 {name=l424 sig_type=std_logic lab=sn}
C {lab_pin.sym} 780 2150 0 0 {name=l425 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 820 2180 0 1 {name=l426 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2150 0 1 {name=l427 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=M85 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l428 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2000 0 0 {name=l429 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 2030 0 1 {name=l430 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 1020 2000 0 1 {name=l431 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2150 0 0 {name=M86 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2120 0 1 {name=l432 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 980 2150 0 0 {name=l433 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 2180 0 1 {name=l434 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2150 0 1 {name=l435 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2350 0 0 {name=M87 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2320 0 1 {name=l436 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2350 0 0 {name=l437 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 2380 0 1 {name=l438 sig_type=std_logic lab=lo_ck}
C {lab_pin.sym} 320 2350 0 1 {name=l439 sig_type=std_logic lab=vdd}
T {lo_ck driver} 360 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=M88 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2470 0 1 {name=l440 sig_type=std_logic lab=lo_ck}
C {lab_pin.sym} 280 2500 0 0 {name=l441 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 2530 0 1 {name=l442 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2500 0 1 {name=l443 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2350 0 0 {name=M89 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2320 0 1 {name=l444 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 2350 0 0 {name=l445 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 2380 0 1 {name=l446 sig_type=std_logic lab=ck_dummy}
C {lab_pin.sym} 820 2350 0 1 {name=l447 sig_type=std_logic lab=vdd}
T {dummy load, balances the sides} 860 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=M90 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2470 0 1 {name=l448 sig_type=std_logic lab=ck_dummy}
C {lab_pin.sym} 780 2500 0 0 {name=l449 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 2530 0 1 {name=l450 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2500 0 1 {name=l451 sig_type=std_logic lab=vss}
