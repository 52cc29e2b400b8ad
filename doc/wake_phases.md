# Wake-up against the tone's phase

Written by benches/wake_phases.tcl from `make wake-phases` at commit efb3048, which runs the tran bench of signoff/cascodeladder.toml (the OTA as its extraction names it there, the other cells schematic) at the five corners with the 1 MHz tone's phase at I1's release moved in steps of 90 deg. The input peaks at 90 and 270 deg; the sign-off's tran bench releases I1 at 90 deg.

| corner | code | input phase at I1's release (deg) | wake (us) | error at ready (%) |
|---|---|---|---|---|
| tt | 7 | 90 | 1.4075 | 0.3583 |
| tt | 7 | 180 | 0.99496 | 0.0072615 |
| tt | 7 | 270 | 1.4075 | 0.35836 |
| tt | 7 | 0 | 0.99496 | 0.0072559 |
| ss_cold | 2 | 90 | 1.3961 | 0.23757 |
| ss_cold | 2 | 180 | 0.98886 | 0.027486 |
| ss_cold | 2 | 270 | 1.3961 | 0.2376 |
| ss_cold | 2 | 0 | 0.98886 | 0.027495 |
| ss_hot | 1 | 90 | 1.4063 | 0.4101 |
| ss_hot | 1 | 180 | 0.99325 | 0.0056561 |
| ss_hot | 1 | 270 | 1.4063 | 0.41019 |
| ss_hot | 1 | 0 | 0.99325 | 0.0056839 |
| ff_cold | 15 | 90 | 1.383 | 0.070413 |
| ff_cold | 15 | 180 | 0.98626 | 0.025828 |
| ff_cold | 15 | 270 | 1.383 | 0.070438 |
| ff_cold | 15 | 0 | 0.98627 | 0.025815 |
| ff_hot | 14 | 90 | 1.4077 | 0.32999 |
| ff_hot | 14 | 180 | 0.99566 | 0.011991 |
| ff_hot | 14 | 270 | 1.4077 | 0.33002 |
| ff_hot | 14 | 0 | 0.99566 | 0.01201 |
