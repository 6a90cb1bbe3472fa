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
* the clocking transient sets the stored bit at ngspice's default tolerances and gmin, whatever the operating points
* before it left, and the operating points take the deck's own
.control
option reltol=1e-3 abstol=1e-12 gmin=1e-12
tran {step} {stop}
let last = length(time) - 1
print{outputs_last}
{seeding}
reset
option reltol=1e-6 abstol=1e-15
{analysis}
.endc
.end
