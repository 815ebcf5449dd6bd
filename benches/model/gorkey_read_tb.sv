// gorkey model read testbench

`timescale 1ns / 1ps

module gorkey_read_tb #(
    parameter int PAIRS = 16
);

    logic       pd = 1'b1;
    logic       clk = 1'b0;
    logic       az = 1'b1;
    logic       msel = 1'b1;
    logic [7:0] a = 8'd0;
    logic       rstn, response, flag;
    real        aout;

    logic [7:0] challenge [0:2*PAIRS-1];
    real        first_volts [0:PAIRS-1];
    real        second_volts [0:PAIRS-1];
    string      path;
    int         select;

    gorkey_model dut (
        .pd(pd), .clk(clk), .az(az), .msel(msel), .a(a),
        .rstn(rstn), .response(response), .flag(flag), .aout(aout)
    );

    // run the 1 MHz clock, rising on every whole microsecond
    always #500 clk = !clk;

    initial begin
        // load the challenge
        if (!$value$plusargs("challenge=%s", path)) $fatal(1, "gorkey_read_tb: no +challenge file");
        $readmemh(path, challenge);
        for (int i = 0; i < 2 * PAIRS; i++)
            if (challenge[i] === 8'bx) $fatal(1, "gorkey_read_tb: the challenge has fewer than %0d addresses", 2 * PAIRS);
        if ($value$plusargs("msel=%d", select)) msel = select[0];

        // wake just after a rising edge, as the read bench does
        #2002 pd = 1'b0;
        @(posedge rstn);
        $display("rstn released at %0.3f us", $realtime / 1000.0);

        // read each pair, then latch it with the next az rise
        for (int pair = 0; pair < PAIRS; pair++) begin
            @(negedge clk) a = challenge[2 * pair];
            @(posedge clk) begin
                first_volts[pair] = aout;
                az = 1'b0;
            end
            @(negedge clk) a = challenge[2 * pair + 1];
            @(posedge clk) begin
                second_volts[pair] = aout;
                az = 1'b1;
            end
            #500;
            $display("pair %0.9f %0.9f %0d %0d", first_volts[pair], second_volts[pair], response, flag);
        end
        $finish;
    end

endmodule
