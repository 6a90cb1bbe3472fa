* urrail arc {cell} {arc} {side} input {input_edge} at {temperature} C and {vdd} V, transition {transition} s into {capacitance} F
.lib "{models}" {section}
{model_hashes}
{netlist}
.option temp={temperature}
* {measurement}
{parameters}
Xdut {ports} {cell}
{sources}
{load}
.control
{analysis}
.endc
.end
