// Pole-zero unit decoder

`timescale 1ns / 1ps

module pz_decoder (
    input  logic [5:0]  n,
    output logic [29:0] en
);

    localparam int MinUnits = 10;
    localparam int MaxUnits = 40;

    logic [5:0] count;

    always_comb begin
        // Clamp the request and drop the fixed units
        if (n < 6'(MinUnits))
            count = 6'd0;
        else if (n > 6'(MaxUnits))
            count = 6'(MaxUnits - MinUnits);
        else
            count = n - 6'(MinUnits);

        // Build the thermometer code
        for (int i = 0; i < 30; i++)
            en[i] = (6'(i) < count);
    end

endmodule
