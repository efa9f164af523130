// TDC word to a signed phase error in eighths of a TDC step
module nbc_logic_decode (
    input  logic               [47:0] therm,
    input  logic                      sign,
    input  logic               [2:0]  dither_applied,
    output logic               [5:0]  count,
    output logic                      saturated,
    output logic signed        [9:0]  error
);

    // ones count, so a bubble costs one step at most
    always_comb begin
        count = 6'd0;
        for (int i = 0; i < 48; i++)
            count = count + {5'd0, therm[i]};
    end

    assign saturated = (count == 6'd48);

    // s(n + 1/2), then add back the delay the dither put on the reference
    logic signed [9:0] magnitude;
    assign magnitude = $signed({1'b0, count, 3'b100});
    assign error = (sign ? magnitude : -magnitude) + $signed({7'd0, dither_applied});

endmodule
