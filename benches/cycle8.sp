Weight of the light in cycle 8: integrator and PGA from the integrator reset release to the window's start

.param tclk = 250n
* Cycle 5 of the frame at t = 0. The float cycle is the sequencer's.
.param float_cycle = 8
.param thold = {tclk}
.param trelease = {2*tclk}
.param tstart = {3*tclk}
.param tfloat = {(float_cycle - 5)*tclk}
.param treconnect = 2u
.param tend = 3.7u

* Test light, set by each run below
.param q8 = 0
.param qafter = 0
.param isteady = 0
.param reconnect = 0

* Supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_source vref_bench 0 2.0
rref vref_bench vref 50
vcmi_source vcmi_src 0 0.6
rcmi vcmi_src vcmi 25k
cw_vcmi vcmi 0 30f

* Sequencer controls through the channel's level shifters
* The four unit controls of each kind share one shifter here; in the channel each has its own.
vtrack track_bench 0 pwl(0 {dvdd} {thold} {dvdd} {thold + 1n} 0)
vreset reset_bench 0 pwl(0 {dvdd} {trelease} {dvdd} {trelease + 1n} 0)
vpga_reset pga_reset_bench 0 pwl(0 {dvdd} {tstart} {dvdd} {tstart + 1n} 0)
vunit_out unit_out_bench 0 pwl(0 0 {tstart} 0 {tstart + 1n} {dvdd})
vunit_ref unit_ref_bench 0 pwl(0 {dvdd} {tstart} {dvdd} {tstart + 1n} 0)
vfloat float_bench 0 pwl(0 0 {tfloat} 0 {tfloat + 1n} {dvdd} {treconnect} {dvdd}
+ {treconnect + 1n} {dvdd*(1 - reconnect)})
rtrack track_bench track 1k
rreset reset_bench reset 1k
rpga_reset pga_reset_bench pga_reset 1k
runit_out unit_out_bench unit_out 1k
runit_ref unit_ref_bench unit_ref 1k
rfloat float_bench float 1k
xlu_track dvdd 0 avdd 0 track sw_track sw_track_b level_up
xlu_reset dvdd 0 avdd 0 reset sw_reset sw_reset_b level_up
xlu_pga_reset dvdd 0 avdd 0 pga_reset sw_pga_reset sw_pga_reset_b level_up
xlu_unit_out dvdd 0 avdd 0 unit_out sw_out sw_out_b level_up
xlu_unit_ref dvdd 0 avdd 0 unit_ref sw_ref sw_ref_b level_up
xlu_float dvdd 0 avdd 0 float sw_float sw_float_b level_up

* Bias cell; the outputs that feed no block here go into diodes like the blocks' own
xbias avdd 0 ib_int ib_pga ib_sh ib_c0 ib_c1 ib_c2 ib_c3 bias
xd_sh ib_sh ib_sh 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c0 ib_c0 ib_c0 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c1 ib_c1 ib_c1 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c2 ib_c2 ib_c2 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c3 ib_c3 ib_c3 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1

* Integrator and PGA with the channel's wire loads; Cc stays connected
xint avdd 0 ib_int vcmi in int_out sw_reset sw_reset_b sw_track sw_track_b sw_float integrator
xpga avdd 0 ib_pga vref int_out pga_out sw_pga_reset sw_pga_reset_b avdd 0
+ sw_out sw_out_b sw_out sw_out_b sw_out sw_out_b sw_out sw_out_b
+ sw_ref sw_ref_b sw_ref sw_ref_b sw_ref sw_ref_b sw_ref sw_ref_b pga
cw_int_out int_out 0 60f
cw_pga_out pga_out 0 80f
cw_vref vref 0 100f

* Photodiode and its light: charge in the last 230 ns of cycle 8, the same charge in the last 230 ns of
* cycle 10, and steady light from cycle 5 on, through the reading. A run with reconnect = 1 ends at gain 1,
* as after a range decision.
cpd in 0 25p
cw_in in 0 100f
i8 in 0 pwl(0 0 {tstart + 20n} 0 {tstart + 22n} {q8/228n} {tstart + 248n} {q8/228n} {tstart + 250n} 0)
iafter in 0 pwl(0 0 {tstart + 520n} 0 {tstart + 522n} {qafter/228n} {tstart + 748n} {qafter/228n}
+ {tstart + 750n} 0)
isteady in 0 {isteady}

.save v(pga_out) v(xpga.s) v(xpga.release) v(xint.close)
.tran 2n {tend}

.control
* Runs: dark, the reference charge after the float, the charge in cycle 8 and steady light, at gain 8;
* then dark, the reference and steady light ending at gain 1 with eight times the charge. Each reading is the
* charge on the PGA units, which counts from the PGA's release. Steady light is read as the time it seems to
* have been on, against the window from the release; its shortfall over a 25 us window is what the trim,
* which sees steady light, leaves on light timed by LED. The float and the release are timed where the
* unit switches' gate and the PGA reset switch's gate cross 1.3 V, about where each switch turns off.
let reading = vector(7)
let run_ok = 1
let index = 0
while index < 7
  alterparam q8 = 0
  alterparam qafter = 0
  alterparam isteady = 0
  alterparam reconnect = 0
  if index = 1
    alterparam qafter = 0.162e-12
  end
  if index = 2
    alterparam q8 = 0.162e-12
  end
  if index = 3
    alterparam isteady = 81e-9
  end
  if index >= 4
    alterparam reconnect = 1
  end
  if index = 5
    alterparam qafter = 1.296e-12
  end
  if index = 6
    alterparam isteady = 648e-9
  end
  reset
  tran 2n 3.7u
  let last = length(time) - 1
  if time[last] < 3.699e-6
    echo "cycle8: run $&index ended early"
    let run_ok = 0
  end
  let reading[index] = v(pga_out)[last] - v(xpga.s)[last]
  if index = 0
    let t_float = 0
    let t_release = 0
    meas tran t_float when v(xint.close) = 1.3 fall = 1
    meas tran t_release when v(xpga.release) = 1.3 rise = 1
    if t_float < 700e-9 or t_release < 700e-9
      echo "cycle8: no float or no PGA release edge in the dark run"
      let run_ok = 0
    end
  end
  let index = index + 1
end
if run_ok = 1
  let step8 = reading[1] - reading[0]
  let step1 = reading[5] - reading[4]
  let weight8 = (reading[2] - reading[0]) / step8
  let window = 3.7e-6 - tran1.t_release
  let dev8_ns = 1e9 * ((reading[3] - reading[0]) / step8 * 0.162e-12 / 81e-9 - window)
  let dev1_ns = 1e9 * ((reading[6] - reading[4]) / step1 * 1.296e-12 / 648e-9 - window)
  let steady8_pct = 100 * dev8_ns * 1e-9 / 25e-6
  let steady1_pct = 100 * dev1_ns * 1e-9 / 25e-6
  let split_pct = steady8_pct - steady1_pct
  let release_ns = 1e9 * (tran1.t_release - 750e-9)
  let float_ns = 1e9 * (tran1.t_float - 750e-9)
  let gap_ns = release_ns - float_ns
  let weight_error_pct = 100 * abs(1 - weight8) * 250e-9 / 25e-6
  let split_abs_pct = abs(split_pct)
  let step8_mv = 1e3 * step8
  let step1_mv = 1e3 * step1
  echo "step8_mv = $&step8_mv"
  echo "step1_mv = $&step1_mv"
  echo "weight8 = $&weight8"
  echo "release_ns = $&release_ns"
  echo "float_ns = $&float_ns"
  echo "dev8_ns = $&dev8_ns"
  echo "dev1_ns = $&dev1_ns"
  echo "steady8_pct = $&steady8_pct"
  echo "steady1_pct = $&steady1_pct"
  echo "split_pct = $&split_pct"
  echo "split_abs_pct = $&split_abs_pct"
  echo "gap_ns = $&gap_ns"
  echo "weight_error_pct = $&weight_error_pct"
end
.endc
.end
