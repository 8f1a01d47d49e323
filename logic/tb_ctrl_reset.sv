`timescale 1ns / 1ps

module tb_ctrl_reset;

  localparam real HALF = 25.0;
  localparam int CYCLES_AFTER = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic fast_req = 1'bx;
  logic spd;
  logic ready;

  bit spd_unknown = 1'b0;
  bit ready_unknown = 1'b0;
  int unknowns = 0;

  hb_ctrl ctrl (.clk(clk), .rst_n(rst_n), .fast_req(fast_req), .spd(spd), .ready(ready));

  initial repeat (2 * (16 + CYCLES_AFTER)) #(HALF) clk = ~clk;

  // x or z on an output bit, counted once a check point
  function automatic int unknown_bits();
    return ($isunknown(spd) ? 1 : 0) + ($isunknown(ready) ? 1 : 0);
  endfunction

  initial begin
    // the request unknown, the flops at power-up
    repeat (4) @(posedge clk);

    #7 rst_n = 1'b0;
    #1 unknowns += unknown_bits();

    repeat (4) @(posedge clk);
    #1 unknowns += unknown_bits();
    fast_req = 1'b1;

    repeat (4) @(posedge clk);
    #11 rst_n = 1'b1;
    repeat (CYCLES_AFTER) begin
      @(posedge clk);
      #1;
      spd_unknown |= $isunknown(spd);
      ready_unknown |= $isunknown(ready);
    end
    unknowns += spd_unknown + ready_unknown;

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
