* {{TITLE}}
{{MODELS}}
.include "{{NETLIST}}"
.option seed=1
.temp {{TEMPERATURE}}
.option noinit klu method=gear reltol={{RELTOL}} chgtol=1e-18

.param vdd={{VDD}}
.param offset=0 load=0
{{PARAMS}}

* supplies
{{SUPPLIES}}

* inputs: every edge starts at its own time, and the moving one also at direction times the offset
{{SOURCES}}

x0 {{PORTS}} {{CELL}}

* loads
{{LOADS}}

.control
setplot const
{{VECTORS}}
{{SEARCH}}
.endc
.end
