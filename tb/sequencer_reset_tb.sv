// gorkey sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real HALF = 500.0;

  // Leave the inputs unknown wherever the sequencer must not look at them
  logic       clk = 1'b0;
  logic       rstn;
  logic [7:0] pair_first = 8'bx;
  logic [7:0] pair_second = 8'bx;
  logic       pair_valid = 1'b0;
  logic       margin = 1'b1;
  logic       response = 1'bx;
  logic       flag = 1'bx;
  wire  [7:0] a;
  wire        az;
  wire        msel;
  wire        pair_taken;
  wire        pair_strobe;
  wire        pair_bit;
  wire        pair_flag;

  gorkey_sequencer dut (
    .clk(clk), .rstn(rstn),
    .pair_first(pair_first), .pair_second(pair_second), .pair_valid(pair_valid), .pair_taken(pair_taken),
    .margin(margin), .pair_strobe(pair_strobe), .pair_bit(pair_bit), .pair_flag(pair_flag),
    .a(a), .az(az), .msel(msel), .response(response), .flag(flag)
  );

  always #(HALF) clk = ~clk;

  localparam int OUTPUTS = 14;
  wire [OUTPUTS-1:0] outputs = {a, az, msel, pair_taken, pair_strobe, pair_bit, pair_flag};
  string names[OUTPUTS] = '{"pair_flag", "pair_bit", "pair_strobe", "pair_taken", "msel", "az",
                            "a[0]", "a[1]", "a[2]", "a[3]", "a[4]", "a[5]", "a[6]", "a[7]"};
  logic [OUTPUTS-1:0] unknown = '0;
  logic asserted = 1'b0;
  int edges = 0;

  // Record every output bit that is unknown at an edge or 2 ns after it
  task automatic look;
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown[index])
          $display("unknown: %s is %b at %0.1f ns", names[index], outputs[index], $realtime);
        unknown[index] = 1'b1;
      end
  endtask

  always @(clk) begin
    if (asserted) begin
      edges++;
      look();
      #2 look();
    end
  end

  // Drive bit and flag as the macro does, valid from 3 ns after az rises
  always @(posedge az) begin
    if (rstn === 1'b1) begin
      #3;
      response = $urandom_range(1, 0);
      flag = $urandom_range(1, 0);
      #600;
      response = 1'bx;
      flag = 1'bx;
    end
  end

  // Present a pair as the gateway does and withdraw it on the edge that sees it taken
  task automatic present(input logic [7:0] first, input logic [7:0] second, input int idle);
    repeat (idle) @(posedge clk);
    #1;
    pair_first = first;
    pair_second = second;
    pair_valid = 1'b1;
    do @(posedge clk); while (pair_taken !== 1'b1);
    #1;
    pair_first = 8'bx;
    pair_second = 8'bx;
    pair_valid = 1'b0;
  endtask

  int seed;
  int count;

  // Stop a test that hangs
  initial begin
    #100000;
    $display("error: the test did not end within 100 us");
    $finish;
  end

  initial begin
    seed = 7;
    void'($urandom(seed));

    // Assert reset between edges, with every register unknown
    #300 rstn = 1'b0;
    asserted = 1'b1;
    $display("asserted at %0.1f ns", $realtime);

    // Release it just after a rising edge and stay idle
    @(posedge clk);
    @(posedge clk);
    #2 rstn = 1'b1;
    repeat (4) @(posedge clk);

    // Read two pairs, the second one late
    present(8'd17, 8'd200, 0);
    present(8'd33, 8'd34, 3);
    repeat (6) @(posedge clk);

    // Assert reset with a pair released, then read again
    present(8'd90, 8'd91, 0);
    wait (az === 1'b0);
    #250 rstn = 1'b0;
    $display("asserted inside a pair at %0.1f ns", $realtime);
    margin = 1'bx;
    repeat (2) @(posedge clk);
    #2 rstn = 1'b1;
    margin = 1'b0;
    repeat (2) @(posedge clk);
    present(8'd5, 8'd250, 0);
    repeat (6) @(posedge clk);

    // Assert reset with a pair presented but not yet taken, and release it
    // with the pair still presented, so it is taken on the first falling edge
    @(posedge clk);
    #1;
    pair_first = 8'd120;
    pair_second = 8'd7;
    pair_valid = 1'b1;
    #100 rstn = 1'b0;
    $display("asserted with a pair presented at %0.1f ns", $realtime);
    repeat (2) @(posedge clk);
    #2 rstn = 1'b1;
    do @(posedge clk); while (pair_taken !== 1'b1);
    #1;
    pair_first = 8'bx;
    pair_second = 8'bx;
    pair_valid = 1'b0;
    repeat (6) @(posedge clk);

    count = 0;
    for (int index = 0; index < OUTPUTS; index++)
      count += unknown[index];
    $display("%0d clk edges checked", edges);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
