`timescale 1ns / 1ps

// Reset test for sumac_cal from unknown inputs and state
module sumac_cal_reset_tb;

  localparam int PERIOD = 20;

  logic        clk;
  logic        rst_n;
  logic [3:0]  addr;
  logic        we;
  logic        ce;
  logic        replica_q;
  logic [3:0]  core_addr;
  logic        core_we;
  logic        core_ce;
  logic        core_replica_d;
  logic [2:0]  code;
  logic        ready;
  logic        cal_fail;

  sumac_cal dut (.*);

  // Clock unknown for the first 15 ns, then 50 MHz
  initial begin
    #15 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // Replica cell, written only at code 3 and above
  // It powers up at 1 rather than unknown, because unknown read data would turn every later state
  // unknown in a gate-level run. The read data itself is unknown until the first read.
  logic stored = 1'b1;

  always @(posedge clk)
    if (core_ce === 1'b1 && core_addr === 4'd15) begin
      if (core_we === 1'b1) begin
        if (code >= 3'd3) stored <= core_replica_d;
      end else begin
        replica_q <= #3 stored;
      end
    end

  // Every output sampled four times a cycle, clear of the clock edges
  bit checking = 0;
  int unknown_outputs = 0;
  int samples = 0;

  function automatic int count_unknown();
    return $isunknown(core_addr) + $isunknown(core_we) + $isunknown(core_ce) + $isunknown(core_replica_d)
           + $isunknown(code) + $isunknown(ready) + $isunknown(cal_fail);
  endfunction

  initial begin
    #2;
    forever begin
      if (checking) begin
        samples++;
        unknown_outputs += count_unknown();
      end
      #(PERIOD / 4);
    end
  end

  initial begin
    // Unknown inputs and state, then reset asserted with the clock running
    #37 rst_n = 1'b0;
    #1 checking = 1;
    #(PERIOD * 4);

    // Released with the external inputs still unknown, which calibration must ignore
    rst_n = 1'b1;
    #(PERIOD * 20);

    // Known external inputs before READY, so that the pass-through outputs are defined
    addr = 4'd9;
    we = 1'b1;
    ce = 1'b0;
    wait (ready === 1'b1);
    #(PERIOD * 8);

    // Reset again from READY with unknown inputs, which READY must block at once
    {addr, we, ce} = 'x;
    rst_n = 1'b0;
    #(PERIOD * 4);
    rst_n = 1'b1;
    #(PERIOD * 12);

    checking = 0;
    if (samples < 100) $display("too few samples: %0d", samples);
    else $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(PERIOD * 1000);
    $display("watchdog: reset bench did not finish");
    $finish;
  end

endmodule
