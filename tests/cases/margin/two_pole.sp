* margin case two_pole: two poles, finite source and load impedance at the break
* T = A Rl/(Rs + Rl) / ((1 + s (Rs||Rl) Cl) (1 + s R2 C2)): 100 at DC, poles near 1 and 30 MHz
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
.include sweep.inc
.endc
.end
