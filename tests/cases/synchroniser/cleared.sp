* {{TITLE}}
{{MODELS}}
{{NETLISTS}}
.option seed=1
.temp {{TEMPERATURE}}
.option noinit klu method=gear reltol=1e-4 chgtol=1e-18

.param vdd={{VDD}}
.param period={{PERIOD}}
.param rise_clk={{RISE_clk}} fall_clk={{FALL_clk}}
.param rise_rst_n={{RISE_rst_n}} fall_rst_n={{FALL_rst_n}}
.param rise_d={{RISE_d}} fall_d={{FALL_d}}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* clock low at the start, rising at (k + 0.5) periods and falling at whole periods
vclk clk 0 pulse(0 {vdd} {period/2 - rise_clk/2} {rise_clk} {fall_clk} {period/2 - rise_clk/2 - fall_clk/2} {period})

* the clear holds through edge 0, which clears capture, and is released a period later with D rising for
* edge 1. D falls for edge 2 and rises again for edge 3.
* The clear is asserted again at 4.15 periods, after the clock has fallen and before its next rise, so that
* neither clock ramp overlaps the clear's ramp or its output edge.
vrst_n rst_n 0 pwl(0 0 {period - rise_rst_n/2} 0 {period + rise_rst_n/2} {vdd} {4.15*period - fall_rst_n/2} {vdd}
+ {4.15*period + fall_rst_n/2} 0)
vd d 0 pwl(0 0 {period - rise_d/2} 0 {period + rise_d/2} {vdd} {2*period - fall_d/2} {vdd} {2*period + fall_d/2} 0
+ {3*period - rise_d/2} 0 {3*period + rise_d/2} {vdd})

xcleared clk d rst_n vgnd vgnd vpwr vpwr held sky130_fd_sc_hd__dfrtp_4
xcapture clk held vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1

* wires
c_clk clk 0 {{CAP_clk}}
c_rst_n rst_n 0 {{CAP_rst_n}}
c_d d 0 {{CAP_d}}
c_held held 0 {{CAP_held}}
c_q q 0 {{CAP_q}}

.control
let period = {{PERIOD}}
let stop = 4.5*period
tran 1p $&stop 0 2p

meas tran clock_1 when v(clk)={{IN_RISE}} rise=2
meas tran clock_2 when v(clk)={{IN_RISE}} rise=3
meas tran clock_3 when v(clk)={{IN_RISE}} rise=4
let cleared_at = 4*period
meas tran clear when v(rst_n)={{IN_FALL}} fall=1 from=$&cleared_at to=$&stop
meas tran held_rise when v(held)={{OUT_RISE}} rise=1 from=$&clock_1 to=$&clock_2
meas tran held_fall when v(held)={{OUT_FALL}} fall=1 from=$&clock_2 to=$&clock_3
meas tran held_clear when v(held)={{OUT_FALL}} fall=1 from=$&clear to=$&stop
meas tran q_rise when v(q)={{OUT_RISE}} rise=1 from=$&clock_2 to=$&clock_3
meas tran q_fall when v(q)={{OUT_FALL}} fall=1 from=$&clock_3 to=$&cleared_at

* capture/D is the node held, because the extracted netlists carry no wire resistance
let cleared_q_rise = held_rise - clock_1
let cleared_q_fall = held_fall - clock_2
let capture_q_rise = q_rise - clock_2
let capture_q_fall = q_fall - clock_3
let clear_q_fall = held_clear - clear
echo settle cleared_q_rise = $&cleared_q_rise
echo settle cleared_q_fall = $&cleared_q_fall
echo settle capture_d_rise = $&cleared_q_rise
echo settle capture_d_fall = $&cleared_q_fall
echo settle capture_q_rise = $&capture_q_rise
echo settle capture_q_fall = $&capture_q_fall
echo settle clear_q_fall = $&clear_q_fall
echo settle clear_d_fall = $&clear_q_fall
.endc
.end
