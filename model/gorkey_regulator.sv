// gorkey process regulator model

`timescale 1ns / 1ps

module gorkey_regulator #(
    parameter int POINTS = 1024
) (
    input  logic on,
    output real  vin
);

    `include "gorkey_params.svh"

    real curve_vin [0:POINTS-1];
    real curve_out [0:POINTS-1];
    real replica_offset [0:5];
    real amplifier_offset;
    int  points;
    real trip;
    logic loaded = 1'b0;

    // interpolate the replica curve, held at its ends
    function automatic real replica_output(real input_volts);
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

    // read the replica curve and its cells' offsets, then solve the trip point
    // The six replica outputs are tied, so their currents add and the replica
    // acts as one cell shifted by the mean offset. The loop settles where that
    // output equals vin plus the amplifier's input offset, which is found by
    // bisection because replica output minus vin falls monotonically.
    initial begin
        int file, index, found, cells;
        real first, second, shift, low, high, middle;
        string key, rest;
        points = 0;
        cells = 0;
        amplifier_offset = 0.0;
        file = $fopen(gorkey_param_path(), "r");
        if (file == 0) $fatal(1, "gorkey_regulator: no parameter file %s", gorkey_param_path());
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", key);
            if (found != 1) break;
            if (key == "replica_curve") begin
                found = $fscanf(file, "%f %f", first, second);
                if (found != 2 || points >= POINTS) $fatal(1, "gorkey_regulator: bad replica_curve line");
                curve_vin[points] = first;
                curve_out[points] = second;
                points++;
            end else if (key == "replica_offset") begin
                found = $fscanf(file, "%d %f", index, first);
                if (found != 2 || index < 0 || index > 5) $fatal(1, "gorkey_regulator: bad replica_offset line");
                replica_offset[index] = first;
                cells++;
            end else if (key == "amplifier_offset") begin
                found = $fscanf(file, "%f", first);
                if (found != 1) $fatal(1, "gorkey_regulator: bad amplifier_offset line");
                amplifier_offset = first;
            end else begin
                found = $fgets(rest, file);
            end
        end
        $fclose(file);
        if (points < 2) $fatal(1, "gorkey_regulator: the replica curve has %0d points", points);
        if (cells != 6) $fatal(1, "gorkey_regulator: %0d replica offsets, not 6", cells);

        // solve replica(vin - shift) = vin + amplifier offset
        shift = 0.0;
        for (int i = 0; i < 6; i++) shift += replica_offset[i] / 6.0;
        low = curve_vin[0];
        high = curve_vin[points-1];
        if (replica_output(low - shift) - low - amplifier_offset < 0.0
                || replica_output(high - shift) - high - amplifier_offset > 0.0)
            $fatal(1, "gorkey_regulator: no trip point inside the replica curve");
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (replica_output(middle - shift) - middle - amplifier_offset > 0.0) low = middle;
            else high = middle;
        end
        trip = (low + high) / 2.0;
        loaded = 1'b1;
    end

    always @(on, loaded)
        vin = (on && loaded) ? trip : 0.0;

endmodule
