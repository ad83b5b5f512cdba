// Channel real-number model

`timescale 1ns / 1ps

module gercap_model (
    input  logic [29:0] en,
    output real         out,
    output real         pz,
    output real         vgf
);

    localparam int FixedUnits = 10;
    localparam int AllUnits = 40;
    localparam real Edge = 1e-9;
    localparam real Pi = 3.141592653589793;

    // Block-run parameters, set by plusargs
    // The defaults are the model bench's fit at the typical corner.
    real gain = 9.14e11;           // V/C, CSA step per charge
    real rise_tau = 2.27e-9;       // s, CSA pole
    real in_level = 0.2836;        // V, input node
    real vsd_target = 0.04465;     // V, Mf drop that the servo holds
    real slope = 0.0334;           // V, n UT of Mf and the units
    real knee = 0.0274;            // V, drain knee of Mf
    real feedback_sat = 43.5e-9;   // A, Mf in saturation at vgf_level
    real unit_current = 45.2e-9;   // A, one unit at vgf_level
    real vgf_level = 0.1548;       // V, servo output in the block run
    real c_unit = 1.033e-12;       // F, out to drain of one unit
    real couple = 0.301;           // share of out that reaches vgf
    real share = 1.002;            // delivered share of a unit's current
    real load = 1997.0;            // Ohm, shaper input
    real series = 199.6;           // Ohm, from the bus to pz
    real c_pz = 1.45e-15;          // F, across the load
    real c_bus = 2.25e-12;         // F, bus to vss with every unit on
    real c_dummy = 1.03e-12;       // F, dummy of one unit that is off
    real servo_rate = 2.93e5;      // 1/s, dvgf/dt per volt of drop error
    real enc = 6.16e-17;           // C rms, noise charge of one pulse
    real dark = 35e-9;             // A, APD dark current
    real step = 0.1e-9;            // s, integration step
    integer seed = 1;

    // State
    real charge_on_cf;             // C, what the amplifier has integrated
    real servo_level;              // V, vgf without the coupled pulse
    real out_rest;                 // V, out before any pulse
    real edge_current = 0.0;       // A, injection in progress
    real edge_charge = 0.0;        // C, still to be injected
    real delivered = 0.0;          // C, charge into the load since time 0
    real bus;                      // V, common drain side of the switches
    int  units;

    // Mf from out to in and one saturated unit from out to pz
    function automatic real feedback_law(input real source, input real gate, input real drain);
        return feedback_sat * $exp((source - gate - (out_rest - vgf_level)) / slope)
               * (1.0 - $exp(-(source - drain) / knee));
    endfunction

    function automatic real unit_law(input real source, input real gate);
        return unit_current * $exp((source - gate - (out_rest - vgf_level)) / slope);
    endfunction

    // Draw a normal value from the seed by Box and Muller
    function automatic real normal();
        real first, second;
        first = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * Pi * second);
    endfunction

    // Inject a charge through the 1 ns edge, noise charge added
    task automatic inject(input real charge);
        real noisy;
        noisy = charge + enc * normal();
        edge_current += noisy / Edge;
        edge_charge += noisy;
    endtask

    // Read the parameters
    task automatic read_parameters();
        void'($value$plusargs("gain=%f", gain));
        void'($value$plusargs("rise_tau=%f", rise_tau));
        void'($value$plusargs("in_level=%f", in_level));
        void'($value$plusargs("vsd_target=%f", vsd_target));
        void'($value$plusargs("slope=%f", slope));
        void'($value$plusargs("knee=%f", knee));
        void'($value$plusargs("feedback_sat=%f", feedback_sat));
        void'($value$plusargs("unit_current=%f", unit_current));
        void'($value$plusargs("vgf_level=%f", vgf_level));
        void'($value$plusargs("c_unit=%f", c_unit));
        void'($value$plusargs("couple=%f", couple));
        void'($value$plusargs("share=%f", share));
        void'($value$plusargs("load=%f", load));
        void'($value$plusargs("series=%f", series));
        void'($value$plusargs("c_pz=%f", c_pz));
        void'($value$plusargs("c_bus=%f", c_bus));
        void'($value$plusargs("c_dummy=%f", c_dummy));
        void'($value$plusargs("servo_rate=%f", servo_rate));
        void'($value$plusargs("enc=%f", enc));
        void'($value$plusargs("dark=%f", dark));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("seed=%d", seed));
    endtask

    // Start settled at the dark current
    // vgf is set so that Mf carries the dark current at the target drop, and
    // the units' DC current flows through the series resistor into the load.
    task automatic settle();
        units = FixedUnits + $countones(en);
        out_rest = in_level + vsd_target;
        out = out_rest;
        charge_on_cf = vsd_target / gain;
        servo_level = vgf_level - slope * $ln(dark / feedback_law(out_rest, vgf_level, in_level));
        vgf = servo_level;
        pz = units * share * load * unit_law(out, vgf);
        bus = pz * (1.0 + series / load);
    endtask

    initial begin
        read_parameters();
        #0 settle();
        forever
            #(step * 1e9) advance();
    end

    // Advance one step
    task automatic advance();
        real injected, out_next, drive, c_total, pz_sum, bus_next;

        units = FixedUnits + $countones(en);

        // charge on Cf: the injection and the dark current in, Mf out
        injected = edge_current * step;
        if (injected * injected >= edge_charge * edge_charge) begin
            injected = edge_charge;
            edge_current = 0.0;
        end
        edge_charge -= injected;
        charge_on_cf += injected + step * (dark - feedback_law(out, vgf, in_level));

        // amplifier pole between the integrated charge and out
        out_next = in_level + gain * charge_on_cf
                   + (out - in_level - gain * charge_on_cf) * $exp(-step / rise_tau);

        // servo integrates Mf's drop error onto vgf
        servo_level -= step * servo_rate * (out_next - in_level - vsd_target);
        vgf = servo_level + couple * (out_next - out_rest);

        // units onto the bus, then through the series resistor into the load
        // Both nodes are implicit, because Rs Cpz is far below the step.
        drive = units * share;
        c_total = c_bus + (AllUnits - units) * c_dummy + drive * c_unit;
        pz_sum = c_pz / step + 1.0 / series + 1.0 / load;
        bus_next = (c_total * bus / step + drive * c_unit * (out_next - out) / step
                    + drive * unit_law(out_next, vgf) + c_pz * pz / (step * series * pz_sum))
                   / (c_total / step + 1.0 / series - 1.0 / (series * series * pz_sum));
        pz = (c_pz * pz / step + bus_next / series) / pz_sum;
        bus = bus_next;
        delivered += step * pz / load;
        out = out_next;
    endtask

endmodule
