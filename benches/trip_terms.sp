trip_terms: falling trip at code 16 split into its terms
* ------------------------------------------------------------------------------
* trip_terms.sp     falling trip at code 16 split into its terms
* ------------------------------------------------------------------------------
* The trip is found as in the trip bench, then one operating point is taken at
* that supply with B held high, so the macro stays released. At the trip
*
*   VDD = V_A + (c/k) (R_leg/R1) dVBE + errors
*
* with k = 1/2 and c = 5/3. R_leg is (VDD - X) over the mean of the leg current
* at its two ends, so that the loss along the leg is split out exactly. kref
* is R_leg/R1 at tt and 27 C, and the ratio term is the departure from it.
* rest_mv holds what no term names and should stay near zero.

.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

* A falling trip in volts can be given as fall_given, which skips the search.
* The held sweep at ss and -40 C ran past 10 minutes on a loaded host.
.param fall_given = 0
.csparam fall_given = {fall_given}

.control
set trip_codes = ( 16 )
set trip_edges = ( -1 )
if fall_given > 0
  set trip_codes = ( )
end
.endc

.include trip.inc

.control
if fall_given > 0
  set trip_fall = "$&fall_given"
  alter ET4 gain = 1
end

* ------------------------------------------------------------------------------
* Operating point at the trip, B held high
* ------------------------------------------------------------------------------
alter VSUP dc = $trip_fall
alter ERAIL gain = 1
alter VON dc = 1
op

* node voltages
let vdd_op = v(VDD)
let va = v(xdut.xcore.a)
let vb = v(xdut.xcore.b)
let vqb = v(xdut.xcore.qb)
let vx = v(xdut.xcore.x)

* conveyor and leg copy, PSP gives a PMOS drain current as the current out
* of the drain
let imc = @n.xdut.xcore.xmos.xmc_1.nsg13_lv_nmos[ide] + @n.xdut.xcore.xmos.xmc_2.nsg13_lv_nmos[ide]
let ipn = @n.xdut.xcore.xmos.xpn.nsg13_lv_pmos[ide]

* sinks on NG
let ims = 0
foreach k 1 2 3
  let ims = ims + @n.xdut.xcore.xmos.xms_{$k}.nsg13_lv_nmos[ide]
end
let imn = 0
foreach k 1 2 3 4 5
  let imn = imn + @n.xdut.xcore.xmos.xmn_{$k}.nsg13_lv_nmos[ide]
end

* leg ends and core resistors
let ileg_in = -@n.xdut.xtrim.xseg0_1.nr1[ibody] + @n.xdut.xtrim.xsw0.nsg13_lv_pmos[ide]
let ileg_out = -@n.xdut.xcore.xres.xrl_19.nr1[ibody]
let ir1 = -@n.xdut.xcore.xres.xr1_1.nr1[ibody]
let r1 = (vb - vqb) / ir1
let rleg = (vdd_op - vx) / ((ileg_in + ileg_out) / 2)
let ratio = rleg / r1
let dvbe = va - vqb

* ------------------------------------------------------------------------------
* Terms in mV of supply trip
* ------------------------------------------------------------------------------
let kref = 2.7063
let kw = 1 / 2
let cw = 5 / 3
let mw = cw / kw
let trip_mv = 1000 * vdd_op
let va_mv = 1000 * va
let dvbe_mv = 1000 * mw * kref * dvbe
let ratio_mv = 1000 * mw * (ratio - kref) * dvbe
let offset_mv = 1000 * mw * ratio * (vb - va)
let conveyor_mv = 1000 * (vx - va)
let leg_leak_mv = 1000 * rleg * (ileg_in - ileg_out) / 2
let x_leak_mv = 1000 * rleg * (ileg_out - imc)
let copy_mv = 1000 * rleg * (imc - ipn / kw)
let node_mv = 1000 * rleg * (ipn - imn) / kw
let sink_mv = 1000 * rleg * (imn - cw * ims) / kw
let extract_mv = 1000 * mw * rleg * (ims - ir1)
let rest_mv = trip_mv - va_mv - dvbe_mv - ratio_mv - offset_mv - conveyor_mv - leg_leak_mv - x_leak_mv - copy_mv - node_mv - sink_mv - extract_mv

let dvbe_raw_mv = 1000 * dvbe
let rleg_kohm = rleg / 1000
let ileg_na = 1e9 * ileg_out
let imc_na = 1e9 * imc
let ipn_na = 1e9 * ipn
let ims_na = 1e9 * ims
let ir1_na = 1e9 * ir1

print trip_mv va_mv dvbe_mv ratio_mv offset_mv conveyor_mv leg_leak_mv x_leak_mv copy_mv node_mv sink_mv extract_mv rest_mv
print dvbe_raw_mv ratio rleg_kohm ileg_na imc_na ipn_na ims_na ir1_na
.endc

.end
