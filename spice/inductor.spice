* Lumped 2 nH differential inductor, off the drawn core

* Series loss of each half sets Q = 2 pi f L / R = 12 at 2.44 GHz
.subckt inductor p n ct
lp p tapp 1n
rp tapp ct 1.278
ln n tapn 1n
rn tapn ct 1.278
.ends inductor
