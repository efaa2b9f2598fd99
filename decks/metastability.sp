* {{TITLE}}
{{MODELS}}
.include "{{NETLIST}}"
.option seed=1
.temp {{TEMPERATURE}}
* The time step is held at the largest step (trtol far above any truncation error) and the moving edge is
* a behavioural ramp with no breakpoints, so runs at nearby offsets take the same time points and differ
* smoothly. An adaptive step or a moving breakpoint makes the outcome jump at offsets near 1e-17 s.
.option noinit klu method=gear reltol=1e-7 abstol=1e-12 vntol=1e-11 trtol=1e9 chgtol=1e-18

.param vdd={{VDD}}
.param coarse=0 resid=0 load={{LOAD}}

* supplies
{{SUPPLIES}}

* inputs: the data edge, or a slave's opening clock edge, crosses its threshold coarse + resid before the
* closing clock edge
{{SOURCES}}

x0 {{PORTS}} {{CELL}}

* loads
{{LOADS}}

.control
setplot const
let t_close = {{T_CLOSE}}
let stop = {{STOP}}
let largest = {{LARGEST}}
let dstar = -1
let fixed = {{LEVEL}}
let x = 0
{{VECTORS}}
{{CONTROL}}
.endc
.end
