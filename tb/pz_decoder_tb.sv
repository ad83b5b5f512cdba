// Pole-zero decoder testbench through the channel model

`timescale 1ns / 1ps

module pz_decoder_tb;

    localparam real Charge = 50e-15;
    localparam real Settle = 20.0;
    localparam real Window = 1000.0;
    localparam real Tolerance = 0.01;

    logic [5:0]  n;
    logic [29:0] en;
    real out, pz, vgf;

    int failures = 0;
    int unknown_outputs = 0;
    bit driven = 1'b0;
    real charge_per_unit = 0.0;

    pz_decoder dut (
        .n (n),
        .en(en)
    );

    gercap_model channel (
        .en (en),
        .out(out),
        .pz (pz),
        .vgf(vgf)
    );

    // Count unknown enables from the first drive of the pins on
    // Samples fall half a nanosecond off the pin changes, so a sample never
    // races the decoder's own update.
    initial begin
        #0.5;
        forever begin
            if (driven)
                for (int i = 0; i < 30; i++)
                    if ($isunknown(en[i]))
                        unknown_outputs++;
            #1;
        end
    end

    // Return the units that a code should switch on
    function automatic int clamped_units(input int code);
        if (code < 10)
            return 10;
        if (code > 40)
            return 40;
        return code;
    endfunction

    // Return the expected enables
    function automatic logic [29:0] expected(input int code);
        longint mask;
        mask = (64'd1 << (clamped_units(code) - 10)) - 64'd1;
        return mask[29:0];
    endfunction

    // Inject one pulse and return the charge delivered above the baseline
    task automatic delivered_charge(output real charge);
        real start, level;
        level = pz;
        start = channel.delivered;
        channel.inject(Charge);
        #(Window);
        charge = channel.delivered - start - level / channel.load * Window * 1e-9;
    endtask

    // Apply one code and compare the enables and the delivered charge
    task automatic check(input int code);
        logic [29:0] want;
        int units;
        real charge, ratio;
        bit shape_ok;

        // Start each code from a settled channel
        // Pulses 1 us apart would move Mf's bias through the servo, so the
        // model is set back to its settled state once the enables are in.
        n = code[5:0];
        driven = 1'b1;
        #(Settle);
        channel.settle();

        want = expected(code);
        units = clamped_units(code);
        shape_ok = 1'b1;
        for (int i = 1; i < 30; i++)
            if (en[i] === 1'b1 && en[i - 1] !== 1'b1)
                shape_ok = 1'b0;

        delivered_charge(charge);
        if (charge_per_unit == 0.0)
            charge_per_unit = charge / units;
        ratio = charge / (charge_per_unit * units);

        if (en !== want || !shape_ok || ratio < 1.0 - Tolerance || ratio > 1.0 + Tolerance) begin
            failures++;
            $display("FAIL  n = %2d  en = %b  expected %b  thermometer %s  charge %.2f fC for %0d units (%.4f)",
                     code, en, want, shape_ok ? "ok" : "broken", charge * 1e15, units, ratio);
        end else begin
            $display("pass  n = %2d  units = %2d  charge = %7.2f fC  ratio = %.4f",
                     code, units, charge * 1e15, ratio);
        end
    endtask

    initial begin
        // Power up with the pins undriven
        #(Window);

        // Sweep every code upwards
        $display("sweep up");
        for (int code = 0; code < 64; code++)
            check(code);

        // Sweep downwards to catch stored state
        $display("sweep down");
        for (int code = 63; code >= 0; code--)
            check(code);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
