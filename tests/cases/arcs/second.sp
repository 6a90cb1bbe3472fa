* second simulation of {cell} {arc} at {vdd} V, {transition} s into {load} F
.lib "{models}" tt
.include "{netlist}"
.option temp={temperature}
Xdut {ports} {cell}
{sources}
C_LOAD {output} 0 {load}
.control
tran {step} {stop} 0 {step}
meas tran input_at when v({input})={input_level} {input_edge}=1
meas tran output_at when v({output})={output_level} {output_edge}=last
meas tran lower_at when v({output})={lower_level} {output_edge}=last
meas tran upper_at when v({output})={upper_level} {output_edge}=last
meas tran input_current integ i(V_{input}) from=0 to={stop}
let delay = output_at - input_at
let transition = abs(upper_at - lower_at)
let input_charge = -input_current
print delay transition input_charge
.endc
.end
