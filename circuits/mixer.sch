v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=rf}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=lo_p}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=lo_n}
C {opin.sym} -400 -540 0 0 {name=p4 lab=if_p}
C {opin.sym} -400 -520 0 0 {name=p5 lab=if_n}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=14u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {rf transconductor, 14 fingers of the replica} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=gbias}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=gbias}
C {lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {replica diode, the unit finger} 270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M3a l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=gbias}
C {lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {iref/2 into the replica} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M3b l=2u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 30 0 1 {name=l15 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M7 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 sig_type=std_logic lab=bleed_ref}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=gbias}
C {lab_pin.sym} 980 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {two replica fingers, so the bleed tracks m1} 990 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=mirror_source}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=bleed_ref}
C {lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=bleed_ref}
C {lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {bleed diode} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=M4 l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l25 sig_type=std_logic lab=bleed_source}
C {lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=bleed_gate}
C {lab_pin.sym} 20 190 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 160 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {bleed, 6 x m8, leaves 1/7 of m1 in the switches} 30 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 160 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 130 0 1 {name=l29 sig_type=std_logic lab=if_n}
C {lab_pin.sym} 220 160 0 0 {name=l30 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 260 190 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 160 0 1 {name=l32 sig_type=std_logic lab=vss}
T {lo switch} 270 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 160 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 130 0 1 {name=l33 sig_type=std_logic lab=if_p}
C {lab_pin.sym} 460 160 0 0 {name=l34 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 500 190 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 160 0 1 {name=l36 sig_type=std_logic lab=vss}
T {lo switch} 510 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 160 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l37 sig_type=std_logic lab=rf}
C {lab_pin.sym} 720 190 0 1 {name=l38 sig_type=std_logic lab=gate}
T {input coupling} 750 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 160 0 0 {name=R1 w=1u l=21u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 130 0 1 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 960 190 0 1 {name=l40 sig_type=std_logic lab=gbias}
T {sets the input resistance; 5.6 kohm lets the match peak 3 db higher than 1.9 kohm did} 990 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 160 0 0 {name=C2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 1 {name=l41 sig_type=std_logic lab=gbias}
C {lab_pin.sym} 1200 190 0 1 {name=l42 sig_type=std_logic lab=vss}
T {rf ground for the bias} 1230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R2 w=0.5u l=110u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 350 0 1 {name=l44 sig_type=std_logic lab=top}
T {common-mode drop for the if amplifier} 30 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 320 0 0 {name=R3 w=1u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 290 0 1 {name=l45 sig_type=std_logic lab=top}
C {lab_pin.sym} 240 350 0 1 {name=l46 sig_type=std_logic lab=if_n}
T {load} 270 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=R4 w=1u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 290 0 1 {name=l47 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 350 0 1 {name=l48 sig_type=std_logic lab=if_p}
T {load} 510 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 320 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l49 sig_type=std_logic lab=if_n}
C {lab_pin.sym} 720 350 0 1 {name=l50 sig_type=std_logic lab=vss}
T {shunt pole, keeps the lo ripple off the if amplifier} 750 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 320 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 960 290 0 1 {name=l51 sig_type=std_logic lab=if_p}
C {lab_pin.sym} 960 350 0 1 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 1200 320 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1200 290 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 350 0 1 {name=l54 sig_type=std_logic lab=vss}
T {wire estimate} 1230 360 0 0 0.2 0.2 {}
C {capa.sym} 0 480 0 0 {name=C6 m=1 value=3f}
C {lab_pin.sym} 0 450 0 1 {name=l55 sig_type=std_logic lab=gate}
C {lab_pin.sym} 0 510 0 1 {name=l56 sig_type=std_logic lab=vss}
T {wire estimate} 30 520 0 0 0.2 0.2 {}
C {capa.sym} 240 480 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 240 450 0 1 {name=l57 sig_type=std_logic lab=bleed_ref}
C {lab_pin.sym} 240 510 0 1 {name=l58 sig_type=std_logic lab=vss}
T {wire estimate} 270 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 480 0 0 {name=R6 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 450 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 510 0 1 {name=l60 sig_type=std_logic lab=bleed_source}
T {degenerates the bleed by 0.13 to 0.22 v, which cuts its noise current} 510 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 480 0 0 {name=R7 w=1u l=114u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 450 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 510 0 1 {name=l62 sig_type=std_logic lab=mirror_source}
T {6 x r6, keeps the mirror ratio} 750 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 480 0 0 {name=R5 w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 450 0 1 {name=l63 sig_type=std_logic lab=bleed_ref}
C {lab_pin.sym} 960 510 0 1 {name=l64 sig_type=std_logic lab=bleed_gate}
C {sg13g2_pr/cap_cmim.sym} 1200 480 0 0 {name=C8 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 510 0 1 {name=l66 sig_type=std_logic lab=bleed_gate}
T {with r5, a 1.6 mhz pole that keeps the mirror's noise out of the bands that fold to the if} 1230 520 0 0 0.2 0.2 {}
