level shifter: delay, output crossing and idle supply current

.include cells/level_shifter.spice

* supplies
vavdd avdd 0 {vdd}
vvddl vddl 0 {vdd_logic}

* input from a logic driver, low at the operating point so the latch starts defined
vsrc src 0 pulse(0 {vdd_logic} 10n 100p 100p 50n 120n)
rsrc src in 1k

xdut in out out_b vddl avdd 0 level_shifter

* one global control onto 16 columns of switches
cout out 0 0.5p
coutb out_b 0 0.5p

.control
set num_threads=1
save in out out_b vddl avdd vavdd#branch
tran 5p 120n

* thresholds at half of each supply
let in_mid = v(in) - v(vddl)/2
let out_mid = v(out) - v(avdd)/2
let outb_mid = v(out_b) - v(avdd)/2

* input rising at 10 ns
meas tran t_in_rise when in_mid=0 rise=1
meas tran t_out_rise when out_mid=0 rise=1
meas tran t_outb_fall when outb_mid=0 fall=1
meas tran t_cross_rise when v(out)=v(out_b) cross=1
meas tran v_cross_rise find v(out) at=t_cross_rise

* input falling at 60 ns
meas tran t_in_fall when in_mid=0 fall=1
meas tran t_out_fall when out_mid=0 fall=1
meas tran t_outb_rise when outb_mid=0 rise=1
meas tran t_cross_fall when v(out)=v(out_b) cross=2
meas tran v_cross_fall find v(out) at=t_cross_fall

* AVDD current settled in either state
meas tran i_high avg vavdd#branch from=40n to=58n
meas tran i_low avg vavdd#branch from=100n to=118n

let delay_rise = max(t_out_rise, t_outb_fall) - t_in_rise
let delay_fall = max(t_out_fall, t_outb_rise) - t_in_fall
let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
let skew_rise_ns = (t_out_rise - t_outb_fall) * 1e9
let skew_fall_ns = (t_outb_rise - t_out_fall) * 1e9
let supply_static_ua = max(abs(i_high), abs(i_low)) * 1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "supply_static_ua = $&supply_static_ua"
echo "skew_rise_ns = $&skew_rise_ns"
echo "skew_fall_ns = $&skew_fall_ns"
echo "cross_rise_v = $&v_cross_rise"
echo "cross_fall_v = $&v_cross_fall"
.endc

.end
