`timescale 1ns / 1ps

module corbi_model (
    input  real  vin,
    output real  vout,
    input  real  vcm,
    input  real  iref,
    input  logic clk,
    input  logic rst_n,
    input  logic tm0,
    input  logic tm1,
    input  logic en,
    output real  pad,
    output logic pad_driven,
    input  real  vdd,
    input  real  vss
);

    real  v1;
    logic sel_v1, sel_out, sel_vcm, buf_en;

    biquad_model filter (
        .clk  (clk),
        .vin  (vin),
        .vcm  (vcm),
        .v1   (v1),
        .vout (vout)
    );

    testctl control (
        .clk     (clk),
        .rst_n   (rst_n),
        .tm0     (tm0),
        .tm1     (tm1),
        .en      (en),
        .sel_v1  (sel_v1),
        .sel_out (sel_out),
        .sel_vcm (sel_vcm),
        .buf_en  (buf_en)
    );

    testpath_model test_path (
        .v1         (v1),
        .vout       (vout),
        .vcm        (vcm),
        .sel_v1     (sel_v1),
        .sel_out    (sel_out),
        .sel_vcm    (sel_vcm),
        .buf_en     (buf_en),
        .vdd        (vdd),
        .vss        (vss),
        .pad        (pad),
        .pad_driven (pad_driven)
    );

endmodule
