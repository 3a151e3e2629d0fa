module joitap_ctrl_props (
  input logic       clk,
  input logic       rst_n,
  input logic [3:0] key,
  input logic [1:0] state
);

  localparam logic [3:0] KEY         = 4'hA;
  localparam int         PARK_CYCLES = 6;
  localparam logic [1:0] PARK        = 2'b00;

  logic [1:0] code;

  joitap_ctrl #(
    .KEY         (KEY),
    .PARK_CYCLES (PARK_CYCLES)
  ) dut (
    .clk   (clk),
    .rst_n (rst_n),
    .key   (key),
    .state (state),
    .code  (code)
  );

  // DECODE
  logic on_a, on_b;

  assign on_a = code[0] & !code[1];
  assign on_b = !code[0] & code[1];

  // KEY MATCH
  // A synchroniser of the harness's own. key_ok is set while the last value
  // that two consecutive synchronised samples agreed on is the key.
  logic [3:0] key_first     = '0;
  logic [3:0] key_second    = '0;
  logic [3:0] key_third     = '0;
  logic       key_ok        = 1'b0;
  logic       key_ok_before = 1'b0;  // key_ok one cycle back

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      key_first     <= '0;
      key_second    <= '0;
      key_third     <= '0;
      key_ok        <= 1'b0;
      key_ok_before <= 1'b0;
    end else begin
      key_first     <= key;
      key_second    <= key_first;
      key_third     <= key_second;
      key_ok_before <= key_ok;
      if (key_second == key_third)
        key_ok <= (key_second == KEY);
    end
  end

  // PARK HISTORY
  // Consecutive cycles of park with the key matched, up to the present cycle.
  logic [1:0] code_before = PARK;
  logic [3:0] armed_park  = '0;

  always_ff @(posedge clk) begin
    code_before <= code;
    if (code == PARK && key_ok && rst_n)
      armed_park <= (armed_park < 4'd15) ? armed_park + 4'd1 : armed_park;
    else
      armed_park <= '0;
  end

  // RESET AT START
  logic started = 1'b0;

  always_ff @(posedge clk)
    started <= 1'b1;

  always_comb
    if (!started)
      assume (!rst_n);

  // PROPERTIES
`ifdef CHECK_BOTH_ON
  always_comb
    assert (!(on_a && on_b));
`endif

`ifdef CHECK_PARK
  // Every make, whether from park or straight from another code, must follow
  // PARK_CYCLES of park with the key matched.
  always_comb
    if (started && code != PARK && code != code_before)
      assert (armed_park >= PARK_CYCLES);
`endif

`ifdef CHECK_LOCKED
  // The code register loads from the unlocked flag of the cycle before, so
  // the match is taken one cycle back.
  always_comb
    if (started && code != PARK)
      assert (key_ok_before);
`endif

`ifdef CHECK_COVER
  always_comb begin
    cover (started && on_a);
    cover (started && on_b);
    cover (started && code == 2'b11);
  end
`endif

endmodule
