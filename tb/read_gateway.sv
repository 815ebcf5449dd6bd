// gorkey read gateway
`timescale 1ns / 1ps

// The ports are one input and one output vector, each listed from its top bit
// down on the d_cosim instance, because vlnggen orders separate ports its own way.
module read_gateway (
  input  logic [3:0]  pins,
  output logic [13:0] drive
);

  localparam string CHALLENGE = "read_challenge.mem";

  logic       clk, rstn, response, flag;
  logic [7:0] a;
  logic       az, msel;
  logic       pair_taken, pair_strobe, pair_bit, pair_flag;
  logic [7:0] words [0:64];
  logic [7:0] pairs;
  logic [7:0] pair, results;

  assign {clk, rstn, response, flag} = pins;
  assign drive = {a, az, msel, pair_taken, pair_strobe, pair_bit, pair_flag};

  // Read the pair count and the addresses, in read order
  initial begin
    $readmemh(CHALLENGE, words);
    pairs = words[0];
    if (pairs == 0 || pairs > 32)
      $fatal(1, "read_gateway: %s holds no challenge", CHALLENGE);
  end

  // Present a pair from reset, and the next on the edge that sees it taken
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn)
      pair <= 8'd0;
    else if (pair_taken)
      pair <= pair + 8'd1;
  end

  // Report each result as the gateway takes it
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      results <= 8'd0;
    end else if (pair_strobe) begin
      $display("read_gateway: pair %0d bit %0d flag %0d", results, pair_bit, pair_flag);
      results <= results + 8'd1;
    end
  end

  gorkey_sequencer sequencer (
    .clk         (clk),
    .rstn        (rstn),
    .pair_first  (words[2 * pair + 1]),
    .pair_second (words[2 * pair + 2]),
    .pair_valid  (pair < pairs),
    .pair_taken  (pair_taken),
    .margin      (1'b1),
    .pair_strobe (pair_strobe),
    .pair_bit    (pair_bit),
    .pair_flag   (pair_flag),
    .a           (a),
    .az          (az),
    .msel        (msel),
    .response    (response),
    .flag        (flag)
  );

endmodule
