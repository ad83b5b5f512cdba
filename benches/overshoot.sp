GERCAP overshoot testbench
.param npz_used={npz} load_ohm={pz_ohm}
.include $ROOT/spice/pz_array.spice
.include $ROOT/spice/gercap_analog.spice
.include $ROOT/spice/gercap_shaper.spice
.include $ROOT/benches/fixture.spice

* 50 fC into the channel
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut vdd 0 in out pz ibias en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 gercap_analog
xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24
+ en25 en26 en27 en28 en29 vdd 0 thermometer npz={npz_used}
xdetector in 0 apd_detector cdet=3.7p idark=35n
xinjector in 0 injector q=50f t0=20n

* pz into the shaper (load_ohm = 0), 50 Ohm or 2 kOhm
.if (load_ohm < 1)
xshaper vdd 0 pz so ibias tp0 tp1 tp2 mode gercap_shaper
xpins tp0 tp1 tp2 mode vdd 0 shaper_pins tpcode=3 ct=0
xsoload so 0 so_load
.elseif (load_ohm < 100)
xload pz 0 pz_low_load
.else
xload pz 0 pz_load
.endif

* start the operating point from the bias's own solution
.nodeset v(xdut.vbp2)=0.22 v(xdut.vbp3)=0.34 v(xdut.vcas)=0.65 v(xdut.vbn6)=0.36
.nodeset v(xdut.vref)=0.33 v(xdut.vgf)=0.2 v(out)=0.33 v(in)=0.29

* Overshoot is the peak of out above its baseline over the settled level
* at the peak's time. Mf discharges Cf with a time constant near 0.6 us, so
* the settled level is an exponential through out at 80 and 160 ns after
* the charge, when the ringing has died, drawn back to the peak's time.
.csparam idark_used=35n
.control
set num_threads=1
let idark_na = idark_used * 1e9
print idark_na
save v(out) i(vdd)
tran 0.2n 200n 0 0.5n
* reject an operating point far from idle
let idle_ma = -i(vdd)[0] * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end

* clear the results so a failed measure leaves a zero
let out_base = 0
let out_peak = 0
let peak_time = 0
let out_early = 0
let out_late = 0

* measure baseline, peak and tail
meas tran out_base avg v(out) from=10n to=20n
meas tran out_peak max v(out) from=20n to=100n
meas tran peak_time max_at v(out) from=20n to=100n
meas tran out_early find v(out) at=100n
meas tran out_late find v(out) at=180n

* draw the tail back to the peak's time
let peak = out_peak - out_base
let early = out_early - out_base
let late = out_late - out_base
if peak > 1m and late > 1m and early > late and peak_time > 20n and peak_time < 100n
  let settled = early * exp((100n - peak_time) / 80n * ln(early / late))
  let overshoot_pct = (peak / settled - 1) * 100
  * A slow edge peaks below the settled level, which is no overshoot.
  if overshoot_pct < 0
    let overshoot_pct = 0
  end
  let peak_ns = (peak_time - 20n) * 1e9
  let peak_mv = peak * 1000
  let settled_mv = settled * 1000
  print peak_ns peak_mv settled_mv overshoot_pct
end
.endc
.end
