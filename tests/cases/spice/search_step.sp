* constraint search on a step: a trial passes once the offset reaches the task's edge
v_one one 0 1
r_one one 0 1k

.control
* ngspice in batch mode voids a deck that holds no analysis
op
setplot const
{{VECTORS}}
{{SEARCH}}
.endc
.end
