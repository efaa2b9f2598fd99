* {{TITLE}}
{{MODELS}}
.include "{{NETLIST}}"
.option seed=1
.temp {{TEMPERATURE}}
* the default chgtol of 1e-14 C dwarfs the charge on these nets and lets the time step grow across fast
* output edges (36 ps for 26 ps at a 1 ns clock slew), so it is set far below it
.option noinit klu method=gear reltol={{RELTOL}} chgtol=1e-18

.param vdd={{VDD}}
.param offset=0
{{PARAMS}}

* supplies
{{SUPPLIES}}

* inputs: every edge starts at its own time, and the moving one also at its direction times the offset
{{SOURCES}}

x0 {{PORTS}} {{CELL}}

* loads
{{LOADS}}

* the stored value of a run that starts from the operating point
{{NODESETS}}

* the state of a preceding run, held while the operating point is solved
{{HOLDS}}
.end
