`timescale 1ps/1ps
// Self-test controller with its ports packed into one input and one output vector for d_cosim.
module ricbo_bist_cosim (
    input  logic [19:0] inputs,   // clk, rst_n, start, pattern, q[15:0]
    output logic [38:0] outputs   // a[3:0], we, test, d[15:0], fail_map[15:0], done
);

  ricbo_bist controller (
      .clk     (inputs[19]),
      .rst_n   (inputs[18]),
      .start   (inputs[17]),
      .pattern (inputs[16]),
      .q       (inputs[15:0]),
      .a       (outputs[38:35]),
      .we      (outputs[34]),
      .test    (outputs[33]),
      .d       (outputs[32:17]),
      .fail_map(outputs[16:1]),
      .done    (outputs[0])
  );

endmodule
