v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=tankp}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=tankn}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} -300 -340 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=b0}
C {devices/iopin.sym} -300 -300 0 0 {name=p6 lab=ref}
C {devices/ipin.sym} -300 -280 0 0 {name=p7 lab=gate}
C {devices/ipin.sym} -300 -260 0 0 {name=p8 lab=casc}
C {devices/ipin.sym} -300 -220 0 0 {name=p10 lab=vbank}
C {devices/iopin.sym} -300 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 -180 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {pair: gm Rp/2 of 2.5 or more at 1.5 mA a side} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pair: common centroid with M1} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=200 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail cascode, 100 x M6} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=1 W=500 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {tail, 100 x M5 for 3 mA; L 1 for low flicker at 1 MHz} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=refmid}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {reference, 30 uA from the bias} 1560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=refmid}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {reference cascode keeps M5 at the Vds of M4} 1960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l25 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 0 290 0 0 {name=l26 sig_type=std_logic lab=varp}
T {coupling keeps vdd off the varactor oxide} -40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 260 0 0 {name=C2 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 230 0 0 {name=l27 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 400 290 0 0 {name=l28 sig_type=std_logic lab=varn}
C {sky130_fd_pr/res_high_po.sym} 800 260 0 0 {name=R1 W=2 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l29 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 800 290 0 0 {name=l30 sig_type=std_logic lab=varp}
C {devices/lab_pin.sym} 780 260 0 0 {name=l31 sig_type=std_logic lab=vss}
T {0.5 k feed: 3 nV/rtHz, loads the tank by 8 %} 760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 260 0 0 {name=R2 W=2 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l32 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l33 sig_type=std_logic lab=varn}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=M7 L=0.5 W=360 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l36 sig_type=std_logic lab=varp}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l38 sig_type=std_logic lab=vss}
T {channel on vss, knee near vtune 0.5 V; W 360 widens every band} 1560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=M8 L=0.5 W=360 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l40 sig_type=std_logic lab=varn}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 520 0 0 {name=C4 model=cap_mim_m3_1 W=16.56 L=16.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 490 0 0 {name=l45 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 400 550 0 0 {name=l46 sig_type=std_logic lab=tankn}
T {fixed, plates swapped; centres the bands} 360 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 520 0 0 {name=C5 model=cap_mim_m3_1 W=16.56 L=16.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 0 {name=l47 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 800 550 0 0 {name=l48 sig_type=std_logic lab=tankp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 520 0 0 {name=C6a model=cap_mim_m3_1 W=13.97 L=11.14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l49 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l50 sig_type=std_logic lab=plate0p}
T {bank bit 0: a step under the band, so neighbours overlap} 1160 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 520 0 0 {name=C6b model=cap_mim_m3_1 W=13.97 L=11.14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 490 0 0 {name=l51 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 1600 550 0 0 {name=l52 sig_type=std_logic lab=plate0n}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=M9a L=0.15 W=45 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l53 sig_type=std_logic lab=plate0p}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l54 sig_type=std_logic lab=switch0}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l55 sig_type=std_logic lab=plate0n}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {bank switch, Q near 25} 1960 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R3a W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l57 sig_type=std_logic lab=plate0p}
C {devices/lab_pin.sym} 0 810 0 0 {name=l58 sig_type=std_logic lab=pbias0}
C {devices/lab_pin.sym} -20 780 0 0 {name=l59 sig_type=std_logic lab=vss}
T {plate bias 50 k} -40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 780 0 0 {name=R3b W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 750 0 0 {name=l60 sig_type=std_logic lab=plate0n}
C {devices/lab_pin.sym} 400 810 0 0 {name=l61 sig_type=std_logic lab=pbias0}
C {devices/lab_pin.sym} 380 780 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 780 0 0 {name=M11b L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 810 0 1 {name=l63 sig_type=std_logic lab=pbias0}
C {devices/lab_pin.sym} 780 780 0 0 {name=l64 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 820 750 0 1 {name=l65 sig_type=std_logic lab=vbank}
C {devices/lab_pin.sym} 820 780 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {off plates at vbank} 760 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=M11c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l67 sig_type=std_logic lab=pbias0}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l68 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l70 sig_type=std_logic lab=vss}
T {on plates at vss} 1160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 780 0 0 {name=C8a model=cap_mim_m3_1 W=19.79 L=15.79 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l71 sig_type=std_logic lab=tankp}
C {devices/lab_pin.sym} 1600 810 0 0 {name=l72 sig_type=std_logic lab=plate1p}
T {bank bit 1, two units of bit 0} 1560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 780 0 0 {name=C8b model=cap_mim_m3_1 W=19.79 L=15.79 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l73 sig_type=std_logic lab=tankn}
C {devices/lab_pin.sym} 2000 810 0 0 {name=l74 sig_type=std_logic lab=plate1n}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M10a L=0.15 W=90 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l75 sig_type=std_logic lab=plate1p}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l76 sig_type=std_logic lab=switch1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l77 sig_type=std_logic lab=plate1n}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l78 sig_type=std_logic lab=vss}
T {bank switch, Q near 25} -40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1040 0 0 {name=R4a W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1010 0 0 {name=l79 sig_type=std_logic lab=plate1p}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l80 sig_type=std_logic lab=pbias1}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l81 sig_type=std_logic lab=vss}
T {plate bias 50 k} 360 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1040 0 0 {name=R4b W=0.35 L=46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l82 sig_type=std_logic lab=plate1n}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l83 sig_type=std_logic lab=pbias1}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1040 0 0 {name=M12b L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l85 sig_type=std_logic lab=pbias1}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l86 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l87 sig_type=std_logic lab=vbank}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {off plates at vbank} 1160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=M12c L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l89 sig_type=std_logic lab=pbias1}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l90 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l92 sig_type=std_logic lab=vss}
T {on plates at vss} 1560 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R5 W=0.35 L=9.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l93 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l94 sig_type=std_logic lab=switch0}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l95 sig_type=std_logic lab=vss}
T {10 k: the switch gate rides on the plates' ripple instead of pulling it onto b0} -40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1300 0 0 {name=R6 W=0.35 L=9.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l96 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l97 sig_type=std_logic lab=switch1}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l98 sig_type=std_logic lab=vss}
T {10 k, as R5 for bit 1} 360 1350 0 0 0.2 0.2 {}
