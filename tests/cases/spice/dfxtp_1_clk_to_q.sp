* dfxtp_1 clock to Q at one point, written apart from settle's deck generator: slew 53.1329 ps (20 to 80 %), load 23.5923 fF, tt, 25 C
.lib "{{PDK_ROOT}}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{{NETLIST}}"
.option seed=1
.temp 25
.option noinit klu method=gear reltol=1e-5
.param ramp=88.55483p

vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0

* clock rises at 2, 6 and 10 ns; D is 1 from 3 to 7 ns, so Q rises at 6 ns and falls at 10 ns
vclk clk 0 pwl(0 0 2n 0 '2n+ramp' 1.8 4n 1.8 '4n+ramp' 0 6n 0 '6n+ramp' 1.8 8n 1.8 '8n+ramp' 0 10n 0 '10n+ramp' 1.8)
vd d 0 pwl(0 0 3n 0 3.05n 1.8 7n 1.8 7.05n 0)
x0 clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1
cq q 0 23.5923f

.control
tran 0.5p 12n 0 5p
meas tran clock_rise when v(clk)=0.9 rise=2
meas tran q_rise when v(q)=0.9 rise=1 from=6n
meas tran clock_fall when v(clk)=0.9 rise=3
meas tran q_fall when v(q)=0.9 fall=1 from=10n
meas tran q_rise_low when v(q)=0.36 rise=1 from=6n
meas tran q_rise_high when v(q)=1.44 rise=1 from=6n
meas tran q_fall_high when v(q)=1.44 fall=1 from=10n
meas tran q_fall_low when v(q)=0.36 fall=1 from=10n
let cell_rise = q_rise - clock_rise
let cell_fall = q_fall - clock_fall
let rise_transition = q_rise_high - q_rise_low
let fall_transition = q_fall_low - q_fall_high
echo settle cell_rise = $&cell_rise
echo settle cell_fall = $&cell_fall
echo settle rise_transition = $&rise_transition
echo settle fall_transition = $&fall_transition
.endc
.end
