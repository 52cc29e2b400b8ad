* margin case missing: the current run's probe current is read from a source that does not
* exist, so half is never set; no margin may be read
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
alterparam pv = 1
reset
ac dec 100 10 10g
let tv = -v(ya)/v(xa)
let half = i(vnone)
.include ../../../benches/margin.inc
echo "margin_a = $&margin"
.endc
.end
