# Trim law fit

Written by design/trim_fit.tcl (make trimfit) from the ac bench's trim tables in
build/signoff/cascodeladder.sim.ac/spec/ac/CORNER/run.log at commit dbe92f0.

The bank now: C(k)/Cref = 0.7100 + 0.04208 k at nominal (Cref 2.50 pF), the fixed part in 2 plate(s).
Each corner's sixteen edges are fitted as f = K/(C(k) + a), with C(k) the bank at that
corner's cap setting. The offset a is what the OTAs' finite wt and the switches add.

| corner | cap | K (MHz) | a | target C/Cref | worst residual (%) |
|---|---|---|---|---|---|
| tt | nom | 10.226 | 0.0261 | 0.9965 | 0.086 |
| ss_cold | high | 9.371 | 0.0218 | 0.9152 | 0.040 |
| ss_hot | high | 8.732 | 0.0260 | 0.8472 | 0.116 |
| ff_cold | low | 12.316 | 0.0261 | 1.2055 | 0.047 |
| ff_hot | low | 11.582 | 0.0217 | 1.1364 | 0.008 |

Margins in percent: code 1000 at typical within 5%, code 15 at the fastest corner within
3%, and every die between the slowest and the fastest corner with a code within 3% (the
worst half-step over the codes those dies need, or the slowest die's miss at code 0).

```
                                            typ   fast   step
bank now, measured                         0.30   0.30   0.30   worst half-step 2.70% (ss_cold, codes 1-2), codes 1-15
bank now, fitted                           0.33   0.33   0.30   worst half-step 2.70% (ss_cold, codes 1-2), codes 1-15
0.7120 + 0.04182 k, 1 plate(s), fitted     0.33   0.32   0.32   worst half-step 2.68% (ss_cold, codes 1-2), codes 1-15
0.7100 + 0.04208 k, 2 plate(s), fitted     0.33   0.32   0.30   worst half-step 2.70% (ss_cold, codes 1-2), codes 1-15
0.7050 + 0.04256 k, 4 plate(s), fitted     0.43   0.29   0.27   worst half-step 2.73% (ss_cold, codes 1-2), codes 1-15
```

Best with the fixed part in 2 plate(s): C(0) = 0.7100 Cref and a unit of 0.04208 Cref, least margin 0.30%.

| part | C (fF) | MIM (um) | switch |
|---|---|---|---|
| unit | 105.2 | 7.103 x 7.103 | two units 2.441 um wide |
| fixed (16.873 units) | 1775.0 | 2 plate(s) 20.915 x 20.915 | 82.36 um in all |

The half-step row covers codes 1 to 15 (trim_step_from, trim_step_to in the ac bench).
