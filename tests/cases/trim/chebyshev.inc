* the three sections of the specification's function, each with unit DC gain, scaled to
* the parameter scale (rad/s); damp, damp2 and damp3 are the pairs' dampings (0.1244,
* 0.3398 and 0.4641 in the function)
vin in 0 dc 0 ac 1
asec1 in n1 pair1
asec2 n1 n2 pair2
asec3 n2 out pair3
.model pair1 s_xfer(gain=1 num_coeff=[0.9907] den_coeff=[1 {damp} 0.9907] denormalized_freq={scale})
.model pair2 s_xfer(gain=1 num_coeff=[0.5577] den_coeff=[1 {damp2} 0.5577] denormalized_freq={scale})
.model pair3 s_xfer(gain=1 num_coeff=[0.1247] den_coeff=[1 {damp3} 0.1247] denormalized_freq={scale})
