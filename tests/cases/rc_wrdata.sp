* 100 MHz sine into two rc low-passes, written with wrdata
v1 in 0 sin(0 1 100meg)
r1 in outp 1k
c1 outp 0 0.5p
r2 in outn 2k
c2 outn 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 40n
wrdata rc_wrdata.txt v(in) v(outp) v(outp,outn)
.endc
.end
