# Real-number model

`model/cascodeladder_model.sv` is the filter's view for the radio's chip simulations. It
reads as the leapfrog's state equations, with every number taken from a parameter file
that the model bench writes from transistor-level block runs at one corner. The real
sequencer (`rtl/wake_seq.sv`) is instantiated inside it, so the power states and `ready`
follow the same counts as the macro.

## State equations

Each integrator i = 1..6 has a state x_i and an output voltage v_i (differential, volts):

    tau_i(k) dx_i/dt = sum_j w_ij v_j + b_i u - loss_i(k) x_i
    v_i = x_i + cubic x_i^3 - lag_i(k) dx_i/dt

with u = inp - inn and k the trim code in force. The weights w_ij and b_i are the
synthesis's resistor ratios (design/ladder.tcl), signs included, each relative to the
integrator's principal input: the input from its forward neighbour, or the filter input for
I1. tau_i(k) is the time constant seen on that input, in place; loss_i(k) is the integrator's
loss from the OTA's finite gain; lag_i(k) is the net excess phase, a lag of omega lag_i
radians (negative for a net lead). These three are fitted per integrator and code. The
tracking lead cancels most of the OTA's lag, so what the model carries is the residual: at
the selected codes of the five corners, from a net lead of 8.7 ps (0.03 deg at 10 MHz, I3 at
ff_cold) to a lag of 84.7 ps (0.30 deg, I5 at ss_hot).

The states are held within the rails (the OTA output cannot pass them) and a shorted
integrator's state is zero. The output pins are `outp = vcm + v_6/2`, `outn = vcm - v_6/2`.
The input enters I1 through a crossed resistor pair, as in the netlist, so the model's DC
gain is -1: 0 dB, inverting.

## Pins and power states

| pin | type | function |
|---|---|---|
| inp, inn | input real | differential input (V) |
| outp, outn | output real | differential output (V), on vcm |
| vcm | output real | common-mode reference, the corner's measured value; 0 when off |
| code[3:0] | input logic | trim code, sampled every step; unknown while on is fatal |
| pd | input logic | power-down, 1 = off; unknown counts as off |
| clk, rst_n | input logic | sequencer clock (20 MHz) and reset |
| ready | output logic | from wake_seq, 1 once the wake-up sequence has ended |

| state | condition | integrators | outputs |
|---|---|---|---|
| off | pd = 1 | states zero | both at the input's common mode, vcm = 0 |
| precharge | pd = 0, every short high | states zero | vcm |
| release | some integrators released | shorted ones held at zero | filtering |
| on | ready = 1 | all free | filtering |

## Parameters and use

In a chip simulation the model is instantiated like the macro, for example

    cascodeladder_model #(.PARAMS("build/model/tt/cascodeladder_model.par")) filter_i (
      .inp(mixer_ip), .inn(mixer_in), .outp(adc_ip), .outn(adc_in), .vcm(filter_vcm),
      .code(trim_code), .pd(filter_pd), .clk(clk_20m), .rst_n(rst_n), .ready(filter_ready));

and compiled with rtl/wake_seq.sv beside it.
The parameter file is named by the parameter `PARAMS` or by `+cascodeladder_params=PATH`;
a missing, short or garbled file stops the simulation with `$fatal`. `make model-params`
runs the model bench at the five corners and copies each corner's file to
`build/model/CORNER/cascodeladder_model.par`. The file holds the corner's name, vcm, the
rail, the cubic term, the weights and one row per integrator and code (tau, loss, lag in
seconds).

The model steps at `STEP_NS` (default 2 ns). Its linear part is discretised exactly for the
step, with the input linear between samples, and the cubic term rides on it as a second
input, predicted and then corrected once. The step's error on the edge comes only from the
input's linear interpolation (a gain of sinc^2(f h), 0.011 dB at 10 MHz for 2 ns). On the
typical corner's parameters at code 7, `tclsh benches/model.tcl -steps
build/model/tt/cascodeladder_model.par 7 0.5 1 2` (the recipe of `make model-step`) read the
model's edge at 9.97353, 9.97324 and 9.97210 MHz: the 2 ns step reads it 0.014% low.

The model is compiled by Icarus (`iverilog -g2012`) and linted by
`verilator --lint-only -Wall --timing` with no warning and no waiver (`make model`). Its
measuring bench, `tb/model_measure.sv`, waives one ZERODLY on the delay that aligns it half a
step after the model's steps.

## The model bench

`benches/model.tcl` is the command bench `model` of `signoff/cascodeladder.toml`. At the
corner it is run at, it:

1. runs the trim search on the released filter (benches/trim.inc, bisection) and takes the
   transistors' edge at the chosen code;
2. opens the ladder (benches/model_decks.tcl writes it from spice/cascodeladder.sp): every
   ladder resistor is driven from its own bench source at the OTAs' sensed output common
   mode (vcmr, where the neighbouring outputs hold each virtual ground in the filter), and a
   copy of it loads its source integrator's output, so each OTA sees its own resistors and
   loads as in the filter (I6 its 1 pF); 1 GOhm from each output to the input it closes onto
   holds the operating point and adds R/1 GOhm (3e-5 to 5e-5) to the fitted loss. An AC run at each of the sixteen
   codes drives each integrator's principal input, and the fit (benches/model_fit.tcl)
   solves s/H = (j w tau + loss)/(1 - j w lag) by least squares from 2 to 20 MHz;
3. closes I6 by its damping resistor and drives it with two tones at 4 and 5 MHz, each
   0.25 V peak at its output, for the cubic term, then sweeps it at DC past its rails;
4. writes the parameter file, compiles the model in Icarus, and measures the model's edge by
   a stepped sine (each tone settles 2.5 us, its amplitude is a sine fit over 0.5 us, and a
   record whose halves differ by more than 0.1% of the input fails the run) with the ac
   bench's definition and search: the DC gain, 100 points a decade from 2 to 20 MHz, then 21
   points over 4% around the last fall through the DC gain;
5. runs two tones at 4 and 5 MHz, each 0.25 V peak at the output (1 Vppd together), for
   10 us after 5 us of settling. All of 3, 4, 5 and 6 MHz lie on bins of the record, so the
   rectangular window leaks nothing; the same record with the cubic term set to zero reads
   the floor (`im3_floor_dbc`);
6. writes `model_vs_tran.dat` for the datasheet's plot: the transistors' gain at the chosen
   code, from two more AC sweeps in the trim search's run (0 to 1.5 MHz in 0.5 MHz steps, and
   100 points a decade from 2 to 20 MHz), against the model's gain at the same frequencies
   (the DC and 2 to 20 MHz points of the stepped sine in step 4, and 0.5, 1 and 1.5 MHz on
   records of 2 us). Its columns are the frequency, the model's gain, the transistors' gain
   and the difference of the two gains re their DC gains, all in dB. The decade sweep's
   frequencies lie within 5 ppm of the model's, which print six digits. No printed figure
   moves. At tt the step added about 3 s of CPU to the trim search's run and 1.6 s to the
   model's.

It prints `edge_err_pct`, the magnitude of the model's edge error against the transistors'
edge, which the row model_edge reads, and `edge_err_signed_pct` beside it; `im3_dbc` is the
worst product against the smaller tone, which the stretch row im3 reads.

The known answers of the fit, the cubic term, the DFT, the sine fit, the edge search and the
comparison file are in `tests/model_fit.test`; `tests/model.test` holds the model's response against its own
equations solved in the test, the ideal integrators' time constants, and the parameter
file's checks.

## The sequencer's bench

The sequencer's self-checking bench and reset test (`tb/seqbench.sv`, the command bench
`seqbench`, rows seq_bench and seq_reset) run around the model and read its six shorts by the
hierarchical reference `dut.short`. `tb/seqbench.tcl` writes the model a parameter file from
the synthesis with ideal integrators, the same at every code. Each time constant is the ideal
resistor of the principal input times Cref, the only losses are the terminations in the
weights, and lag and cubic term are zero (vcm 0.72 V, rail 1 V). Besides the sequencer's
counts the bench holds the pins to the power states. With pd high, vcm is 0 and both outputs
sit at the input's common mode within one step of the model. With pd low, vcm is at its
value from the parameter file, and once ready the output is the inverted input within 1%.
The model steps at 10 ns there, which keeps the run near 40 s of CPU.

## Limits of the model

The weights are the synthesis's, not measured, so the model bench holds the netlist's
resistors to the synthesis as well. The fault `ladder_resistor_digits` swaps two digits of
the length of the pair into I3 from I4 (15.69 for 51.69 um): the trim retunes the
transistors' edge to 10.11, 10.17 and 9.92 MHz at tt, ss_cold and ss_hot, where the edge row
would pass, and runs out of codes at the fast corners (12.97 and 12.13 MHz at code 15); the
model's edge reads 21.3 to 21.5% below the transistors' at all five corners (the faulted
runs of `signoff run signoff/cascodeladder.toml --only faults -j 2`). The cubic term
is one memoryless coefficient from I6, applied to all six integrators; the transistors'
distortion depends on frequency, and the two-tone run on I6 sets the coefficient at the
IM3 frequencies of the specification. The model has no noise, no offset and no supply
dependence; the bias, CMFB and vlead settling of the wake-up is instantaneous in it.

## Results

`signoff sim signoff/cascodeladder.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`
(the drawn OTA in all six integrators, the other cells schematics; the figures are the
model's against the transistors' from the same run):

| corner | code | transistors' edge (MHz) | model's edge (MHz) | edge_err_signed_pct | im3_dbc (model) | IM3 of I6 alone, transistors (dBc) |
|---|---|---|---|---|---|---|
| tt | 7 | 9.9593 | 9.9721 | +0.129 | -93.09 | -86.32 |
| ss_cold | 2 | 10.187 | 10.197 | +0.094 | -86.15 | -80.81 |
| ss_hot | 1 | 10.066 | 10.081 | +0.141 | -88.78 | -83.25 |
| ff_cold | 15 | 10.248 | 10.259 | +0.102 | -94.04 | -86.75 |
| ff_hot | 14 | 9.9184 | 9.9372 | +0.189 | -96.58 | -87.18 |

The integrator fit's worst misfit over 2-20 MHz, codes and integrators was 0.075 deg and
0.61% (ss_hot); the IM3 floor of the record (cubic term zero) read -210 to -234 dBc; the
stepped sine's worst settling residue was 0.011% of the input (ss_hot).

IM3 over the band, tones 1 MHz apart from 2 + 3 to 8 + 9 MHz at each corner, is in
doc/model_im3_band.md (`make model-im3-band`, on the parameter files of the run above):
the worst is -70.5 dBc at ss_cold for 8 + 9 MHz, whose upper product falls at 10 MHz, on the
edge. No linearity sweep of the model was made.
