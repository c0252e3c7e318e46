`timescale 1ns / 1ps

// Self-checking bench for sumac_cal around a behavioural replica column
module sumac_cal_tb;

  localparam int PERIOD = 20;
  localparam int READ_DELAY = 3;
  localparam int NEVER = 8;
  localparam int MAX_CYCLES = 128;

  // Replica's first passing code at each corner's own supply and temperature, from the model's
  // recorded sweep (doc/model_sweep.csv, written by make model-sweep)
  localparam int MODEL_TT = 3;
  localparam int MODEL_SS = 2;
  localparam int MODEL_FF = 3;
  localparam int MODEL_SF = 2;
  localparam int MODEL_FS = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic        we = 1'b0;
  logic        ce = 1'b0;
  logic        replica_q;
  logic [3:0]  core_addr;
  logic        core_we;
  logic        core_ce;
  logic        core_replica_d;
  logic [2:0]  code;
  logic        ready;
  logic        cal_fail;

  sumac_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Replica column model
  // A write lands only at a code at or above the threshold, and a failed write leaves the cell alone.
  // With a marginal code set, a write at the code just below the threshold is left half done, and
  // only a read in the very next cycle finishes it, as the read nfet's lift on QB does in the cell.
  // Read data appears READ_DELAY after the edge and holds until the next read, as the sense latch does.
  int   threshold;
  bit   marginal;
  bit   stuck;
  logic stuck_value;
  logic stored;
  bit   pending;
  logic pending_value;

  logic [4:0] trace [0:127];
  int         trace_cycle [0:127];
  int         trace_length;
  int         protocol_errors;
  int         cycle;

  always @(posedge clk) begin
    cycle++;
    if (rst_n === 1'b1 && ready !== 1'b1) begin
      if (core_ce !== 1'b0 && core_ce !== 1'b1) protocol_errors++;
      if (core_ce === 1'b1) begin
        if (core_addr !== 4'd15) protocol_errors++;
        if ($isunknown(core_we) || $isunknown(core_replica_d) || $isunknown(code)) protocol_errors++;
        if (trace_length < 128) begin
          trace[trace_length] = {core_we, core_replica_d, code};
          trace_cycle[trace_length] = cycle;
        end
        trace_length++;
      end
    end

    if (pending && core_ce === 1'b1 && core_we === 1'b0 && core_addr === 4'd15)
      stored = pending_value;
    pending = 0;

    if (core_ce === 1'b1 && core_addr === 4'd15) begin
      if (core_we === 1'b1) begin
        if (!stuck && code >= threshold) begin
          stored = core_replica_d;
        end else if (!stuck && marginal && code == threshold - 1) begin
          pending = 1;
          pending_value = core_replica_d;
        end
      end else begin
        replica_q <= #(READ_DELAY) (stuck ? stuck_value : stored);
      end
    end
  end

  // Core-side outputs, READY and CAL_FAIL may move only on a falling edge, outside reset
  always @(core_addr, core_we, core_ce, core_replica_d, code)
    if (rst_n === 1'b1 && ready !== 1'b1 && $time % PERIOD != 0) protocol_errors++;

  always @(ready, cal_fail, code)
    if (rst_n === 1'b1 && $time % PERIOD != 0) protocol_errors++;

  // Random external inputs, 2 ns after every falling edge
  // Calibration must ignore them, and the pass-through case checks them at the core.
  int seed = 7;

  always @(negedge clk) begin
    #2;
    addr = 4'($random(seed));
    we = 1'($random(seed));
    ce = 1'($random(seed));
  end

  // Gated clock activity
  int gated_edges;
  always @(posedge dut.gated_clk) gated_edges++;

  // Checks
  int    failures = 0;
  int    cases = 0;
  string case_name;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic new_case(input string name);
    case_name = name;
    cases++;
  endtask

  // Reset in the high phase, set up the model, release 5 ns after a rising edge
  task automatic start_calibration(input int first_good_code, input bit cell_stuck,
                                   input logic stuck_at, input logic stored_start,
                                   input bit marginal_below = 0);
    @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check(ready === 1'b0 && core_ce === 1'b0 && cal_fail === 1'b0,
             "reset clears READY, CAL_FAIL and the core's CE at once");
    threshold = first_good_code;
    marginal = marginal_below;
    pending = 0;
    stuck = cell_stuck;
    stuck_value = stuck_at;
    stored = stored_start;
    trace_length = 0;
    protocol_errors = 0;
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
  endtask

  task automatic wait_ready(output int cycles);
    cycles = 0;
    while (cycles < MAX_CYCLES) begin
      @(posedge clk);
      cycles++;
      if (ready === 1'b1) break;
    end
  endtask

  // Sequence W0, idle, R, W1, idle, R, W0, idle, R, idle for every code tried
  task automatic check_trace(input int codes_tried);
    bit sequence_ok;
    logic [4:0] expected;
    sequence_ok = trace_length == 6 * codes_tried;
    for (int i = 0; i < trace_length && i < 6 * codes_tried && i < 128; i++) begin
      case (i % 6)
        0, 4:    expected = {2'b10, 3'(i / 6)};
        2:       expected = {2'b11, 3'(i / 6)};
        default: expected = {2'b00, 3'(i / 6)};
      endcase
      if (i % 2 == 1) begin
        if (trace[i][4] !== 1'b0 || trace[i][2:0] !== expected[2:0]) sequence_ok = 0;
        if (trace_cycle[i] - trace_cycle[i - 1] != 2) sequence_ok = 0;
      end else if (trace[i] !== expected) begin
        sequence_ok = 0;
      end
      if (i % 6 == 0 && i > 0 && trace_cycle[i] - trace_cycle[i - 1] != 2) sequence_ok = 0;
      if (i % 2 == 0 && i % 6 != 0 && trace_cycle[i] - trace_cycle[i - 1] != 1) sequence_ok = 0;
    end
    check(sequence_ok, $sformatf("%0d accesses, expected W0 idle R W1 idle R W0 idle R at codes 0 to %0d",
                                 trace_length, codes_tried - 1));
  endtask

  // One full calibration with its result checked
  task automatic calibrate(input int first_good_code, input bit cell_stuck, input logic stuck_at,
                           input logic stored_start, input bit marginal_below = 0);
    int cycles;
    int codes_tried;
    bit expect_fail;
    logic [2:0] expected_code;

    expect_fail = cell_stuck || first_good_code >= NEVER;
    codes_tried = expect_fail ? 8 : first_good_code + 1;
    expected_code = (expect_fail || first_good_code >= 6) ? 3'd7 : 3'(first_good_code + 1);

    start_calibration(first_good_code, cell_stuck, stuck_at, stored_start, marginal_below);
    wait_ready(cycles);

    check(ready === 1'b1, $sformatf("READY within %0d cycles", MAX_CYCLES));
    check(cycles == 10 * codes_tried + 3,
          $sformatf("READY after %0d cycles, expected %0d", cycles, 10 * codes_tried + 3));
    check(cycles <= 83, "calibration within 83 cycles");
    check(code === expected_code, $sformatf("code %0d, expected %0d", code, expected_code));
    check(cal_fail === expect_fail, $sformatf("CAL_FAIL %b, expected %b", cal_fail, expect_fail));
    check(protocol_errors == 0, $sformatf("%0d protocol errors at the core side", protocol_errors));
    check_trace(codes_tried);
  endtask

  // A calibration with the replica's first passing code that the model gives at one corner
  task automatic model_corner(input string corner, input int first_pass);
    new_case({"model at ", corner});
    calibrate(first_pass, 0, 1'b0, 1'b1);
  endtask

  int   cycles;
  int   edges_during;
  logic [2:0] kept_code;
  bit   pass_ok;

  initial begin
    replica_q = 1'b0;

    // Each threshold, cell starting in either state
    for (int t = 0; t < 8; t++) begin
      new_case($sformatf("threshold %0d", t));
      calibrate(t, 0, 1'b0, 1'(t % 2 == 0));
    end

    new_case("never writes");
    calibrate(NEVER, 0, 1'b0, 1'b1);

    new_case("stuck at 0");
    calibrate(0, 1, 1'b0, 1'b0);

    new_case("stuck at 1");
    calibrate(0, 1, 1'b1, 1'b1);

    // A write one code short of the threshold must not pass on the strength of the read after it
    for (int t = 1; t < 7; t += 2) begin
      new_case($sformatf("marginal write below threshold %0d", t));
      calibrate(t, 0, 1'b0, 1'b1, 1);
    end

    // The model's first passing code at each corner
    model_corner("tt", MODEL_TT);
    model_corner("ss", MODEL_SS);
    model_corner("ff", MODEL_FF);
    model_corner("sf", MODEL_SF);
    model_corner("fs", MODEL_FS);

    // Pass-through after READY
    new_case("pass-through");
    calibrate(2, 0, 1'b0, 1'b1);
    kept_code = code;
    pass_ok = 1;
    repeat (32) begin
      @(negedge clk);
      #3;
      if (core_addr !== addr || core_we !== we || core_ce !== ce || core_replica_d !== 1'b0)
        pass_ok = 0;
      @(posedge clk);
      #1;
      if (core_addr !== addr || core_we !== we || core_ce !== ce || core_replica_d !== 1'b0)
        pass_ok = 0;
    end
    check(pass_ok, "ADDR, WE and CE reach the core, replica data 0");
    check(code === kept_code && ready === 1'b1 && cal_fail === 1'b0,
          "code, READY and CAL_FAIL hold during external access");
    check(protocol_errors == 0, $sformatf("%0d protocol errors during external access", protocol_errors));

    // Clock gate
    new_case("clock gate");
    gated_edges = 0;
    calibrate(4, 0, 1'b0, 1'b0);
    edges_during = gated_edges;
    @(negedge clk);
    gated_edges = 0;
    kept_code = code;
    repeat (32) begin
      @(negedge clk);
      replica_q = ~replica_q;
    end
    check(edges_during >= 10 * 5, $sformatf("%0d controller clock edges while calibrating", edges_during));
    check(gated_edges == 0, $sformatf("%0d controller clock edges after READY", gated_edges));
    check(code === kept_code && ready === 1'b1, "state held with the clock stopped");
    check(protocol_errors == 0, $sformatf("%0d protocol errors with the clock stopped", protocol_errors));

    // Reset part-way through, in the low phase this time
    new_case("reset during calibration");
    start_calibration(5, 0, 1'b0, 1'b1);
    repeat (20) @(posedge clk);
    check(ready === 1'b0 && trace_length > 6, "calibration under way before the reset");
    @(negedge clk);
    #3 rst_n = 1'b0;
    #1 check(ready === 1'b0 && core_ce === 1'b0 && code === 3'd0,
             "reset clears CE and code at once");
    repeat (2) @(posedge clk);
    trace_length = 0;
    protocol_errors = 0;
    stored = 1'b1;
    #5 rst_n = 1'b1;
    wait_ready(cycles);
    check(ready === 1'b1 && cycles == 10 * 6 + 3,
          $sformatf("READY %0d cycles after the second release, expected %0d", cycles, 10 * 6 + 3));
    check(code === 3'd6 && cal_fail === 1'b0, $sformatf("code %0d after restart, expected 6", code));
    check(protocol_errors == 0, $sformatf("%0d protocol errors after restart", protocol_errors));
    check_trace(6);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog: no figure is printed if the bench hangs
  initial begin
    #(PERIOD * 4000);
    $display("watchdog: bench did not finish");
    $finish;
  end

endmodule
