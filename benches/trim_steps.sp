trim_steps: leg resistance of the trim leaf at every code
* ------------------------------------------------------------------------------
* trim_steps.sp     uniformity of the trim steps
* ------------------------------------------------------------------------------
* The leg current is forced at its value near the falling trip, so the taps
* and the switch gates sit where they sit in the macro.

XDUT  VDD  0    T4 T3 T2 T1 T0 HA HB bor_trim

VSUP  VDD  0    {vdd}
ILEG  HB   0    0.7u

* trim code swept by VCODE, through the usual 10 kohm; the half keeps floor
* off its steps
VCODE CODE 0    0
BT4   T4S  0    V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
BT3   T3S  0    V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
BT2   T2S  0    V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
BT1   T1S  0    V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
BT0   T0S  0    V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
RT4   T4S  T4   10k
RT3   T3S  T3   10k
RT2   T2S  T2   10k
RT1   T1S  T1   10k
RT0   T0S  T0   10k

.control
dc vcode 0 31 1
let ohms = (v(vdd) - v(hb)) / 0.7u
let steps = ohms[1,31] - ohms[0,30]
let mean_step = mean(steps)
let step_error_pct = 100 * vecmax(abs(steps / mean_step - 1))
let step_ohm = mean_step
let span_ohm = ohms[31] - ohms[0]
print step_ohm span_ohm step_error_pct
.endc
.end
