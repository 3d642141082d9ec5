`timescale 1ps/1ps
// Self-test controller with its ports packed into vectors of at most 32 bits for d_cosim.
module ricbo_bist_cosim (
    input  logic [19:0] inputs,   // clk, rst_n, start, pattern, q[15:0]
    output logic [21:0] pins,     // a[3:0], we, test, d[15:0]
    output logic [16:0] results   // fail_map[15:0], done
);

  // The d_cosim interface of the Verilator build loses the bits of a port wider than 32
  // bits, so the outputs are split in two.
  ricbo_bist controller (
      .clk     (inputs[19]),
      .rst_n   (inputs[18]),
      .start   (inputs[17]),
      .pattern (inputs[16]),
      .q       (inputs[15:0]),
      .a       (pins[21:18]),
      .we      (pins[17]),
      .test    (pins[16]),
      .d       (pins[15:0]),
      .fail_map(results[16:1]),
      .done    (results[0])
  );

endmodule
