// gorkey power block model

`timescale 1ns / 1ps

module gorkey_power (
    input  logic pd,
    input  logic clk,
    input  logic bitn,
    input  logic flagn,
    output logic on,
    output logic rstn,
    output logic response,
    output logic flag
);

    logic first;

    assign on = !pd;

    // release rstn on the second rising clk edge after pd falls
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            first <= 1'b0;
            rstn  <= 1'b0;
        end else begin
            first <= 1'b1;
            rstn  <= first;
        end

    // isolate the outputs in power-down
    assign response = !(bitn || pd);
    assign flag = !(flagn && !pd);

endmodule
