* urrail arc {cell} {arc} {side} input {input_edge} at {temperature} C and {vdd} V, transition {transition} s into {capacitance} F
.lib "{models}" {section}
{model_hashes}
{netlist}
.option temp={temperature}
* delay at {delay_threshold} of the swing, transition from {slew_lower} to {slew_upper} derated by {slew_derate}
{parameters}
Xdut {ports} {cell}
{sources}
{load}
.control
{analysis}
.endc
.end
