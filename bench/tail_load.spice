* The tail filter's load in the core: the reference diode with its cascode on ref, and the tail
* mirror device (W 500 um, L 1 um) with its cascode on gate, drawing from tank
xref refmid ref vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xrefc ref casc refmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xtail tn gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
+ nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0 mult=1 m=1
xcasc tank casc tn vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=29.0 as=30.45 pd=250.8 ps=262.32
+ nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
