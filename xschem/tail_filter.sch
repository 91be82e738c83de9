v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -520 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -300 -480 0 0 {name=p4 lab=pdl}
C {devices/iopin.sym} -300 -440 0 0 {name=p5 lab=ref}
C {devices/opin.sym} -300 -400 0 0 {name=p6 lab=gate}
C {devices/ipin.sym} -300 -360 0 0 {name=p7 lab=idly}
C {devices/ipin.sym} -300 -320 0 0 {name=p8 lab=casc_raw}
C {devices/opin.sym} -300 -280 0 0 {name=p9 lab=casc}
T {clear detect} 0 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -650 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -680 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -650 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 120 -620 0 1 {name=l3 sig_type=std_logic lab=rx1}
C {devices/lab_pin.sym} 120 -650 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {L 1 for sleep leakage} 30 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -450 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l5 sig_type=std_logic lab=rx1}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l6 sig_type=std_logic lab=idly}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l7 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {weak: trips low on Cd} 30 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l9 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum} 30 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 sig_type=std_logic lab=idly}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {strong: trip near Vth} 330 -205 0 0 0.2 0.2 {}
T {clear delay} 700 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -650 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -680 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -650 0 0 {name=l18 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 720 -620 0 1 {name=l19 sig_type=std_logic lab=pdlx}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {L 1 for sleep leakage} 630 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l21 sig_type=std_logic lab=pdlx}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l22 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum} 630 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -650 0 0 {name=M7 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -680 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l26 sig_type=std_logic lab=pdlx}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l27 sig_type=std_logic lab=pdld}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {slow rise: pdl high at least 10 ns} 930 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l29 sig_type=std_logic lab=pdld}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l30 sig_type=std_logic lab=pdlx}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l32 sig_type=std_logic lab=vss}
T {fast fall re-arms the set} 930 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -250 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l33 sig_type=std_logic lab=pdld}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l34 sig_type=std_logic lab=vss}
T {0.1 pF delay load} 950 -205 0 0 0.2 0.2 {}
T {power-down latch} 1300 -780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -650 0 0 {name=M9 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -680 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -650 0 0 {name=l36 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l37 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {stack off in sleep} 1230 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -450 0 0 {name=M10 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l39 sig_type=std_logic lab=qb1}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l40 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l41 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {as M9} 1230 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l43 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l44 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l46 sig_type=std_logic lab=vss}
T {sets on a 0.3 ns pulse} 1230 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l47 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l48 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l50 sig_type=std_logic lab=vss}
T {minimum} 1530 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -650 0 0 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -680 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -650 0 0 {name=l52 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 1920 -620 0 1 {name=l53 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {q rises within the pulse} 1830 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -650 0 0 {name=M14 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -680 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -650 0 0 {name=l56 sig_type=std_logic lab=pdld}
C {devices/lab_pin.sym} 2220 -620 0 1 {name=l57 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 2220 -650 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {as M13} 2130 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -450 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -480 0 1 {name=l59 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1880 -450 0 0 {name=l60 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l61 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {as M13} 1830 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -250 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l63 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l64 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l66 sig_type=std_logic lab=vss}
T {minimum} 1830 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l67 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l68 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l69 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l70 sig_type=std_logic lab=vss}
T {clear: rx and pdld} 2130 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -50 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -80 0 1 {name=l71 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l72 sig_type=std_logic lab=pdld}
C {devices/lab_pin.sym} 2220 -20 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -50 0 1 {name=l74 sig_type=std_logic lab=vss}
T {as M17} 2130 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -450 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l76 sig_type=std_logic lab=qb}
T {holds qb up on a fast supply ramp} 1550 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -650 0 0 {name=M19 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -680 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -650 0 0 {name=l78 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2520 -620 0 1 {name=l79 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 2520 -650 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {drives the bias and followers} 2430 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -450 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -480 0 1 {name=l81 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 2480 -450 0 0 {name=l82 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2520 -420 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -450 0 1 {name=l84 sig_type=std_logic lab=vss}
T {as M19} 2430 -405 0 0 0.2 0.2 {}
T {window} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 250 0 0 {name=C2 model=cap_mim_m3_1 W=36.5 L=36.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 1 {name=l85 sig_type=std_logic lab=idly}
C {devices/lab_pin.sym} 120 280 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Cd 2.7 pF, MIM like Cf} 50 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M21 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l87 sig_type=std_logic lab=idly}
C {devices/lab_pin.sym} 380 250 0 0 {name=l88 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 420 280 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 250 0 1 {name=l90 sig_type=std_logic lab=vss}
T {empties Cd within the 10 ns of pdl} 330 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M22 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 200 0 0 {name=l92 sig_type=std_logic lab=idly}
C {devices/lab_pin.sym} 720 230 0 1 {name=l93 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 720 200 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {Schmitt on Cd} 630 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=M23 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l95 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 680 400 0 0 {name=l96 sig_type=std_logic lab=idly}
C {devices/lab_pin.sym} 720 430 0 1 {name=l97 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 720 400 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {as M22} 630 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M24 L=1 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l99 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 680 600 0 0 {name=l100 sig_type=std_logic lab=idly}
C {devices/lab_pin.sym} 720 630 0 1 {name=l101 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 720 600 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M25 L=1 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 1 {name=l103 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 680 800 0 0 {name=l104 sig_type=std_logic lab=idly}
C {devices/lab_pin.sym} 720 830 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 800 0 1 {name=l106 sig_type=std_logic lab=vss}
T {L 1 limits crowbar on the slow ramp} 630 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=M26 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l107 sig_type=std_logic lab=sp1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l108 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {L 1 for sleep leakage} 930 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M27 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l112 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l113 sig_type=std_logic lab=sn1}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l114 sig_type=std_logic lab=vss}
T {sets the upper trip} 930 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=M28 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l116 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l117 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {slow edges for the switch} 1230 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=M29 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l119 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l120 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l122 sig_type=std_logic lab=vss}
T {as M28} 1230 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=M30 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l124 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l125 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {as M28} 1530 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M31 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l127 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l128 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l130 sig_type=std_logic lab=vss}
T {as M28} 1530 545 0 0 0.2 0.2 {}
T {filter and bypass} 1900 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l131 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l132 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l133 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l134 sig_type=std_logic lab=vss}
T {small switch, few hundred uV at release} 1830 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 300 0 0 {name=M33 L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l135 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l136 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l137 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {carries the charge near 0.85 V} 2130 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 300 0 0 {name=R1 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l139 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l140 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l141 sig_type=std_logic lab=vss}
T {Rf 4 Mohm in eight strips} 2450 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 300 0 0 {name=R2 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l142 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l143 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 2700 300 0 0 {name=l144 sig_type=std_logic lab=vss}
T {as R1} 2650 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2920 300 0 0 {name=R3 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2920 270 0 1 {name=l145 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l146 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 2900 300 0 0 {name=l147 sig_type=std_logic lab=vss}
T {as R1} 2850 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3120 300 0 0 {name=R4 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l148 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 3120 330 0 1 {name=l149 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 3100 300 0 0 {name=l150 sig_type=std_logic lab=vss}
T {as R1} 3050 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 300 0 0 {name=C3 model=cap_mim_m3_1 W=59.2 L=59.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 270 0 1 {name=l151 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3320 330 0 1 {name=l152 sig_type=std_logic lab=vss}
T {Cf 7 pF} 3250 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=M34 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 270 0 1 {name=l153 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l154 sig_type=std_logic lab=pdl}
C {devices/lab_pin.sym} 3620 330 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 300 0 1 {name=l156 sig_type=std_logic lab=vss}
T {empties Cf within the shortest pdl, 26 pA off at ff_hot} 3530 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 500 0 0 {name=R15 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l161 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l162 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 2500 500 0 0 {name=l163 sig_type=std_logic lab=vss}
T {as R1} 2450 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 500 0 0 {name=R16 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l164 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 2720 530 0 1 {name=l165 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 2700 500 0 0 {name=l166 sig_type=std_logic lab=vss}
T {as R1} 2650 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2920 500 0 0 {name=R17 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2920 470 0 1 {name=l167 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 2920 530 0 1 {name=l168 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 2900 500 0 0 {name=l169 sig_type=std_logic lab=vss}
T {as R1} 2850 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3120 500 0 0 {name=R18 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3120 470 0 1 {name=l170 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 3120 530 0 1 {name=l171 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 3100 500 0 0 {name=l172 sig_type=std_logic lab=vss}
T {as R1} 3050 545 0 0 0.2 0.2 {}
T {cascode gate filter and bypass} 1900 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 900 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l173 sig_type=std_logic lab=casc_raw}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l174 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l175 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l176 sig_type=std_logic lab=vss}
T {weak near 1.2 V} 1830 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 900 0 0 {name=M36 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l177 sig_type=std_logic lab=casc_raw}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l178 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2220 930 0 1 {name=l179 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 2220 900 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {carries the charge near 1.2 V} 2130 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2520 900 0 0 {name=R5 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l181 sig_type=std_logic lab=casc_raw}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l182 sig_type=std_logic lab=casc1}
C {devices/lab_pin.sym} 2500 900 0 0 {name=l183 sig_type=std_logic lab=vss}
T {2 Mohm in four strips} 2450 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 900 0 0 {name=R6 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2720 870 0 1 {name=l184 sig_type=std_logic lab=casc1}
C {devices/lab_pin.sym} 2720 930 0 1 {name=l185 sig_type=std_logic lab=casc2}
C {devices/lab_pin.sym} 2700 900 0 0 {name=l186 sig_type=std_logic lab=vss}
T {as R5} 2650 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2920 900 0 0 {name=R7 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2920 870 0 1 {name=l187 sig_type=std_logic lab=casc2}
C {devices/lab_pin.sym} 2920 930 0 1 {name=l188 sig_type=std_logic lab=casc3}
C {devices/lab_pin.sym} 2900 900 0 0 {name=l189 sig_type=std_logic lab=vss}
T {as R5} 2850 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3120 900 0 0 {name=R8 W=0.35 L=536 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3120 870 0 1 {name=l190 sig_type=std_logic lab=casc3}
C {devices/lab_pin.sym} 3120 930 0 1 {name=l191 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 3100 900 0 0 {name=l192 sig_type=std_logic lab=vss}
T {as R5} 3050 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 900 0 0 {name=C4 model=cap_mim_m3_1 W=35.4 L=35.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3320 870 0 1 {name=l193 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 3320 930 0 1 {name=l194 sig_type=std_logic lab=vss}
T {2.5 pF: 230 nV/rtHz to under 10 at 1 MHz} 3250 945 0 0 0.2 0.2 {}
T {supply ramp hold} 0 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1250 0 0 {name=C5 model=cap_mim_m3_1 W=44.5 L=44.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 1220 0 1 {name=l227 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {4 pF: 40 nA at 0.01 V/us} 50 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=M37 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l229 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l230 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l232 sig_type=std_logic lab=vss}
T {diode for the ramp current} 330 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1250 0 0 {name=M38 L=1 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1220 0 1 {name=l233 sig_type=std_logic lab=idly}
C {devices/lab_pin.sym} 680 1250 0 0 {name=l234 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 720 1280 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1250 0 1 {name=l236 sig_type=std_logic lab=vss}
T {120 to 1: outruns idly on ramps of 0.01 V/us} 630 1295 0 0 0.2 0.2 {}
