* urrail three-state output {cell} {pin} with the driver off in {state} at {temperature} C and {vdd} V, stepped from {from} V to {to} V in {ramp} s
.lib "{models}" {section}
{model_hashes}
{netlist}
.option temp={temperature}
* {measurement}
{parameters}
Xdut {ports} {cell}
{sources}
.control
{analysis}
.endc
.end
