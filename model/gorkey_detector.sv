// gorkey up/down detector model

`timescale 1ns / 1ps

module gorkey_detector (
    input  logic on,
    input  real  aout,
    input  logic az,
    input  logic msel,
    input  logic rstn,
    output logic flagn
);

    `include "gorkey_params.svh"

    localparam real LATCH_DELAY = 3.0;

    // margins and chain residues, index 0 for 25 mV and 1 for 50 mV
    real  margin [0:1];
    real  residue_up [0:1];
    real  residue_down [0:1];
    real  held;
    logic holding;

    // read the margins and each chain's residue
    initial begin
        int file, found, seen;
        real value;
        string key, rest;
        seen = 0;
        file = $fopen(gorkey_param_path(), "r");
        if (file == 0) $fatal(1, "gorkey_detector: no parameter file %s", gorkey_param_path());
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", key);
            if (found != 1) break;
            if (key == "margin25" || key == "margin50" || key == "residue_up25" || key == "residue_up50"
                    || key == "residue_down25" || key == "residue_down50") begin
                found = $fscanf(file, "%f", value);
                if (found != 1) $fatal(1, "gorkey_detector: bad %s line", key);
                if (key == "margin25") margin[0] = value;
                else if (key == "margin50") margin[1] = value;
                else if (key == "residue_up25") residue_up[0] = value;
                else if (key == "residue_up50") residue_up[1] = value;
                else if (key == "residue_down25") residue_down[0] = value;
                else residue_down[1] = value;
                seen++;
            end else begin
                found = $fgets(rest, file);
            end
        end
        $fclose(file);
        if (seen != 6) $fatal(1, "gorkey_detector: %0d of the 6 margin and residue lines", seen);
    end

    // hold the first address when the stages are released
    always @(negedge az or negedge rstn)
        if (!rstn) holding <= 1'b0;
        else if (on) begin
            held <= aout;
            holding <= 1'b1;
        end

    // compare the difference with both chains' thresholds
    function automatic logic outside(real difference, logic wide);
        return difference + residue_up[wide] > margin[wide] || difference + residue_down[wide] < -margin[wide];
    endfunction

    // valid only when both chains put the difference on the same side of the margin
    // The flop is cleared by rstn, and a cleared flop reads flag 1.
    always @(posedge az or negedge rstn)
        if (!rstn) begin
            flagn <= 1'b0;
        end else begin
            flagn <= #(LATCH_DELAY) holding && outside(aout - held, msel);
        end

endmodule
