* urrail power {design} at {temperature} C and {vdd} V, transition {transition} s, period {period} s
.lib "{models}" {section}
{model_hashes}
{netlists}
.option temp={temperature}
* {measurement}
{parameters}
{instances}
{sources}
{loads}
.control
{analysis}
.endc
.end
