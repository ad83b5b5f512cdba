// Channel model records: linearity, pulse trains and pile-up

`timescale 1ns / 1ps

module gercap_records_tb;

    logic [5:0]  n;
    logic [29:0] en;
    real out, pz, vgf;

    integer code = 10;
    integer list;
    integer wave = 0;
    integer count;
    real every = 1.0;
    real stop_at = 0.0;
    real time_ns, charge;
    string record, list_file, wave_file;

    pz_decoder decoder (.n(n), .en(en));
    gercap_model channel (.en(en), .out(out), .pz(pz), .vgf(vgf));

    // Write out, pz and vgf on a fixed grid
    initial begin
        #0.05;
        forever begin
            if (wave != 0)
                $fdisplay(wave, "%.5e %.8e %.8e %.8e", $realtime * 1e-9, out, pz, vgf);
            #(every);
        end
    end

    // Measure one pulse from a settled channel
    task automatic single(input real charge, output real peak, output real level);
        channel.settle();
        #20;
        level = pz;
        peak = pz;
        channel.inject(charge);
        repeat (4000) begin
            #0.1;
            if (pz > peak)
                peak = pz;
        end
    endtask

    initial begin
        real peak, level;

        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("every=%f", every));
        if (!$value$plusargs("record=%s", record)) begin
            $display("error: no +record=");
            $fatal(1);
        end
        n = code[5:0];
        #1;

        // Peaks from 1 to 150 fC, each from a settled channel
        if (record == "linearity") begin
            for (int step = 1; step <= 150; step++) begin
                single(step * 1e-15, peak, level);
                $display("peak %0d %.9e", step, peak - level);
            end
            $finish;
        end

        // Pulses at the times and charges of a list, written as a record
        if (!$value$plusargs("list=%s", list_file) || !$value$plusargs("wave=%s", wave_file)) begin
            $display("error: +list= and +wave= are needed for record %s", record);
            $fatal(1);
        end
        list = $fopen(list_file, "r");
        if (list == 0) begin
            $display("error: cannot read %s", list_file);
            $fatal(1);
        end
        wave = $fopen(wave_file, "w");
        while ($fscanf(list, "%f %f\n", time_ns, charge) == 2) begin
            if (time_ns < 0.0) begin
                stop_at = -time_ns;
                break;
            end
            #(time_ns - $realtime);
            channel.inject(charge);
        end
        $fclose(list);
        if (stop_at > $realtime)
            #(stop_at - $realtime);
        $fclose(wave);
        wave = 0;
        $finish;
    end

endmodule
