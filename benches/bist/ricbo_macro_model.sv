`timescale 1ns/1ps
module ricbo_macro_model #(
    parameter logic [255:0] WEAK       = '0,  // bit 16*row+column marks a weak cell
    parameter logic [255:0] WEAK_STATE = '0,  // stored bit at which that cell flips
    parameter real          ACCESS_NS  = 2.3,
    parameter real          SETUP_NS   = 5.0,
    parameter real          HOLD_NS    = 5.0
) (
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic        WE,
    input  logic        TEST,
    input  logic [15:0] D,
    output logic [15:0] Q
);

  logic [15:0] memory [16];
  logic [3:0]  address;
  logic        write;
  logic        stress;
  logic [15:0] data;

  integer  timing_violations = 0;
  realtime last_rise = -1.0e9;
  realtime last_change = -1.0e9;

  // The sense latches power up in no defined state.
  initial Q = 'x;

  // PIN TIMING
  always @(A or WE or TEST or D) begin
    if ($realtime - last_rise < HOLD_NS) begin
      timing_violations++;
      $display("%m: input changed %0.3f ns after CLK rose", $realtime - last_rise);
    end
    last_change = $realtime;
  end

  // CYCLE
  // A cycle with an unknown address or control is modelled as corrupting what it may touch.
  always @(posedge CLK) begin
    if ($realtime - last_change < SETUP_NS) begin
      timing_violations++;
      $display("%m: input changed %0.3f ns before CLK rose", $realtime - last_change);
    end
    last_rise = $realtime;

    address = A;
    write   = WE;
    stress  = TEST;
    data    = D;

    if ($isunknown(address)) begin
      if (write !== 1'b0) for (int row = 0; row < 16; row++) memory[row] = 'x;
      if (write !== 1'b1 && stress !== 1'b1) Q <= #(ACCESS_NS) 'x;
    end else if (write === 1'b1) begin
      memory[address] = data;
    end else if (write === 1'b0 && stress === 1'b0) begin
      Q <= #(ACCESS_NS) memory[address];
    end else if (write === 1'b0) begin
      for (int column = 0; column < 16; column++)
        if (WEAK[16*address+column] && memory[address][column] === WEAK_STATE[16*address+column])
          memory[address][column] = (stress === 1'b1) ? ~WEAK_STATE[16*address+column] : 1'bx;
    end else begin
      memory[address] = 'x;
      Q <= #(ACCESS_NS) 'x;
    end
  end

endmodule
