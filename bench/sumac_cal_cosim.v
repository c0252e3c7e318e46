`timescale 1ns / 1ps

// d_cosim node lists run from the top bit down (first input node in[24], first output node out[27])
module sumac_cal_cosim (
  input  wire [24:0] in,
  output wire [27:0] out
);

  sumac_cal cal (
    .clk      (in[0]),
    .rst_n    (in[1]),
    .addr     (in[5:2]),
    .we       (in[6]),
    .ce       (in[7]),
    .din      (in[23:8]),
    .replica_q(in[24]),
    .core_addr(out[3:0]),
    .core_we  (out[4]),
    .core_ce  (out[5]),
    .core_din (out[22:6]),
    .code     (out[25:23]),
    .ready    (out[26]),
    .cal_fail (out[27])
  );

endmodule
