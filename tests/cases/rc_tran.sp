RC step for the wrdata reader

v1 a 0 pulse(0 1 0.1n 10p 10p 1n 2n)
r1 a b 50
c1 b 0 2p

.control
set num_threads=1
tran 10p 0.4n
wrdata rc_tran.txt v(a) v(b)
.endc

.end
