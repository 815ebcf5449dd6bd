// gorkey bit extractor model

`timescale 1ns / 1ps

module gorkey_extractor (
    input  logic on,
    input  real  aout,
    input  logic az,
    input  logic rstn,
    output logic bitn
);

    `include "gorkey_params.svh"

    // Delay of the output flop after the latch strobe (eight kit delay cells)
    localparam real LATCH_DELAY = 3.0;

    real  residue;
    real  held;
    logic holding;

    // read the residual offset after autozero
    initial begin
        int file, found, seen;
        real value;
        string key, rest;
        seen = 0;
        file = $fopen(gorkey_param_path(), "r");
        if (file == 0) $fatal(1, "gorkey_extractor: no parameter file %s", gorkey_param_path());
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", key);
            if (found != 1) break;
            if (key == "residue_bit") begin
                found = $fscanf(file, "%f", value);
                if (found != 1) $fatal(1, "gorkey_extractor: bad residue_bit line");
                residue = value;
                seen++;
            end else begin
                found = $fgets(rest, file);
            end
        end
        $fclose(file);
        if (seen != 1) $fatal(1, "gorkey_extractor: %0d residue_bit lines, not 1", seen);
    end

    // hold the first address when the stages are released
    always @(negedge az or negedge rstn)
        if (!rstn) holding <= 1'b0;
        else if (on) begin
            held <= aout;
            holding <= 1'b1;
        end

    // decide on the held difference plus the residue when the latch fires
    // A latch with no release since reset leaves bitn high (bit 0).
    always @(posedge az or negedge rstn)
        if (!rstn) begin
            bitn <= 1'b1;
        end else begin
            bitn <= #(LATCH_DELAY) !(holding && (aout - held + residue > 0.0));
        end

endmodule
