GERCAP rest level of so
.param npz_used=25 mode_used=0 tpcode_used=3 idark_used=35n charge_used=0
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge_used} t0=100n

* rest of so at N = 25, 35 nA and PET, then over N, dark current and mode
.control
set num_threads=1
op
let so_rest_mv = v(so) * 1000
print so_rest_mv
set highest = $&so_rest_mv
set lowest = $&so_rest_mv
let gate_mv = v(xdut.vgf) * 1000
set gate_highest = $&gate_mv
set gate_lowest = $&gate_mv
foreach units 10 40
  foreach dark 10n 60n
    foreach ct 0 1
      alterparam npz_used = $units
      alterparam idark_used = $dark
      alterparam mode_used = $ct
      reset
      op
      * reject an operating point far from idle
      let idle_ma = -(i(vdd) + i(vddsh)) * 1000
      if idle_ma < 0.8 or idle_ma > 3
        echo "error: supply current at the operating point is far from idle"
        quit 3
      end
      let level = v(so) * 1000
      if level > $highest
        set highest = $&level
      end
      if level < $lowest
        set lowest = $&level
      end

      * vgf follows the dark current, which shows that each case ran
      let gate = v(xdut.vgf) * 1000
      if gate > $gate_highest
        set gate_highest = $&gate
      end
      if gate < $gate_lowest
        set gate_lowest = $&gate
      end
    end
  end
end
let so_spread_mv = $highest - $lowest
let vgf_spread_mv = $gate_highest - $gate_lowest
print so_spread_mv vgf_spread_mv
.endc
.end
