trip_terms: falling trip at code 16 split into its terms
* ------------------------------------------------------------------------------
* trip_terms.sp     falling trip at code 16 split into its terms
* ------------------------------------------------------------------------------
* The trip is found as in the trip bench, then one operating point is taken at
* that supply with B held high, so the macro stays released. At the trip
*
*   VDD = V_A (1 - j R_leg/R2) + (c - j) (R_leg/R1) dVBE + errors
*
* with j = 3/8 and c = 7. R_leg is (VDD - X) over the mean of the leg current
* at its two ends, so that the loss along the leg is split out exactly. kref
* is R_leg/R1 at tt and 27 C, and the ratio term is the departure from it.
* rest_mv holds what no term names, mainly gate leakage at B and N.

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
let vhb = v(xdut.hb)

* mirror on PG, PSP gives a PMOS drain current as the current out of the drain
let ip2 = 0
foreach k 1 2 3 4 5 6 7 8
  let ip2 = ip2 + @n.xdut.xcore.xmos.xp2_{$k}.nsg13_lv_pmos[ide]
end
let ipj = 0
foreach k 1 2 3
  let ipj = ipj + @n.xdut.xcore.xmos.xpj_{$k}.nsg13_lv_pmos[ide]
end

* sinks on NG
let ims = 0
foreach k 1 2 3 4
  let ims = ims + @n.xdut.xcore.xmos.xms_{$k}.nsg13_lv_nmos[ide]
end
let imn = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
  let imn = imn + @n.xdut.xcore.xmos.xmn_{$k}.nsg13_lv_nmos[ide]
end

* leg ends and core resistors
let ileg_in = -@n.xdut.xtrim.xseg0_1.nr1[ibody] + @n.xdut.xtrim.xsw0.nsg13_lv_pmos[ide]
let ileg_out = -@n.xdut.xcore.xres.xrl_11.nr1[ibody]
let ir1 = -@n.xdut.xcore.xres.xr1_1.nr1[ibody]
let ir2 = -@n.xdut.xcore.xres.xr2b_1.nr1[ibody]
let r1 = (vb - vqb) / ir1
let r2 = vb / ir2
let rl = (vhb - vx) / ileg_out
let rleg = (vdd_op - vx) / ((ileg_in + ileg_out) / 2)
let ratio = rleg / r1
let dvbe = va - vqb

* ------------------------------------------------------------------------------
* Terms in mV of supply trip
* ------------------------------------------------------------------------------
let kref = 1.5810
let jw = 3 / 8
let cw = 7
let trip_mv = 1000 * vdd_op
let vbe_mv = 1000 * va * (1 - jw * rleg / r2)
let dvbe_mv = 1000 * (cw - jw) * kref * dvbe
let ratio_mv = 1000 * (cw - jw) * (ratio - kref) * dvbe
let mirror_mv = -1000 * rleg * (ipj - jw * ip2)
let sink_mv = 1000 * rleg * (imn - cw * ims)
let conveyor_mv = 1000 * (vx - va)
let offset_mv = 1000 * (vb - va) * rleg * ((cw - jw) / r1 - jw / r2)
let extract_mv = 1000 * cw * rleg * (ims - ir1)
let leak_mv = 1000 * rleg * ((ileg_in - ileg_out) / 2 + ileg_out - (imn - ipj))
let rest_mv = trip_mv - vbe_mv - dvbe_mv - ratio_mv - mirror_mv - sink_mv - conveyor_mv - offset_mv - extract_mv - leak_mv

let va_mv = 1000 * va
let dvbe_raw_mv = 1000 * dvbe
let rleg_kohm = rleg / 1000
let rl_r1 = rl / r1
let ileg_na = 1e9 * ileg_out
let ip2_na = 1e9 * ip2
let ims_na = 1e9 * ims
let ir1_na = 1e9 * ir1
let leak_na = 1e9 * (ileg_in - ileg_out)

print trip_mv vbe_mv dvbe_mv ratio_mv mirror_mv sink_mv conveyor_mv offset_mv extract_mv leak_mv rest_mv
print va_mv dvbe_raw_mv ratio rl_r1 rleg_kohm ileg_na ip2_na ims_na ir1_na leak_na
.endc

.end
