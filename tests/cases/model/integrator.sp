* known-answer case of the integrator fit: two inverting RC integrators (R = 10 kOhm,
* C = 2 pF) around an amplifier of gain 1e5, each with a resistor in series with its
* capacitor. With Rz the feedback is Rz + 1/(sC), so s/H = (s RC (1 + 1/A) + ...)/(1 + s Rz C):
* tau = 20.0002 ns, loss = 1e-5 and lag = -Rz C, a lead of 0.5 ns for Rz = 250 ohm and a
* lag of 0.5 ns for Rz = -250 ohm.
vin in 0 dc 0 ac 1

r1 in sum1 10k
rz1 sum1 mid1 250
c1 mid1 out1 2p
e1 out1 0 0 sum1 1e5

r2 in sum2 10k
rz2 sum2 mid2 -250
c2 mid2 out2 2p
e2 out2 0 0 sum2 1e5

.control
ac lin 77 1meg 20meg
wrdata integrator.txt v(out1) v(out2)
.endc
.end
