# Trim law fit

Written by design/trim_fit.tcl (make trimfit) from the ac bench's trim tables in
build/signoff/cascodeladder.sim.ac/spec/ac/CORNER/run.log at commit a7baf72.

The bank now (Cref 2.50 pF, at nominal): the fixed part 0.7348 Cref in 2 plate(s), bits of 0.0429, 0.0879, 0.1810 and 0.3158 Cref in 1, 2, 4, 8 plates, C(k)/Cref for codes 0 to 15:

    0.7348 0.7777 0.8226 0.8655 0.9158 0.9586 1.0036 1.0465 1.0506 1.0935 1.1385 1.1814 1.2316 1.2745 1.3195 1.3623

Each corner's sixteen edges are fitted as f = K/(C(k) + a), with C(k) the bank at that
corner's cap setting. The offset a is what the OTAs' finite wt and the switches add.

| corner | cap | K (MHz) | a | target C/Cref | worst residual (%) |
|---|---|---|---|---|---|
| tt | nom | 10.234 | 0.0206 | 1.0027 | 0.052 |
| ss_cold | high | 9.349 | 0.0195 | 0.9154 | 0.040 |
| ss_hot | high | 8.747 | 0.0197 | 0.8550 | 0.055 |
| ff_cold | low | 12.288 | 0.0234 | 1.2054 | 0.085 |
| ff_hot | low | 11.494 | 0.0199 | 1.1295 | 0.064 |

Margins in percent: typ, code 1000 at typical within 5%; fast, code 15 at the fastest
corner within 3%; slow, code 0 at the slowest corner within 3%; step, every die from
1.5% slower than the slowest corner to 1.5% faster than the fastest with a code within
3% (the worst half-step over the codes those dies need, at every corner, or the slowest
such die's miss at code 0). Under mismatch a die moves its edge about 0.5% (one sigma)
at the fast end, where code 15 ran out (doc/failures.md), so the search below takes
the law with the most fast margin that keeps typ >= 0.3 and step >= 0.2 with the
plates drawn now, and an edge that falls with the code at every corner.

```
                                      typ   fast   slow   step
bank now, measured                   0.51   1.89   6.41   0.17   worst half-step 2.83% (ss_hot, codes 0-1), codes 0-15
bank now, fitted                     0.53   1.90   6.36   0.18   worst half-step 2.82% (ss_cold, codes 0-1), codes 0-15
binary bits, best fitted             0.54   1.23  10.71   0.21   worst half-step 2.79% (ss_cold, codes 1-2), codes 1-15
scaled bits, best fitted             0.33   2.02   5.94   0.21   worst half-step 2.79% (ss_cold, codes 0-1), codes 0-15
```

Best with binary bits: C(k)/Cref = 0.7043 + 0.04328 k at nominal, the fixed part in 2 plate(s).

Best with scaled bits, C(k)/Cref at nominal for codes 0 to 15:

    0.7379 0.7806 0.8257 0.8684 0.9184 0.9611 1.0062 1.0489 1.0528 1.0955 1.1407 1.1834 1.2333 1.2760 1.3212 1.3639

| part | plates | C (fF) | over Cu | MIM side (um) | switch |
|---|---|---|---|---|---|
| fixed | 2 | 1844.7 | 17.284 | 21.325 | 29 x 2.95 um |
| bit 0 | 1 | 106.7 | 1.000 | 7.155 | 2 x 2.52 um |
| bit 1 | 2 | 219.6 | 2.058 | 7.260 | 4 x 2.59 um |
| bit 2 | 4 | 451.2 | 4.228 | 7.360 | 8 x 2.65 um |
| bit 3 | 8 | 787.4 | 7.377 | 6.865 | 16 x 2.34 um |

The half-step row covers codes 0 to 15 (trim_step_from, trim_step_to in the ac bench).
