`timescale 1ns / 100ps

module joitap_ctrl_tb;

  localparam logic [3:0] KEY           = 4'hA;
  localparam int         PARK_CYCLES   = 6;
  localparam int         HALF          = 25;     // 20 MHz clock
  localparam int         RANDOM_CYCLES = 40000;
  localparam int         SEED          = 11;
  localparam int         REPORT_LIMIT  = 20;

  localparam logic [1:0] PARK     = 2'b00;
  localparam logic [1:0] THROW_A  = 2'b01;
  localparam logic [1:0] THROW_B  = 2'b10;
  localparam logic [1:0] CONTINUE = 2'b11;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] key   = 4'h0;
  logic [1:0] state = PARK;
  logic [1:0] code;
  logic [1:0] expected;

  int failures = 0;
  int reports  = 0;
  int seed     = SEED;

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

  joitap_ctrl_ref #(
    .KEY         (KEY),
    .PARK_CYCLES (PARK_CYCLES)
  ) model (
    .clk   (clk),
    .rst_n (rst_n),
    .key   (key),
    .state (state),
    .code  (expected)
  );

  always #(HALF) clk = ~clk;

  // FAILURE LOG
  function automatic void fail(input string what);
    failures++;
    if (reports < REPORT_LIMIT) begin
      reports++;
      $display("FAIL at %0.1f ns: %s (code %b, model %b)", $realtime, what, code, expected);
    end
  endfunction

  function automatic int pick(input int count);
    pick = {$random(seed)} % count;
  endfunction

  // KEY MATCH FOR THE CHECKS
  logic [3:0] key_taken [0:2];  // raw samples, newest first
  bit         key_ok;
  bit         key_ok_before;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i <= 2; i++)
        key_taken[i] = 4'h0;
      key_ok        = 1'b0;
      key_ok_before = 1'b0;
    end else begin
      key_ok_before = key_ok;
      if (key_taken[1] === key_taken[2])
        key_ok = (key_taken[1] === KEY);
      key_taken[2] = key_taken[1];
      key_taken[1] = key_taken[0];
      key_taken[0] = key;
    end
  end

  // CODE CHECKS
  // Run mid-cycle, away from the edges where the inputs and the code move.
  logic [1:0] code_before = PARK;
  int         armed_park  = 0;  // cycles of park with the key matched, up to the last check
  int         makes [0:3] = '{0, 0, 0, 0};

  always @(negedge clk) begin
    if (code !== expected)
      fail("code differs from the model");

    if (rst_n !== 1'b1) begin
      if (code !== PARK)
        fail("code not park during reset");
    end else if (code !== PARK && code !== code_before) begin
      makes[code]++;
      if (armed_park < PARK_CYCLES)
        fail($sformatf("%b made after %0d cycles of park", code, armed_park));
    end

    if (rst_n === 1'b1 && code !== PARK && !key_ok_before)
      fail("code left park with the key not matched");

    armed_park  = (code === PARK && key_ok) ? armed_park + 1 : 0;
    code_before = code;
  end

  // RESET CHECK
  int resets = 0;

  always @(negedge rst_n) begin
    resets++;
    code_before = PARK;
    armed_park  = 0;
    #1;
    if (code !== PARK)
      fail("reset did not park at once");
  end

  // UNLOCK WATCH
  // A single sample of the key that unlocks for one cycle never reaches the
  // code, so the directed cases also watch the flag inside.
  int unlocks = 0;

  always @(posedge dut.unlocked)
    unlocks++;

  task automatic expect_no_unlock(input int count, input string what);
    int earlier;
    earlier = unlocks;
    expect_park(count, {what, " left park"});
    if (unlocks != earlier)
      fail($sformatf("%s, unlocked flag set", what));
  endtask

  // DRIVERS
  // Bits of one change land up to 3 ns apart, so a change started near an
  // edge is sampled part old and part new, as with skew on the pads.
  task automatic drive_key(input logic [3:0] value);
    int lag [0:3];
    for (int i = 0; i < 4; i++)
      lag[i] = pick(4);
    for (int step = 0; step < 4; step++) begin
      for (int i = 0; i < 4; i++)
        if (lag[i] == step)
          key[i] = value[i];
      if (step < 3)
        #1;
    end
  endtask

  task automatic drive_state(input logic [1:0] value);
    int lag [0:1];
    for (int i = 0; i < 2; i++)
      lag[i] = pick(4);
    for (int step = 0; step < 4; step++) begin
      for (int i = 0; i < 2; i++)
        if (lag[i] == step)
          state[i] = value[i];
      if (step < 3)
        #1;
    end
  endtask

  // Moves the key from one value to another with the bits in first_bits
  // changing 2 ns before an edge and the rest 2 ns after it.
  task automatic skew_key(input logic [3:0] value, input logic [3:0] first_bits);
    @(posedge clk);
    #(2 * HALF - 2);
    key = (key & ~first_bits) | (value & first_bits);
    @(posedge clk);
    #2;
    key = value;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #10;
  endtask

  task automatic expect_park(input int count, input string what);
    bit stayed;
    stayed = 1'b1;
    repeat (count) begin
      cycles(1);
      if (code !== PARK)
        stayed = 1'b0;
    end
    if (!stayed)
      fail(what);
  endtask

  task automatic expect_code(input logic [1:0] value, input int limit, input string what);
    int waited;
    waited = 0;
    while (code !== value && waited < limit) begin
      cycles(1);
      waited++;
    end
    if (code !== value)
      fail(what);
  endtask

  // RANDOM SEQUENCE
  int skews_locked = 0;
  int glitches     = 0;

  task automatic random_cycle();
    int choice;
    @(posedge clk);
    #(pick(48) + 0.3);
    choice = pick(1000);
    if (choice < 3) begin
      rst_n = 1'b0;
      #(1 + pick(120));
      rst_n = 1'b1;
    end else if (choice < 30) begin
      if ((key == 4'hE || key == 4'h8) && !key_ok)
        skews_locked++;
      if (key == 4'hE)
        skew_key(4'h8, 4'b0100);
      else if (key == 4'h8)
        skew_key(4'hE, 4'b0010);
      else
        drive_key(pick(2) ? 4'hE : 4'h8);
    end else if (choice < 45) begin
      logic [3:0] held;
      held = key;
      glitches++;
      drive_key(pick(16));
      @(posedge clk);
      #(pick(40) + 5.3);
      drive_key(held);
    end else if (choice < 60) begin
      drive_key((KEY + 1 + pick(15)) % 16);
    end else if (choice < 110) begin
      drive_key(KEY);
    end else if (choice < 200) begin
      drive_state(pick(4));
    end else if (choice < 230) begin
      logic [1:0] held;
      held = state;
      glitches++;
      drive_state(pick(4));
      @(posedge clk);
      #(pick(40) + 5.3);
      drive_state(held);
    end
  endtask

  // STEPS
  initial begin
    // RESET
    #10;
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    expect_park(4, "park after reset");

    // WRONG KEY
    key   = 4'h5;
    state = THROW_A;
    expect_park(30, "wrong key stays park");

    // KEY SKEWED FROM E TO 8 AND BACK
    // Bit 2 falls before the edge and bit 1 after it, so that edge takes A
    // once. The way back shows A once with bit 1 rising first.
    key = 4'hE;
    cycles(6);
    skew_key(4'h8, 4'b0100);
    expect_no_unlock(30, "one sample of A from the E to 8 skew");
    skew_key(4'hE, 4'b0010);
    expect_no_unlock(30, "one sample of A from the 8 to E skew");

    // KEY AT A FOR ONE CLEAN SAMPLE
    key = 4'h8;
    cycles(4);
    key = KEY;
    cycles(1);
    key = 4'h2;
    expect_no_unlock(30, "one sample of A");

    // UNLOCK AND EVERY CHANGE
    key = KEY;
    expect_code(THROW_A, 4 + PARK_CYCLES + 2, "throw A not made after unlock");
    state = THROW_B;
    expect_code(THROW_B, 4 + PARK_CYCLES + 2, "throw B not made after throw A");
    state = CONTINUE;
    expect_code(CONTINUE, 4 + PARK_CYCLES + 2, "continuity not made after throw B");
    state = THROW_A;
    expect_code(THROW_A, 4 + PARK_CYCLES + 2, "throw A not made after continuity");
    state = THROW_B;
    cycles(1);
    state = THROW_A;
    expect_code(THROW_A, 1, "one sample of B moved throw A");
    cycles(4);
    if (code !== THROW_A)
      fail("one sample of B moved throw A");

    // KEY LOSS
    key = 4'h0;
    expect_code(PARK, 5, "key loss did not park");
    expect_park(20, "locked controller left park");

    // RESET WHILE MADE, WHILE COUNTING AND WITHIN ONE CYCLE
    key = KEY;
    expect_code(THROW_A, 4 + PARK_CYCLES + 2, "throw A not made after relock");
    @(posedge clk);
    #17;
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    expect_park(4 + PARK_CYCLES - 1, "park run after reset cut short");
    expect_code(THROW_A, 3, "throw A not made after reset");
    state = THROW_B;
    cycles(7);
    if (code !== PARK)
      fail("throw A not parked for the change to B");
    rst_n = 1'b0;
    #7;
    rst_n = 1'b1;
    expect_park(4 + PARK_CYCLES - 1, "park run after a reset while counting cut short");
    expect_code(THROW_B, 3, "throw B not made after reset");
    @(posedge clk);
    #33;
    rst_n = 1'b0;
    #9;
    rst_n = 1'b1;
    expect_park(4 + PARK_CYCLES - 1, "park run after a short reset cut short");

    // RANDOM
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++)
      random_cycle();
    cycles(2);

    // COVERAGE
    // A random run that misses a case checks nothing for it.
    $display("ctrl bench: makes A %0d, B %0d, continuity %0d; resets %0d; skews while locked %0d; glitches %0d",
             makes[THROW_A], makes[THROW_B], makes[CONTINUE], resets, skews_locked, glitches);
    if (makes[THROW_A] < 50 || makes[THROW_B] < 50 || makes[CONTINUE] < 50)
      fail("too few makes in the random run");
    if (resets < 20 || skews_locked < 50 || glitches < 200)
      fail("too few resets, skews or glitches in the random run");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
