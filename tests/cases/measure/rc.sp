RC low-pass for the wrdata layout check
V1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 10u 20u)
R1 in out 1k
Vs out cap 0
C1 cap 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 1 1k 1meg
wrdata rc_ac.txt v(out) v(in) i(vs)
tran 50n 4u
wrdata rc_tran.txt v(out) i(v1)
.endc
.end
