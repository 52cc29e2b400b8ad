* known-answer case of the model's comparison file: a first-order RC lowpass with its pole
* at 10 MHz (R = 1 kOhm, C = 15.9155 pF), swept as the model bench sweeps the transistors
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 15.9155p
.control
ac lin 4 0 1.5meg
let model_hdb = db(v(out))
wrdata rc_passband.txt model_hdb
ac dec 100 2meg 20meg
let model_hdb = db(v(out))
wrdata rc_band.txt model_hdb
.endc
.end
