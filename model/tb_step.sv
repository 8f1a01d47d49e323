module tb_step;
  timeunit 1ns;
  timeprecision 1fs;

  localparam int NORMAL_CYCLES = 40;
  localparam int HELD_PHASES = 20;

  real fclk = 20e6;
  real half;
  logic clk = 1'b1;
  logic spd1, spd0;
  real vin_rise = 0.2, vin_fall = -0.2;
  real vheld_rise, vfinal_rise, itail_rise, tsettle_rise;
  real vheld_fall, vfinal_fall, itail_fall, tsettle_fall;

  // One model a step, on the same clock: each holds its own amplify phase, and neither sees the
  // long period that a hold leaves behind in the tail current's clock measurement.
  housebias_model rise (.clk(clk), .spd1(spd1), .spd0(spd0), .vin(vin_rise), .vheld(vheld_rise),
                        .vfinal(vfinal_rise), .itail(itail_rise), .tsettle(tsettle_rise));
  housebias_model fall (.clk(clk), .spd1(spd1), .spd0(spd0), .vin(vin_fall), .vheld(vheld_fall),
                        .vfinal(vfinal_fall), .itail(itail_fall), .tsettle(tsettle_fall));

  initial begin
    void'($value$plusargs("fclk=%g", fclk));
    spd1 = fclk > 15e6;
    spd0 = fclk > 7.5e6 && fclk < 15e6;
    half = 0.5e9 / fclk;

    repeat (NORMAL_CYCLES) begin
      #(half) clk = 1'b0;
      #(half) clk = 1'b1;
    end

    // held amplify phase: clk low for the normal phase and HELD_PHASES more
    #(half) clk = 1'b0;
    #(half * (HELD_PHASES + 1)) clk = 1'b1;
    #(1.0);

    $display("t_settle_ns = %.6f", 1e9 * (tsettle_rise > tsettle_fall ? tsettle_rise : tsettle_fall));
    $display("t_settle_rise_ns = %.6f", 1e9 * tsettle_rise);
    $display("t_settle_fall_ns = %.6f", 1e9 * tsettle_fall);
    $display("held_rise_v = %.9f", vheld_rise);
    $display("held_fall_v = %.9f", vheld_fall);
    $display("final_rise_v = %.9f", vfinal_rise);
    $display("final_fall_v = %.9f", vfinal_fall);
    $display("itail_ua = %.6f", 1e6 * itail_rise);
    $finish;
  end
endmodule
