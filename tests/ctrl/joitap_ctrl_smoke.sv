`timescale 1ns / 1ps

module joitap_ctrl_smoke;

  localparam int         PARK_CYCLES = 6;
  localparam logic [3:0] KEY         = 4'hA;
  localparam time        PERIOD      = 50;
  localparam time        SKEW        = 10;  // inputs move this long after a rising edge

  localparam logic [1:0] PARK     = 2'b00;
  localparam logic [1:0] THROW_A  = 2'b01;
  localparam logic [1:0] THROW_B  = 2'b10;
  localparam logic [1:0] CONTINUE = 2'b11;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] key   = 4'h0;
  logic [1:0] state = PARK;
  logic [1:0] code;

  int passed   = 0;
  int failed   = 0;
  int breaches = 0;
  int unlocks  = 0;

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

  always #(PERIOD / 2) clk = ~clk;

  // HELPERS
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ns: %s (code %b)", $time, what, code);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(SKEW);
  endtask

  // Returns true when code stayed at park for every one of the cycles.
  task automatic hold_park(input int count, output bit stayed);
    stayed = 1'b1;
    repeat (count) begin
      cycles(1);
      if (code !== PARK)
        stayed = 1'b0;
    end
  endtask

  // Waits for code to leave its present value and counts the park cycles
  // before the next non-park value.
  task automatic next_make(output logic [1:0] made, output int park_run);
    int guard;
    guard = 0;
    while (code !== PARK && guard < 20) begin
      cycles(1);
      guard++;
    end
    park_run = 0;
    while (code === PARK && guard < 40) begin
      cycles(1);
      park_run++;
      guard++;
    end
    made = code;
  endtask

  // THROW MONITOR
  // Samples mid-cycle and flags any make that was not preceded by a full park
  // run with the controller unlocked, and any unknown code out of reset.
  logic [1:0] code_seen = PARK;
  int         park_seen = 0;

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if ($isunknown(code)) begin
        breaches++;
        $display("BREACH at %0t ns: unknown code", $time);
      end else if (code !== PARK && code !== code_seen
                   && (code_seen !== PARK || park_seen < PARK_CYCLES)) begin
        breaches++;
        $display("BREACH at %0t ns: %b to %b after %0d park cycles",
                 $time, code_seen, code, park_seen);
      end
    end
    park_seen = (code === PARK && dut.unlocked === 1'b1) ? park_seen + 1 : 0;
    code_seen = code;
  end

  always @(posedge dut.unlocked)
    unlocks++;

  // STEPS
  initial begin
    logic [1:0] made;
    int         park_run;
    int         guard;
    bit         stayed;

    // RESET
    #(SKEW);
    rst_n = 1'b0;
    #(SKEW / 2);
    check(code === PARK, "reset drives park at once");
    cycles(3);
    rst_n = 1'b1;
    cycles(1);
    check(code === PARK, "park with no unknown after reset");

    // WRONG KEY
    key   = 4'h5;
    state = THROW_A;
    hold_park(30, stayed);
    check(stayed, "wrong key stays park");

    // KEY SEEN FOR ONE SAMPLE
    // 8 to 2 with the lower bit arriving early shows A for exactly one edge.
    key = 4'h8;
    cycles(4);
    unlocks = 0;
    key = 4'hA;
    cycles(1);
    key = 4'h2;
    hold_park(30, stayed);
    check(stayed, "key at A for one synchronised sample stays park");
    check(unlocks == 0, "key at A for one synchronised sample never unlocks");

    // UNLOCK TO THROW A
    key   = KEY;
    guard = 0;
    while (dut.unlocked !== 1'b1 && guard < 10) begin
      cycles(1);
      guard++;
    end
    check(dut.unlocked === 1'b1, "key at A unlocks");
    check(guard == 4, $sformatf("unlock %0d edges after the key settles, two to synchronise and two to agree", guard));
    next_make(made, park_run);
    check(made === THROW_A, "throw A made after unlock");
    check(park_run == PARK_CYCLES, $sformatf("park after unlock lasts %0d cycles", park_run));

    // THROW A TO THROW B
    state = THROW_B;
    next_make(made, park_run);
    check(made === THROW_B, "throw B made after throw A");
    check(park_run == PARK_CYCLES, $sformatf("park between A and B lasts %0d cycles", park_run));

    // THROW B TO CONTINUITY TO THROW A
    state = CONTINUE;
    next_make(made, park_run);
    check(made === CONTINUE, "continuity made after throw B");
    check(park_run == PARK_CYCLES, $sformatf("park before continuity lasts %0d cycles", park_run));

    state = THROW_A;
    next_make(made, park_run);
    check(made === THROW_A, "throw A made after continuity");
    check(park_run == PARK_CYCLES, $sformatf("park after continuity lasts %0d cycles", park_run));

    // STATE SEEN FOR ONE SAMPLE
    state = PARK;
    cycles(12);
    check(code === PARK, "state park parks");
    state = CONTINUE;
    cycles(1);
    state = PARK;
    hold_park(20, stayed);
    check(stayed, "state at continuity for one synchronised sample stays park");

    // KEY LOSS LOCKS
    state = THROW_B;
    next_make(made, park_run);
    check(made === THROW_B, "throw B made from park");
    key = 4'h0;
    cycles(5);
    check(code === PARK, "key loss parks within five cycles");
    hold_park(20, stayed);
    check(stayed, "locked controller stays park");

    // RESET WHILE MADE
    key = KEY;
    next_make(made, park_run);
    check(made === THROW_B, "throw B made after relock");
    rst_n = 1'b0;
    #(SKEW / 2);
    check(code === PARK, "reset parks a made throw at once");
    cycles(2);
    rst_n = 1'b1;
    hold_park(PARK_CYCLES + 3, stayed);
    check(stayed, "park after reset release until unlock and a full park run");

    check(breaches == 0, "every make follows a full park run");

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

endmodule
