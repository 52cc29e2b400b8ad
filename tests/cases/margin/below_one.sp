* margin case below_one: the two-pole loop with a gain of 0.8 at DC, below one everywhere
.subckt loop y x
e1 e 0 in 0 -1.2
rs e y 1k
rl x 0 2k
cl x 0 238.732p
ebuf m 0 x 0 1
r2 m in 1k
c2 in 0 5.30516p
.ends loop
.include probes.inc
.control
set num_threads=1
.include sweep.inc
.endc
.end
