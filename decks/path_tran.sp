* urrail path {path} input {input_edge} at {temperature} C and {vdd} V, transition {transition} s into {capacitance} F
.lib "{models}" {section}
{model_hashes}
{netlists}
.option temp={temperature}
* {measurement}
{parameters}
{instances}
{sources}
{load}
.control
{analysis}
.endc
.end
