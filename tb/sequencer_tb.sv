// gorkey sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 1000.0;
  localparam real HALF = PERIOD / 2.0;

  // Allow this much clock-to-output delay, so the synthesized netlist passes too
  localparam real SKEW = 20.0;

  // Take the macro's bit and flag this long after az rises
  localparam real LATCH_WAIT = 10.0;

  localparam int PAIRS = 16;
  localparam int READS = 3;

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic [7:0] pair_first = 8'bx;
  logic [7:0] pair_second = 8'bx;
  logic       pair_valid = 1'b0;
  logic       margin = 1'b1;
  wire        pair_taken;
  wire        pair_strobe;
  wire        pair_bit;
  wire        pair_flag;
  wire  [7:0] a;
  wire        az;
  wire        msel;
  wire        rstn;
  wire        response;
  wire        flag;
  real        aout;

  gorkey_model macro (
    .pd(pd), .clk(clk), .az(az), .msel(msel), .a(a),
    .rstn(rstn), .response(response), .flag(flag), .aout(aout)
  );

  gorkey_sequencer dut (
    .clk(clk), .rstn(rstn),
    .pair_first(pair_first), .pair_second(pair_second), .pair_valid(pair_valid), .pair_taken(pair_taken),
    .margin(margin), .pair_strobe(pair_strobe), .pair_bit(pair_bit), .pair_flag(pair_flag),
    .a(a), .az(az), .msel(msel), .response(response), .flag(flag)
  );

  always #(HALF) clk = ~clk;

  // Count failed checks
  int failures = 0;
  task automatic fail(input string message);
    failures++;
    if (failures <= 40)
      $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // Record what the gateway presented and saw taken
  logic [7:0] presented_first[$];
  logic [7:0] presented_second[$];
  int         presented_fall[$];
  int         accepted = 0;

  // Record what the sequencer took and the macro decided
  int   take_fall[$];
  real  take_time[$];
  int   release_edge[$];
  int   latch_edge[$];
  logic model_bit[$];
  logic model_flag[$];
  int   strobes = 0;

  int      edge_index = 0;
  int      fall_index = 0;
  int      reset_fall = 0;
  realtime last_rise = -1.0e9;
  realtime last_fall = -1.0e9;
  realtime last_a_change = -1.0e9;
  realtime az_fall_time = -1.0e9;
  realtime latch_time = -1.0e9;
  realtime reset_time = -1.0e9;
  realtime pd_fall_time = -1.0e9;
  int      a_changes_low = 0;
  int      epoch_start = 0;
  logic    strobe_before = 1'b0;
  logic    taken_before = 1'b0;

  // Check every rising edge as the gateway sees it: acknowledge and results
  always @(posedge clk) begin
    edge_index++;
    last_rise = $realtime;

    if (rstn && pair_taken === 1'b1) begin
      if (taken_before)
        fail("pair_taken is high on two rising edges in a row");
      accepted++;
    end else if (rstn && pair_taken !== 1'b0) begin
      fail($sformatf("pair_taken is %b", pair_taken));
    end
    taken_before = rstn && pair_taken === 1'b1;

    if (rstn && pair_strobe === 1'b1) begin
      if (strobe_before)
        fail("pair_strobe is high on two rising edges in a row");
      if (strobes >= latch_edge.size())
        fail($sformatf("pair_strobe %0d with no pair latched", strobes));
      else begin
        if (edge_index != latch_edge[strobes] + 1)
          fail($sformatf("pair %0d strobed on edge %0d, latched on edge %0d",
                         strobes, edge_index, latch_edge[strobes]));
        if (pair_bit !== model_bit[strobes])
          fail($sformatf("pair %0d bit %b, the macro decided %b", strobes, pair_bit, model_bit[strobes]));
        if (pair_flag !== model_flag[strobes])
          fail($sformatf("pair %0d flag %b, the macro decided %b", strobes, pair_flag, model_flag[strobes]));
      end
      strobes++;
    end else if (rstn && pair_strobe !== 1'b0) begin
      fail($sformatf("pair_strobe is %b", pair_strobe));
    end
    strobe_before = rstn && pair_strobe === 1'b1;
  end

  // Follow the margin that the sequencer must apply
  logic margin_applied = 1'b1;
  always @(negedge clk) begin
    fall_index++;
    last_fall = $realtime;
    if (az === 1'b1)
      margin_applied = margin;
  end

  always @(negedge rstn) begin
    reset_time = $realtime;
    epoch_start = take_fall.size();
    strobe_before = 1'b0;
    taken_before = 1'b0;
    if (take_fall.size() != latch_edge.size())
      fail("reset arrived inside a pair");
  end

  always @(negedge pd)
    pd_fall_time = $realtime;

  // Check that a and msel change only on falling edges
  always @(a) begin
    if (rstn && $realtime != reset_time) begin
      if ($realtime - last_fall > SKEW)
        fail($sformatf("a changed %0.1f ns after a falling edge", $realtime - last_fall));
      if (az === 1'b0)
        a_changes_low++;
    end
    last_a_change = $realtime;
  end

  always @(msel) begin
    if (rstn && $realtime != reset_time) begin
      if ($realtime - last_fall > SKEW)
        fail($sformatf("msel changed %0.1f ns after a falling edge", $realtime - last_fall));
      if (az !== 1'b1)
        fail("msel changed with the stages released");
    end
  end

  // Check every take against the falling edge it was due on
  always @(posedge pair_taken) begin
    if (rstn) begin
      int pair;
      int expected;
      pair = take_fall.size();
      if ($realtime - last_fall > SKEW)
        fail($sformatf("pair_taken rose %0.1f ns after a falling edge", $realtime - last_fall));
      if (pair >= presented_fall.size()) begin
        fail($sformatf("pair %0d taken with %0d pairs presented", pair, presented_fall.size()));
      end else begin

        // Expect the first falling edge after the pair was presented and
        // after rstn rose, and two cycles after the last take, whichever is latest.
        expected = presented_fall[pair] + 1;
        if (reset_fall + 1 > expected)
          expected = reset_fall + 1;
        if (pair > epoch_start && take_fall[pair - 1] + 2 > expected)
          expected = take_fall[pair - 1] + 2;
        if (fall_index != expected)
          fail($sformatf("pair %0d taken on falling edge %0d, expected %0d", pair, fall_index, expected));
      end
      take_fall.push_back(fall_index);
      take_time.push_back(last_fall);
    end
  end

  // Check the start of every pair
  always @(negedge az) begin
    if (rstn) begin
      int pair;
      pair = release_edge.size();
      if ($realtime - last_rise > SKEW)
        fail($sformatf("az fell %0.1f ns after a rising edge", $realtime - last_rise));
      if (pair >= take_fall.size()) begin
        fail($sformatf("pair %0d released with %0d pairs taken", pair, take_fall.size()));
      end else begin
        if (last_rise - take_time[pair] != HALF)
          fail($sformatf("pair %0d released %0.1f ns after its take", pair, last_rise - take_time[pair]));
        if (last_a_change > take_time[pair] + SKEW)
          fail($sformatf("pair %0d first address changed %0.1f ns after its take", pair,
                         last_a_change - take_time[pair]));
        if (a !== presented_first[pair])
          fail($sformatf("pair %0d first address %0d, presented %0d", pair, a, presented_first[pair]));
        if (msel !== margin_applied)
          fail($sformatf("pair %0d msel %b, gateway margin %b", pair, msel, margin_applied));
      end
      release_edge.push_back(edge_index);
      a_changes_low = 0;
      az_fall_time = $realtime;
    end
  end

  // Check the end of every pair and take the macro's decision
  always @(posedge az) begin
    if (rstn) begin
      int pair;
      pair = latch_edge.size();
      if ($realtime - last_rise > SKEW)
        fail($sformatf("az rose %0.1f ns after a rising edge", $realtime - last_rise));
      if ($realtime - az_fall_time > PERIOD + SKEW || $realtime - az_fall_time < PERIOD - SKEW)
        fail($sformatf("az was low for %0.1f ns", $realtime - az_fall_time));
      if ($realtime - last_a_change < HALF - SKEW)
        fail($sformatf("pair %0d second address held only %0.1f ns before az rose", pair, $realtime - last_a_change));
      if (pair < presented_second.size()) begin
        if (a !== presented_second[pair])
          fail($sformatf("pair %0d second address %0d, presented %0d", pair, a, presented_second[pair]));
        if (a_changes_low != (presented_first[pair] != presented_second[pair]))
          fail($sformatf("pair %0d address changed %0d times with the stages released", pair, a_changes_low));
      end
      latch_edge.push_back(edge_index);
      latch_time = $realtime;
      #(LATCH_WAIT);
      model_bit.push_back(response);
      model_flag.push_back(flag);
    end
  end

  // Check the first pair after a wake on the architecture's read timing from the rstn edge
  always @(posedge rstn) begin
    int pair;
    realtime edge_time;
    edge_time = $realtime;
    reset_fall = fall_index;
    pair = take_fall.size();
    if (pair < presented_fall.size()) begin
      #(HALF + SKEW);
      if (a !== presented_first[pair] || (presented_first[pair] != 8'd0 && last_a_change < edge_time + HALF))
        fail($sformatf("first address %0d not applied 0.5 us after the rstn edge", presented_first[pair]));
      #(HALF);
      if (az !== 1'b0 || az_fall_time < edge_time + PERIOD)
        fail("az did not fall 1.0 us after the rstn edge");
      #(HALF);
      if (a !== presented_second[pair])
        fail($sformatf("second address %0d not applied 1.5 us after the rstn edge", presented_second[pair]));
      #(HALF);
      if (az !== 1'b1 || latch_edge.size() != pair + 1 || latch_time < edge_time + 2.0 * PERIOD)
        fail("first pair not latched 2.0 us after the rstn edge");
      else
        $display("first bit latched %0.3f us after rstn rose and %0.3f us after pd fell",
                 (latch_time - edge_time) / 1000.0, (latch_time - pd_fall_time) / 1000.0);
    end
  end

  // Present one pair as the gateway does, after the given idle cycles, and
  // return on the rising edge that sees it taken, with the pair still presented
  task automatic present(input logic [7:0] first, input logic [7:0] second, input int idle);
    if (idle > 0) begin
      withdraw();
      repeat (idle) @(posedge clk);
    end
    #1;
    pair_first = first;
    pair_second = second;
    pair_valid = 1'b1;
    presented_first.push_back(first);
    presented_second.push_back(second);
    presented_fall.push_back(fall_index);
    do @(posedge clk); while (pair_taken !== 1'b1);
  endtask

  task automatic withdraw;
    #1;
    pair_first = 8'bx;
    pair_second = 8'bx;
    pair_valid = 1'b0;
  endtask

  // Wait for the results of a read, with a bound in cycles
  task automatic finish_read(input int read, input int pairs_total);
    int cycles;
    withdraw();
    cycles = 0;
    while (strobes < pairs_total && cycles < 200) begin
      @(posedge clk);
      cycles++;
    end
    if (strobes < pairs_total)
      fail($sformatf("read %0d returned %0d of its %0d pairs", read, strobes - pairs_total + PAIRS, PAIRS));
    repeat (3) @(posedge clk);
    $display("read %0d done: %0d pairs presented and %0d results in all, edge %0d", read,
             presented_fall.size(), strobes, edge_index);
  endtask

  // Flip the margin while a pair of read 2 is released
  initial begin
    do @(negedge az); while (release_edge.size() < PAIRS + PAIRS / 2);
    #100 margin = ~margin;
  end

  // Stop a bench that hangs
  initial begin
    #1000000;
    $display("error: the bench did not end within 1 ms");
    $finish;
  end

  logic [7:0] challenge[32];
  logic [7:0] swap;
  int         file;
  int         value;
  int         pick;
  string      line;
  int         bits_set;
  int         seed;
  int         flags_set;
  int         late;

  initial begin
    seed = 20260;
    void'($urandom(seed));

    // Read the project's challenge
    file = $fopen("tests/cases/challenge.txt", "r");
    if (file == 0) begin
      $display("error: tests/cases/challenge.txt not found");
      $finish(1);
    end
    void'($fgets(line, file));
    for (int index = 0; index < 32; index++) begin
      if ($fscanf(file, "%d", value) != 1) begin
        $display("error: tests/cases/challenge.txt holds fewer than 32 addresses");
        $finish(1);
      end
      challenge[index] = value;
    end
    $fclose(file);

    // Power down at the start, so the macro's synchroniser sees an edge
    #1 pd = 1'b1;

    // Read 1: first pair presented in power-down, back to back, 50 mV
    $display("read 1: challenge file, first pair before rstn, back to back, margin 50 mV");
    #299.3 pd = 1'b0;
    margin = 1'b1;
    for (int pair = 0; pair < PAIRS; pair++)
      present(challenge[2 * pair], challenge[2 * pair + 1], 0);
    finish_read(1, PAIRS);

    // Read 2: gateway late between pairs, 25 mV
    $display("read 2: shuffled challenge, gateway late, margin 25 mV, 50 mV from pair 9 on");
    margin = 1'b0;
    for (int index = 31; index > 0; index--) begin
      pick = $urandom_range(index, 0);
      swap = challenge[index];
      challenge[index] = challenge[pick];
      challenge[pick] = swap;
    end
    late = 0;
    for (int pair = 0; pair < PAIRS; pair++) begin
      value = $urandom_range(4, 0);
      late += value > 0;
      present(challenge[2 * pair], challenge[2 * pair + 1], value);
    end
    finish_read(2, 2 * PAIRS);
    $display("read 2: gateway late before %0d of %0d pairs", late, PAIRS);

    // Read 3: power down, wake 2 ns after a rising edge, first pair presented
    // in reset, then slightly late
    $display("read 3: after power-down, first pair in reset, gateway slightly late, margin 50 mV");
    @(posedge clk);
    #10 pd = 1'b1;
    repeat (4) @(posedge clk);
    #2 pd = 1'b0;
    margin = 1'b1;
    for (int pair = 0; pair < PAIRS; pair++)
      present(challenge[31 - 2 * pair], challenge[30 - 2 * pair], pair == 0 ? 0 : $urandom_range(1, 0));
    finish_read(3, 3 * PAIRS);

    // Check the totals
    if (take_fall.size() != READS * PAIRS)
      fail($sformatf("%0d pairs taken, expected %0d", take_fall.size(), READS * PAIRS));
    if (accepted != READS * PAIRS)
      fail($sformatf("the gateway saw %0d pairs taken, expected %0d", accepted, READS * PAIRS));
    if (release_edge.size() != READS * PAIRS)
      fail($sformatf("%0d pairs released, expected %0d", release_edge.size(), READS * PAIRS));
    if (latch_edge.size() != READS * PAIRS)
      fail($sformatf("%0d pairs latched, expected %0d", latch_edge.size(), READS * PAIRS));
    if (strobes != READS * PAIRS)
      fail($sformatf("%0d results strobed, expected %0d", strobes, READS * PAIRS));
    bits_set = 0;
    flags_set = 0;
    foreach (model_bit[index]) begin
      bits_set += model_bit[index];
      flags_set += model_flag[index];
    end
    $display("macro decisions: %0d bits and %0d flags set in %0d pairs", bits_set, flags_set, model_bit.size());
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
