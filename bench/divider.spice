* Next-stage divider input pair, the followers' load

* Own supply pin, so that none of its current is read as the IP's
.subckt divider inp inn vdl vss
xm1 dp inp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xm2 dn inn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
xr1 vdl dp vss sky130_fd_pr__res_high_po w=1 l=10
xr2 vdl dn vss sky130_fd_pr__res_high_po w=1 l=10
xm3 tail ntail vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=16 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8 nrd=0.018 nrs=0.018
xm4 ntail ntail vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725
itail vdl ntail 50u
.ends divider
