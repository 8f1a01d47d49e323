`timescale 1ns / 1ps

module tb_ctrl;

  localparam logic [1:0] FAST = 2'b10;
  localparam logic [1:0] MID = 2'b01;
  localparam logic [1:0] SLOW = 2'b00;
  localparam logic [1:0] RESERVED = 2'b11;

  localparam real HALF_FAST = 25.0;
  localparam real HALF_MID = 50.0;
  localparam real HALF_SLOW = 100.0;
  localparam int COUNT_FAST = 516;
  localparam int COUNT_MID = 266;
  localparam int COUNT_SLOW = 141;
  localparam int RISE_MARGIN = 4;
  localparam int FALL_CYCLES = 3;
  localparam int HANDOVER = 16;
  localparam int SAMPLES = 200;
  localparam int CYCLE_LIMIT = 40000;
  localparam int REPORT_LIMIT = 20;
  localparam real TOLERANCE = 1e-3;
  localparam real FULL_SCALE = 0.2;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [1:0] speed_req = SLOW;
  logic spd1;
  logic spd0;
  logic ready;
  logic [1:0] speed;

  assign speed = {spd1, spd0};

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
  int runs = 0;
  real error_max = 0.0;
  integer seed = 1;

  hb_ctrl ctrl (.clk(clk), .rst_n(rst_n), .speed_req(speed_req), .spd1(spd1), .spd0(spd0), .ready(ready));

  housebias_model model (.clk(clk), .spd1(spd1), .spd0(spd0), .vin(vin), .vheld(vheld), .vfinal(vfinal),
                         .itail(itail), .tsettle(tsettle));

  // the stage runs the reserved code at 20 MS/s
  function automatic logic [1:0] speed_of(input logic [1:0] code);
    return code == RESERVED ? FAST : code;
  endfunction

  function automatic int count_of(input logic [1:0] code);
    case (speed_of(code))
      FAST: return COUNT_FAST;
      MID: return COUNT_MID;
      default: return COUNT_SLOW;
    endcase
  endfunction

  function automatic real half_of(input logic [1:0] code);
    case (speed_of(code))
      FAST: return HALF_FAST;
      MID: return HALF_MID;
      default: return HALF_SLOW;
    endcase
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

  // protocol
  // No x or z; the speed moves only with READY low and only to the code requested; READY rises
  // after the count of the speed it runs at.
  logic [1:0] speed_last = SLOW;
  logic ready_last = 1'b0;
  int since_start = 0;
  bit risen = 1'b0;
  bit late_reported = 1'b0;

  always @(posedge clk) begin
    #0.1;
    if (released) begin
      if ($isunknown(speed) || $isunknown(ready)) fail("x or z on spd1, spd0 or ready");
      else begin
        if (speed !== speed_last && (ready_last || ready)) fail("speed moved while ready was high");
        if (speed !== speed_last && speed !== speed_of(speed_req))
          fail($sformatf("speed moved to %b with %b requested", speed, speed_req));
        if (speed !== speed_last) begin
          since_start = 0;
          risen = 1'b0;
          late_reported = 1'b0;
        end else since_start++;
        if (ready && !ready_last && since_start < count_of(speed))
          fail($sformatf("ready rose %0d cycles after its start, count %0d", since_start, count_of(speed)));
        if (ready) risen = 1'b1;
        if (!risen && !late_reported && since_start > count_of(speed) + RISE_MARGIN) begin
          fail($sformatf("ready not high %0d cycles after its start", since_start));
          late_reported = 1'b1;
        end
      end
    end
    speed_last = speed;
    ready_last = ready;
  end

  // the ADC's side
  task automatic reset_at(input logic [1:0] code);
    #3 rst_n = 1'b0;
    released = 1'b0;
    speed_req = code;
    half_next = half_of(code);
    repeat (5) @(posedge clk);
    #7 rst_n = 1'b1;
    released = 1'b1;
    since_start = 0;
    risen = 1'b0;
    late_reported = 1'b0;
    speed_last = speed;
    ready_last = ready;
  endtask

  task automatic wait_ready(input logic [1:0] code);
    for (int k = 0; k < count_of(code) + 4 * RISE_MARGIN && ready !== 1'b1; k++) begin
      @(posedge clk);
      #0.1;
    end
  endtask

  // The ADC waits for READY low, then hands its clocks over. With split set, the two bits of the
  // request reach hb_ctrl one edge apart, low bit first, as when the synchroniser resolves them
  // on different edges.
  task automatic change_speed(input logic [1:0] code, input int handover, input bit split = 1'b0);
    bit was_ready;
    bit fell;
    @(posedge clk);
    #7;
    was_ready = ready === 1'b1;
    if (split) begin
      speed_req[0] = code[0];
      @(posedge clk);
      #7;
    end
    speed_req = code;

    fell = 1'b0;
    for (int k = 0; k < FALL_CYCLES && !fell; k++) begin
      @(posedge clk);
      #0.1;
      fell = ready === 1'b0;
    end
    if (was_ready && !fell) fail($sformatf("ready still high %0d cycles after a request change", FALL_CYCLES));

    for (int k = 0; k < count_of(code) && ready !== 1'b0; k++) begin
      @(posedge clk);
      #0.1;
    end
    // the new period starts at the handover-th edge after READY fell, at the next one for 0
    repeat (handover > 0 ? handover - 1 : 0) @(posedge clk);
    half_next = half_of(code);
  endtask

  // a request for the speed already running: READY stays high and the speed stays
  task automatic same_speed(input logic [1:0] code);
    logic [1:0] speed_before;
    @(posedge clk);
    #7;
    speed_before = speed;
    speed_req = code;
    for (int k = 0; k < 4 * FALL_CYCLES; k++) begin
      @(posedge clk);
      #0.1;
      if (ready !== 1'b1) begin
        fail($sformatf("ready fell on a request of %b at speed %b", code, speed_before));
        break;
      end
    end
    if (speed !== speed_before) fail($sformatf("speed moved from %b on a request of %b", speed_before, code));
  endtask

  task automatic run_at(input logic [1:0] code);
    wait_ready(code);
    repeat (SAMPLES) @(posedge clk);
    runs++;
  endtask

  // sequence
  initial begin
    reset_at(SLOW);
    run_at(SLOW);

    // the six changes, clocks handed over at once and at the last cycle allowed
    for (int handover = 0; handover <= HANDOVER; handover += HANDOVER) begin
      change_speed(MID, handover);
      run_at(MID);
      change_speed(FAST, handover);
      run_at(FAST);
      change_speed(SLOW, handover);
      run_at(SLOW);
      change_speed(FAST, handover);
      run_at(FAST);
      change_speed(MID, handover);
      run_at(MID);
      change_speed(SLOW, handover);
      run_at(SLOW);
    end

    // the reserved code: both bits changed on one edge, then swapped with its twin 1 0
    change_speed(RESERVED, HANDOVER);
    run_at(RESERVED);
    same_speed(FAST);
    run_at(FAST);
    same_speed(RESERVED);
    run_at(RESERVED);
    change_speed(MID, 0);
    run_at(MID);

    reset_at(RESERVED);
    run_at(RESERVED);

    // a change back while the count still runs, its two bits seen one edge apart
    change_speed(MID, 0);
    repeat (40) @(posedge clk);
    change_speed(FAST, HANDOVER, 1'b1);
    run_at(FAST);

    if (samples < runs * SAMPLES) fail($sformatf("only %0d samples taken with ready high in %0d runs", samples, runs));
    $display("samples = %0d", samples);
    $display("error_max_pct = %0.6f", 100.0 * error_max);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
