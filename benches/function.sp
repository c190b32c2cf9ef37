function: hold below the rising trip, power-up, brown-out and recovery
* ------------------------------------------------------------------------------
* function.sp       whole sequence of the macro, NRST checked in each phase
* ------------------------------------------------------------------------------

XDUT     VDD  0  T4 T3 T2 T1 T0 NRST  artbrownout
CNRST    NRST 0  1p

* trim pins at code 16
ET4      T4S  0  VDD 0  1
ET3      T3S  0  VDD 0  0
ET2      T2S  0  VDD 0  0
ET1      T1S  0  VDD 0  0
ET0      T0S  0  VDD 0  0
RT4      T4S  T4 10k
RT3      T3S  T3 10k
RT2      T2S  T2 10k
RT1      T1S  T1 10k
RT0      T0S  T0 10k

* the corner supply, read by the sequence
VTOP     TOP  0  {vdd}
RTOP     TOP  0  1meg

.control
set trip_codes = ( 16 )
set trip_passes = 1
set trip_rising = 1
.endc

.include trip_search.inc

.control
if $trip_ok = 0
  echo "function: no rising trip, so no sequence"
  quit 1
end

* ------------------------------------------------------------------------------
* Hold 20 mV below the rising trip
* ------------------------------------------------------------------------------
* The core is still settling when the ramp ends, so a timer that runs out
* early releases NRST here.
* The coarse search brackets the trip to 4 mV. Its upper end keeps the hold
* at most 20 mV below the trip.
let early_v = $trip_rise + 0.002 - 0.02
set early_v = "$&early_v"
alter VTRK0 dc = 0
alter VTRK1 dc = $early_v
alter VTRK2 dc = $early_v
alter VTRP1 dc = 1
alter VTRP2 dc = 2
alter VTRP3 dc = 3
alter VTRP4 dc = 4
alter VTRP5 dc = 5
alter VTRP6 dc = 6
alter VTRK3 dc = $early_v
alter VTRK4 dc = $early_v
alter VTRK5 dc = $early_v
alter VTRK6 dc = $early_v
alter @VTRU[pwl] = [ 0 0 1u 1 101u 2 ]
save v(nrst) v(vdd)
tran 10n 101u
let early_from = 0.35 / $early_v * 1u
set early_from = "$&early_from"
let early_ratio = v(nrst) / max(v(vdd), 0.05)
meas tran early_max max early_ratio from=$early_from to=101u
let early_pct = early_max * 100
set early_pct = "$&early_pct"

* ------------------------------------------------------------------------------
* Power-up, brown-out to 0.95 V and recovery
* ------------------------------------------------------------------------------
let top_v = @vtop[dc]
set top_v = "$&top_v"
alter VTRK0 dc = 0
alter VTRK1 dc = $top_v
alter VTRK2 dc = $top_v
alter VTRK3 dc = 0.95
alter VTRK4 dc = 0.95
alter VTRK5 dc = $top_v
alter VTRK6 dc = $top_v
alter @VTRU[pwl] = [ 0 0 10u 1 100u 2 100.1u 3 130u 4 130.1u 5 220u 6 ]
tran 10n 220u
let ramp_from = 0.35 / $top_v * 10u
let ramp_to = 1.0 / $top_v * 10u
set ramp_from = "$&ramp_from"
set ramp_to = "$&ramp_to"
let ramp_ratio = v(nrst) / max(v(vdd), 0.05)
meas tran ramp_max max ramp_ratio from=$ramp_from to=$ramp_to
meas tran up_nrst find v(nrst) at=95u
meas tran dip_nrst find v(nrst) at=115u
meas tran back_nrst find v(nrst) at=215u
let ramp_pct = ramp_max * 100

let ok = ($early_pct lt 10) * (ramp_pct lt 10) * (up_nrst gt 0.9 * $top_v) * (dip_nrst lt 0.095) * (back_nrst gt 0.9 * $top_v)
echo "early_pct = $early_pct"
print ramp_pct up_nrst dip_nrst back_nrst ok
.endc

.end
