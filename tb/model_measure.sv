`timescale 1ns/1ps

// Records of the model for its bench (benches/model.tcl): the model is woken up through its
// sequencer, then driven block by block with one or two tones read from a stimulus file,
// and its differential output is written once a step over each block's record.
module model_measure;

  parameter real STEP_NS = 2.0;

  real        inp;
  real        inn;
  real        outp;
  real        outn;
  real        vcm;
  logic [3:0] code;
  logic       pd;
  logic       clk;
  logic       rst_n;
  logic       ready;

  cascodeladder_model #(.STEP_NS(STEP_NS)) dut (
    .inp  (inp),
    .inn  (inn),
    .outp (outp),
    .outn (outn),
    .vcm  (vcm),
    .code (code),
    .pd   (pd),
    .clk  (clk),
    .rst_n(rst_n),
    .ready(ready)
  );

  // 20 MHz sequencer clock
  initial clk = 1'b0;
  always #25 clk = ~clk;

  real   pi;
  string stimulus_path;
  string record_path;
  int    stimulus;
  int    record;
  int    selected;
  real   f1, a1, f2, a2, settle_ns, record_ns;
  real   t_block;
  int    steps;
  int    first;

  // input at block time t
  function automatic real tone(input real t);
    return a1 * $cos(2.0 * pi * f1 * t * 1.0e-9) + a2 * $cos(2.0 * pi * f2 * t * 1.0e-9);
  endfunction

  initial begin
    pi = 2.0 * $asin(1.0);
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "model_measure: no +stimulus=");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_measure: no +record=");
    if (!$value$plusargs("code=%d", selected)) $fatal(1, "model_measure: no +code=");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "model_measure: cannot open %s", stimulus_path);
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "model_measure: cannot write %s", record_path);

    // off, then awake through the sequencer
    if (selected < 0 || selected > 15) $fatal(1, "model_measure: code %0d out of range", selected);
    code  = selected[3:0];
    inp   = 0.0;
    inn   = 0.0;
    pd    = 1'b1;
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #100 pd = 1'b0;
    fork
      @(posedge ready);
      #5000 $fatal(1, "model_measure: ready did not rise within 5 us");
    join_any
    disable fork;

    // The bench acts half a step after each model step: it reads the output of that step
    // and sets the input for the next, so each sample pairs with the input exactly.
    /* verilator lint_off ZERODLY */
    #(STEP_NS * ($floor($realtime / STEP_NS) + 1.5) - $realtime);
    /* verilator lint_on ZERODLY */

    // blocks: f1 a1 f2 a2 settle_ns record_ns
    while ($fscanf(stimulus, "%g %g %g %g %g %g", f1, a1, f2, a2, settle_ns, record_ns) == 6) begin
      steps = int'($floor((settle_ns + record_ns) / STEP_NS + 0.5));
      first = int'($floor(settle_ns / STEP_NS + 0.5));
      // samples at block times (first + 1) h .. steps h
      $fwrite(record, "block %.12g %.12g %.12g %.12g %.12g %.12g %0d\n",
              f1, a1, f2, a2, (first + 1) * STEP_NS, STEP_NS, steps - first);
      for (int n = 0; n < steps; n++) begin
        t_block = (n + 1) * STEP_NS;
        inp = vcm + 0.5 * tone(t_block);
        inn = vcm - 0.5 * tone(t_block);
        #(STEP_NS);
        if (n >= first) $fwrite(record, "%.12e\n", outp - outn);
      end
    end
    if (!$feof(stimulus)) $fatal(1, "model_measure: unreadable line in %s", stimulus_path);
    $fclose(record);
    $finish;
  end

endmodule
