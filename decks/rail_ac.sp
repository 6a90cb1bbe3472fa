* urrail rail admittance {cell} {mode} {arc} in {state} at {temperature} C and {vdd} V
.lib "{models}" {section}
{model_hashes}
{netlist}
.option temp={temperature} abstol=1e-15 reltol=1e-6 itl1={itl1} gminsteps={gminsteps} srcsteps={srcsteps}
Xdut {ports} {cell}
{sources}
.control
{analysis}
.endc
.end
