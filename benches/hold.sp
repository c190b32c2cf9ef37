hold: NRST held in reset on a supply ramp up to the rising trip
* ------------------------------------------------------------------------------
* hold.sp           NRST held low on a ramp up to the rising trip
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

* ramp end and ramp time in us, read by the sequence
VTOP     TOP  0  {1.2 + 0}
RTOP     TOP  0  1meg
VRAMP    RAMP 0  {ramp_us}
RRAMP    RAMP 0  1meg

.control
set trip_codes = ( 16 )
set trip_passes = 1
set trip_rising = 1
.endc

.include trip_search.inc

.control
if $trip_ok = 0
  echo "hold: no rising trip, so no ramp"
  quit 1
end
set rise = $trip_rise
let ramp_time = @VRAMP[dc] * 1u
let ramp_stop = ramp_time + 50u
let top_v = @VTOP[dc]
set ramp_time = "$&ramp_time"
set ramp_stop = "$&ramp_stop"
set top_v = "$&top_v"
set missing = 0
save v(nrst) v(vdd)

* ------------------------------------------------------------------------------
* Ramp to 1.2 V, then 50 us at 1.2 V
* ------------------------------------------------------------------------------
alter VTRK0 dc = 0
alter VTRK1 dc = $top_v
alter VTRK2 dc = $top_v
alter VTRK3 dc = $top_v
alter VTRK4 dc = $top_v
alter VTRK5 dc = $top_v
alter VTRK6 dc = $top_v
alter VTRP1 dc = 1
alter VTRP2 dc = 2
alter VTRP3 dc = 3
alter VTRP4 dc = 4
alter VTRP5 dc = 5
alter VTRP6 dc = 6
alter @VTRU[pwl] = [ 0 0 $ramp_time 1 $ramp_stop 2 ]
tran 10n $ramp_stop
let ramp_ratio = 100 * v(nrst) / max(v(vdd), 0.05)

let ramp_from = -1
let ramp_to = -1
let ramp_max = -1e30
let end_nrst = -1e30
let end_vdd = -1
meas tran ramp_from when v(vdd)=0.35 rise=1
meas tran ramp_to when v(vdd)=$rise rise=1
if ramp_from > 0 and ramp_to > ramp_from
  meas tran ramp_max max ramp_ratio from=$&ramp_from to=$&ramp_to
end
meas tran end_nrst find v(nrst) at=$ramp_stop
meas tran end_vdd find v(vdd) at=$ramp_stop
if ramp_from < 0 or ramp_to < 0 or ramp_max < -1e20 or end_nrst < -1e20 or end_vdd < 0
  echo "hold: a measure on the ramp found no point"
  set missing = 1
end

* not released 50 us after the ramp
if end_nrst < 0.9 * end_vdd
  let ramp_max = 100
end
set ramp_pct = "$&ramp_max"
destroy all

* ------------------------------------------------------------------------------
* Ramp in 1 us to 20 mV below the rising trip, held 100 us
* ------------------------------------------------------------------------------
* The core is still settling when this ramp ends, so a settle timer that runs
* out early releases NRST here.
* The coarse search brackets the trip to 4 mV. Its upper end keeps the hold
* at most 20 mV below the trip.
let early_v = $rise + 0.002 - 0.02
set early_v = "$&early_v"
alter VTRK1 dc = $early_v
alter VTRK2 dc = $early_v
alter VTRK3 dc = $early_v
alter VTRK4 dc = $early_v
alter VTRK5 dc = $early_v
alter VTRK6 dc = $early_v
alter @VTRU[pwl] = [ 0 0 1u 1 101u 2 ]
tran 10n 101u
let early_ratio = 100 * v(nrst) / max(v(vdd), 0.05)

let early_from = -1
let early_max = -1e30
meas tran early_from when v(vdd)=0.35 rise=1
if early_from > 0
  meas tran early_max max early_ratio from=$&early_from to=101u
end
if early_from < 0 or early_max < -1e20
  echo "hold: a measure on the early ramp found no point"
  set missing = 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $missing = 1
  quit 1
end
let ramp_pct = $ramp_pct
let early_pct = early_max
let nrst_pct = ramp_pct
if early_pct > nrst_pct
  let nrst_pct = early_pct
end
let rise_mv = $rise * 1000
print ramp_pct early_pct nrst_pct rise_mv
.endc

.end
