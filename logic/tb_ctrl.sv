`timescale 1ns / 1ps

module tb_ctrl;

  localparam real HALF_FAST = 25.0;
  localparam real HALF_SLOW = 100.0;
  localparam int COUNT_FAST = 516;
  localparam int COUNT_SLOW = 141;
  localparam int RISE_MARGIN = 4;
  localparam int FALL_CYCLES = 3;
  localparam int HANDOVER = 16;
  localparam int SAMPLES = 200;
  localparam int CYCLE_LIMIT = 20000;
  localparam int REPORT_LIMIT = 20;
  localparam real TOLERANCE = 1e-3;
  localparam real FULL_SCALE = 0.2;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic fast_req = 1'b0;
  logic spd;
  logic ready;

  real vin = 0.0;
  real vheld;
  real vfinal;
  real itail;
  real tsettle;

  real half_next = HALF_SLOW;
  real half_now;
  bit released = 1'b0;
  int failures = 0;
  int samples = 0;
  real error_max = 0.0;
  integer seed = 1;

  hb_ctrl ctrl (.clk(clk), .rst_n(rst_n), .fast_req(fast_req), .spd(spd), .ready(ready));

  housebias_model model (.clk(clk), .spd(spd), .vin(vin), .vheld(vheld), .vfinal(vfinal), .itail(itail),
                         .tsettle(tsettle));

  function automatic int count_of(input logic fast);
    return fast ? COUNT_FAST : COUNT_SLOW;
  endfunction

  task automatic fail(input string text);
    failures++;
    if (failures <= REPORT_LIMIT) $display("failure: %0.1f ns: %s", $realtime, text);
  endtask

  // CLK and CLKB, one net; a new period starts at a rising edge
  initial begin
    repeat (CYCLE_LIMIT) begin
      half_now = half_next;
      clk = 1'b1;
      #(half_now);
      clk = 1'b0;
      #(half_now);
    end
  end

  // input: a fixed-seed sequence, full scale every eighth sample
  int inputs = 0;

  always @(posedge clk) begin
    #1;
    inputs++;
    if (inputs % 8 == 0) vin = ($random(seed) & 1) ? FULL_SCALE : -FULL_SCALE;
    else vin = (($random(seed) & 1) ? 1.0 : -1.0) * FULL_SCALE * (0.05 + 0.95 * ($random(seed) & 16'hffff) / 65535.0);
  end

  // settling of each sample taken with READY high
  bit ready_at_sample = 1'b0;
  real error;

  always @(negedge clk) ready_at_sample = released && ready === 1'b1;

  always @(posedge clk) begin
    #0.2;
    if (ready_at_sample) begin
      samples++;
      error = (vheld - vfinal) / vfinal;
      if (error < 0.0) error = -error;
      if (error > error_max) error_max = error;
      if (!(error <= TOLERANCE))
        fail($sformatf("sample with ready high settled to %0.4f %% (vheld %0.6f V, vfinal %0.6f V)",
                       100.0 * error, vheld, vfinal));
    end
  end

  // protocol: no x or z, SPD moves only with READY low, READY rises after its count
  logic spd_last = 1'b0;
  logic ready_last = 1'b0;
  int since_start = 0;
  bit risen = 1'b0;
  bit late_reported = 1'b0;

  always @(posedge clk) begin
    #0.1;
    if (released) begin
      if ($isunknown(spd) || $isunknown(ready)) fail("x or z on spd or ready");
      else begin
        if (spd !== spd_last && (ready_last || ready)) fail("spd moved while ready was high");
        if (spd !== spd_last) begin
          since_start = 0;
          risen = 1'b0;
          late_reported = 1'b0;
        end else since_start++;
        if (ready && !ready_last && since_start < count_of(spd))
          fail($sformatf("ready rose %0d cycles after its start, count %0d", since_start, count_of(spd)));
        if (ready) risen = 1'b1;
        if (!risen && !late_reported && since_start > count_of(spd) + RISE_MARGIN) begin
          fail($sformatf("ready not high %0d cycles after its start", since_start));
          late_reported = 1'b1;
        end
      end
    end
    spd_last = spd;
    ready_last = ready;
  end

  // the ADC's side
  task automatic reset_at(input logic fast);
    #3 rst_n = 1'b0;
    released = 1'b0;
    fast_req = fast;
    half_next = fast ? HALF_FAST : HALF_SLOW;
    repeat (5) @(posedge clk);
    #7 rst_n = 1'b1;
    released = 1'b1;
    since_start = 0;
    risen = 1'b0;
    late_reported = 1'b0;
    spd_last = spd;
    ready_last = ready;
  endtask

  task automatic wait_ready(input logic fast);
    for (int k = 0; k < count_of(fast) + 4 * RISE_MARGIN && ready !== 1'b1; k++) begin
      @(posedge clk);
      #0.1;
    end
  endtask

  // The ADC waits for READY low, then hands its clocks over.
  task automatic change_speed(input logic fast, input int handover);
    bit was_ready;
    bit fell;
    @(posedge clk);
    #7;
    was_ready = ready === 1'b1;
    fast_req = fast;

    fell = 1'b0;
    for (int k = 0; k < FALL_CYCLES && !fell; k++) begin
      @(posedge clk);
      #0.1;
      fell = ready === 1'b0;
    end
    if (was_ready && !fell) fail($sformatf("ready still high %0d cycles after a request change", FALL_CYCLES));

    for (int k = 0; k < count_of(fast) && ready !== 1'b0; k++) begin
      @(posedge clk);
      #0.1;
    end
    // the new period starts at the handover-th edge after READY fell, at the next one for 0
    repeat (handover > 0 ? handover - 1 : 0) @(posedge clk);
    half_next = fast ? HALF_FAST : HALF_SLOW;
  endtask

  task automatic run_at(input logic fast);
    wait_ready(fast);
    repeat (SAMPLES) @(posedge clk);
  endtask

  // sequence
  initial begin
    reset_at(1'b0);
    run_at(1'b0);
    change_speed(1'b1, 0);
    run_at(1'b1);
    change_speed(1'b0, 0);
    run_at(1'b0);
    change_speed(1'b1, HANDOVER);
    run_at(1'b1);
    change_speed(1'b0, HANDOVER);
    run_at(1'b0);

    reset_at(1'b1);
    run_at(1'b1);

    // a change back while the count still runs
    change_speed(1'b0, 0);
    repeat (40) @(posedge clk);
    change_speed(1'b1, HANDOVER);
    run_at(1'b1);

    if (samples < 6 * SAMPLES) fail($sformatf("only %0d samples taken with ready high", samples));
    $display("samples = %0d", samples);
    $display("error_max_pct = %0.6f", 100.0 * error_max);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
