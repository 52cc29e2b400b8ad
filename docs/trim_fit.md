# Trim law fit

Written by design/trim_fit.tcl (make trimfit) from the ac bench's trim tables in
build/signoff/cascodeladder.sim.ac/spec/ac/CORNER/run.log at commit 6bfe0c3.

The bank now: C(k)/Cref = 0.7094 + 0.04200 k at nominal (Cref 2.50 pF), the fixed part in 2 plate(s).
Each corner's sixteen edges are fitted as f = K/(C(k) + a), with C(k) the bank at that
corner's cap setting. The offset a is what the OTAs' finite wt and the switches add.

| corner | cap | K (MHz) | a | target C/Cref | worst residual (%) |
|---|---|---|---|---|---|
| tt | nom | 10.204 | 0.0246 | 0.9958 | 0.097 |
| ss_cold | high | 9.356 | 0.0206 | 0.9150 | 0.047 |
| ss_hot | high | 8.707 | 0.0238 | 0.8469 | 0.130 |
| ff_cold | low | 12.301 | 0.0254 | 1.2048 | 0.054 |
| ff_hot | low | 11.567 | 0.0209 | 1.1358 | 0.011 |

Margins in percent: code 1000 at typical within 5%, code 15 at the fastest corner within
3%, and every die between the slowest and the fastest corner with a code within 3% (the
worst half-step over the codes those dies need, or the slowest die's miss at code 0).

```
                                            typ   fast   step
bank now, measured                         0.33   0.22   0.29   worst half-step 2.71% (ss_hot, codes 1-2), codes 1-15
bank now, fitted                           0.37   0.25   0.30   worst half-step 2.70% (ss_cold, codes 1-2), codes 1-15
0.7116 + 0.04180 k, 1 plate(s), fitted     0.32   0.33   0.31   worst half-step 2.69% (ss_cold, codes 1-2), codes 1-15
0.7098 + 0.04204 k, 2 plate(s), fitted     0.30   0.32   0.30   worst half-step 2.70% (ss_cold, codes 1-2), codes 1-15
0.7070 + 0.04238 k, 4 plate(s), fitted     0.31   0.29   0.28   worst half-step 2.72% (ss_cold, codes 1-2), codes 1-15
```

Best with the fixed part in 2 plate(s): C(0) = 0.7098 Cref and a unit of 0.04204 Cref, least margin 0.30%.

| part | C (fF) | MIM (um) | switch |
|---|---|---|---|
| unit | 105.1 | 7.099 x 7.099 | two units 2.438 um wide |
| fixed (16.884 units) | 1774.5 | 2 plate(s) 20.912 x 20.912 | 82.34 um in all |

The half-step row covers codes 1 to 15 (trim_step_from, trim_step_to in the ac bench).
