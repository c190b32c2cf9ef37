function: hold below the rising trip, power-up, brown-out and recovery
* ------------------------------------------------------------------------------
* function.sp       whole sequence of the macro, NRST checked in each phase
* ------------------------------------------------------------------------------

.include macro.inc
XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

.control
set trip_codes = ( 16 )
set trip_edges = ( 1 )
* the bracket bench checks the held trips against the free macro
set trip_bracket = 0
.endc

.include trip.inc

.control
set rise = $trip_rise
set top = $trip_supply
save v(nrst) v(vdd)

* ------------------------------------------------------------------------------
* Early case
* ------------------------------------------------------------------------------
* A 1 us ramp ends 20 mV below the rising trip while the core still settles,
* so a settle timer that runs out early releases NRST here.
let early_v = $rise - 0.02
alter VSUP dc = 0
alter @VSUP[pwl] = [ 0 0 1u $&early_v 101u $&early_v ]
tran 10n 101u 0 50n
let early_ratio = v(nrst) / max(v(vdd), 0.05)
let early_from = -1
let early_max = -1
meas tran early_from when v(vdd)=0.35 rise=1
meas tran early_max max early_ratio from=$&early_from to=101u
if early_from lt 0 or early_max lt 0
  echo "function: no NRST on the early ramp"
  quit 1
end
let early_pct = early_max * 100
set early_pct = "$&early_pct"
destroy all

* ------------------------------------------------------------------------------
* Power-up, brown-out to 0.95 V and recovery
* ------------------------------------------------------------------------------
alter VSUP dc = 0
alter @VSUP[pwl] = [ 0 0 10u $top 100u $top 100.1u 0.95 130u 0.95 130.1u $top 220u $top ]
* 10 ns at most: with 50 ns at tt and 20 ns at ff_hot the run stopped with
* "timestep too small" in the npn array as the macro tripped after the step
tran 10n 220u 0 10n
let ramp_ratio = v(nrst) / max(v(vdd), 0.05)
let ramp_from = -1
let ramp_to = -1
let ramp_max = -1
let up_nrst = -1
let dip_nrst = -1
let back_nrst = -1
meas tran ramp_from when v(vdd)=0.35 rise=1
meas tran ramp_to when v(vdd)=$rise rise=1
meas tran ramp_max max ramp_ratio from=$&ramp_from to=$&ramp_to
meas tran up_nrst find v(nrst) at=95u
meas tran dip_nrst find v(nrst) at=125u
meas tran back_nrst find v(nrst) at=215u
if ramp_from lt 0 or ramp_to lt 0 or ramp_max lt 0 or up_nrst lt 0 or dip_nrst lt 0 or back_nrst lt 0
  echo "function: a measure on the sequence found no point"
  quit 1
end
let ramp_pct = ramp_max * 100

let ok = ($early_pct lt 10) * (ramp_pct lt 10) * (up_nrst gt 0.9 * $top) * (dip_nrst lt 0.095) * (back_nrst gt 0.9 * $top)
let early_pct = $early_pct
let rise_mv = $rise * 1000
print early_pct ramp_pct up_nrst dip_nrst back_nrst rise_mv ok
.endc

.end
