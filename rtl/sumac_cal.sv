`timescale 1ns / 1ps

// Write-pulse calibration for the SUMAC core. After reset we write 0, 1 and 0 into the replica cell of
// row 15 at each code from 0 upward, read each value back one idle cycle after its write, and keep the
// first code whose three reads are right, plus one step of margin (code 7 and CAL_FAIL when no code
// passes). Core-side signals come from falling-edge flops, so they settle while the core's input
// latches are open. Once READY is high ADDR, WE and CE pass straight to the core, the replica column is
// written with 0, and the controller's own clock is gated off. DIN never passes through here.

module sumac_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic        we,
  input  logic        ce,
  input  logic        replica_q,
  output logic [3:0]  core_addr,
  output logic        core_we,
  output logic        core_ce,
  output logic        core_replica_d,
  output logic [2:0]  code,
  output logic        ready,
  output logic        cal_fail
);

  localparam logic [3:0] REPLICA_ROW = 4'd15;
  localparam logic [2:0] LAST_CODE = 3'd7;

  // Steps of one code: W0, idle, R, W1, idle, R, W0, idle, R, then an idle cycle while the last read
  // is sampled. The idle cycle matters: a read straight after a marginal write lifts QB through the
  // read nfet and can finish a write that would otherwise fail.
  localparam logic [3:0] STEP_WRITE_ZERO = 4'd0;
  localparam logic [3:0] STEP_READ_ZERO = 4'd2;
  localparam logic [3:0] STEP_WRITE_ONE = 4'd3;
  localparam logic [3:0] STEP_CHECK_ZERO = 4'd3;
  localparam logic [3:0] STEP_READ_ONE = 4'd5;
  localparam logic [3:0] STEP_WRITE_LAST = 4'd6;
  localparam logic [3:0] STEP_CHECK_ONE = 4'd6;
  localparam logic [3:0] STEP_READ_LAST = 4'd8;
  localparam logic [3:0] STEP_LAST = 4'd9;

  logic       gated_clk;
  logic       sync_first;
  logic       rst_sync_n;
  logic [3:0] step;
  logic [2:0] pulse_code;
  logic       reads_good;
  logic       read_ok;
  logic       done;
  logic       failed;
  logic       cal_ce;
  logic       cal_we;
  logic       cal_data;

  // Clock gate
  sumac_cal_clock_gate clock_gate (
    .clk      (clk),
    .enable   (!done),
    .gated_clk(gated_clk)
  );

  // Reset synchroniser
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, sync_first} <= 2'b00;
    else        {rst_sync_n, sync_first} <= {sync_first, 1'b1};

  // Test sequence
  // A read issued in step s is sampled on the edge that leaves step s + 1, so the reads of steps
  // 2, 5 and 8 are checked when leaving steps 3, 6 and 9.
  assign read_ok = (replica_q == (step == STEP_CHECK_ONE));

  always_ff @(posedge gated_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      step       <= 4'd0;
      pulse_code <= 3'd0;
      reads_good <= 1'b0;
      done       <= 1'b0;
      failed     <= 1'b0;
    end else if (!done) begin
      if (step == STEP_CHECK_ZERO)
        reads_good <= read_ok;
      else if (step == STEP_CHECK_ONE)
        reads_good <= reads_good & read_ok;

      if (step != STEP_LAST) begin
        step <= step + 4'd1;
      end else if (reads_good && read_ok) begin
        done <= 1'b1;
        if (pulse_code != LAST_CODE)
          pulse_code <= pulse_code + 3'd1;
      end else if (pulse_code == LAST_CODE) begin
        done   <= 1'b1;
        failed <= 1'b1;
      end else begin
        step       <= 4'd0;
        pulse_code <= pulse_code + 3'd1;
      end
    end

  // Core-side launch on the falling edge
  always_ff @(negedge gated_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      cal_ce   <= 1'b0;
      cal_we   <= 1'b0;
      cal_data <= 1'b0;
      code     <= 3'd0;
      ready    <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      cal_we   <= !done && (step == STEP_WRITE_ZERO || step == STEP_WRITE_ONE || step == STEP_WRITE_LAST);
      cal_ce   <= !done && (step == STEP_WRITE_ZERO || step == STEP_WRITE_ONE || step == STEP_WRITE_LAST ||
                            step == STEP_READ_ZERO || step == STEP_READ_ONE || step == STEP_READ_LAST);
      cal_data <= step == STEP_WRITE_ONE;
      code     <= pulse_code;
      ready    <= done;
      cal_fail <= failed;
    end

  // Core inputs
  // READY comes from a falling-edge flop, so the multiplexer never switches near a rising edge.
  assign core_addr      = ready ? addr : REPLICA_ROW;
  assign core_we        = ready ? we : cal_we;
  assign core_ce        = ready ? ce : cal_ce;
  assign core_replica_d = !ready && cal_data;

endmodule

// Latch-based clock gate. Synthesis takes the kit's cell, and simulation uses the same behaviour with
// the enable latched while CLK is low.
module sumac_cal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK (clk),
    .GATE(enable),
    .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
