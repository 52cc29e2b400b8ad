# Trim law fit

Written by design/trim_fit.tcl (make trimfit) from the ac bench's trim tables in
build/signoff/cascodeladder.sim.ac/spec/ac/CORNER/run.log at commit cfe3c58.

The bank now (Cref 2.50 pF, at nominal): the fixed part 0.7348 Cref in 2 plate(s), bits of 0.0429, 0.0879, 0.1810 and 0.3158 Cref in 1, 2, 4, 8 plates, C(k)/Cref for codes 0 to 15:

    0.7348 0.7777 0.8226 0.8655 0.9158 0.9586 1.0036 1.0465 1.0506 1.0935 1.1385 1.1814 1.2316 1.2745 1.3195 1.3623

Each corner's sixteen edges are fitted as f = K/(C(k) + a), with C(k) the bank at that
corner's cap setting. The offset a is what the OTAs' finite wt and the switches add.

| corner | cap | K (MHz) | a | target C/Cref | worst residual (%) |
|---|---|---|---|---|---|
| tt | nom | 10.228 | 0.0221 | 1.0007 | 0.061 |
| ss_cold | high | 9.337 | 0.0214 | 0.9124 | 0.049 |
| ss_hot | high | 8.737 | 0.0212 | 0.8526 | 0.061 |
| ff_cold | low | 12.287 | 0.0257 | 1.2030 | 0.098 |
| ff_hot | low | 11.485 | 0.0211 | 1.1274 | 0.073 |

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
bank now, measured                   0.32   2.09   6.13   0.17   worst half-step 2.83% (ss_hot, codes 0-1), codes 0-15
bank now, fitted                     0.35   2.10   6.07   0.19   worst half-step 2.81% (ss_hot, codes 0-1), codes 0-15
binary bits, best fitted             0.54   1.28  10.70   0.20   worst half-step 2.80% (ss_hot, codes 1-2), codes 1-15
scaled bits, best fitted             0.31   2.09   5.88   0.20   worst half-step 2.80% (ss_hot, codes 0-1), codes 0-15
```

Best with binary bits: C(k)/Cref = 0.7022 + 0.04328 k at nominal, the fixed part in 2 plate(s).

Best with scaled bits, C(k)/Cref at nominal for codes 0 to 15:

    0.7362 0.7789 0.8240 0.8667 0.9166 0.9593 1.0045 1.0472 1.0511 1.0938 1.1390 1.1817 1.2316 1.2743 1.3194 1.3621

| part | plates | C (fF) | over Cu | MIM side (um) | switch |
|---|---|---|---|---|---|
| fixed | 2 | 1840.4 | 17.244 | 21.300 | 29 x 2.95 um |
| bit 0 | 1 | 106.7 | 1.000 | 7.155 | 2 x 2.52 um |
| bit 1 | 2 | 219.6 | 2.058 | 7.260 | 4 x 2.59 um |
| bit 2 | 4 | 451.2 | 4.228 | 7.360 | 8 x 2.65 um |
| bit 3 | 8 | 787.4 | 7.377 | 6.865 | 16 x 2.34 um |

The half-step row covers codes 0 to 15 (trim_step_from, trim_step_to in the ac bench).
