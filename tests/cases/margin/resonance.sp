* margin case resonance: a lag-lead network (pole near 100 kHz, zero near 20 MHz) and a
* resonance at 50 MHz with Q = 3; the loop falls through one near 12 MHz, rises before the
* resonance and falls again after it: three crossings, the third the worst
* T = A Rl/(Rs + Rl) (1 + s Rb Cb)/(1 + s (Ra + Rb) Cb) / (1 + s R3 C3 + s^2 L3 C3)
.subckt loop y x
e1 e 0 in 0 -150
rs e y 1k
rl x 0 2k
ebuf m 0 x 0 1
ra m p 1583.5
rb p q 7.9577
cb q 0 1n
ebuf2 p2 0 p 0 1
r3 p2 n 106.1
l3 n in 1.01321u
c3 in 0 10p
.ends loop
.include probes.inc
.control
set num_threads=1
.include sweep.inc
.endc
.end
