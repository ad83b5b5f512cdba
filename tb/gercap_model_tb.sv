// Channel model testbench for one pulse

`timescale 1ns / 1ps

module gercap_model_tb;

    logic [5:0]  n;
    logic [29:0] en;
    real out, pz, vgf;

    real charge = 50e-15;
    real inject_at = 100.0;
    real stop_at = 400.0;
    integer code = 10;
    integer wave = 0;
    string wave_file;
    real baseline, peak, start_charge;
    int samples;

    pz_decoder decoder (.n(n), .en(en));
    gercap_model channel (.en(en), .out(out), .pz(pz), .vgf(vgf));

    // Sample pz and write the record
    always #0.1 begin
        if ($realtime >= inject_at - 20.0 && $realtime < inject_at) begin
            baseline += pz;
            samples++;
        end
        if ($realtime >= inject_at && pz > peak)
            peak = pz;
        if (wave != 0)
            $fdisplay(wave, "%.4e %.8e %.8e %.8e", $realtime * 1e-9, out, pz, vgf);
    end

    initial begin
        void'($value$plusargs("charge=%f", charge));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("inject_at=%f", inject_at));
        void'($value$plusargs("stop_at=%f", stop_at));
        if ($value$plusargs("wave=%s", wave_file))
            wave = $fopen(wave_file, "w");
        n = code[5:0];
        baseline = 0.0;
        samples = 0;
        peak = -1.0;

        // Inject one pulse
        #(inject_at);
        start_charge = channel.delivered;
        channel.inject(charge);
        #(stop_at - inject_at);

        baseline /= samples;
        $display("model_baseline_mv = %.6f", baseline * 1e3);
        $display("model_peak_mv = %.6f", (peak - baseline) * 1e3);
        $display("model_charge_fc = %.6f",
                 (channel.delivered - start_charge
                  - baseline / channel.load * (stop_at - inject_at) * 1e-9) * 1e15);
        if (wave != 0)
            $fclose(wave);
        $finish;
    end

endmodule
