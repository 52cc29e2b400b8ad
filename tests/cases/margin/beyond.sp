* margin case beyond: the two-pole loop swept only to 10 MHz, where its gain is still
* about 10; its crossing lies beyond the sweep, so no margin may be read
.subckt loop y x
e1 e 0 in 0 -150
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
set sweep_stop = 10meg
.include sweep.inc
.endc
.end
