// gorkey challenge sequencer

module gorkey_sequencer (
  input  logic       clk,
  input  logic       rstn,

  // gateway side
  input  logic [7:0] pair_first,
  input  logic [7:0] pair_second,
  input  logic       pair_valid,
  output logic       pair_taken,
  input  logic       margin,
  output logic       pair_strobe,
  output logic       pair_bit,
  output logic       pair_flag,

  // macro side
  output logic [7:0] a,
  output logic       az,
  output logic       msel,
  input  logic       response,
  input  logic       flag
);

  logic [7:0] second;
  logic       ended;
  logic       take;

  // Take a pair on a falling edge with az high. az is high at a falling edge
  // only between pairs, because it falls on the rising edge after every take
  // and rises one cycle later.
  assign take = az & pair_valid;

  // Step az on rising edges. rstn rises just after a rising edge, where both
  // flops load their reset values anyway, so a removal miss cannot upset them.
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      az    <= 1'b1;
      ended <= 1'b0;
    end else begin
      az    <= ~pair_taken;
      ended <= ~az;
    end
  end

  // Buffer the second address
  always_ff @(negedge clk) begin
    if (take)
      second <= pair_second;
  end

  // Apply the addresses and margin, and take the result, on falling edges
  always_ff @(negedge clk or negedge rstn) begin
    if (!rstn) begin
      a           <= 8'd0;
      msel        <= 1'b1;
      pair_taken  <= 1'b0;
      pair_strobe <= 1'b0;
      pair_bit    <= 1'b0;
      pair_flag   <= 1'b1;
    end else begin
      pair_taken <= take;
      if (take)
        a <= pair_first;
      else if (!az)
        a <= second;
      if (az)
        msel <= margin;
      pair_strobe <= ended;
      if (ended) begin
        pair_bit  <= response;
        pair_flag <= flag;
      end
    end
  end

endmodule
