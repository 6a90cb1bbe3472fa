* urrail playback {cell} {mode} {arc} at {temperature} C and {vdd} V
V_RAIL rail 0 dc 0
G_LEAK rail 0 rail 0 {g_leak}
R_ESR rail decap {esr}
C_DECAP decap 0 {decap}
.control
{analysis}
.endc
.end
