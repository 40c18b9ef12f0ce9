Kobalt-span pulsed: one auto-ranged frame of LED-timed light with a supply droop, whole circuit at tt
* The photodiode current follows the sequencer's LED output 500 ns late, the driver delay that the datasheet
* allows, with edges of 30 ns. While the light is on, AVDD is 100 mV lower, pulled down in about 100 ns.

.include $ROOT/benches/channel.inc
.param tfirst = 4u
.param tframe = {122*tclk}
.param q = {charge_pc*1p}
.param led_cycles = 86

vforce force 0 0
vfrange2 frange2 0 0
vfrange1 frange1 0 0
vfrange0 frange0 0 0

* LED pin, delayed by 500 ns as logic and brought back with the driver's edges, 30 ns for the light and 100 ns
* for the supply droop. A lossless line in place of the digital delay stopped the power-up with "timestep too small".
aled_pin [led] [d_led_pin] led_pin_bridge
.model led_pin_bridge adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1n fall_delay=1n
aled_delay d_led_pin d_light led_delay
.model led_delay d_buffer rise_delay=499n fall_delay=499n
alight [d_light] [light] light_bridge
.model light_bridge dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=30n t_fall=30n
adroop [d_light] [droop] droop_bridge
.model droop_bridge dac_bridge out_low=0 out_high=0.1 out_undef=0 t_rise=100n t_fall=100n

* Photodiode current in proportion to the light, and AVDD pulled down by the droop
gpd in 0 light 0 {q/(led_cycles*tclk)}
edroop avdd_droop 0 droop 0 1

* Designed range at the corner's MIM density, from the boundaries of the range table
.param boundary_scale = {cmim*1p}
.param range_designed = {q > 6.48*boundary_scale ? 7 : q > 3.24*boundary_scale ? 6 : q > 1.62*boundary_scale ? 5
+ : q > 1.19*boundary_scale ? 4 : q > 0.81*boundary_scale ? 3 : q > 0.405*boundary_scale ? 2
+ : q > 0.2025*boundary_scale ? 1 : 0}
vrange range_param 0 {range_designed}
vgain light_gain 0 {q/(led_cycles*tclk)}

.save v(range_param) v(light_gain) v(cmim_param) v(dvdd) v(out) v(sar) v(vref) v(range2) v(range1) v(range0)
.save v(valid) v(ovr) v(led) v(light) v(avdd)

.control
let tclk = 250n
let tframe = 122*tclk
let tfirst = 4u
let tend = tfirst + 119*tclk + 1.2u
tran 1n $&tend 0 5n uic

* Charge delivered, and when the light and the droop came, in cycles of the frame
meas tran light_area integ v(light) from=0 to=$&tend
let q_delivered = light_area*v(light_gain)[0]*1e12
let led_level = 0.5*v(dvdd)[length(v(dvdd)) - 1]
meas tran led_on when v(led)=$&led_level rise=1 td=$&tfirst
meas tran led_off when v(led)=$&led_level fall=1 td=$&tfirst
meas tran light_on when v(light)=0.5 rise=1 td=$&tfirst
meas tran light_off when v(light)=0.5 fall=1 td=$&tfirst
let avdd_level = v(avdd)[length(v(avdd)) - 1] - 0.05
meas tran droop_start when v(avdd)=$&avdd_level fall=1 td=$&tfirst
meas tran droop_end when v(avdd)=$&avdd_level rise=1 td=$&tfirst
let led_on_cycle = (led_on - tfirst)/tclk
let led_off_cycle = (led_off - tfirst)/tclk
let light_on_cycle = (light_on - tfirst)/tclk
let light_off_cycle = (light_off - tfirst)/tclk
let droop_start_cycle = (droop_start - tfirst)/tclk
let droop_end_cycle = (droop_end - tfirst)/tclk
echo "pulsed: $&q_delivered pC delivered; LED cycles $&led_on_cycle to $&led_off_cycle, light $&light_on_cycle to $&light_off_cycle, droop $&droop_start_cycle to $&droop_end_cycle"

* A vector needs two values, so the one frame's entries are given twice.
let nframes = 1
let rv = v(range_param)[0]
compose charges values $&q_delivered $&q_delivered
compose ranges values $&rv $&rv
compose ovrs values 0 0
compose clips values 0 0
.endc
.include $ROOT/benches/frames_record.inc
.end
