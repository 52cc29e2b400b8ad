# cascodeladder: 10 MHz channel-select filter for SKY130

Hard macro, one I or Q channel of a direct-conversion receiver's baseband: a sixth-order, fully
differential active-RC leapfrog lowpass with the 1 dB Chebyshev response, its ripple-band edge at
10 MHz after a 4-bit capacitor trim, 0 dB DC gain, a power-down state and a sequenced wake-up
with a ready flag. Supplies 1.62-1.98 V (analog and logic independent), -40 to 85 C.

Status: **not signed off**. The clean-clone CI at 021c7e3 (`.ci/run`) prints SIGNOFF OPEN for both configurations; what is still open stands in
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
capacitor banks (a fixed part and four bits of MIM capacitance behind nfet switches, weighted 1,
2.05, 4.22 and 7.37 units as drawn in xschem/intcap.sch, with bit 3 just above bits 0-2, which
reaches further at the fast end than the best binary law in doc/trim_fit.md). The switches' gate
rail vlead comes from a replica loop in the bias cell, so that the switch's on-resistance puts a
phase lead into each integrator that cancels the OTA's own lag over process, supply and temperature
(the tracking lead). The sequencer (synthesisable SystemVerilog, 20 MHz) holds the integrators
shorted through power-down and releases them from I6 to I1.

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

| state | what the macro does | analog supply (vdda) |
|---|---|---|
| off (pd = 1, or rst_n = 0 for the integrators) | every bias line and both first-stage outputs clamped to their rails, vcm at vssa, integrators shorted | 0.031 uA at ff_hot, the same at vddd 1.62 and 1.98 V (row pd_current, limit 1 uA) |
| precharge | bias and CMFB on, integrators shorted to vcm | active, not measured apart from on |
| release | I6 first, I1 last, one per clock cycle | active, not measured apart from on |
| on (ready = 1) | filtering | 18.61 mW at tt, vdda 1.8 V, with a 1 MHz tone (row power, limit 25 mW) |

Both figures are extracted (the drawn OTA in all six integrators, the other cells schematics)
and come from the clean-clone CI at 021c7e3 (doc/results.md). Neither includes the logic
supply vddd, which no row measures.

Timeline after pd falls (clock cycles of 50 ns): two synchroniser cycles, eight cycles of
precharge, six releases (I6 to I1), then a settle count of 19 cycles before ready rises. The output
is within 1% of its steady tone before ready (row wake, limit 2 us from the fall of pd). A rise of
pd acts at once, without a clock; a pd pulse at any point restarts the sequence; rst_n low returns
every integrator to shorted and ready to 0.

![Wake-up](wake.png)

## Trim

The edge moves with the poly resistors and MIM capacitors over process and temperature: the five
corners need from 0.85 (slow, 85 C) to 1.20 (fast, -40 C) times the nominal capacitance for 10 MHz
(doc/trim_fit.md, target C/Cref). code[3:0] adds capacitance to every integrator at once, with bits
of 1, 2.05, 4.22 and 7.37 units, so codes 0111 and 1000 give nearly one edge (9.588 and 9.551 MHz at
typical, transistors with the drawn OTA extracted, in the trim table of the clean-clone CI at
021c7e3). Choose the code from a measured edge or from the trim table, not from binary weights. Code
0 is the least capacitance (highest edge), code 15 the most. The system chooses the code at each
wake (the code pins change only in power-down), nearest 10 MHz at the die's present temperature and
supply, from a test of the edge or from an RC measurement against the reference clock. A code chosen
at another temperature and held fails the 3% window, because at a fixed code the edge moves about
6.5% from -40 to 85 C (0.63 to 0.67 MHz near 10 MHz in the same trim table). Every code in the table
is a valid setting. The worst half-step between adjacent codes is held within 3% (row trim_step), so
every die between the slowest and the fastest corner has a code within 3% of 10 MHz. The table of
every code's edge at the five corners is [doc/trim_table.md](trim_table.md); the trim law's fit and
its margins are [doc/trim_fit.md](trim_fit.md).

![Response](response.png)

The plots on this page are drawn by doc/plots.py (`make plots`) from the data files of the clean-clone CI at 021c7e3: transistors, the drawn OTA extracted, the other cells schematics, and the model where named.

## Noise

![Noise](noise.png)

## Real-number model

`model/cascodeladder_model.sv` is the macro's view for the radio's chip simulations. It is a
real-number SystemVerilog model that reads as the leapfrog's state equations, with the macro's
own sequencer (rtl/wake_seq.sv) inside it, so that the power states and ready follow the
macro's counts. Its numbers come from a parameter file that the model bench writes from
transistor-level block runs at one corner: vcm, the output rail, one cubic term, the ladder's
weights, and each integrator's time constant, loss and excess phase at every code. It has no
noise, no offset and no supply dependence, and its bias settles at once on wake-up. Its
equations, its bench and its limits are in [doc/model.md](model.md).

| port | type | function | macro pin |
|---|---|---|---|
| inp, inn | input real | differential input (V) | inp, inn |
| outp, outn | output real | differential output (V), on vcm | outp, outn |
| vcm | output real | the corner's measured common mode, 0 when off | vcm |
| code[3:0] | input logic | trim code, sampled every step; unknown while on stops the simulation | code[3:0] |
| pd | input logic | power-down, 1 = off; unknown counts as off | pd |
| clk, rst_n | input logic | sequencer clock (20 MHz) and reset | clk, rst_n |
| ready | output logic | 1 once the wake-up sequence has ended | ready |
| PARAMS | parameter, string | path of the corner's parameter file | none |
| STEP_NS | parameter, real | time step, 2 ns by default | none |

The macro's ibias and its four supply pins have no port on the model. A chip simulation
instances it in place of the macro and compiles rtl/wake_seq.sv beside it:

    cascodeladder_model #(.PARAMS("build/model/tt/cascodeladder_model.par")) filter_i (
      .inp(mixer_ip), .inn(mixer_in), .outp(adc_ip), .outn(adc_in), .vcm(filter_vcm),
      .code(trim_code), .pd(filter_pd), .clk(clk_20m), .rst_n(rst_n), .ready(filter_ready));

The parameter file may instead be named by `+cascodeladder_params=PATH`. `make model-params`
writes one file a corner into build/model/CORNER/. A missing, short or garbled file stops the
simulation with `$fatal`.

Agreement with the transistors, from the clean-clone CI at 021c7e3 (doc/results.md), the
transistors' side with the drawn OTA extracted and the other cells schematics:

| row | limit | figure | where | source |
|---|---|---|---|---|
| model_edge, the model's edge against the transistors' at the selected code | at most 3% | 0.03 to 0.30% | five corners, worst ss_cold | model against extracted |
| im3 (stretch), tones at 4 and 5 MHz, each 0.25 V peak at the output | at most -60 dBc | -86.8 dBc | worst ss_cold | model |

The plot shows the model's gain and the transistors' at tt, at the selected code 6, from the model
bench of the same CI run (drawn OTA extracted, the other cells schematics, tt only). It read the
transistors' edge at 9.9896 MHz and the model's at 9.9965 MHz, 0.07% high. Against their own DC
gains (-0.014 dB for the model, -0.109 dB for the transistors) the two gains differ by at most
0.068 dB up to 9.6 MHz. Up to 14 MHz the largest difference is 0.134 dB at 10.5 MHz, on the
edge's slope, where the model's higher edge shows.

![Model against transistors](model.png)

## Results

Every row of the specification and of the project, each with its limit, corner, source and the
run that made it: [doc/results.md](results.md) (written by doc/results.py from signoff's reports
of the whole run). Figures from transistors use the drawn OTA, extracted by Magic with every
parasitic capacitor, in all six integrators; the capacitor banks, the bias cell, the level shifters
and the bit drivers are schematics with estimated wire loads. Figures of the model rows come from
the real-number model, with parameters from block runs at the same corner.

## Area

The OTA, as drawn: ota.area_um2 in the results of the ota configuration (143.0 x 175.1 um, 25095 um2). The
capacitor banks, the bias cell, the ladder's resistors and the logic are not drawn, so the
macro's area is not known yet.

## Views

- Transistor level: spice/cascodeladder.sp and the leaf cells in xschem/, the OTA's layout script
  layout/ota.tcl.
- The sequencer: rtl/wake_seq.sv.
- For chip simulations: the real-number SystemVerilog model in model/, held to the transistors
  by the row model_edge (see Real-number model).
