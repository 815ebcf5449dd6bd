// gorkey inverter array model

`timescale 1ns / 1ps

module gorkey_array #(
    parameter int POINTS = 1024
) (
    input  logic       on,
    input  real        vin,
    input  logic [7:0] a,
    output real        aout
);

    `include "gorkey_params.svh"

    real curve_vin [0:POINTS-1];
    real curve_out [0:POINTS-1];
    real offset [0:255];
    int  points;
    logic loaded = 1'b0;

    // read the cell path curve and the cell offsets
    initial begin
        int file, index, found, cells;
        real first, second;
        string key, rest;
        points = 0;
        cells = 0;
        file = $fopen(gorkey_param_path(), "r");
        if (file == 0) $fatal(1, "gorkey_array: no parameter file %s", gorkey_param_path());
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", key);
            if (found != 1) break;
            if (key == "cell_curve") begin
                found = $fscanf(file, "%f %f", first, second);
                if (found != 2 || points >= POINTS) $fatal(1, "gorkey_array: bad cell_curve line");
                curve_vin[points] = first;
                curve_out[points] = second;
                points++;
            end else if (key == "offset") begin
                found = $fscanf(file, "%d %f", index, first);
                if (found != 2 || index < 0 || index > 255) $fatal(1, "gorkey_array: bad offset line");
                offset[index] = first;
                cells++;
            end else begin
                found = $fgets(rest, file);
            end
        end
        $fclose(file);
        if (points < 2) $fatal(1, "gorkey_array: the cell curve has %0d points", points);
        if (cells != 256) $fatal(1, "gorkey_array: %0d cell offsets, not 256", cells);
        for (int i = 1; i < points; i++)
            if (curve_vin[i] <= curve_vin[i-1]) $fatal(1, "gorkey_array: the cell curve is not in rising vin");
        loaded = 1'b1;
    end

    // interpolate the curve, held at its ends
    function automatic real path_output(real input_volts);
        int low, high, middle;
        if (input_volts <= curve_vin[0]) return curve_out[0];
        if (input_volts >= curve_vin[points-1]) return curve_out[points-1];
        low = 0;
        high = points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (curve_vin[middle] <= input_volts) low = middle;
            else high = middle;
        end
        return curve_out[low] + (curve_out[high] - curve_out[low])
            * (input_volts - curve_vin[low]) / (curve_vin[high] - curve_vin[low]);
    endfunction

    // shift the curve by the selected cell's offset
    always @(on, vin, a, loaded)
        if (!on || !loaded) aout = 0.0;
        else aout = path_output(vin - offset[a]);

endmodule
