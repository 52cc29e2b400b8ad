# Trim law fit

Written by design/trim_fit.tcl (make trimfit) from the ac bench's trim tables in
build/signoff/cascodeladder/spec/ac/CORNER/run.log at commit 4725349, the drawn OTA (extracted) in all six integrators, from that commit's whole run (signoff run signoff/cascodeladder.toml).

The bank now: C(k)/Cref = 0.7100 + 0.04208 k at nominal (Cref 2.50 pF), the fixed part in 2 plate(s).
Each corner's sixteen edges are fitted as f = K/(C(k) + a), with C(k) the bank at that
corner's cap setting. The offset a is what the OTAs' finite wt and the switches add.

| corner | cap | K (MHz) | a | target C/Cref | worst residual (%) |
|---|---|---|---|---|---|
| tt | nom | 10.221 | 0.0220 | 1.0001 | 0.066 |
| ss_cold | high | 9.324 | 0.0230 | 0.9094 | 0.078 |
| ss_hot | high | 8.730 | 0.0219 | 0.8511 | 0.088 |
| ff_cold | low | 12.274 | 0.0240 | 1.2034 | 0.066 |
| ff_hot | low | 11.487 | 0.0203 | 1.1284 | 0.050 |

Margins in percent: code 1000 at typical within 5%, code 15 at the fastest corner within
3%, and every die between the slowest and the fastest corner with a code within 3% (the
worst half-step over the codes those dies need, or the slowest die's miss at code 0).

```
                                            typ   fast   step
bank now, measured                         0.62   0.47   0.29   worst half-step 2.71% (ss_hot, codes 1-2), codes 1-15
bank now, fitted                           0.65   0.50   0.30   worst half-step 2.70% (ss_hot, codes 1-2), codes 1-15
0.7162 + 0.04142 k, 1 plate(s), fitted     0.57   0.36   0.36   worst half-step 2.64% (ss_hot, codes 1-2), codes 1-15
0.7140 + 0.04168 k, 2 plate(s), fitted     0.58   0.35   0.34   worst half-step 2.66% (ss_hot, codes 1-2), codes 1-15
0.7110 + 0.04204 k, 4 plate(s), fitted     0.59   0.32   0.32   worst half-step 2.68% (ss_hot, codes 1-2), codes 1-15
```

Best with the fixed part in 2 plate(s): C(0) = 0.7140 Cref and a unit of 0.04168 Cref, least margin 0.34%.

| part | C (fF) | MIM (um) | switch |
|---|---|---|---|
| unit | 104.2 | 7.068 x 7.068 | two units 2.417 um wide |
| fixed (17.131 units) | 1785.0 | 2 plate(s) 20.975 x 20.975 | 82.82 um in all |

The half-step row covers codes 1 to 15 (trim_step_from, trim_step_to in the ac bench).
