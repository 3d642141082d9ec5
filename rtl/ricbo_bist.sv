// Self-test controller for the ricbo bank.
module ricbo_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        pattern,   // 1 selects the inverse checkerboard
    input  logic [15:0] q,
    output logic [3:0]  a,
    output logic        we,
    output logic        test,
    output logic [15:0] d,
    output logic [15:0] fail_map,
    output logic        done
);

  // STATES
  localparam logic [1:0] IDLE      = 2'd0;
  localparam logic [1:0] WRITE     = 2'd1;
  localparam logic [1:0] TEST_READ = 2'd2;
  localparam logic [1:0] READ      = 2'd3;

  logic [1:0] phase;
  logic       inverse;
  logic [3:0] next_row;

  assign next_row = a + 4'd1;

  // CHECKERBOARD WORDS
  function automatic logic [15:0] checkerboard(input logic [3:0] row, input logic invert);
    logic odd;
    odd = row[0] ^ invert;
    return {8{odd, ~odd}};
  endfunction

  // SEQUENCER
  // Every register changes on the falling edge, so the macro's rising-edge flops see half a
  // period of setup and hold. A read launched on one falling edge has its Q held by the next.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= IDLE;
      inverse  <= 1'b0;
      a        <= 4'd0;
      we       <= 1'b0;
      test     <= 1'b0;
      d        <= 16'd0;
      fail_map <= 16'd0;
      done     <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          if (start) begin
            phase   <= WRITE;
            inverse <= pattern;
            a       <= 4'd0;
            we      <= 1'b1;
            d       <= checkerboard(4'd0, pattern);
            done    <= 1'b0;
          end
        end

        WRITE: begin
          if (a == 4'd15) begin
            phase <= TEST_READ;
            a     <= 4'd0;
            we    <= 1'b0;
            test  <= 1'b1;
          end else begin
            a <= next_row;
            d <= checkerboard(next_row, inverse);
          end
        end

        TEST_READ: begin
          phase <= READ;
          test  <= 1'b0;
        end

        READ: begin
          fail_map[a] <= fail_map[a] | (q != checkerboard(a, inverse));
          if (a == 4'd15) begin
            phase <= IDLE;
            done  <= 1'b1;
          end else begin
            phase <= TEST_READ;
            a     <= next_row;
            test  <= 1'b1;
          end
        end
      endcase
    end
  end

endmodule
