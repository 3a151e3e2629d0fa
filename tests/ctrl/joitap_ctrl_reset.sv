`timescale 1ns / 1ps

module joitap_ctrl_reset;

  localparam logic [3:0] KEY         = 4'hA;
  localparam int         PARK_CYCLES = 6;
  localparam int         HALF        = 25;
`ifdef GATE_LEVEL
  localparam int         SETTLE      = 5;  // unit delays of the kit cell models
`else
  localparam int         SETTLE      = 1;
`endif

  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] key;
  logic [1:0] state;
  logic [1:0] code;

  bit       watching = 1'b0;  // set once reset has taken effect
  bit [1:0] unknown  = '0;    // output bits seen unknown while watching

`ifdef GATE_LEVEL
  joitap_ctrl dut (
`else
  joitap_ctrl #(
    .KEY         (KEY),
    .PARK_CYCLES (PARK_CYCLES)
  ) dut (
`endif
    .clk   (clk),
    .rst_n (rst_n),
    .key   (key),
    .state (state),
    .code  (code)
  );

  always #(HALF) clk = ~clk;

  // UNKNOWN WATCH
  // Checked on every change of the code and mid-cycle.
  task automatic look();
    if (watching)
      for (int i = 0; i < 2; i++)
        if ($isunknown(code[i]) && !unknown[i]) begin
          unknown[i] = 1'b1;
          $display("UNKNOWN at %0.1f ns: code[%0d] is %b", $realtime, i, code[i]);
        end
  endtask

  always @(code)
    look();

  always @(negedge clk)
    look();

  task automatic settle_inputs(input logic [3:0] key_value, input logic [1:0] state_value);
    @(posedge clk);
    #10;
    key   = key_value;
    state = state_value;
  endtask

  // STEPS
  initial begin
    // POWER-UP WITH EVERY INPUT UNKNOWN
    rst_n = 1'bx;
    key   = 4'bxxxx;
    state = 2'bxx;
    #(6 * HALF + 3);

    // RESET WITH THE INPUTS UNKNOWN, THEN FLOATING
    rst_n = 1'b0;
    #(SETTLE);
    watching = 1'b1;
    look();
    #(4 * HALF);
    key   = 4'bzzzz;
    state = 2'bzz;
    #(4 * HALF);

    // RELEASE WITH A WRONG KEY
    settle_inputs(4'h5, 2'b01);
    #(4 * HALF);
    rst_n = 1'b1;
    #(20 * HALF);

    // UNLOCK AND MAKE
    settle_inputs(KEY, 2'b01);
    #(2 * (4 + PARK_CYCLES + 4) * HALF);
    settle_inputs(KEY, 2'b10);
    #(2 * (4 + PARK_CYCLES + 4) * HALF);

    // RESET WHILE MADE, THE INPUTS UNKNOWN AGAIN
    #7;
    rst_n = 1'b0;
    key   = 4'bxxxx;
    state = 2'bxx;
    #(6 * HALF);
    settle_inputs(KEY, 2'b11);
    #(4 * HALF);
    rst_n = 1'b1;
    #(2 * (4 + PARK_CYCLES + 4) * HALF);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
