* margin case rise_fall: a band-pass loop that rises through one near 1 kHz and falls
* through it near 50 MHz; the second crossing is the worse
* T = A Rl/(Rs + Rl) s R3 C3/(1 + s R3 C3) / ((1 + s (Rs||Rl) Cl) (1 + s R2 C2))
.subckt loop y x
e1 e 0 in 0 -150
rs e y 1k
rl x 0 2k
cl x 0 238.732p
ebuf m 0 x 0 1
c3 m h 159.155p
r3 h 0 10k
ebuf2 h2 0 h 0 1
r2 h2 in 1k
c2 in 0 5.30516p
.ends loop
.include probes.inc
.control
set num_threads=1
.include sweep.inc
.endc
.end
