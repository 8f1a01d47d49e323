module tb_sine;
  timeunit 1ns;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam int WARM_CYCLES = 8;

  real fclk = 20e6;
  int samples = 4096;
  int cycles = 127;
  real amplitude = 0.19;
  string out;
  real half, held_time;
  int fd, n;

  logic clk = 1'b1;
  logic spd1, spd0;
  real vin = 0.0;
  real vheld, vfinal, itail, tsettle;

  housebias_model dut (.clk(clk), .spd1(spd1), .spd0(spd0), .vin(vin), .vheld(vheld), .vfinal(vfinal),
                       .itail(itail), .tsettle(tsettle));

  function automatic int common_divisor(input int a, input int b);
    int r;
    while (b != 0) begin
      r = a % b;
      a = b;
      b = r;
    end
    return a;
  endfunction

  initial begin
    void'($value$plusargs("fclk=%g", fclk));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("amplitude=%g", amplitude));
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_sine: no +out=FILE");
    if (samples < 16) $fatal(1, "tb_sine: %0d samples, at least 16", samples);
    if (cycles % 2 == 0 || common_divisor(samples, cycles) != 1 || 2 * cycles >= samples)
      $fatal(1, "tb_sine: %0d cycles in %0d samples is not coherent", cycles, samples);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_sine: cannot write %s", out);
    spd1 = fclk > 15e6;
    spd0 = fclk > 7.5e6 && fclk < 15e6;
    half = 0.5e9 / fclk;

    // Sample n is taken at a fall, held at the next rise, and written at the fall after that.
    for (n = -WARM_CYCLES; n <= samples; n++) begin
      vin = amplitude * $sin(2.0 * PI * cycles * n / samples);
      #(half);
      if (n > 0) $fdisplay(fd, "%.6e %.12e", held_time, vheld);
      clk = 1'b0;
      #(half) clk = 1'b1;
      held_time = $realtime * 1e-9;
    end
    $fclose(fd);
    $display("samples = %0d", samples);
    $display("cycles = %0d", cycles);
    $finish;
  end
endmodule
