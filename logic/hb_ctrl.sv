// Housebias mode controller: SPD from the ADC's speed request, READY after the bias start-up

module hb_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic fast_req,
  output logic spd,
  output logic ready
);

  // The count covers the 16 CLKB cycles in which the ADC hands its clocks over plus 25 us at the
  // new speed: the worst tail start-up of the sign-off run is 20.2 us (ff_hot, 5 MS/s).
  localparam int unsigned COUNT_FAST = 500 + 16;  // 25 us at 20 MS/s
  localparam int unsigned COUNT_SLOW = 125 + 16;  // 25 us at 5 MS/s

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] request_sync;
  logic [9:0] count;
  logic [9:0] count_last;

  // reset: asserted at once, released on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  assign count_last = spd ? 10'(COUNT_FAST - 1) : 10'(COUNT_SLOW - 1);

  // READY drops first; SPD moves on the next edge and restarts the count
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      request_sync <= 2'b00;
      spd          <= 1'b0;
      ready        <= 1'b0;
      count        <= '0;
    end else begin
      request_sync <= {request_sync[0], fast_req};
      if (request_sync[1] != spd) begin
        ready <= 1'b0;
        if (!ready) begin
          spd   <= request_sync[1];
          count <= '0;
        end
      end else if (!ready) begin
        ready <= count == count_last;
        count <= count + 1'b1;
      end
    end

endmodule
