v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -560 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -540 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=sense_p}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=sense_n}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=enable}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M11 l=0.25u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input pair, wide and short for gm at low noise} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M12 l=0.25u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M13 l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {6 x iref} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R10 w=0.5u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l14 sig_type=std_logic lab=top1}
T {lowers s1, short as the loads also carry the injection} 750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R11 w=0.5u l=35.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 1 {name=l15 sig_type=std_logic lab=top1}
C {lab_pin.sym} 960 30 0 1 {name=l16 sig_type=std_logic lab=s1_n}
T {load} 990 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R12 w=0.5u l=35.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 sig_type=std_logic lab=top1}
C {lab_pin.sym} 1200 30 0 1 {name=l18 sig_type=std_logic lab=s1_p}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C11 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l19 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 0 190 0 1 {name=l20 sig_type=std_logic lab=s1_p}
T {cross-coupled, cancels most of the pair's gate-drain capacitance} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 160 0 0 {name=C12 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 240 130 0 1 {name=l21 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 240 190 0 1 {name=l22 sig_type=std_logic lab=s1_n}
C {sg13g2_pr/cap_cmim.sym} 480 160 0 0 {name=C15 model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {lab_pin.sym} 480 130 0 1 {name=l23 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 480 190 0 1 {name=l24 sig_type=std_logic lab=s1_p}
T {lo pole across the stage 1 outputs, where it costs least at 50 MHz} 510 200 0 0 0.2 0.2 {}
C {capa.sym} 720 160 0 0 {name=C13 m=1 value=2f}
C {lab_pin.sym} 720 130 0 1 {name=l25 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 720 190 0 1 {name=l26 sig_type=std_logic lab=vss}
T {wire estimate} 750 200 0 0 0.2 0.2 {}
C {capa.sym} 960 160 0 0 {name=C14 m=1 value=2f}
C {lab_pin.sym} 960 130 0 1 {name=l27 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 960 190 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wire estimate} 990 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=M21 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l29 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 1180 160 0 0 {name=l30 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 1220 190 0 1 {name=l31 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1220 160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M22 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} -20 320 0 0 {name=l34 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 20 350 0 1 {name=l35 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 20 320 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 320 0 0 {name=M23 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 290 0 1 {name=l37 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 220 320 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 350 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {4 x iref} 270 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=R21 w=0.5u l=71.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 290 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 350 0 1 {name=l42 sig_type=std_logic lab=s2_n}
C {sg13g2_pr/rppd.sym} 720 320 0 0 {name=R22 w=0.5u l=71.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 350 0 1 {name=l44 sig_type=std_logic lab=s2_p}
C {sg13g2_pr/cap_cmim.sym} 960 320 0 0 {name=C21 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 960 290 0 1 {name=l45 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} 960 350 0 1 {name=l46 sig_type=std_logic lab=s2_p}
T {neutralization} 990 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 320 0 0 {name=C22 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 1 {name=l47 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 1200 350 0 1 {name=l48 sig_type=std_logic lab=s2_n}
C {capa.sym} 0 480 0 0 {name=C23 m=1 value=2f}
C {lab_pin.sym} 0 450 0 1 {name=l49 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 0 510 0 1 {name=l50 sig_type=std_logic lab=vss}
T {wire estimate} 30 520 0 0 0.2 0.2 {}
C {capa.sym} 240 480 0 0 {name=C24 m=1 value=2f}
C {lab_pin.sym} 240 450 0 1 {name=l51 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 240 510 0 1 {name=l52 sig_type=std_logic lab=vss}
T {wire estimate} 270 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 480 0 0 {name=R23 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 450 0 1 {name=l53 sig_type=std_logic lab=s2_p}
C {lab_pin.sym} 480 510 0 1 {name=l54 sig_type=std_logic lab=r2_p}
T {lo pole near 140 mhz} 510 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=R24 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 450 0 1 {name=l55 sig_type=std_logic lab=s2_n}
C {lab_pin.sym} 720 510 0 1 {name=l56 sig_type=std_logic lab=r2_n}
C {sg13g2_pr/cap_cmim.sym} 960 480 0 0 {name=C25 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l57 sig_type=std_logic lab=r2_p}
C {lab_pin.sym} 960 510 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 480 0 0 {name=C26 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 1 {name=l59 sig_type=std_logic lab=r2_n}
C {lab_pin.sym} 1200 510 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M31 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l61 sig_type=std_logic lab=s3_n}
C {lab_pin.sym} -20 640 0 0 {name=l62 sig_type=std_logic lab=r2_p}
C {lab_pin.sym} 20 670 0 1 {name=l63 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 20 640 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 640 0 0 {name=M32 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 610 0 1 {name=l65 sig_type=std_logic lab=s3_p}
C {lab_pin.sym} 220 640 0 0 {name=l66 sig_type=std_logic lab=r2_n}
C {lab_pin.sym} 260 670 0 1 {name=l67 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 260 640 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 640 0 0 {name=M33 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 610 0 1 {name=l69 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 460 640 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 670 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 640 0 1 {name=l72 sig_type=std_logic lab=vss}
T {4 x iref} 510 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 640 0 0 {name=R31 w=0.5u l=71.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 610 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 670 0 1 {name=l74 sig_type=std_logic lab=s3_n}
C {sg13g2_pr/rppd.sym} 960 640 0 0 {name=R32 w=0.5u l=71.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 610 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 670 0 1 {name=l76 sig_type=std_logic lab=s3_p}
C {sg13g2_pr/cap_cmim.sym} 1200 640 0 0 {name=C31 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 610 0 1 {name=l77 sig_type=std_logic lab=r2_p}
C {lab_pin.sym} 1200 670 0 1 {name=l78 sig_type=std_logic lab=s3_p}
T {neutralization} 1230 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C32 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l79 sig_type=std_logic lab=r2_n}
C {lab_pin.sym} 0 830 0 1 {name=l80 sig_type=std_logic lab=s3_n}
C {capa.sym} 240 800 0 0 {name=C33 m=1 value=2f}
C {lab_pin.sym} 240 770 0 1 {name=l81 sig_type=std_logic lab=s3_n}
C {lab_pin.sym} 240 830 0 1 {name=l82 sig_type=std_logic lab=vss}
T {wire estimate} 270 840 0 0 0.2 0.2 {}
C {capa.sym} 480 800 0 0 {name=C34 m=1 value=2f}
C {lab_pin.sym} 480 770 0 1 {name=l83 sig_type=std_logic lab=s3_p}
C {lab_pin.sym} 480 830 0 1 {name=l84 sig_type=std_logic lab=vss}
T {wire estimate} 510 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=R33 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 770 0 1 {name=l85 sig_type=std_logic lab=s3_p}
C {lab_pin.sym} 720 830 0 1 {name=l86 sig_type=std_logic lab=r3_p}
T {second lo pole} 750 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 800 0 0 {name=R34 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 770 0 1 {name=l87 sig_type=std_logic lab=s3_n}
C {lab_pin.sym} 960 830 0 1 {name=l88 sig_type=std_logic lab=r3_n}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C35 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l89 sig_type=std_logic lab=r3_p}
C {lab_pin.sym} 1200 830 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C36 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=l91 sig_type=std_logic lab=r3_n}
C {lab_pin.sym} 0 990 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 960 0 0 {name=M41 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l93 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 220 960 0 0 {name=l94 sig_type=std_logic lab=r3_p}
C {lab_pin.sym} 260 990 0 1 {name=l95 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 260 960 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 960 0 0 {name=M42 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l97 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 460 960 0 0 {name=l98 sig_type=std_logic lab=r3_n}
C {lab_pin.sym} 500 990 0 1 {name=l99 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 500 960 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=M43 l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l101 sig_type=std_logic lab=tail4}
C {lab_pin.sym} 700 960 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 990 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 960 0 1 {name=l104 sig_type=std_logic lab=vss}
T {3 x iref, sets the limited swing} 750 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 960 0 0 {name=R5 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 930 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 990 0 1 {name=l106 sig_type=std_logic lab=top4}
T {lowers the output common mode for the detector} 990 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 960 0 0 {name=R41 w=0.5u l=82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 930 0 1 {name=l107 sig_type=std_logic lab=top4}
C {lab_pin.sym} 1200 990 0 1 {name=l108 sig_type=std_logic lab=out_n}
C {sg13g2_pr/rppd.sym} 0 1120 0 0 {name=R42 w=0.5u l=82u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 1 {name=l109 sig_type=std_logic lab=top4}
C {lab_pin.sym} 0 1150 0 1 {name=l110 sig_type=std_logic lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 240 1120 0 0 {name=C41 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 240 1090 0 1 {name=l111 sig_type=std_logic lab=r3_p}
C {lab_pin.sym} 240 1150 0 1 {name=l112 sig_type=std_logic lab=out_p}
T {neutralization} 270 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 1120 0 0 {name=C42 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {lab_pin.sym} 480 1090 0 1 {name=l113 sig_type=std_logic lab=r3_n}
C {lab_pin.sym} 480 1150 0 1 {name=l114 sig_type=std_logic lab=out_n}
C {capa.sym} 720 1120 0 0 {name=C43 m=1 value=2f}
C {lab_pin.sym} 720 1090 0 1 {name=l115 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 720 1150 0 1 {name=l116 sig_type=std_logic lab=vss}
T {wire estimate} 750 1160 0 0 0.2 0.2 {}
C {capa.sym} 960 1120 0 0 {name=C44 m=1 value=2f}
C {lab_pin.sym} 960 1090 0 1 {name=l117 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 960 1150 0 1 {name=l118 sig_type=std_logic lab=vss}
T {wire estimate} 990 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=M61 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l119 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1180 1120 0 0 {name=l120 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1220 1150 0 1 {name=l121 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 1220 1120 0 1 {name=l122 sig_type=std_logic lab=vss}
T {sense pair on the output only, sized for its offset} 1230 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M62 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l123 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -20 1280 0 0 {name=l124 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 20 1310 0 1 {name=l125 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 20 1280 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1280 0 0 {name=M70 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1250 0 1 {name=l127 sig_type=std_logic lab=tail6}
C {lab_pin.sym} 220 1280 0 0 {name=l128 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 1310 0 1 {name=l129 sig_type=std_logic lab=stack_1}
C {lab_pin.sym} 260 1280 0 1 {name=l130 sig_type=std_logic lab=vss}
T {stacked mirror, iref/32} 270 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1280 0 0 {name=M71 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1250 0 1 {name=l131 sig_type=std_logic lab=stack_1}
C {lab_pin.sym} 460 1280 0 0 {name=l132 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 1310 0 1 {name=l133 sig_type=std_logic lab=stack_2}
C {lab_pin.sym} 500 1280 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1280 0 0 {name=M72 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1250 0 1 {name=l135 sig_type=std_logic lab=stack_2}
C {lab_pin.sym} 700 1280 0 0 {name=l136 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 1310 0 1 {name=l137 sig_type=std_logic lab=stack_3}
C {lab_pin.sym} 740 1280 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1280 0 0 {name=M73 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1250 0 1 {name=l139 sig_type=std_logic lab=stack_3}
C {lab_pin.sym} 940 1280 0 0 {name=l140 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 1310 0 1 {name=l141 sig_type=std_logic lab=stack_4}
C {lab_pin.sym} 980 1280 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=M74 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 1 {name=l143 sig_type=std_logic lab=stack_4}
C {lab_pin.sym} 1180 1280 0 0 {name=l144 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1310 0 1 {name=l145 sig_type=std_logic lab=stack_5}
C {lab_pin.sym} 1220 1280 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M75 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l147 sig_type=std_logic lab=stack_5}
C {lab_pin.sym} -20 1440 0 0 {name=l148 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1470 0 1 {name=l149 sig_type=std_logic lab=stack_6}
C {lab_pin.sym} 20 1440 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1440 0 0 {name=M76 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 1 {name=l151 sig_type=std_logic lab=stack_6}
C {lab_pin.sym} 220 1440 0 0 {name=l152 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 1470 0 1 {name=l153 sig_type=std_logic lab=stack_7}
C {lab_pin.sym} 260 1440 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1440 0 0 {name=M77 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1410 0 1 {name=l155 sig_type=std_logic lab=stack_7}
C {lab_pin.sym} 460 1440 0 0 {name=l156 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 1470 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1440 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 1440 0 0 {name=R6 w=0.5u l=7500u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1410 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1470 0 1 {name=l160 sig_type=std_logic lab=x_n}
T {offset loop low-pass, long for loop gain at the same swing} 750 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1440 0 0 {name=R7 w=0.5u l=7500u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1410 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1470 0 1 {name=l162 sig_type=std_logic lab=x_p}
C {sg13g2_pr/cap_cmim.sym} 1200 1440 0 0 {name=C5 model=cap_cmim w=85u l=85u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1410 0 1 {name=l163 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1200 1470 0 1 {name=l164 sig_type=std_logic lab=x_n}
T {sets the high-pass corner, 1 to 2.3 mhz} 1230 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M51 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l165 sig_type=std_logic lab=s1_p}
C {lab_pin.sym} -20 1600 0 0 {name=l166 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 20 1630 0 1 {name=l167 sig_type=std_logic lab=deg_p}
C {lab_pin.sym} 20 1600 0 1 {name=l168 sig_type=std_logic lab=vss}
T {2.5 x iref, range five sigma of the if input offset} 990 1640 0 0 0.2 0.2 {}
T {correction pair, long for output resistance at s1} 30 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1600 0 0 {name=M52 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1570 0 1 {name=l169 sig_type=std_logic lab=s1_n}
C {lab_pin.sym} 220 1600 0 0 {name=l170 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 260 1630 0 1 {name=l171 sig_type=std_logic lab=deg_n}
C {lab_pin.sym} 260 1600 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 1600 0 0 {name=R8 w=0.5u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1570 0 1 {name=l173 sig_type=std_logic lab=deg_p}
C {lab_pin.sym} 480 1630 0 1 {name=l174 sig_type=std_logic lab=tail5}
T {light degeneration, full steering within the sense swing} 510 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1600 0 0 {name=R9 w=0.5u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1570 0 1 {name=l175 sig_type=std_logic lab=deg_n}
C {lab_pin.sym} 720 1630 0 1 {name=l176 sig_type=std_logic lab=tail5}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=M53a l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l177 sig_type=std_logic lab=tail5}
C {lab_pin.sym} 940 1600 0 0 {name=l178 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 1630 0 1 {name=l179 sig_type=std_logic lab=m53_1}
C {lab_pin.sym} 980 1600 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M53b l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l181 sig_type=std_logic lab=m53_1}
C {lab_pin.sym} 1180 1600 0 0 {name=l182 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1630 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M80 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l_M80_d sig_type=std_logic lab=enable_n}
C {lab_pin.sym} -20 1760 0 0 {name=l_M80_g sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 1730 0 1 {name=l_M80_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l_M80_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1760 0 0 {name=M81 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1730 0 1 {name=l_M81_d sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 220 1760 0 0 {name=l_M81_g sig_type=std_logic lab=enable}
C {lab_pin.sym} 260 1790 0 1 {name=l_M81_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 1760 0 1 {name=l_M81_b sig_type=std_logic lab=vss}
T {fast acquisition while enable is high} 30 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1760 0 0 {name=M63 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1730 0 1 {name=l_M63_d sig_type=std_logic lab=tail6}
C {lab_pin.sym} 460 1760 0 0 {name=l_M63_g sig_type=std_logic lab=enable}
C {lab_pin.sym} 500 1790 0 1 {name=l_M63_s sig_type=std_logic lab=fast_0}
C {lab_pin.sym} 500 1760 0 1 {name=l_M63_b sig_type=std_logic lab=vss}
T {small switches, the difference of their charge moves c5 by microvolts} 510 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1760 0 0 {name=M64a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l_M64a_d sig_type=std_logic lab=fast_1}
C {lab_pin.sym} 700 1760 0 0 {name=l_M64a_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 740 1790 0 1 {name=l_M64a_s sig_type=std_logic lab=fast_2}
C {lab_pin.sym} 740 1760 0 1 {name=l_M64a_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1760 0 0 {name=M64b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1730 0 1 {name=l_M64b_d sig_type=std_logic lab=fast_2}
C {lab_pin.sym} 940 1760 0 0 {name=l_M64b_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 1790 0 1 {name=l_M64b_s sig_type=std_logic lab=fast_3}
C {lab_pin.sym} 980 1760 0 1 {name=l_M64b_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1760 0 0 {name=M64c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 1 {name=l_M64c_d sig_type=std_logic lab=fast_3}
C {lab_pin.sym} 1180 1760 0 0 {name=l_M64c_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 1790 0 1 {name=l_M64c_s sig_type=std_logic lab=fast_4}
C {lab_pin.sym} 1220 1760 0 1 {name=l_M64c_b sig_type=std_logic lab=vss}
T {iref/4, with M70 to M77 nine times the sense tail} 990 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=M64d l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l_M64d_d sig_type=std_logic lab=fast_4}
C {lab_pin.sym} -20 1920 0 0 {name=l_M64d_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1950 0 1 {name=l_M64d_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l_M64d_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1920 0 0 {name=M65 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1950 0 1 {name=l_M65_d sig_type=std_logic lab=load_n}
C {lab_pin.sym} 220 1920 0 0 {name=l_M65_g sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 260 1890 0 1 {name=l_M65_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1920 0 1 {name=l_M65_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1920 0 0 {name=M66 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1950 0 1 {name=l_M66_d sig_type=std_logic lab=load_p}
C {lab_pin.sym} 460 1920 0 0 {name=l_M66_g sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 500 1890 0 1 {name=l_M66_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1920 0 1 {name=l_M66_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 720 1920 0 0 {name=R6a w=0.5u l=937.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1890 0 1 {name=l_R6a_a sig_type=std_logic lab=load_n}
C {lab_pin.sym} 720 1950 0 1 {name=l_R6a_b sig_type=std_logic lab=x_n}
C {sg13g2_pr/rppd.sym} 960 1920 0 0 {name=R7a w=0.5u l=937.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1890 0 1 {name=l_R7a_a sig_type=std_logic lab=load_p}
C {lab_pin.sym} 960 1950 0 1 {name=l_R7a_b sig_type=std_logic lab=x_p}
T {with R6, R7 one ninth, same swing and loop gain} 750 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2080 0 0 {name=M63b l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2050 0 1 {name=l_M63b_d sig_type=std_logic lab=fast_0}
C {lab_pin.sym} 460 2080 0 0 {name=l_M63b_g sig_type=std_logic lab=enable}
C {lab_pin.sym} 500 2110 0 1 {name=l_M63b_s sig_type=std_logic lab=fast_1}
C {lab_pin.sym} 500 2080 0 1 {name=l_M63b_b sig_type=std_logic lab=vss}
T {two in series against leakage into the sense tail at ff_hot} 510 2120 0 0 0.2 0.2 {}
