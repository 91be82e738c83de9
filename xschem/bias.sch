v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=pdl}
C {devices/opin.sym} -300 -480 0 0 {name=p4 lab=iref}
C {devices/opin.sym} -300 -440 0 0 {name=p5 lab=casc_raw}
C {devices/opin.sym} -300 -400 0 0 {name=p6 lab=vbf}
C {devices/opin.sym} -300 -360 0 0 {name=p7 lab=idly}
C {devices/opin.sym} -300 -200 0 0 {name=p11 lab=vbank}
C {devices/opin.sym} -300 -160 0 0 {name=p12 lab=vocm}
T {beta multiplier} 0 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -650 0 0 {name=M1 L=2 W=12.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -680 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -650 0 0 {name=l2 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 120 -620 0 1 {name=l3 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 120 -650 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {unit of the PMOS bus, 5 uA} 30 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -650 0 0 {name=M2 L=2 W=12.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l6 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l7 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS diode, above M4 not a diode} 330 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -430 0 0 {name=M3 L=0.5 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -460 0 1 {name=l9 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 80 -430 0 0 {name=l10 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak inversion at 5 uA, 8 x 2.5 um} 30 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -430 0 0 {name=M4 L=0.5 W=160 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l13 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l14 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l15 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l16 sig_type=std_logic lab=vss}
T {K = 8, same finger} 330 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -250 0 0 {name=R1 W=1 L=41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l17 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -250 0 0 {name=l19 sig_type=std_logic lab=vss}
T {UT ln 8 / 5 uA} 350 -205 0 0 0.2 0.2 {}
T {start-up} 700 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -650 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -680 0 1 {name=l20 sig_type=std_logic lab=pdlb}
C {devices/lab_pin.sym} 720 -620 0 1 {name=l21 sig_type=std_logic lab=x}
T {kicks x as pdlb rises} 650 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -430 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l22 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 680 -430 0 0 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l24 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l25 sig_type=std_logic lab=vss}
T {pulls the bus into M3} 630 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -430 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l27 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l29 sig_type=std_logic lab=vss}
T {clears x once vnb is up} 930 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -650 0 0 {name=M7 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -680 0 1 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l31 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l33 sig_type=std_logic lab=vss}
T {holds x low while down} 930 -605 0 0 0.2 0.2 {}
T {power-down} 1300 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -650 0 0 {name=M8 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -680 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -650 0 0 {name=l35 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l36 sig_type=std_logic lab=pdlb}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {L 2: lvt leaks 0.4 uA/um at L 0.35} 1230 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -430 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -460 0 1 {name=l38 sig_type=std_logic lab=pdlb}
C {devices/lab_pin.sym} 1280 -430 0 0 {name=l39 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l41 sig_type=std_logic lab=vss}
T {inverter} 1230 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -650 0 0 {name=M10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -650 0 0 {name=l43 sig_type=std_logic lab=pdlb}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l44 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1620 -650 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {bus to vdd, L 1 for leakage into M2} 1530 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -430 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -460 0 1 {name=l46 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1580 -430 0 0 {name=l47 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l49 sig_type=std_logic lab=vss}
T {vnb to vss} 1530 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -430 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -460 0 1 {name=l50 sig_type=std_logic lab=casc_raw}
C {devices/lab_pin.sym} 1880 -430 0 0 {name=l51 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l53 sig_type=std_logic lab=vss}
T {casc to vss} 1830 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -430 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -460 0 1 {name=l54 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 2180 -430 0 0 {name=l55 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l57 sig_type=std_logic lab=vss}
T {vbf to vss} 2130 -385 0 0 0.2 0.2 {}
T {outputs} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 30 0 0 {name=M14 L=2 W=75 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 0 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 30 0 0 {name=l59 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 120 60 0 1 {name=l60 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 30 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {30 uA, 6 units} 30 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 30 0 0 {name=M15 L=2 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 30 0 0 {name=l63 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 420 60 0 1 {name=l64 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 420 30 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {20 uA, 4 units} 330 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M16 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l66 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 380 250 0 0 {name=l67 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 420 280 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 250 0 1 {name=l69 sig_type=std_logic lab=vss}
T {followers mirror 25 to 1} 330 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 30 0 0 {name=M17 L=1 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 0 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 30 0 0 {name=l71 sig_type=std_logic lab=vpwide}
C {devices/lab_pin.sym} 720 60 0 1 {name=l72 sig_type=std_logic lab=casc_raw}
C {devices/lab_pin.sym} 720 30 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {20 uA as M22: slews the casc filter} 630 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 1 {name=l74 sig_type=std_logic lab=casc_raw}
C {devices/lab_pin.sym} 680 250 0 0 {name=l75 sig_type=std_logic lab=casc_raw}
C {devices/lab_pin.sym} 720 280 0 1 {name=l76 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 720 250 0 1 {name=l77 sig_type=std_logic lab=vss}
T {cascode replica, 10 uA/um against 15} 630 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 450 0 0 {name=R2 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 420 0 1 {name=l78 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 720 480 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 450 0 0 {name=l80 sig_type=std_logic lab=vss}
T {I R sets tail Vds, goes as T} 650 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 30 0 0 {name=M19 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 30 0 0 {name=l82 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l83 sig_type=std_logic lab=idly}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {2 uA, 10 um2 of gate} 930 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1620 250 0 0 {name=R4 W=1 L=56 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l98 sig_type=std_logic lab=vocs}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l100 sig_type=std_logic lab=vss}
T {divider tail's Vds: goes as T, as its Vdsat does} 1550 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 30 0 0 {name=M22 L=1 W=100 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l102 sig_type=std_logic lab=vpwide}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l103 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {20 uA at a quarter of the bus density: low Vdsat} 1830 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 250 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l105 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l106 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l107 sig_type=std_logic lab=vocs}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l108 sig_type=std_logic lab=vss}
T {replica of the divider input: L 0.15, 23 uA/um} 1830 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 250 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 220 0 1 {name=l109 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 2220 280 0 1 {name=l110 sig_type=std_logic lab=vss}
T {takes the followers' kick} 2150 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 30 0 0 {name=M24 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l112 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l113 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {L 2 for leakage} 2130 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 30 0 0 {name=R5 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l115 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l116 sig_type=std_logic lab=bank_n}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l117 sig_type=std_logic lab=vss}
T {545 kohm each, 0.7 uA} 2450 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 250 0 0 {name=R6 W=0.35 L=600 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 220 0 1 {name=l118 sig_type=std_logic lab=bank_p}
C {devices/lab_pin.sym} 2520 280 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 250 0 0 {name=l120 sig_type=std_logic lab=vss}
T {vdd / 2 between the diodes, off with M24} 2450 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 30 0 0 {name=M28 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l201 sig_type=std_logic lab=bank_n}
C {devices/lab_pin.sym} 2780 30 0 0 {name=l202 sig_type=std_logic lab=bank_n}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l203 sig_type=std_logic lab=bank_mid}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l204 sig_type=std_logic lab=vss}
T {diode, level for M30} 2730 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 250 0 0 {name=M29 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 220 0 1 {name=l205 sig_type=std_logic lab=bank_mid}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l206 sig_type=std_logic lab=bank_p}
C {devices/lab_pin.sym} 2820 280 0 1 {name=l207 sig_type=std_logic lab=bank_p}
C {devices/lab_pin.sym} 2820 250 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {diode, level for M31} 2730 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 30 0 0 {name=M30 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 30 0 0 {name=l210 sig_type=std_logic lab=bank_n}
C {devices/lab_pin.sym} 3120 60 0 1 {name=l211 sig_type=std_logic lab=vbank}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l212 sig_type=std_logic lab=vss}
T {sources the plates' charge at wake, 4 x M28} 3030 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 250 0 0 {name=M31 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 220 0 1 {name=l213 sig_type=std_logic lab=vbank}
C {devices/lab_pin.sym} 3080 250 0 0 {name=l214 sig_type=std_logic lab=bank_p}
C {devices/lab_pin.sym} 3120 280 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 250 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {sinks, 4 x M29} 3030 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=M26 L=1 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l222 sig_type=std_logic lab=vpwide}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l223 sig_type=std_logic lab=vpwide}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {10 uA at a quarter of the bus density; plain pfet leaks far less} 1830 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=M27 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l226 sig_type=std_logic lab=pdlb}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l227 sig_type=std_logic lab=vpwide}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {vpwide to vdd while down} 2130 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=M32 L=2 W=25 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l302 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l303 sig_type=std_logic lab=wide_ref}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {10 uA, 2 units with the 5 um fingers of M15} 930 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M33 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l305 sig_type=std_logic lab=wide_ref}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l306 sig_type=std_logic lab=wide_ref}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l307 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l308 sig_type=std_logic lab=vss}
T {diode, L 2 for an even mirror} 1230 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M25 L=2 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l309 sig_type=std_logic lab=vpwide}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l310 sig_type=std_logic lab=wide_ref}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l312 sig_type=std_logic lab=vss}
T {10 uA into M26} 1530 645 0 0 0.2 0.2 {}
T {low-Vdsat sources} 900 520 0 0 0.3 0.3 {}
