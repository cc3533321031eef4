// Directed sequence test of octaphase_ctrl against a behavioural ring
`timescale 1ns / 1fs

module sequence_test;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       div2 = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [2:0] range;
  logic [4:0] trim;
  logic [1:0] ratio;
  logic [1:0] sel;
  logic       cp_en;
  logic       preset;
  logic       lock;
  logic       lol;
  logic       cal_fail;

  octaphase_ctrl dut (.*);

  always #2 clk = ~clk;

  // Ring model in GHz and V: band table plus a slope times the selected tap, at range 3, and 1.08 times
  // faster for each range code above it
  real base_frequency = 3.26;
  real band_step      = 0.09;
  real gain           = 3.0;
  real offset         = 0.0;
  real vctrl          = 0.35;
  bit  loop_closed    = 1'b1;

  function automatic real tap_voltage();
    case (sel)
      2'd0:    return vctrl;
      2'd1:    return 0.25;
      2'd2:    return 0.35;
      default: return 0.45;
    endcase
  endfunction

  function automatic real range_scale();
    return 1.08 ** (int'(range) - 3);
  endfunction

  function automatic real ring_frequency();
    return (base_frequency + band_step * band + gain * (tap_voltage() - 0.35) + offset) * range_scale();
  endfunction

  function automatic int divide_ratio();
    return 14 + 2 * ratio;
  endfunction

  // div2 toggles once per ring period
  initial begin
    forever #(1.0 / ring_frequency()) div2 = ~div2;
  end

  // Crude frequency loop standing in for the pump and filter
  always @(posedge clk) begin
    if (preset)
      vctrl <= 0.35;
    else if (cp_en && loop_closed)
      vctrl <= vctrl + 0.3 * (0.25 * divide_ratio() - ring_frequency()) / gain;
  end

  // Checks
  int failures = 0;
  int waited;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    #0.1 data = reg_rdata;
  endtask

  `define WAIT_UNTIL(condition, limit) \
    waited = 0; \
    while (!(condition) && waited < (limit)) begin @(negedge clk); waited++; end

  logic [7:0] value;
  realtime    release_time;
  realtime    start_time;
  realtime    pump_time;
  realtime    lock_time;
  realtime    first_edge;

  always @(posedge cp_en) pump_time = $realtime;
  always @(posedge lock) lock_time = $realtime;

  initial begin
    // Reset at N 16
    #1.3 rst_n = 1'b0;
    #21.7 rst_n = 1'b1;
    release_time = $realtime;
    @(posedge clk);
    first_edge = $realtime;

    // Normal calibration
    `WAIT_UNTIL(cp_en, 2000)
    $display("N 16: pump on at rising edge %0.0f after release, band %0d, range %0d, trim %0d",
             (pump_time - first_edge) / 4 + 1, band, range, trim);
    check(cp_en && !cal_fail, "calibration at N 16 turns the pump on");
    check(band == 4'd5 && range == 3'd4, "band 5 at range 4 at N 16");
    check(trim >= 5'd12 && trim <= 5'd14, "trim 12 to 14 at N 16");
    check(sel == 2'd0 && !preset, "loop closed at N 16");
    read_register(3'd6, value);
    $display("N 16: gain_count %0d", value);
    check(value >= 8'd40 && value <= 8'd43, "gain_count near 41 at N 16");
    read_register(3'd4, value);
    check(value[3] == 1'b0, "busy low after calibration");
    `WAIT_UNTIL(lock, 1000)
    $display("N 16: lock at rising edge %0.0f after release, %0.0f ns", (lock_time - first_edge) / 4 + 1,
             lock_time - release_time);
    check(lock && !lol, "lock at N 16");

    // Rate change to N 18
    write_register(3'd0, 8'h25);
    start_time = $realtime - 2;
    read_register(3'd4, value);
    check(value[3] == 1'b1 && !lock, "rate change restarts calibration");
    `WAIT_UNTIL(lock, 2000)
    $display("N 18: pump on %0.0f and lock %0.0f cycles after the write edge, band %0d, trim %0d",
             (pump_time - start_time) / 4, (lock_time - start_time) / 4, band, trim);
    check(lock && !lol && ratio == 2'd2, "lock at N 18 without loss of lock");
    check(band == 4'd7 && range == 3'd5, "band 7 at range 5 at N 18");
    check(trim >= 5'd12 && trim <= 5'd14, "trim 12 to 14 at N 18");

    // Loss of lock with the loop held open
    loop_closed = 1'b0;
    offset = 0.2;
    `WAIT_UNTIL(lol, 200)
    check(lol && !lock, "frequency step sets lol");
    @(negedge clk);
    check(dut.busy, "auto relock restarts calibration");
    loop_closed = 1'b1;
    offset = 0.0;
    `WAIT_UNTIL(lock, 2000)
    check(lock && lol, "relock keeps lol until cleared");
    write_register(3'd3, 8'h02);
    check(!lol, "clear_lol clears lol");

    // Manual band, range and trim at N 16, after the bias wait
    write_register(3'd1, 8'h54);
    write_register(3'd2, 8'h09);
    write_register(3'd0, 8'h17);
    start_time = $realtime - 2;
    `WAIT_UNTIL(cp_en, 100)
    check(cp_en && band == 4'd4 && range == 3'd5 && trim == 5'd9, "manual mode takes band, range and trim from registers");
    check((pump_time - start_time) / 4 == 50, "manual mode closes the loop after the 50-cycle wait");
    read_register(3'd1, value);
    check(value == 8'h54, "band_preset reads back band and range");
    read_register(3'd5, value);
    check(value == 8'h54, "band register reads band and range");
    `WAIT_UNTIL(lock, 1000)
    check(lock, "lock in manual mode");

    // Band 15 at range 7 slow at vmid but reachable
    write_register(3'd0, 8'h15);
    offset = -1.8;
    write_register(3'd3, 8'h01);
    start_time = $realtime - 2;
    `WAIT_UNTIL(lock, 2000)
    check(lock && !cal_fail && band == 4'd15 && range == 3'd7, "band 15 at range 7 passes its vhi check");
    $display("band 15 checked at vhi: pump on %0.0f cycles after the write edge", (pump_time - start_time) / 4);

    // Wait 50, three range trials all short so range 7 is kept, four band trials, the vhi check, gain and division
    check((pump_time - start_time) / 4 == 50 + 3 * 20 + 4 * 20 + 20 + 2 * 36 + 9,
          "band 15 check takes the place of the neighbour trial");

    // Band 0 at range 0 fast at vmid but reachable
    offset = 1.93;
    write_register(3'd3, 8'h01);
    start_time = $realtime - 2;
    `WAIT_UNTIL(lock, 2000)
    $display("band 0 checked at vlo: pump on %0.0f cycles after the write edge", (pump_time - start_time) / 4);
    check(lock && !cal_fail && band == 4'd0 && range == 3'd0, "band 0 at range 0 passes its vlo check");

    // Four range trials with code 0 last, five band trials ending on band 0, and the vlo check
    check((pump_time - start_time) / 4 == 50 + 4 * 20 + 5 * 20 + 20 + 2 * 36 + 9, "band 0 check adds 20 cycles");

    // Every band too slow
    write_register(3'd0, 8'h15);
    offset = -2.5;
    write_register(3'd3, 8'h01);
    `WAIT_UNTIL(cal_fail, 2000)
    check(cal_fail && band == 4'd15 && range == 3'd7, "band 15 at range 7 too slow with vhi fails");
    repeat (100) @(posedge clk);
    check(cal_fail && !cp_en && preset && sel == 2'd2 && !lock, "failure holds pump off on vmid");

    // Every band too fast
    offset = 2.5;
    write_register(3'd3, 8'h01);
    check(!cal_fail, "recalibrate clears cal_fail");
    `WAIT_UNTIL(cal_fail, 2000)
    check(cal_fail && band == 4'd0 && range == 3'd0, "band 0 at range 0 too fast with vlo fails");

    // Gain too low
    offset = 0.0;
    gain = 0.5;
    write_register(3'd3, 8'h01);
    `WAIT_UNTIL(cal_fail, 2000)
    read_register(3'd6, value);
    check(cal_fail && value < 8'd16, "gain count below 16 fails");

    // Trim out of range
    gain = 3.0;
    write_register(3'd7, 8'd255);
    write_register(3'd3, 8'h01);
    `WAIT_UNTIL(cal_fail, 2000)
    check(cal_fail, "trim above 31 fails");

    // Recovery
    write_register(3'd7, 8'd36);
    write_register(3'd3, 8'h01);
    `WAIT_UNTIL(lock, 3000)
    check(lock && !cal_fail && band == 4'd5 && range == 3'd4, "recalibration after failure locks");

    // No lock with the loop held open: one recalibration 500 cycles after the pump starts, then cal_fail.
    // This offset puts bands 4 and 5 about 1.2% either side of the target, 3 counts a lock window.
    loop_closed = 1'b0;
    offset = 0.04;
    write_register(3'd3, 8'h01);
    `WAIT_UNTIL(cp_en, 1000)
    start_time = pump_time;
    `WAIT_UNTIL(!cp_en, 1000)
    check(!cal_fail && dut.busy && ($realtime - start_time) / 4 >= 500 && ($realtime - start_time) / 4 <= 501,
          "watchdog recalibrates 500 cycles after the pump starts");
    `WAIT_UNTIL(cp_en, 1000)
    start_time = pump_time;
    `WAIT_UNTIL(cal_fail, 1000)
    $display("watchdog: cal_fail %0.0f cycles after the second pump start", ($realtime - start_time) / 4);
    check(cal_fail && !cp_en && preset && sel == 2'd2 && !lock && !lol, "second watchdog expiry sets cal_fail");
    check(($realtime - start_time) / 4 >= 500 && ($realtime - start_time) / 4 <= 501,
          "cal_fail 500 cycles after the second pump start");
    loop_closed = 1'b1;
    offset = 0.0;
    write_register(3'd3, 8'h01);
    `WAIT_UNTIL(lock, 1000)
    check(lock && !cal_fail, "recalibration after the watchdog locks");

    // Bad windows before lock leave lol alone
    write_register(3'd0, 8'h05);
    `WAIT_UNTIL(cp_en, 2000)
    loop_closed = 1'b0;
    offset = 0.2;
    repeat (100) @(posedge clk);
    check(!lol && !lock && cp_en, "lol disarmed until this calibration locks");
    loop_closed = 1'b1;
    offset = 0.0;
    `WAIT_UNTIL(lock, 1000)
    $display("N 14: band %0d, range %0d, trim %0d", band, range, trim);
    check(lock && !lol && ratio == 2'd0 && band == 4'd6 && range == 3'd2, "lock at N 14");

    // Loss of lock without auto relock
    write_register(3'd0, 8'h01);
    loop_closed = 1'b0;
    offset = -0.2;
    `WAIT_UNTIL(lol, 200)
    repeat (10) @(posedge clk);
    check(lol && !lock && cp_en && !dut.busy, "lol without auto relock keeps the loop closed");
    loop_closed = 1'b1;
    offset = 0.0;
    `WAIT_UNTIL(lock, 1000)
    check(lock && lol, "relock without recalibration");

    // Disable parks the loop
    write_register(3'd0, 8'h14);
    @(negedge clk);
    check(!cp_en && preset && !lock, "disable parks the loop");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100000;
    $display("FAIL: timeout");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
