* {{TITLE}}
{{MODELS}}
{{NETLISTS}}
.option seed=1
.temp {{TEMPERATURE}}
.option noinit klu method=gear reltol=1e-4 chgtol=1e-18

.param vdd={{VDD}}
.param period={{PERIOD}}
.param rise_clk={{RISE_clk}} fall_clk={{FALL_clk}}
.param rise_d={{RISE_d}} fall_d={{FALL_d}}

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* clock low at the start, rising at (k + 0.5) periods and falling at whole periods
vclk clk 0 pulse(0 {vdd} {period/2 - rise_clk/2} {rise_clk} {fall_clk} {period/2 - rise_clk/2 - fall_clk/2} {period})

* edges 0 and 1 clear both stages, D rises for edge 2 and falls for edge 3
vd d 0 pwl(0 0 {2*period - rise_d/2} 0 {2*period + rise_d/2} {vdd} {3*period - fall_d/2} {vdd} {3*period + fall_d/2} 0)

xsync_first clk d vgnd vgnd vpwr vpwr meta sky130_fd_sc_hd__dfxtp_1
xsync_second clk meta vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1

* wires
c_clk clk 0 {{CAP_clk}}
c_d d 0 {{CAP_d}}
c_meta meta 0 {{CAP_meta}}
c_q q 0 {{CAP_q}}

.control
let period = {{PERIOD}}
let stop = 5*period
tran 1p $&stop 0 2p

meas tran clock_2 when v(clk)={{IN_RISE}} rise=3
meas tran clock_3 when v(clk)={{IN_RISE}} rise=4
meas tran clock_4 when v(clk)={{IN_RISE}} rise=5
meas tran meta_rise when v(meta)={{OUT_RISE}} rise=1 from=$&clock_2 to=$&clock_3
meas tran meta_fall when v(meta)={{OUT_FALL}} fall=1 from=$&clock_3 to=$&clock_4
meas tran q_rise when v(q)={{OUT_RISE}} rise=1 from=$&clock_3 to=$&clock_4
meas tran q_fall when v(q)={{OUT_FALL}} fall=1 from=$&clock_4 to=$&stop

* sync_second/D is the node meta, because the extracted netlists carry no wire resistance
let first_q_rise = meta_rise - clock_2
let first_q_fall = meta_fall - clock_3
let second_q_rise = q_rise - clock_3
let second_q_fall = q_fall - clock_4
echo settle first_q_rise = $&first_q_rise
echo settle first_q_fall = $&first_q_fall
echo settle second_d_rise = $&first_q_rise
echo settle second_d_fall = $&first_q_fall
echo settle second_q_rise = $&second_q_rise
echo settle second_q_fall = $&second_q_fall
.endc
.end
