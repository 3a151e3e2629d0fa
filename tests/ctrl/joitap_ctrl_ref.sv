module joitap_ctrl_ref #(
  parameter logic [3:0] KEY         = 4'hA,
  parameter int         PARK_CYCLES = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] key,
  input  logic [1:0] state,
  output logic [1:0] code
);

  localparam logic [1:0] PARK = 2'b00;

  // Raw samples, newest first. Entries 1 and 2 are the two synchronised
  // samples that the acceptance compares at the coming edge.
  logic [3:0] key_seen   [0:2];
  logic [1:0] state_seen [0:2];

  bit         armed;     // last accepted key is KEY
  logic [1:0] wanted;    // last accepted state
  int         park_run;  // cycles of park while armed, up to the present one

  task automatic clear();
    for (int i = 0; i <= 2; i++) begin
      key_seen[i]   = '0;
      state_seen[i] = PARK;
    end
    armed    = 1'b0;
    wanted   = PARK;
    park_run = 0;
    code     = PARK;
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clear();
    end else begin : step
      logic [1:0] next;

      // NEXT CODE
      if (!armed)
        next = PARK;
      else if (code == PARK)
        next = (park_run >= PARK_CYCLES) ? wanted : PARK;
      else
        next = (wanted == code) ? code : PARK;

      // ACCEPTANCE
      if (key_seen[1] == key_seen[2])
        armed = (key_seen[1] == KEY);
      if (state_seen[1] == state_seen[2])
        wanted = state_seen[1];

      for (int i = 2; i > 0; i--) begin
        key_seen[i]   = key_seen[i - 1];
        state_seen[i] = state_seen[i - 1];
      end
      key_seen[0]   = key;
      state_seen[0] = state;

      // PARK RUN
      code     = next;
      park_run = (code == PARK && armed) ? park_run + 1 : 0;
    end
  end

endmodule
