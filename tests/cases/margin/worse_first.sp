* margin case worse_first: two high-pass sections and two poles; the loop rises through one
* near 58 kHz with 120 deg of lead (60 deg of margin) and falls through it near 4 MHz
* T = A Rl/(Rs + Rl) (s R3 C3/(1 + s R3 C3))^2 / ((1 + s (Rs||Rl) Cl) (1 + s R2 C2))
.subckt loop y x
e1 e 0 in 0 -6
rs e y 1k
rl x 0 2k
cl x 0 238.732p
ebuf m 0 x 0 1
c3 m h 159.155p
r3 h 0 10k
ebuf2 h2 0 h 0 1
c4 h2 k 159.155p
r4 k 0 10k
ebuf3 k2 0 k 0 1
r2 k2 in 1k
c2 in 0 5.30516p
.ends loop
.include probes.inc
.control
set num_threads=1
.include sweep.inc
.endc
.end
