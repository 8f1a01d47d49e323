`timescale 1ns / 1ps

module tb_ctrl_reset;

  localparam real HALF = 25.0;
  localparam int CYCLES_AFTER = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [1:0] speed_req = 2'bxx;
  logic spd1;
  logic spd0;
  logic ready;

  bit speed_unknown = 1'b0;
  bit ready_unknown = 1'b0;
  int unknowns = 0;

  hb_ctrl ctrl (.clk(clk), .rst_n(rst_n), .speed_req(speed_req), .spd1(spd1), .spd0(spd0), .ready(ready));

  initial repeat (2 * (16 + CYCLES_AFTER)) #(HALF) clk = ~clk;

  // x or z on an output bit, counted once a check point
  function automatic int unknown_bits();
    return ($isunknown(spd1) ? 1 : 0) + ($isunknown(spd0) ? 1 : 0) + ($isunknown(ready) ? 1 : 0);
  endfunction

  initial begin
    // the request unknown, the flops at power-up
    repeat (4) @(posedge clk);

    #7 rst_n = 1'b0;
    #1 unknowns += unknown_bits();

    repeat (4) @(posedge clk);
    #1 unknowns += unknown_bits();
    speed_req = 2'b01;

    repeat (4) @(posedge clk);
    #11 rst_n = 1'b1;
    repeat (CYCLES_AFTER) begin
      @(posedge clk);
      #1;
      speed_unknown |= $isunknown({spd1, spd0});
      ready_unknown |= $isunknown(ready);
    end
    unknowns += speed_unknown + ready_unknown;

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
