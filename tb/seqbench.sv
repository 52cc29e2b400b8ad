`timescale 1ns/1ps

// Self-checking bench and reset test of the wake-up sequencer at 20 MHz, run around the
// macro's real-number model, whose pins it also holds to the power states
module seqbench;

  // Model step 10 ns, not its default 2 ns, to keep the run near 40 s of CPU; no sample falls on a step
  localparam real StepNs = 10.0;
  // set by tb/seqbench.tcl to the vcm of the parameter file it writes
  parameter real VcmOn = 0.0;

  // wake-up timeline, in rising edges after pd falls
  localparam int SyncStages      = 2;
  localparam int PrechargeCycles = 8;
  localparam int SettleCycles    = 19;
  localparam int FirstRelease    = SyncStages + PrechargeCycles;  // I6
  localparam int LastRelease     = FirstRelease + 5;              // I1
  localparam int ReadyEdge       = LastRelease + SettleCycles;

  localparam realtime Period = 50.0;
  // A model may move its outputs a little after the edge that moves them.
  localparam realtime OutputDelay = 5.0;
  localparam int      WatchdogCycles = 20000;
  localparam int      ShownFailures  = 20;

  // driver: a small DC difference on a common mode away from vcm
  localparam real InputCm   = 0.60;
  localparam real InputDiff = 0.02;
  // the ladder's DC gain: 0 dB, inverting
  localparam real DcGain = -1.0;
  localparam real Tolerance       = 1.0e-6;
  localparam real FollowTolerance = 0.01;

  // rst_n and pd start low in their declarations, so the device sees no edge of the
  // reset that it could clear its flops on
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic [3:0] code = 4'b1000;
  real        difference = InputDiff;
  real        inp = InputCm + InputDiff / 2;
  real        inn = InputCm - InputDiff / 2;
  real        outp;
  real        outn;
  real        vcm;
  wire  [5:0] short;
  wire        ready;

  // device under test
  cascodeladder_model #(.STEP_NS(StepNs)) dut (.*);

  // the integrators' shorts inside the model, which has no pin for them
  assign short = dut.short;

  always #(Period / 2) clk = ~clk;

  // scoreboard
  // The rising edges since pd and rst_n last released set every output. It is compared
  // at each fall of the clock and just after each assertion.
  int      edges;
  realtime last_edge;
  realtime last_assert;
  wire     held = pd || !rst_n;

  always @(posedge clk) begin
    last_edge = $realtime;
    if (!held && edges < ReadyEdge + 1000) edges = edges + 1;
  end

  always @(posedge held) edges = 0;

  // check counts
  typedef enum int {AtOnce, Held, Precharge, Release, Settling, Ready, Moves, Glitch,
                    Off, OnVcm, Follows, Checks} check_t;
  string names[Checks] = '{"pd or rst_n at once", "held", "synchronise and precharge",
                           "release I6..I1", "settle count", "ready", "outputs move on an edge",
                           "one move a sample", "off: vcm 0, outputs at the input's common mode",
                           "vcm on while pd is low", "output follows the input when ready"};
  int run[Checks];
  int failed[Checks];
  int failures;
  int x_after_reset;

  function automatic void judge(check_t check, bit pass, string message);
    run[check]++;
    if (pass) return;
    failed[check]++;
    failures++;
    if (failures <= ShownFailures)
      $display("FAIL %.1f ns: %s: %s", $realtime, names[check], message);
  endfunction

  // outputs the timeline asks for after n edges
  function automatic logic [6:0] expected(int n, bit is_held);
    logic [6:0] value;
    if (is_held) return 7'b0_111111;
    for (int i = 0; i < 6; i++) value[i] = n < FirstRelease + 5 - i;
    value[6] = n >= ReadyEdge;
    return value;
  endfunction

  function automatic check_t phase(int n, bit is_held);
    if (is_held) return Held;
    if (n < FirstRelease) return Precharge;
    if (n <= LastRelease) return Release;
    if (n < ReadyEdge) return Settling;
    return Ready;
  endfunction

  // moves of each output bit since the last sample
  int moves[7];
  for (genvar i = 0; i < 6; i++) begin : count_short
    always @(short[i]) moves[i]++;
  end
  always @(ready) moves[6]++;

  always @(short or ready)
    if ($realtime > 0.0)
      judge(Moves,
            $realtime - last_edge <= OutputDelay || $realtime - last_assert <= OutputDelay,
            $sformatf("short %b ready %b moved %.1f ns after the clock's rise",
                      short, ready, $realtime - last_edge));

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // power states at the model's pins
  // The model moves its pins on its own steps, so each check waits a step after pd moves.
  realtime pd_moved;
  always @(pd) pd_moved = $realtime;

  // off at once: a step and a nanosecond after pd rises
  always @(posedge pd) begin
    #(StepNs + 1.0);
    analog();
  end

  task automatic analog();
    real common = 0.5 * (inp + inn);
    real output_diff = outp - outn;
    if ($realtime - pd_moved < StepNs) return;
    if (pd)
      judge(Off, magnitude(vcm) <= Tolerance && magnitude(outp - common) <= Tolerance &&
                 magnitude(outn - common) <= Tolerance,
            $sformatf("off: vcm %.6f outp %.6f outn %.6f, input common mode %.6f",
                      vcm, outp, outn, common));
    else
      judge(OnVcm, magnitude(vcm - VcmOn) <= Tolerance, $sformatf("vcm %.6f, on %.6f", vcm, VcmOn));
    if (!held && edges >= ReadyEdge)
      judge(Follows, magnitude(output_diff - DcGain * difference) <= FollowTolerance * InputDiff,
            $sformatf("output %.6f for an input of %.6f", output_diff, difference));
  endtask

  task automatic sample(check_t check);
    logic [6:0] want = expected(edges, held);
    logic [6:0] have = {ready, short};
    for (int i = 0; i < 7; i++) x_after_reset += (have[i] !== 1'b0 && have[i] !== 1'b1);
    judge(check, have === want,
          $sformatf("after %0d edges short %b ready %b, expected short %b ready %b",
                    edges, have[5:0], have[6], want[5:0], want[6]));
    for (int i = 0; i < 7; i++) begin
      judge(Glitch, moves[i] <= 1, $sformatf("output bit %0d moved %0d times", i, moves[i]));
      moves[i] = 0;
    end
    analog();
  endtask

  always @(negedge clk) sample(phase(edges, held));

  // stimulus
  // Inputs move 5 ns after the clock's fall, well away from its rise.
  task automatic to_drive_point();
    @(negedge clk);
    #5;
  endtask

  // the input's sign turns at each power-down
  task automatic raise_pd();
    last_assert = $realtime;
    pd = 1'b1;
    difference = -difference;
    inp = InputCm + difference / 2;
    inn = InputCm - difference / 2;
    #(OutputDelay) sample(AtOnce);
  endtask

  task automatic lower_rst_n();
    last_assert = $realtime;
    rst_n = 1'b0;
    #(OutputDelay) sample(AtOnce);
  endtask

  task automatic cycles(int count);
    repeat (count) to_drive_point();
  endtask

  // from the release to a few cycles of ready
  task automatic whole_wakeup();
    cycles(ReadyEdge + 3);
  endtask

  // pd pulse shapes, each starting 7 ns after the clock's fall: inside the low half,
  // across a rising edge, over three cycles
  realtime pulse_widths[3] = '{10.0, 30.0, 160.0};

  initial begin
    // reset test: rst_n low from time zero with pd low, sampled before any clock edge
    #1 sample(AtOnce);
    cycles(3);
    rst_n = 1'b1;
    whole_wakeup();

    // power-down, then a wake-up from pd's fall
    to_drive_point();
    raise_pd();
    cycles(4);
    pd = 1'b0;
    whole_wakeup();

    // a pd pulse at every cycle of the sequence restarts it
    foreach (pulse_widths[shape])
      for (int position = 0; position <= ReadyEdge + 1; position++) begin
        to_drive_point();
        raise_pd();
        cycles(4);
        pd = 1'b0;
        cycles(position);
        #2 raise_pd();
        #(pulse_widths[shape] - OutputDelay);
        pd = 1'b0;
        whole_wakeup();
      end

    // rst_n in every state, powered down too, returns all to shorted and not ready
    for (int position = -1; position <= ReadyEdge + 1; position++)
      for (int hold_cycles = 0; hold_cycles <= 2; hold_cycles += 2) begin
        to_drive_point();
        raise_pd();
        cycles(4);
        if (position >= 0) begin
          pd = 1'b0;
          cycles(position);
        end
        lower_rst_n();
        if (hold_cycles) cycles(hold_cycles);
        else #5;
        rst_n = 1'b1;
        pd = 1'b0;
        whole_wakeup();
      end

    for (int check = 0; check < Checks; check++)
      $display("check %s: %0d of %0d failed", names[check], failed[check], run[check]);
    $display("failures = %0d", failures);
    $display("x_after_reset = %0d", x_after_reset);
    $finish;
  end

  initial begin
    repeat (WatchdogCycles) @(posedge clk);
    $fatal(1, "watchdog: the stimulus did not end within %0d cycles", WatchdogCycles);
  end

endmodule
