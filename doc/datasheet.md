# cascodeladder: 10 MHz channel-select filter for SKY130

Hard macro, one I or Q channel of a direct-conversion receiver's baseband: a sixth-order, fully
differential active-RC leapfrog lowpass with the 1 dB Chebyshev response, its ripple-band edge at
10 MHz after a 4-bit capacitor trim, 0 dB DC gain, a power-down state and a sequenced wake-up
with a ready flag. Supplies 1.62-1.98 V (analog and logic independent), -40 to 85 C.

Status: **not signed off**. The clean-clone CI at 10d075c (`.ci/run`) prints SIGNOFF OPEN for both configurations; what is still open stands in
signoff/pending with its reason and best figure (see Results). Only SIGNOFF PASS is signed off.

## Block diagram

```
            vcm (0.40 vdda, to the driver)         code[3:0]   pd   clk rst_n
              ^                                        |        |     |    |
  ibias --> [bias: 20 uA -> 6 x 20 uA, vcm, vlead] <-pd_a-+--[level shifters]--[wake_seq]--> ready
                 | ib0..ib5                      b[3:0]_a  short[5:0]_a   (vddd domain)
                 v                                  |          |
  inp/inn -R-> [I1]=>[I2]=>[I3]=>[I4]=>[I5]=>[I6] ==+==> outp/outn
   (source)     ^ <===^ <===^ <===^ <===^ <===|        leapfrog: each Ik = OTA + 2 x intcap,
              Rs term                      RL term     neighbours coupled by poly resistors
```

Each integrator is a two-stage Miller OTA (folded-cascode pfet input, resistive CMFB) with two
capacitor banks (a fixed part and four binary units of MIM capacitance behind nfet switches). The
switches' gate rail vlead comes from a replica loop in the bias cell, so that the switch's
on-resistance puts a phase lead into each integrator that cancels the OTA's own lag over process,
supply and temperature (the tracking lead). The sequencer (synthesisable SystemVerilog, 20 MHz)
holds the integrators shorted through power-down and releases them from I6 to I1.

The OTA's schematic and layout:

![OTA schematic](ota_schematic.png)

![OTA layout](ota_layout.png)

## Pins

| pin | type | direction | range, function |
|---|---|---|---|
| inp, inn | analog | in | differential input, 1 Vppd full scale at 0 dB gain; common mode = vcm (the driver takes it from the vcm pin) |
| outp, outn | analog | out | differential output, 1 Vppd full scale, 1 pF a side (the ADC), DC-coupled |
| vcm | analog | out | common-mode reference, 0.40 vdda, high impedance (a poly-resistor divider with 1.6 pF of MIM capacitance inside); 0 V in power-down |
| ibias | analog | in | 20 uA reference current, sunk by the macro (an nfet diode at about 0.8 V) |
| code[3:0] | logic, vddd | in | trim code, static; change it only in power-down |
| pd | logic, vddd | in | power-down request, 1 = off, asynchronous |
| clk | logic, vddd | in | 20 MHz sequencer clock |
| rst_n | logic, vddd | in | sequencer reset, active low, asynchronous |
| ready | logic, vddd | out | 1 once the wake-up sequence has ended |
| vdda, vssa | supply | | analog, 1.62-1.98 V |
| vddd, vssd | supply | | logic, 1.62-1.98 V, independent of vdda |

## Power states and wake-up

| state | what the macro does | supply current |
|---|---|---|
| off (pd = 1, or rst_n = 0 for the integrators) | every bias line and both first-stage outputs clamped to their rails, vcm at vssa, integrators shorted | see pd_current in Results (limit 1 uA at fast, 85 C, either vddd) |
| precharge | bias and CMFB on, integrators shorted to vcm | active |
| release | I6 first, I1 last, one per clock cycle | active |
| on (ready = 1) | filtering | see power in Results (limit 25 mW) |

Timeline after pd falls (clock cycles of 50 ns): two synchroniser cycles, eight cycles of
precharge, six releases (I6 to I1), then a settle count of 19 cycles before ready rises. The output
is within 1% of its steady tone before ready (row wake, limit 2 us from the fall of pd). A rise of
pd acts at once, without a clock; a pd pulse at any point restarts the sequence; rst_n low returns
every integrator to shorted and ready to 0.

![Wake-up](wake.png)

## Trim

The edge moves with the poly resistors and MIM capacitors over process and temperature: the five
corners need from 0.85 (slow, 85 C) to 1.20 (fast, -40 C) times the nominal capacitance for 10 MHz
(doc/trim_fit.md, target C/Cref). code[3:0] adds binary units of capacitance to every integrator at once:
code 0 is the least capacitance (highest edge), code 15 the most. The system chooses the code once
per die, nearest 10 MHz, from a test of the edge or from an RC measurement against the reference
clock, and holds it in power-down; every code in the table is a valid setting. The worst half-step
between adjacent codes is held within 3% (row trim_step), so every die between the slowest and the
fastest corner has a code within 3% of 10 MHz. The table of every code's edge at the five corners
is [doc/trim_table.md](trim_table.md); the trim law's fit and its margins are
[doc/trim_fit.md](trim_fit.md).

![Response](response.png)

The plots on this page are drawn by doc/plots.py (`make plots`) from the data files of the clean-clone CI at 10d075c: transistors, the drawn OTA extracted, the other cells schematics.

## Noise

![Noise](noise.png)

## Results

Every row of the specification and of the project, each with its limit, corner, source and the
run that made it: [doc/results.md](results.md) (written by doc/results.py from signoff's reports
of the whole run). Figures from transistors use the drawn OTA, extracted by Magic with every
parasitic capacitor, in all six integrators; the capacitor banks, the bias cell, the level shifters
and the bit drivers are schematics with estimated wire loads. Figures of the model rows come from
the real-number model, with parameters from block runs at the same corner.

## Area

The OTA, as drawn: ota.area_um2 in the results of the ota configuration (114 x 138 um). The
capacitor banks, the bias cell, the ladder's resistors and the logic are not drawn, so the
macro's area is not known yet.

## Views

- Transistor level: spice/cascodeladder.sp and the leaf cells in xschem/, the OTA's layout script
  layout/ota.tcl.
- The sequencer: rtl/wake_seq.sv.
- For chip simulations: the real-number SystemVerilog model in model/, held to the transistors
  by the row model_edge.
