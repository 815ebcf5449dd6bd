// gorkey macro model

`timescale 1ns / 1ps

module gorkey_model (
    input  logic       pd,
    input  logic       clk,
    input  logic       az,
    input  logic       msel,
    input  logic [7:0] a,
    output logic       rstn,
    output logic       response,
    output logic       flag,
    output real        aout
);

    logic on, bitn, flagn;
    real  vin;

    gorkey_power power (
        .pd(pd), .clk(clk), .bitn(bitn), .flagn(flagn),
        .on(on), .rstn(rstn), .response(response), .flag(flag)
    );

    gorkey_regulator regulator (.on(on), .vin(vin));

    gorkey_array array (.on(on), .vin(vin), .a(a), .aout(aout));

    gorkey_extractor extractor (
        .on(on), .aout(aout), .az(az), .rstn(rstn), .bitn(bitn)
    );

    gorkey_detector detector (
        .on(on), .aout(aout), .az(az), .msel(msel), .rstn(rstn), .flagn(flagn)
    );

endmodule
