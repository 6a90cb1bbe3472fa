* urrail pin capacitance {cell} {pin} {state} at {temperature} C and {vdd} V
.lib "{models}" {section}
{model_hashes}
{netlist}
.option temp={temperature} abstol=1e-15 reltol=1e-6 gmin=1e-12 itl1=100 gminsteps=1 srcsteps=1
Xdut {ports} {cell}
{sources}
.control
{analysis}
.endc
.end
