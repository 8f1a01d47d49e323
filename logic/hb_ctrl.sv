module hb_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] speed_req,
  output logic       spd1,
  output logic       spd0,
  output logic       ready
);

  // The count covers the 16 CLKB cycles in which the ADC hands its clocks over plus 25 us at the
  // new speed, above the 20 us limit of the start-up rows.
  localparam int unsigned COUNT_FAST = 500 + 16;  // 25 us at 20 MS/s
  localparam int unsigned COUNT_MID  = 250 + 16;  // 25 us at 10 MS/s
  localparam int unsigned COUNT_SLOW = 125 + 16;  // 25 us at 5 MS/s

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] request_first;
  logic [1:0] request_second;
  logic [1:0] request_last;
  logic [1:0] request;
  logic       steady;
  logic [1:0] speed;
  logic [9:0] count;
  logic [9:0] count_last;

  // reset: asserted at once, released on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // The reserved request 1 1 is driven as 1 0: the stage runs 1 1 at 20 MS/s anyway, so the pins
  // carry only the three defined codes and a change between 1 0 and 1 1 is no change of speed.
  assign request = {request_second[1], request_second[0] & ~request_second[1]};

  // The two bits of a change may leave the synchroniser one edge apart. The speed moves only on
  // a code seen on two edges in a row, so the pins never show the code between.
  assign steady = request_second == request_last;

  assign spd1 = speed[1];
  assign spd0 = speed[0];

  always_comb
    case (speed)
      2'b01:   count_last = 10'(COUNT_MID - 1);
      2'b00:   count_last = 10'(COUNT_SLOW - 1);
      default: count_last = 10'(COUNT_FAST - 1);
    endcase

  // READY drops first; the speed moves on a later edge and restarts the count
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      request_first  <= 2'b00;
      request_second <= 2'b00;
      request_last   <= 2'b00;
      speed          <= 2'b00;
      ready          <= 1'b0;
      count          <= '0;
    end else begin
      request_first  <= speed_req;
      request_second <= request_first;
      request_last   <= request_second;
      if (request != speed) begin
        ready <= 1'b0;
        if (!ready && steady) begin
          speed <= request;
          count <= '0;
        end
      end else if (!ready) begin
        ready <= count == count_last;
        count <= count + 1'b1;
      end
    end

endmodule
