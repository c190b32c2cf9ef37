npn_dvbe: VBE difference of the drawn pair
* ------------------------------------------------------------------------------
* npn_dvbe.sp       dVBE of the npn pair and its area ratio
* ------------------------------------------------------------------------------
* The pair is run twice. At the core current (125 nA in each) dVBE lies a
* little above VT ln 8, since the kit's npn13G2 is not ideal between 0.6 nA
* and 5 nA per instance. With Q2 at eight times the current of Q1 both run at
* the same density, so their VBE differ only if the drawn ratio is not 1:8.

XDUT  A    QB   0    bor_npn

* core branch currents
VSUP  VDD  0    {vdd}
IQ1   VDD  A    125n
IQ2   VDD  QB   125n

* thermal voltage at the run's temperature
BVT   VT   0    V = 8.617333262e-5 * (temper + 273.15)

.control
op
let dvbe_mv = (v(a) - v(qb)) * 1e3
let ideal_mv = v(vt) * ln(8) * 1e3
let dvbe_error_pct = 100 * (dvbe_mv / ideal_mv - 1)
print dvbe_mv ideal_mv dvbe_error_pct

alter iq2 dc = 1u
op
let area_ratio = 8 * exp((v(qb) - v(a)) / v(vt))
print area_ratio
.endc
.end
