// Test-mode controller that unlocks on a key and selects the mux throw, with park between makes.
module joitap_ctrl #(
  parameter logic [3:0] KEY         = 4'hA,
  parameter int         PARK_CYCLES = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] key,
  input  logic [1:0] state,
  output logic [1:0] code
);

  localparam logic [1:0] PARK        = 2'b00;
  localparam int         COUNT_WIDTH = $clog2(PARK_CYCLES + 1);

  if (PARK_CYCLES < 1) begin : g_park_check
    $error("PARK_CYCLES must be at least 1");
  end

  // SYNCHRONISERS
  logic [3:0] key_meta, key_sync, key_last;
  logic [1:0] state_meta, state_sync, state_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      key_meta   <= '0;
      key_sync   <= '0;
      key_last   <= '0;
      state_meta <= PARK;
      state_sync <= PARK;
      state_last <= PARK;
    end else begin
      key_meta   <= key;
      key_sync   <= key_meta;
      key_last   <= key_sync;
      state_meta <= state;
      state_sync <= state_meta;
      state_last <= state_sync;
    end
  end

  // ACCEPTANCE
  // A value counts only when two consecutive synchronised samples agree, so a
  // bit skew caught across one edge is never taken.
  logic       unlocked;
  logic [1:0] target;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      unlocked <= 1'b0;
      target   <= PARK;
    end else begin
      if (key_sync == key_last)
        unlocked <= (key_sync == KEY);
      if (state_sync == state_last)
        target <= state_sync;
    end
  end

  // PARK COUNTER
  logic [COUNT_WIDTH-1:0] park_count;
  logic                   park_done;

  // The cycle that ends at the deciding edge is itself a park cycle, so the
  // count stops one short of PARK_CYCLES.
  assign park_done = (park_count == COUNT_WIDTH'(PARK_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      park_count <= '0;
    else if (!unlocked || code != PARK)
      park_count <= '0;
    else if (!park_done)
      park_count <= park_count + 1'b1;
  end

  // THROW SELECTION
  logic [1:0] code_next;

  always_comb begin
    if (!unlocked)
      code_next = PARK;
    else if (code == PARK)
      code_next = park_done ? target : PARK;
    else if (target != code)
      code_next = PARK;
    else
      code_next = code;
  end

  // Reset release needs no synchroniser: past the synchronisers every flop
  // sees its reset value at D for at least two cycles after rst_n rises.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= PARK;
    else
      code <= code_next;
  end

endmodule
