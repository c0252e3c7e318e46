`timescale 1ns / 1ps

// d_cosim node lists run from the top bit down (first input node in[8], first output node out[11])
module sumac_cal_cosim (
  input  wire [8:0]  in,
  output wire [11:0] out
);

  sumac_cal cal (
    .clk           (in[0]),
    .rst_n         (in[1]),
    .addr          (in[5:2]),
    .we            (in[6]),
    .ce            (in[7]),
    .replica_q     (in[8]),
    .core_addr     (out[3:0]),
    .core_we       (out[4]),
    .core_ce       (out[5]),
    .core_replica_d(out[6]),
    .code          (out[9:7]),
    .ready         (out[10]),
    .cal_fail      (out[11])
  );

endmodule
