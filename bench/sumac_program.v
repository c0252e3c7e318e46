`timescale 1ns / 1ps

// Typed out by python3 -m sumac.macro_program; edit the program, not this file.
// out: finished, started, din[15:0], addr[3:0], we, ce, rst_n, clk (in[0] is READY)
module sumac_program (
  input  wire [0:0]  in,
  output reg  [25:0] out
);

  reg [20:0] access_table [0:63];
  integer cycle;
  integer start;
  integer index;

  initial begin
    access_table[0] = 21'h10aaaa;
    access_table[1] = 21'h115555;
    access_table[2] = 21'h12aaaa;
    access_table[3] = 21'h135555;
    access_table[4] = 21'h14aaaa;
    access_table[5] = 21'h155555;
    access_table[6] = 21'h16aaaa;
    access_table[7] = 21'h175555;
    access_table[8] = 21'h18aaaa;
    access_table[9] = 21'h195555;
    access_table[10] = 21'h1aaaaa;
    access_table[11] = 21'h1b5555;
    access_table[12] = 21'h1caaaa;
    access_table[13] = 21'h1d5555;
    access_table[14] = 21'h1eaaaa;
    access_table[15] = 21'h1f5555;
    access_table[16] = 21'h00aaaa;
    access_table[17] = 21'h105555;
    access_table[18] = 21'h015555;
    access_table[19] = 21'h11aaaa;
    access_table[20] = 21'h02aaaa;
    access_table[21] = 21'h125555;
    access_table[22] = 21'h035555;
    access_table[23] = 21'h13aaaa;
    access_table[24] = 21'h04aaaa;
    access_table[25] = 21'h145555;
    access_table[26] = 21'h055555;
    access_table[27] = 21'h15aaaa;
    access_table[28] = 21'h06aaaa;
    access_table[29] = 21'h165555;
    access_table[30] = 21'h075555;
    access_table[31] = 21'h17aaaa;
    access_table[32] = 21'h08aaaa;
    access_table[33] = 21'h185555;
    access_table[34] = 21'h095555;
    access_table[35] = 21'h19aaaa;
    access_table[36] = 21'h0aaaaa;
    access_table[37] = 21'h1a5555;
    access_table[38] = 21'h0b5555;
    access_table[39] = 21'h1baaaa;
    access_table[40] = 21'h0caaaa;
    access_table[41] = 21'h1c5555;
    access_table[42] = 21'h0d5555;
    access_table[43] = 21'h1daaaa;
    access_table[44] = 21'h0eaaaa;
    access_table[45] = 21'h1e5555;
    access_table[46] = 21'h0f5555;
    access_table[47] = 21'h1faaaa;
    access_table[48] = 21'h005555;
    access_table[49] = 21'h01aaaa;
    access_table[50] = 21'h025555;
    access_table[51] = 21'h03aaaa;
    access_table[52] = 21'h045555;
    access_table[53] = 21'h05aaaa;
    access_table[54] = 21'h065555;
    access_table[55] = 21'h07aaaa;
    access_table[56] = 21'h085555;
    access_table[57] = 21'h09aaaa;
    access_table[58] = 21'h0a5555;
    access_table[59] = 21'h0baaaa;
    access_table[60] = 21'h0c5555;
    access_table[61] = 21'h0daaaa;
    access_table[62] = 21'h0e5555;
    access_table[63] = 21'h0faaaa;
  end

  initial begin
    out = 26'd0;
    start = -1;
    #10;
    for (cycle = 0; start < 0 || cycle < start + 65; cycle = cycle + 1) begin
      out[0] = 1'b1;
      if (start < 0 && (in[0] === 1'b1 || cycle >= 134))
        start = cycle + 1;
      #10;
      out[0] = 1'b0;
      #4;

      // Inputs for the next edge
      if (cycle + 1 == 4)
        out[1] = 1'b1;
      index = start < 0 ? -1 : cycle + 1 - start;
      if (index >= 0 && index < 64) begin
        out[24] = 1'b1;
        out[2] = 1'b1;
        out[3] = access_table[index][20];
        out[7:4] = access_table[index][19:16];
        out[23:8] = access_table[index][15:0];
      end else begin
        out[23:2] = 22'd0;
      end
      #6;
    end

    // Clock stopped low for the standby measurement
    #100;
    out[25] = 1'b1;
  end

endmodule
