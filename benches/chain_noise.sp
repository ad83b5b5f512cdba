GERCAP chain noise testbench
.param npz_used={npz} mode_used={mode} tpcode_used=3 idark_used=35n charge_used=5f
.include $ROOT/benches/frontend_circuit.spice
xinjector in 0 injector q={charge_used} t0=100n

* unit test current for the noise analysis, and one into pz for sh_int's pole
itest 0 in dc 0 ac 1
ipole 0 pz dc 0 ac 0

* integrate the noise at so, then the response to 5 fC
* KLU is left off, because it breaks .noise.
.control
set num_threads=1

* find the operating point once: the pulse and the noise run start Newton
* from it (scripts/op_reuse.py)
op
let idle_ma = -(i(vdd) + i(vddsh)) * 1000
print idle_ma
if idle_ma < 0.8 or idle_ma > 3
  echo "error: supply current at the operating point is far from idle"
  quit 3
end
wrnodev op.ic
shell python3 $ROOT/scripts/op_reuse.py run.sp op.ic op_again.sp
source op_again.sp

save v(so)
tran 0.2n 400n 0 0.5n
wrdata so.dat v(so)

* drop the saves, so that the noise run keeps every contributor
delete all
noise v(so) itest dec 20 1k 10g 1
setplot noise2
print all > noise.txt

* sh_int's pole from s1 over a test current into pz: w |v(s1)| is flat at
* 1 / Cs above the baseline loop, so the pole sits where it has fallen by
* 3 dB from its level at 1 MHz
alter @itest[acmag]=0
alter @ipole[acmag]=1
ac dec 40 1meg 1g
let flat = mag(v(xshaper.s1)) * frequency
meas ac flat_1meg find flat at=1meg
meas ac pole_hz when flat={flat_1meg * 0.7071} fall=1
let sh_int_pole_ns = 1e9 / (2 * pi * pole_hz)
print sh_int_pole_ns
.endc
.end
