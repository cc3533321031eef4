// Reset test of octaphase_ctrl: no output bit may be x or z once reset has been asserted
`timescale 1ns / 1ps

module reset_test;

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

  // 250 MHz reference and a 2 GHz div2
  always #2 clk = ~clk;
  always #0.25 div2 = ~div2;

  // Unknown bits, each output bit counted once
  logic [28:0] unknown = '0;
  int          samples = 0;

  function automatic logic [28:0] unknown_bits(input logic [28:0] value);
    logic [28:0] flags;
    for (int i = 0; i < 29; i++) flags[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
    return flags;
  endfunction

  // Reads every register address, since reg_rdata is combinational from reg_addr
  task automatic sample_outputs();
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[2:0];
      #0.01;
      unknown = unknown | unknown_bits({reg_rdata, band, range, trim, ratio, sel, cp_en, preset, lock, lol, cal_fail});
      samples++;
    end
    reg_addr = 3'd0;
  endtask

  task automatic sample_for(input realtime duration);
    realtime stop;
    stop = $realtime + duration;
    while ($realtime < stop) begin
      sample_outputs();
      #0.37;
    end
  endtask

  int count;

  initial begin
    // Between clock edges, with outputs still unknown before it
    #5.3 rst_n = 1'b0;
    sample_for(13.0);

    // Release between clock edges
    rst_n = 1'b1;
    sample_for(600.0);

    // Assert during the band search, between edges
    #1.1 rst_n = 1'b0;
    sample_for(9.0);
    rst_n = 1'b1;
    sample_for(200.0);

    // Assert and release on rising clock edges
    @(posedge clk) rst_n = 1'b0;
    sample_for(10.0);
    @(posedge clk) rst_n = 1'b1;
    sample_for(1200.0);

    count = 0;
    for (int i = 0; i < 29; i++) count += unknown[i];
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
