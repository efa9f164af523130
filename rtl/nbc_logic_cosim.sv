// nbc_logic with its inputs and outputs packed into vectors, for ngspice d_cosim
`timescale 1ps / 1ps

module nbc_logic_cosim #(
    parameter int unsigned MODE        = 1,
    parameter int unsigned BAND_PRESET = 16,
    parameter int unsigned FINE_PRESET = 128 * 64,
    parameter int          INT_PRESET  = 0,
    parameter int unsigned KP          = 227,
    parameter int unsigned KI          = 213
) (
    input  logic [50:32] din_high,
    input  logic [31:0]  din_low,
    output logic [16:0]  dout
);

    // The Icarus shim of d_cosim holds each port in one 32-bit word, so din is
    // split in two. It fills ports in order and each port from its top bit, so
    // the nodes still run din[50] down to din[0].
    logic [50:0] din;
    assign din = {din_high, din_low};

    nbc_logic #(
        .MODE        (MODE),
        .BAND_PRESET (BAND_PRESET),
        .FINE_PRESET (FINE_PRESET),
        .INT_PRESET  (INT_PRESET),
        .KP          (KP),
        .KI          (KI)
    ) u_logic (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .tdc_therm (din[49:2]),
        .tdc_sign  (din[50]),
        .band      (dout[4:0]),
        .fine      (dout[12:5]),
        .div8      (dout[13]),
        .dither    (dout[16:14])
    );

endmodule
