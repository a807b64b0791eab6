`timescale 1ns / 1ps

// testbench of the model: 20 MHz clock, a load that steps between two levels, records per regulation cycle
module negpump_bench;

  localparam real NS = 1e9;

  real vdd = 1.8;
  real vss = 0.0;
  real vref = 1.2;
  real iload = 200e-6;
  real vneg;
  logic clk = 1'b0;
  logic en = 1'b0;

  // load schedule and run length, in seconds
  real load_first = 200e-6;
  real load_second = 200e-6;
  real step_every = 0.0;
  real stop = 20e-6;
  real enable_at = 0.0;
  real start_level = -1.0;
  real wave_every = 0.0;

  // integrals since time zero, kept at each rising edge of req
  real area = 0.0;
  real power_out = 0.0;
  real lowest = 0.0;
  real highest = 0.0;
  integer cycles_file = 0;
  integer wave_file = 0;
  string path;

  negpump dut (
      .vdd(vdd),
      .vss(vss),
      .vref(vref),
      .iload(iload),
      .clk(clk),
      .en(en),
      .vneg(vneg)
  );

  // clock as the pump testbench drives it
  initial begin
    #10;
    forever #25 clk = ~clk;
  end

  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("load=%f", load_first));
    load_second = load_first;
    void'($value$plusargs("step_load=%f", load_second));
    void'($value$plusargs("step_every=%f", step_every));
    void'($value$plusargs("stop=%f", stop));
    void'($value$plusargs("enable_at=%f", enable_at));
    void'($value$plusargs("start=%f", start_level));
    void'($value$plusargs("wave_every=%f", wave_every));
    if ($value$plusargs("cycles=%s", path)) cycles_file = $fopen(path, "w");
    if ($value$plusargs("wave=%s", path)) wave_file = $fopen(path, "w");

    iload = load_first;
    if ($test$plusargs("awake")) dut.awake = 1'b1;
    dut.v = start_level;
    dut.sensed = start_level;
    lowest = start_level;
    highest = start_level;
    if (enable_at <= 0.0) en = 1'b1;
    if (cycles_file != 0) $fdisplay(cycles_file, "time_s area_vs power_out_ws q_supply_c lowest_v highest_v windows");
    if (wave_file != 0) $fdisplay(wave_file, "time_s vneg_v req iload_a windows");
    #(stop * NS);
    if (cycles_file != 0) $fclose(cycles_file);
    if (wave_file != 0) $fclose(wave_file);
    $display("model finished at %g s", $realtime / NS);
    $finish;
  end

  initial if (enable_at > 0.0) begin
    #(enable_at * NS);
    en = 1'b1;
  end

  // load toggles between its two levels
  initial if (step_every > 0.0) forever begin
    #(step_every * NS);
    iload = (iload == load_first) ? load_second : load_first;
  end

  // output and delivered power integrated on the model's step
  always #(dut.STEP * NS) begin
    area = area + vneg * dut.STEP;
    power_out = power_out - vneg * iload * dut.STEP;
    if (vneg < lowest) lowest = vneg;
    if (vneg > highest) highest = vneg;
  end

  always @(posedge dut.req) if (cycles_file != 0) begin
    $fdisplay(cycles_file, "%.12e %.12e %.12e %.12e %.6f %.6f %0d", $realtime / NS, area, power_out, dut.q_supply,
              lowest, highest, dut.windows);
    lowest = vneg;
    highest = vneg;
  end

  initial if (wave_every > 0.0) forever begin
    if (wave_file != 0) $fdisplay(wave_file, "%.12e %.6f %0d %.6e %0d", $realtime / NS, vneg, dut.req, iload, dut.windows);
    #(wave_every * NS);
  end

endmodule
