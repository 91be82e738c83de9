v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -300 -320 0 0 {name=p5 lab=vb}
C {devices/ipin.sym} -300 -300 0 0 {name=p6 lab=vocm}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {follower, 0.5 mA, light on the tank} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=50 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sink, 25 x the 20 uA bias diode} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=source}
T {coupling, bottom plate on the low side} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=0.35 L=92 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {100 k to vocm, 20 ns recovery} 1160 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 0 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l15 sig_type=std_logic lab=vss}
T {wire estimate} 1560 50 0 0 0.2 0.2 {}
