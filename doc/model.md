# Channel model

model/gercap_model.sv is a real-number SystemVerilog model of the channel from the input charge to the pole-zero output. It takes the 30 enables from the decoder, so a testbench drives the pins through rtl/pz_decoder.sv as the channel does, and it gives out, pz and vgf as real voltages. A testbench injects a charge with the task `inject(q)`, where q is the magnitude of the negative charge that the APD delivers. The charge enters over a 1 ns edge, as in the transistor benches. Every parameter is read from a plusarg of the same name, and the defaults in the source are the model bench's fit at the typical corner.

## Equations

The amplifier integrates the charge on Cf, less what Mf returns, and out follows the integrated charge through one pole:

    dq/dt   = i_inject + I_dark - I_f(out, vgf, in)
    d out/dt = (in + A q - out) / tau_r

Mf and every pole-zero unit follow one weak-inversion law. Mf sits between out and in, and its drain term keeps it linear. Each unit sits between out and the bus, which is near vss, so it is saturated:

    I_f = I_f,sat exp((out - vgf - V_sg0) / (n U_T)) (1 - exp(-(out - in) / V_knee))
    I_u = I_u,0   exp((out - vgf - V_sg0) / (n U_T))

V_sg0 is Mf's source-gate voltage in the block run. The servo integrates the error of Mf's drop onto vgf, and the unit gates add a share c of out's swing to it:

    d v_s/dt = -K (out - in - V_target)
    vgf      = v_s + c (out - out_rest)

The N units deliver a share k of their current onto the bus, the common node of their switches, and the capacitor current depends on the voltage across each unit. The bus holds Cbus to vss and, through the pz_switch of each of the 40 - N units that are off, that unit's dummy Cd. The bus reaches pz through the series resistor Rs, and pz carries the load RL with Cpz across it:

    (Cbus + (40 - N) Cd + N k Cu) d bus/dt = N k (Cu d out/dt + I_u) - (bus - pz) / Rs
    Cpz dpz/dt = (bus - pz) / Rs - pz / RL

N is 10 plus the number of enables that are high. The dummies are sized so that Cd equals k Cu, so the bus carries the same capacitance at every N, and the load pole into 2 kOhm is (RL + Rs)(Cbus + 40 k Cu), 96 ns at tt. Both nodes are integrated implicitly, because Rs Cpz is far below the time step. The decay of out is set by Mf's law, about tau_f = Cf / (g_m (1 - c) + g_ds) for a small pulse. The model starts settled: v_s is chosen so that Mf carries the dark current at V_target, pz starts at N k RL I_u, and the bus sits above it by the drop across Rs. Noise enters as a charge drawn for each pulse from a seeded normal distribution whose standard deviation is the ENC estimate, so the spread of the peaks is that of the ENC after the 50 ns CR-RC shaper. ngspice's devices are silent in a transient, so the model bench runs the model with the noise term off, and the peak error it reports comes from the signal alone.

## Parameters

The model bench (scripts/model_bench.py, `model` in signoff/gercap.toml) runs six block simulations at each corner through the corner's header and the netlists that signoff gives it, the extracted csa_core and mf_unit among them, and fits the parameters in scripts/model_fit.py. No parameter comes from the pz peak of the whole channel that the model is compared with.

| Parameter | Block run | How it is taken |
|---|---|---|
| A, tau_r | core: csa_core with csa_bias, dark_servo and its load of N units into RL, 50 fC, transient from the operating point | A from out's step, corrected for the decay during the rise; tau_r from out's 10-90% rise with the same decay |
| in, V_target, V_sg0 | core, operating point | node voltages |
| c | core, transient | vgf's step over out's step at out's peak |
| n U_T, I_u,0 | mf_unit at the core's operating point, vgf swept by 30 mV | slope of log(I) of a unit whose drain is at pz's level |
| I_f,sat, V_knee | mf_unit, in swept 150 mV below out | fit of Mf's drain law |
| Cu | mf_unit, AC at 10 MHz with vgf moving by c | drain current over out's swing |
| RL | pz_array with its rppd load, operating point | v(pz) over the load current |
| Rs, Cpz | pz_array with its rppd load and thermometer enables, AC from 0.1 to 200 MHz with vgf moving by c | relative least squares of v(bus) / v(pz) - 1 = Rs / RL + s Rs Cpz |
| k, Cbus, Cd | the same AC run at N = 10 and at N = 40 | relative least squares of the transfer from out to the bus at each N, reweighted by the last solution until the error is that of the transfer. k comes from N = 10, Cbus from N = 40, and Cd is the bus capacitance that the 30 units switched in at N = 40 take away, over 30 |
| K | servo loop bench (N = 10) | K = 2 pi f_c g_f / g_m from the servo's crossover |
| ENC | noise bench | the ENC estimate |

The bench then runs the model in Icarus for 50 fC at N = 10 through the decoder, runs the whole channel (gercap_channel with the decoder in d_cosim) from its operating point for the same charge, and prints the error of the pz peak above its baseline (peak_error_pct, at most 5%). N = 10 is the setting at which the decoder's outputs start in their settled state, so that run needs no supply ramp, and at which 30 dummies load the bus, so the comparison covers them. The bench takes about 33 CPU-seconds at tt.

## Limits of the model

The amplifier is linear, and the model has no swing limit at X or out, so it cannot show the onset of saturation. vgf has no output range, so the model does not show a rate or dark current that drives the servo out of its range. A change of N takes effect at once, while in the channel the units switched in or out disturb out and vgf for 15 to 50 us (see the datasheet). The model ignores the resistance of the pz_switch transistors (about 300 Ohm against 1 pF, 0.3 ns) and the load's own pole apart from Cpz. The bench logs the array fit's largest relative error over the band (array_misfit, about 1% at tt).
