// Pole-zero decoder testbench

`timescale 1ns / 1ps

module pz_decoder_tb;

    logic [5:0]  n;
    logic [29:0] en;

    int failures = 0;
    int unknown_outputs = 0;

    pz_decoder dut (
        .n (n),
        .en(en)
    );

    // Return the expected enables from the unit count
    function automatic logic [29:0] expected(input int code);
        int units;
        longint mask;
        units = code;
        if (units < 10) units = 10;
        if (units > 40) units = 40;
        mask = (64'd1 << (units - 10)) - 64'd1;
        return mask[29:0];
    endfunction

    // Apply one code and compare
    task automatic check(input int code);
        logic [29:0] want;
        int unknown_bits;
        int ones;
        bit shape_ok;

        n = code[5:0];
        #10;

        want = expected(code);
        unknown_bits = 0;
        ones = 0;
        shape_ok = 1'b1;
        for (int i = 0; i < 30; i++) begin
            if ($isunknown(en[i]))
                unknown_bits++;
            else if (en[i])
                ones++;
            if (i > 0 && en[i] === 1'b1 && en[i - 1] !== 1'b1)
                shape_ok = 1'b0;
        end

        unknown_outputs += unknown_bits;
        if (en !== want || !shape_ok) begin
            failures++;
            $display("FAIL  n = %2d  en = %b  expected %b  thermometer %s",
                     code, en, want, shape_ok ? "ok" : "broken");
        end else begin
            $display("pass  n = %2d  enabled = %2d  en = %b", code, ones, en);
        end
    endtask

    initial begin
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
