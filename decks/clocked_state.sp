* urrail clocked state {cell} {mode} {state} at {temperature} C and {vdd} V
.lib "{models}" {section}
{model_hashes}
{netlist}
.option temp={temperature} abstol=1e-15 reltol=1e-6 itl1={itl1} gminsteps={gminsteps} srcsteps={srcsteps}
.param {levels}
.param {seeds}
Xdut {ports} {cell}
.nodeset {nodesets}
{sources}
.control
tran {step} {stop}
let last = length(time) - 1
print{outputs_last}
{seeding}
reset
{analysis}
.endc
.end
