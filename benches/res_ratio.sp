res_ratio: resistor ratios of the drawn array, biased as at the trip
* ------------------------------------------------------------------------------
* res_ratio.sp      R_L/R1 and R2 matching under bias
* ------------------------------------------------------------------------------
* Every node is held where the core and the leg hold it at the falling trip
* at tt and 27 C, since rhigh depends on its voltage to the substrate.

XDUT  A    B    QB   Y    HB   X    0    bor_res

VA    A    0    0.52
VB    B    0    0.52
VQB   QB   0    0.466
VY    Y    0    0.52
VHB   HB   0    {0.98 + 0}
VX    X    0    0.52

.control
op
let r1 = (v(b) - v(qb)) / i(vqb)
let rl = (v(hb) - v(x)) / -i(vhb)
let r2a = v(a) / -i(va)
let r2b = v(b) / -(i(vb) + i(vqb))
let r2c = v(y) / -i(vy)
let rl_r1 = rl / r1
let r2a_r2b_error_pct = 100 * (r2a / r2b - 1)
let r2c_r2b_error_pct = 100 * (r2c / r2b - 1)
let r1_kohm = r1 / 1e3
let rl_kohm = rl / 1e3
print r1_kohm rl_kohm rl_r1 r2a_r2b_error_pct r2c_r2b_error_pct
.endc
.end
