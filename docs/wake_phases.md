# Wake-up against the tone's phase

Written by benches/wake_phases.tcl from `make wake-phases`, which runs the tran bench (schematic) at the five corners with the 1 MHz tone's phase at I1's release moved in steps of 90 deg. The input peaks at 90 and 270 deg; the sign-off's tran bench releases I1 at 90 deg.

| corner | code | input phase at I1's release (deg) | wake (us) | error at ready (%) |
|---|---|---|---|---|
| tt | 7 | 90 | 1.3874 | 0.091631 |
| tt | 7 | 180 | 0.9884 | 0.025395 |
| tt | 7 | 270 | 1.3874 | 0.091631 |
| tt | 7 | 0 | 0.9884 | 0.025395 |
| ss_cold | 4 | 90 | 1.4264 | 0.082698 |
| ss_cold | 4 | 180 | 1.0009 | 0.042356 |
| ss_cold | 4 | 270 | 1.4264 | 0.082698 |
| ss_cold | 4 | 0 | 1.0009 | 0.042356 |
| ss_hot | 2 | 90 | 1.3843 | 0.0058028 |
| ss_hot | 2 | 180 | 0.98646 | 0.02426 |
| ss_hot | 2 | 270 | 1.3843 | 0.0058028 |
| ss_hot | 2 | 0 | 0.98646 | 0.02426 |
| ff_cold | 15 | 90 | 1.3984 | 0.2947 |
| ff_cold | 15 | 180 | 0.99237 | 0.010384 |
| ff_cold | 15 | 270 | 1.3984 | 0.2947 |
| ff_cold | 15 | 0 | 0.99237 | 0.010384 |
| ff_hot | 13 | 90 | 1.4415 | 0.30501 |
| ff_hot | 13 | 180 | 0.99096 | 0.02452 |
| ff_hot | 13 | 270 | 1.4415 | 0.30501 |
| ff_hot | 13 | 0 | 0.99096 | 0.02452 |
