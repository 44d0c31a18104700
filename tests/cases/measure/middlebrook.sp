Two-pole loop for the double-injection check
* Driving side: transconductor into Rs and Cs
G3 0 xs b 0 1m
Rs xs 0 15k
Cs xs 0 3.6p

* Injection point: sense sources point away from the node
Vix lx xs 0
Vinj ly lx dc 0 ac 1
Iinj 0 lx dc 0 ac 0
Viy ly ys 0

* Driven side: Rl and Cl, inverting transconductor into Rb and Cb
Rl ys 0 30k
Cl ys 0 7p
G2 b 0 ys 0 1m
Rb b 0 100k
Cb b 0 1.5915n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 10 100meg
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 100 10 100meg
wrdata loop.txt ac1.v(lx) ac1.v(ly) i(vix) i(viy)
.endc
.end
